import math
from pathlib import Path

import numpy as np
import pytest

import synthetic
from hyalinecharge import convert
from hyalinecharge.measure import (MeasurementError, Trace, charge_per_count,
                                   feedback_capacitance, rising_edges, step_error_pct)
from hyalinecharge.spice import deck_params, number, read_wrdata

STEP = 30.6e-6
STOP = 42.5e-6
PARAMS = {"i_low": 0.5e-6, "i_high": 4e-6, "t_step": STEP, "t_stop": STOP, "csrc": 65e-12,
          "t_release": 1e-6}
C_NODE = 65.1e-12


def make(charge, gbw=45e6, **kwargs):
    return synthetic.run(charge, [(0, 0.5e-6), (STEP, 4e-6)], gbw=gbw, **kwargs)


def as_trace(data):
    return Trace(data["time"], data["inj"], data["out"], data["sum"])


def write(tmp_path, data):
    path = tmp_path / "convert.dat"
    synthetic.write_wrdata(path, data)
    return path


# tau = (Cf + C_node) / (Cf 2 pi GBW): 169 ns at 32 MHz, 119 ns at 45 MHz
@pytest.mark.parametrize("gbw", [32e6, 45e6])
@pytest.mark.parametrize("charge", [0.99e-12, 1.003e-12, 1.013e-12, 0.904e-12])
def test_known_charge_both_currents(tmp_path, charge, gbw):
    figures = convert.analyse(write(tmp_path, make(charge, gbw)), PARAMS)
    low, high = figures["q05_pc"] * 1e-12, figures["q4_pc"] * 1e-12
    assert abs(low / charge - 1) < 1e-3
    assert abs(high / charge - 1) < 1e-3
    assert abs(low - charge) <= max(figures["bound05_pct"] / 100 * low, 1e-3 * charge)
    assert abs(high - charge) <= max(figures["bound4_pct"] / 100 * high, 1e-3 * charge)
    assert figures["n05"] >= 10 and figures["n4"] >= 40
    assert abs(figures["q_step_pct"]) < 0.1


# The deck's own timing: its 4 uA window must hold the counts that the measurement takes
# up to 1.12 pC, the top of count_every_corner, and measure the charge there.
@pytest.mark.parametrize("charge", [0.88e-12, 1.0e-12, 1.12e-12])
def test_deck_window_at_the_ends_of_the_row(tmp_path, charge):
    deck = deck_params(Path(__file__).resolve().parent.parent / "tb" / "convert.sp")
    params = {key: deck[key] for key in PARAMS}
    data = synthetic.run(charge, [(0, deck["i_low"]), (deck["t_step"], deck["i_high"])],
                         t_stop=deck["t_stop"])
    figures = convert.analyse(write(tmp_path, data), params)
    assert figures["n4"] >= convert.MIN_COUNTS_HIGH
    assert figures["n05"] >= convert.MIN_COUNTS_LOW
    assert figures["q4_pc"] * 1e-12 == pytest.approx(charge, rel=1e-3, abs=0)
    assert figures["q05_pc"] * 1e-12 == pytest.approx(charge, rel=1e-3, abs=0)


def test_one_injection_per_crossing_at_low_current(tmp_path):
    figures = convert.analyse(write(tmp_path, make(1e-12)), PARAMS)
    assert figures["double_05"] == 0
    assert figures["min_gap4_clocks"] == pytest.approx(2.0, abs=0.05)


def test_cf_from_quiet_stretches_not_from_settling_tails():
    # At 4 uA the tail of each injection is still on out, so its slope alone
    # reads about three times Cf. The low-current stretches give Cf by slope,
    # the 4 uA ones by the charge balance of each stretch.
    trace = as_trace(make(1e-12, gbw=45e6))
    edges = rising_edges(trace.time, trace.inj, 0.6)
    low = edges[(edges > 3e-6) & (edges < STEP)]
    assert feedback_capacitance(trace, low, 0.5e-6, C_NODE) * 1e12 == pytest.approx(2.0, rel=0.01)
    high = edges[edges > STEP + 1e-6]
    window = (trace.time > high[3] + 150e-9) & (trace.time < high[4] - 50e-9)
    slope = np.polyfit(trace.time[window], (trace.out - trace.sum)[window], 1)[0]
    assert abs(4e-6 / slope / 2e-12 - 1) > 0.2
    assert feedback_capacitance(trace, high, 4e-6, C_NODE) * 1e12 == pytest.approx(2.0, rel=0.01)


@pytest.mark.parametrize("current", [1e-6, 1.5e-6, 2.25e-6, 4e-6])
def test_cf_at_any_current(current):
    data = synthetic.run(1.003e-12, [(0, current)], t_stop=12e-6, gbw=32e6)
    trace = as_trace(data)
    edges = rising_edges(trace.time, trace.inj, 0.6)
    edges = edges[edges > 4e-6]
    cf = feedback_capacitance(trace, edges, current, C_NODE)
    assert cf * 1e12 == pytest.approx(2.0, rel=0.01)


