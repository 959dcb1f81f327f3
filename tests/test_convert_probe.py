from pathlib import Path

import numpy as np
import pytest

import synthetic
from hyalinecharge import convert
from hyalinecharge.measure import MeasurementError
from hyalinecharge.spice import deck_params

ROOT = Path(__file__).resolve().parent.parent
STEP = 30.6e-6
STOP = 42.5e-6
PARAMS = {"i_low": 0.5e-6, "i_high": 4e-6, "t_step": STEP, "t_stop": STOP, "csrc": 65e-12,
          "t_release": 1e-6, "vdd": 3.3, "vddd": 1.2}
R_REF = 500.0
# dip of vchg from each inject's start until 150 ns later, past the inject's end
DIP = 4e-3
VCM = 1.497
# inj stays high for one clock in the synthetic converter
INJECT = 100e-9
CHARGE = 1e-12


def probe_columns(data, dip=DIP):
    time, inj = data["time"], data["inj"]
    current = np.where(time >= STEP, 4e-6, 0.5e-6)
    high = inj > 0.6
    starts = time[1:][high[1:] & ~high[:-1]]
    after = np.zeros_like(time, dtype=bool)
    for start in starts:
        after |= (time >= start) & (time < start + 150e-9)
    vchg = VCM + 1.0 - R_REF * current - dip * after
    integrating = time >= 1e-6 + synthetic.HOLD_CLOCKS * synthetic.CLOCK
    return {
        "time": time,
        "inj": inj,
        "vchg": vchg,
        "vcm": np.full_like(time, VCM),
        # each count's charge within the inject phase
        "i_vchg": np.where(high, CHARGE / INJECT, 0.0),
        "i_vcm": np.where(integrating, 0.1e-6, 0.5e-6),
        "i_vdda": np.full_like(time, -0.2e-3),
        "i_vddd": np.where(time >= STEP, -20e-6, -10e-6),
    }


@pytest.fixture(scope="module")
def run():
    return synthetic.run(CHARGE, [(0, 0.5e-6), (STEP, 4e-6)])


def write(tmp_path, data, probe):
    trace = tmp_path / "convert.dat"
    synthetic.write_wrdata(trace, data)
    path = tmp_path / "convert_probe.dat"
    synthetic.write_wrdata(path, probe, convert.PROBE_SIGNALS)
    return trace, path


def test_probe_known_answers(tmp_path, run):
    trace, path = write(tmp_path, run, probe_columns(run))
    figures = convert.probe(path, trace, PARAMS)
    # the plates leave vchg as inj falls, inside the dip
    assert figures["vref05_sag_mv"] == pytest.approx(4.25, abs=0.01)
    assert figures["vref4_sag_mv"] == pytest.approx(6.0, abs=0.01)
    assert figures["vref_step_pct"] == pytest.approx(100 * (0.994 / 0.99575 - 1), abs=1e-3)
    assert figures["i_vchg05_ua"] == pytest.approx(0.5, rel=0.05)
    assert figures["i_vchg4_ua"] == pytest.approx(4.0, rel=0.05)
    assert figures["i_vchg4_peak_ma"] == pytest.approx(0.01, rel=1e-6)
    assert figures["i_vcm4_ua"] == pytest.approx(0.1, rel=1e-6)
    assert figures["i_vcm_reset_ua"] == pytest.approx(0.5, rel=1e-3)
    assert figures["p_vdda4_mw"] == pytest.approx(0.66, rel=1e-6)
    assert figures["p_vddd05_mw"] == pytest.approx(0.012, rel=1e-6)
    assert figures["p_vddd4_mw"] == pytest.approx(0.024, rel=1e-6)
    # the synthetic integrator holds iin within a few millivolts of 1.5 V
    assert figures["iin_vcm05_mv"] == pytest.approx(3.0, abs=0.5)


def test_sag_taken_where_the_plates_leave(tmp_path, run):
    # half the dip, as at the inject's start, or none, as after it, would both be wrong
    trace, path = write(tmp_path, run, probe_columns(run, dip=2 * DIP))
    figures = convert.probe(path, trace, PARAMS)
    assert figures["vref05_sag_mv"] == pytest.approx(8.25, abs=0.01)


def test_probe_low_only(tmp_path, run):
    trace, path = write(tmp_path, run, probe_columns(run))
    params = dict(PARAMS, t_stop=STEP)
    figures = convert.probe(path, trace, params, low_only=True)
    assert "vref_step_pct" not in figures and "vref4_sag_mv" not in figures
    assert figures["vref05_sag_mv"] == pytest.approx(4.25, abs=0.01)


def test_low_only_charge(tmp_path):
    data = synthetic.run(1.013e-12, [(0, 0.5e-6)], t_stop=STEP)
    trace = tmp_path / "convert.dat"
    synthetic.write_wrdata(trace, data)
    figures = convert.analyse_low(trace, dict(PARAMS, t_stop=STEP))
    assert figures["q05_pc"] == pytest.approx(1.013, rel=1e-3)
    assert figures["n05"] >= convert.MIN_COUNTS_LOW
    assert figures["double_05"] == 0


def test_probe_missing_nan_and_garbled(tmp_path, run):
    trace, path = write(tmp_path, run, probe_columns(run))
    with pytest.raises(MeasurementError):
        convert.probe(tmp_path / "none.dat", trace, PARAMS)
    columns = probe_columns(run)
    columns["vchg"][1000] = np.nan
    synthetic.write_wrdata(path, columns, convert.PROBE_SIGNALS)
    with pytest.raises(MeasurementError):
        convert.probe(path, trace, PARAMS)
    path.write_text("0 1 2\n")
    with pytest.raises(MeasurementError):
        convert.probe(path, trace, PARAMS)
    synthetic.write_wrdata(path, probe_columns(run), convert.PROBE_SIGNALS)
    with pytest.raises(MeasurementError):
        convert.probe(path, trace, {k: v for k, v in PARAMS.items() if k != "vddd"})


def run_folder(tmp_path, run, monkeypatch):
    """A run folder with the synthetic trace, its probe trace and a deck."""
    trace, path = write(tmp_path, run, probe_columns(run))
    (tmp_path / "run.sp").write_text(
        "title\n" + "".join(f".param {k}={v}\n" for k, v in PARAMS.items()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return trace, path


def test_main_probe(tmp_path, run, capsys, monkeypatch):
    trace, path = run_folder(tmp_path, run, monkeypatch)
    assert convert.main(["--probe"]) == 0
    printed = capsys.readouterr().out
    assert "vref_step_pct = " in printed and "q4_pc = " in printed
    path.unlink()
    assert convert.main(["--probe"]) == 1
    assert "measurement failed" in capsys.readouterr().out


def test_main_probe_only(tmp_path, run, capsys, monkeypatch):
    trace, path = run_folder(tmp_path, run, monkeypatch)
    assert convert.main(["--probe-only"]) == 0
    printed = capsys.readouterr().out
    assert "vref_step_pct = " in printed and "q4_pc" not in printed
    # the probe's figures still need the main trace, for iin
    trace.unlink()
    assert convert.main(["--probe-only"]) == 1
    assert "measurement failed" in capsys.readouterr().out


def test_decks_default_to_the_locked_rows_conditions():
    convert_deck = deck_params(ROOT / "tb" / "convert.sp")
    assert convert_deck["r_ref"] == 50
    assert convert_deck["c_ref"] == pytest.approx(100e-9, rel=1e-9)
    assert convert_deck["probe"] == 0
    assert deck_params(ROOT / "tb" / "powerup.sp")["t_ddd"] == 0
