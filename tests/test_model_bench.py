import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("model_bench", Path(__file__).resolve().parent.parent / "benches" /
                                              "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def test_rerun_steps_up_when_the_default_code_lies_above_the_target():
    assert bench.rerun_length([0.79, 0.76], 0.397) == 31 - 18 + 2


def test_rerun_steps_down_when_the_default_code_lies_below_the_target():
    assert bench.rerun_length([0.31, 0.33], 0.397) == 18 - 10 + 2


def test_rerun_without_a_measurement_covers_either_end():
    assert bench.rerun_length([], 0.397) == 15


def test_worker_count_is_within_the_bench_limit():
    assert 1 <= bench.WORKERS <= 3