@pytest.mark.parametrize("current", [1e-6, 4e-6])
def test_cf_with_the_source_behind_the_input_switch(current):
    # 65 pF on iin behind 3.5 kohm: sum settles well before iin after each injection, so
    # a balance on sum alone misreads Cf, and one on iin does not
    data = synthetic.run(1e-12, [(0, current)], t_stop=12e-6, r_sin=3.5e3)
    edges = rising_edges(data["time"], data["inj"], 0.6)
    edges = edges[edges > 5e-6]
    with_iin = Trace(data["time"], data["inj"], data["out"], data["sum"], data["iin"])
    cf = feedback_capacitance(with_iin, edges, current, C_NODE)
    assert cf * 1e12 == pytest.approx(2.0, rel=0.01)
    assert abs(feedback_capacitance(as_trace(data), edges, current, C_NODE) / 2e-12 - 1) > 0.03


@pytest.mark.parametrize("r_sin", [3.5e3, 15e3])
def test_cf_while_the_source_still_settles(tmp_path, r_sin):
    # At 0.5 uA the quiet stretch starts 1 us after an injection, where Cs behind Sin still
    # moves iin by some 3 % of the current (6 % at 15 kohm). The slope of out - sum alone
    # read Cf 3.3 to 6.6 % high on these traces.
    data = synthetic.run(1.003e-12, [(0, 0.5e-6), (STEP, 4e-6)], r_sin=r_sin, c_sum=0.1e-12)
    trace = Trace(data["time"], data["inj"], data["out"], data["sum"], data["iin"])
    edges = rising_edges(trace.time, trace.inj, 0.6)
    edges = edges[(edges > 3e-6) & (edges < STEP)]
    quiet = (trace.time > edges[1] + 1e-6) & (trace.time < edges[2] - 50e-9)
    tail = np.polyfit(trace.time[quiet], trace.iin[quiet], 1)[0]
    assert abs(C_NODE * tail) > 0.02 * 0.5e-6
    slope = np.polyfit(trace.time[quiet], (trace.out - trace.sum)[quiet], 1)[0]
    assert abs(0.5e-6 / slope / 2e-12 - 1) > 0.02

    cf = feedback_capacitance(trace, edges, 0.5e-6, C_NODE)
    assert cf * 1e12 == pytest.approx(2.0, rel=2e-3)
    figures = convert.analyse(write(tmp_path, data), PARAMS)
    assert figures["cf_pf"] == pytest.approx(2.0, rel=2e-3)
    assert figures["q05_pc"] == pytest.approx(1.003, rel=1e-3)
    assert figures["q4_pc"] == pytest.approx(1.003, rel=1e-3)


def test_charge_with_the_source_behind_the_input_switch(tmp_path):
    data = synthetic.run(1.003e-12, [(0, 0.5e-6), (STEP, 4e-6)], r_sin=3.5e3)
    figures = convert.analyse(write(tmp_path, data), PARAMS)
    assert figures["q05_pc"] == pytest.approx(1.003, rel=1e-3)
    assert figures["q4_pc"] == pytest.approx(1.003, rel=1e-3)


@pytest.mark.parametrize("low", [0.1e-6, 1.2e-6, 2.25e-6])
def test_charge_with_low_current_above_one_microampere(tmp_path, low):
    # 0.1 uA needs a long first part for its ten counts
    step = 120e-6 if low < 0.2e-6 else 16e-6
    stop = step + 12e-6
    data = synthetic.run(0.97e-12, [(0, low), (step, 4e-6)], t_stop=stop)
    params = dict(PARAMS, i_low=low, t_step=step, t_stop=stop)
    figures = convert.analyse(write(tmp_path, data), params)
    assert figures["q05_pc"] == pytest.approx(0.97, rel=1e-3)
    assert figures["q4_pc"] == pytest.approx(0.97, rel=1e-3)
    # above about 1 uA the comparator can still be high at the end of an injection, and a
    # repeat two clocks later is the converter's normal full-rate behaviour
    if low < 1e-6:
        assert figures["double_05"] == 0


def test_state_terms_matter():
    # A Cf twice too large or C_node with the wrong sign must move the result
    # beyond the tolerance of the known-charge test.
    trace = as_trace(make(1.003e-12))
    good = charge_per_count(trace, 4e-6, 2e-12, 65.1e-12, STEP + 1e-6, 42.5e-6, 40, 100e-9)
    double = charge_per_count(trace, 4e-6, 4e-12, 65.1e-12, STEP + 1e-6, 42.5e-6, 40, 100e-9)
    assert abs(good.charge / 1.003e-12 - 1) < 1e-3
    assert abs(double.charge / good.charge - 1) > 1e-3


