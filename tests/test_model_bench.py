import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("model_bench", Path(__file__).resolve().parent.parent / "benches" /
                                              "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

# Metrics at codes 18, 19, 20 and 21, falling as the pump current rises
RISING_CODES = [0.34, 0.32, 0.305, 0.29]


def test_worker_count_is_within_the_bench_limit():
    assert 1 <= bench.WORKERS <= 3


@pytest.mark.parametrize("code, agrees", [(20, True), (19, False), (21, False)])
def test_search_agrees_at_the_nearest_code(code, agrees):
    found = {"code": code, "fail": 0, "metrics": RISING_CODES}
    assert bench.search_agrees(found, 0.31, 0.0155) is agrees


def test_search_agrees_toward_lower_codes():
    # Codes 18, 17 and 16: the target lies between 17 and 16, nearer 16.
    assert bench.search_agrees({"code": 16, "fail": 0, "metrics": [0.30, 0.32, 0.34]}, 0.333, 0.0155)
    assert not bench.search_agrees({"code": 17, "fail": 0, "metrics": [0.30, 0.32, 0.34]}, 0.333, 0.0155)


def test_search_agrees_on_a_failed_search_at_the_default():
    # Every code up to 31 stays above the target by more than the window, so the search fails at 18.
    metrics = [0.34 - 0.01 * number for number in range(14)]
    assert bench.search_agrees({"code": 18, "fail": 1, "metrics": metrics}, 0.1, 0.005)
    assert not bench.search_agrees({"code": 31, "fail": 0, "metrics": metrics}, 0.1, 0.005)


@pytest.mark.parametrize("metrics", [[], [0.34, 0.32]])
def test_search_agrees_refuses_missing_metrics(metrics):
    with pytest.raises(ValueError):
        bench.search_agrees({"code": 20, "fail": 0, "metrics": metrics}, 0.31, 0.0155)
