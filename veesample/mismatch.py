import re
import zlib

import numpy as np

SIGMA_ONE_FIN = 0.010  # V, threshold sigma of a one-fin device
MODEL = re.compile(r"^[np]mos_\w+$", re.I)
NFIN = re.compile(r"^nfin=(\S+)$", re.I)


class MismatchError(ValueError):
    """A netlist that the rewriter cannot read."""


def sigma(nfin):
    """Threshold sigma in V of a device with nfin fins."""
    if not nfin > 0:
        raise MismatchError(f"nfin must be positive, not {nfin}")
    return SIGMA_ONE_FIN / np.sqrt(nfin)


def offset(seed, cell, device, nfin):
    """delvtrand in V of one device. The draw depends on seed, cell and device name alone, so adding a device
    elsewhere leaves every other draw as it was."""
    key = zlib.crc32(f"{cell.lower()}.{device.lower()}".encode())
    return float(np.random.default_rng([int(seed), key]).standard_normal()) * sigma(nfin)


def _fins(tokens, where):
    found = [NFIN.match(token) for token in tokens]
    found = [match[1] for match in found if match]
    if len(found) != 1:
        raise MismatchError(f"{where}: a device needs exactly one nfin=")
    try:
        return float(found[0])
    except ValueError:
        raise MismatchError(f"{where}: nfin={found[0]} is not a number") from None


def _split_comment(line):
    cut = re.search(r"\s\$|;", line)
    return (line[:cut.start()], line[cut.start():].strip()) if cut else (line, "")


def rewrite(text, seed, cells=None):
    """text with delvtrand on every FinFET in the subcircuits named in cells (all when None).

    Every instance of one subcircuit shares its draws, so a bench that wants independent copies of a cell
    instantiates each cell once.
    """
    out, cell, offsets = [], None, {}
    for number, line in enumerate(text.splitlines(), 1):
        where = f"line {number}"
        body, comment = _split_comment(line)
        tokens = body.split()
        head = tokens[0].lower() if tokens else ""
        if head.startswith("+"):
            raise MismatchError(f"{where}: continuation lines are not read; join them first")
        if head == ".subckt":
            if cell is not None:
                raise MismatchError(f"{where}: .subckt inside {cell}")
            if len(tokens) < 2:
                raise MismatchError(f"{where}: .subckt without a name")
            cell = tokens[1]
        elif head == ".ends":
            if cell is None:
                raise MismatchError(f"{where}: .ends outside a subcircuit")
            cell = None
        elif head.startswith("n") and cell is not None and (cells is None or cell in cells):
            if len(tokens) < 6 or not MODEL.match(tokens[5]):
                raise MismatchError(f"{where}: {tokens[0]} is not 'N d g s b model ...'")
            if any(token.lower().startswith("delvtrand=") for token in tokens):
                raise MismatchError(f"{where}: {tokens[0]} already has delvtrand")
            nfin = _fins(tokens[6:], where)
            value = offset(seed, cell, tokens[0], nfin)
            offsets[f"{cell}.{tokens[0]}"] = value
            line = f"{body.rstrip()} delvtrand={value:.6e}" + (f"  {comment}" if comment else "")
        out.append(line)
    if cell is not None:
        raise MismatchError(f"subcircuit {cell} has no .ends")
    if cells is not None and not offsets:
        raise MismatchError(f"no device found in {sorted(cells)}")
    return "\n".join(out) + "\n", offsets


def worst(figures):
    """(seed, value) of the largest magnitude in a {seed: value} mapping."""
    if not figures:
        raise MismatchError("no seed gave a figure")
    seed = max(figures, key=lambda key: abs(figures[key]))
    return seed, figures[seed]
