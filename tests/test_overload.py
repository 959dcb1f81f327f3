from pathlib import Path

import numpy as np
import pytest

from hyalinecharge import overload

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build" / "model" / "hc_cfc_bench"
PARAMS = ROOT / "tests" / "cases" / "model_bench_typical.params"


def fake_model(tmp_path, text, status=0):
    path = tmp_path / "model"
    path.write_text(f"#!/bin/sh\ncat <<'END'\n{text}END\nexit {status}\n")
    path.chmod(0o755)
    return path


def test_longest_run_counts_two_clock_gaps():
    clock = overload.CLOCK
    times = np.array([0, 2, 4, 9, 11, 13, 15, 20]) * clock
    assert overload.longest_run(times) == 4
    assert overload.longest_run(times[:3]) == 3
    # three clocks apart is a new decision after an idle one
    assert overload.longest_run(np.array([0, 3, 6]) * clock) == 1
    assert overload.longest_run(np.array([])) == 0


def test_model_output_read(tmp_path):
    model = fake_model(tmp_path, "clocks = 100\nn_counts_1 = 7\noverload_1 = 1\n"
                                 "n_counts_2 = 9\noverload_2 = 0\n")
    counts, flags, _ = overload.run_model(model, PARAMS, 15, 1e-6, 1e-5, 2)
    assert counts == [7, 9] and flags == [1, 0]


@pytest.mark.parametrize("text, status", [
    ("n_counts_1 = 7\noverload_1 = 0\n", 0),
    ("n_counts_1 = 7\nnothing here\noverload_1 = 0\nn_counts_2 = 1\noverload_2 = 0\n", 0),
    ("n_counts_1 = 7\noverload_1 = 0\nn_counts_2 = 1\noverload_2 = 0\n", 2),
])
def test_model_failures(tmp_path, text, status):
    model = fake_model(tmp_path, text, status)
    with pytest.raises(overload.ModelError):
        overload.run_model(model, PARAMS, 15, 1e-6, 1e-5, 2)


def test_full_scale_and_flag_in_the_model(tmp_path):
    low, low_flags, _ = overload.run_model(MODEL, PARAMS, 15, 3e-6, 50e-6, 2)
    high, high_flags, _ = overload.run_model(MODEL, PARAMS, 15, 6e-6, 50e-6, 2,
                                             trace=tmp_path / "trace.txt")
    assert low_flags == [0, 0] and high_flags == [1, 1]
    # one count every two clocks above full scale
    assert high[1] == 250
    assert low[1] == pytest.approx(150, abs=2)
    trace = overload.read_trace(tmp_path / "trace.txt")
    assert overload.longest_run(overload.injection_times(trace)) > 200
