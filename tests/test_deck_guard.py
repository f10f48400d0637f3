import pytest

from veesample.ngspice import ROOT, SimulationError, run

DECKS = sorted((ROOT / "benches").glob("*.sp"))
GUARD = ["let tend = time[length(time) - 1]", "if tend < {stop} * 0.999999",
         'echo "error: the transient stopped at $&tend s"', "quit 1", "end"]


def transients(text):
    """(line index, stop time) of every transient run in a deck's control section: tran commands, and run after a
    .tran line."""
    lines = text.splitlines()
    found, dot_stop = [], None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0] == ".tran":
            dot_stop = words[2]
        elif words[0] == "tran":
            found.append((index, words[2]))
        elif words == ["run"]:
            if dot_stop is None:
                raise ValueError(f"run without a .tran line at line {index + 1}")
            found.append((index, dot_stop))
    return found


def guarded(text):
    lines = [line.strip() for line in text.splitlines()]
    for index, stop in transients(text):
        after = [line for line in lines[index + 1:] if line and not line.startswith("*")][:len(GUARD)]
        if after != [line.format(stop=stop) for line in GUARD]:
            return False
    return True


@pytest.mark.parametrize("deck", DECKS, ids=[deck.stem for deck in DECKS])
def test_every_transient_checks_its_end(deck):
    assert guarded(deck.read_text())


def test_unguarded_or_wrong_stop_is_found():
    good = "\n".join(["tran 1p 5n"] + [line.format(stop="5n") for line in GUARD])
    assert guarded(good)
    assert not guarded("tran 1p 5n\nmeas tran x find v(a) at=1n")
    assert not guarded("\n".join(["tran 1p 5n"] + [line.format(stop="4n") for line in GUARD]))
    assert not guarded("\n".join([".tran 1p 5n", ".control", "run", "echo x = 1"]))
    with pytest.raises(ValueError):
        transients("run")


def test_stopped_transient_fails_the_deck(tmp_path):
    deck = "\n".join(["* stopped transient", "v1 a 0 pulse(0 1 0 10p 10p 1n 2n)", "r1 a 0 1k", ".control",
                      "stop when time > 3n", "tran 10p 10n"] + [line.format(stop="10n") for line in GUARD]
                     + ["echo figure = 1", ".endc", ".end"])
    with pytest.raises(SimulationError, match="exited with 1"):
        run(deck, tmp_path, "stopped", minutes=1)
    assert "figure = 1" not in (tmp_path / "stopped.log").read_text()
    whole = deck.replace("stop when time > 3n\n", "")
    assert "figure = 1" in run(whole, tmp_path, "whole", minutes=1)
