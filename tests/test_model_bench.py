import importlib.util
from pathlib import Path

SPEC = importlib.util.spec_from_file_location("model_bench", Path(__file__).resolve().parent.parent / "benches" /
                                              "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def test_worker_count_is_within_the_bench_limit():
    assert 1 <= bench.WORKERS <= 3


def test_swing_codes_step_toward_the_default():
    assert bench.swing_codes(13, 0.001, 0.02) == [13, 14]
    assert bench.swing_codes(24, 0.001, 0.02) == [24, 23]


def test_swing_codes_add_the_default_when_an_end_code_misses_the_window():
    assert bench.swing_codes(31, 0.21, 0.02) == [31, 30, 18]
    assert bench.swing_codes(10, 0.03, 0.02) == [10, 11, 18]


def test_swing_codes_keep_an_end_code_within_the_window():
    assert bench.swing_codes(31, 0.01, 0.02) == [31, 30]
    assert bench.swing_codes(10, 0.02, 0.02) == [10, 11]


def test_swing_codes_add_no_default_inside_the_range():
    assert bench.swing_codes(30, 0.5, 0.02) == [30, 29]