def test_swapped_window_gives_no_figure():
    trace = as_trace(make(1e-12))
    with pytest.raises(MeasurementError):
        charge_per_count(trace, 0.5e-6, 2e-12, 65e-12, STEP, 3e-6, 10, 100e-9)


def test_wrong_current_sign_gives_no_figure():
    data = make(1e-12)
    data["out"] = 2 * synthetic.VCM - data["out"]
    trace = as_trace(data)
    edges = rising_edges(trace.time, trace.inj, 0.6)
    with pytest.raises(MeasurementError):
        feedback_capacitance(trace, edges[edges < STEP], 0.5e-6, C_NODE)
    with pytest.raises(MeasurementError):
        feedback_capacitance(trace, edges[edges > STEP + 1e-6], 4e-6, C_NODE)
    with pytest.raises(MeasurementError):
        charge_per_count(trace, -0.5e-6, 2e-12, 65e-12, 3e-6, STEP, 10, 100e-9)


def test_too_few_counts(tmp_path):
    data = make(1e-12, t_stop=20e-6)
    params = dict(PARAMS, t_step=19e-6, t_stop=20e-6)
    with pytest.raises(MeasurementError, match="counts"):
        convert.analyse(write(tmp_path, data), params)


def test_truncated_trace(tmp_path):
    data = make(1e-12)
    cut = data["time"] < 35e-6
    short = {k: v[cut] for k, v in data.items()}
    with pytest.raises(MeasurementError):
        convert.analyse(write(tmp_path, short), PARAMS)


def test_trace_that_stops_before_t_stop(tmp_path):
    # enough counts at 4 uA, but the run stopped 0.5 us short of the deck's t_stop
    data = make(1e-12)
    params = dict(PARAMS, t_stop=STOP + 0.5e-6)
    with pytest.raises(MeasurementError, match="trace ends"):
        convert.analyse(write(tmp_path, data), params)
    assert convert.analyse(write(tmp_path, data), PARAMS)["n4"] >= 40


def test_all_counts_at_ceiling():
    data = synthetic.run(1e-12, [(0, 6e-6)], t_stop=12e-6)
    trace = as_trace(data)
    with pytest.raises(MeasurementError, match="ceiling"):
        charge_per_count(trace, 6e-6, 2e-12, 65e-12, 5e-6, 12e-6, 10, 100e-9)


def test_nan_in_trace(tmp_path):
    data = make(1e-12)
    data["sum"][5000] = math.nan
    with pytest.raises(MeasurementError, match="NaN"):
        convert.analyse(write(tmp_path, data), PARAMS)


def test_missing_trace(tmp_path):
    with pytest.raises(MeasurementError, match="no trace"):
        convert.analyse(tmp_path / "absent.dat", PARAMS)


def test_garbled_trace(tmp_path):
    path = write(tmp_path, make(1e-12))
    lines = path.read_text().splitlines()
    lines[100] = lines[100][:40]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="fields"):
        convert.analyse(path, PARAMS)
    lines[100] = "x" * 40 + lines[101][40:]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        convert.analyse(path, PARAMS)


def test_missing_parameter(tmp_path):
    params = dict(PARAMS)
    del params["csrc"]
    with pytest.raises(MeasurementError, match="csrc"):
        convert.analyse(write(tmp_path, make(1e-12)), params)


def test_main_prints_no_figure_on_failure(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.sp").write_text("deck\n.param i_low=0.5u\n")
    assert convert.main([]) == 1
    printed = capsys.readouterr().out
    assert "failed" in printed and "q05_pc" not in printed


def test_step_error_sign():
    assert step_error_pct(1.0, 1.02) == pytest.approx(2.0)
    assert step_error_pct(1.02, 1.0) == pytest.approx(-1.96, abs=0.01)
    with pytest.raises(MeasurementError):
        step_error_pct(0.0, 1.0)


def test_spice_numbers_and_params(tmp_path):
    assert number("0.5u") == pytest.approx(0.5e-6, abs=0)
    assert number("65p") == pytest.approx(65e-12, abs=0)
    assert number("1meg") == pytest.approx(1e6)
    assert number("2.5e-6") == pytest.approx(2.5e-6, abs=0)
    with pytest.raises(ValueError):
        number("abc")
    deck = tmp_path / "d.sp"
    deck.write_text("t\n.param code=16\n.param i_low=0.5u i_high=4u x={a*2}\n")
    assert deck_params(deck) == {"code": 16.0, "i_low": 0.5e-6, "i_high": 4e-6}


def test_wrdata_reader(tmp_path):
    path = tmp_path / "w.dat"
    np.savetxt(path, np.array([[0, 1, 0, 2], [1, 3, 1, 4]]))
    data = read_wrdata(path, ("a", "b"))
    assert list(data["b"]) == [2, 4]
    path.write_text("")
    with pytest.raises(MeasurementError, match="empty"):
        read_wrdata(path, ("a", "b"))
