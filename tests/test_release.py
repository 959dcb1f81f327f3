import math
from pathlib import Path

import pytest

import synthetic
from hyalinecharge import release
from hyalinecharge.measure import MeasurementError, Trace, charge_per_count
from hyalinecharge.spice import deck_params

PARAMS = {"i_in": 4e-6, "t_release": 3e-6, "t_stop": 17e-6, "csrc": 9e-12}


def write(tmp_path, data):
    path = tmp_path / "release.dat"
    synthetic.write_wrdata(path, data, names=release.SIGNALS)
    return path


def make(charge=1e-12, iin_reset=synthetic.VCM, **kwargs):
    return synthetic.run(charge, [(0, 4e-6)], c_node=9.1e-12, t_stop=17e-6, t_release=3e-6,
                         hold_reset=True, iin_reset=iin_reset, **kwargs)


@pytest.mark.parametrize("charge", [0.96e-12, 1.0e-12, 1.04e-12])
def test_known_charge_from_the_release(tmp_path, charge):
    figures = release.analyse(write(tmp_path, make(charge)), PARAMS)
    assert figures["q_release_pc"] == pytest.approx(charge * 1e12, rel=2e-3)
    assert figures["n_release"] >= 40
    assert figures["cf_pf"] == pytest.approx(2.0, rel=0.01)


def test_charge_dumped_at_the_release_shows(tmp_path):
    # Cs left 0.5 V below vcm by reset takes 4.5 pC from the summing node at the release,
    # which about 50 counts must make up
    clean = release.analyse(write(tmp_path, make()), PARAMS)
    dumped = release.analyse(write(tmp_path, make(iin_reset=synthetic.VCM - 0.5)), PARAMS)
    assert clean["q_release_pc"] == pytest.approx(1.0, rel=2e-3)
    assert clean["q_release_pc"] - dumped["q_release_pc"] > 0.05


def test_no_release_gives_no_figure(tmp_path):
    data = make()
    data["en"][:] = 0.0
    with pytest.raises(MeasurementError, match="in_en"):
        release.analyse(write(tmp_path, data), PARAMS)


def test_truncated_run_gives_no_figure(tmp_path):
    with pytest.raises(MeasurementError, match="trace ends"):
        release.analyse(write(tmp_path, make()), dict(PARAMS, t_stop=18e-6))


def test_missing_parameter(tmp_path):
    params = dict(PARAMS)
    del params["i_in"]
    with pytest.raises(MeasurementError, match="i_in"):
        release.analyse(write(tmp_path, make()), params)


# powerup: the deck's own timing, 4 uA from the start, Cs on iin behind Sin
POWERUP_DECK = Path(__file__).resolve().parent.parent / "tb" / "powerup.sp"
# rst_n reaches the sequencer through two synchroniser clocks, then the 24-clock hold
SYNC_CLOCKS = 3
R_SIN = 3.5e3
# Sp holds iin as far below vcm as Sin holds it below sum in integrate, so closing Sin
# moves no charge
IIN_CLEAN = synthetic.VCM - 4e-6 * R_SIN


def powerup_params(csrc=65e-12):
    deck = deck_params(POWERUP_DECK)
    return dict(deck, csrc=csrc)


def make_powerup(charge=1e-12, csrc=65e-12, iin_reset=IIN_CLEAN, t_stop=None, r_sin=R_SIN):
    deck = deck_params(POWERUP_DECK)
    return synthetic.run(charge, [(0, deck["i_in"])], c_node=csrc + 0.1e-12, c_sum=0.1e-12,
                         r_sin=r_sin, t_stop=t_stop or deck["t_stop"],
                         t_release=deck["t_release"] + SYNC_CLOCKS * synthetic.CLOCK,
                         hold_reset=True, iin_reset=iin_reset)


def write_powerup(tmp_path, data, names=release.SIGNALS):
    path = tmp_path / "powerup.dat"
    synthetic.write_wrdata(path, data, names=names)
    return path


# The deck's window must hold the 40 counts at 1.12 pC, the top of powerup_count, and
# measure the charge at both ends of the row.
@pytest.mark.parametrize("csrc", [9e-12, 65e-12])
@pytest.mark.parametrize("charge", [0.88e-12, 1.0e-12, 1.12e-12])
def test_powerup_deck_window_at_the_ends_of_the_row(tmp_path, charge, csrc):
    data = make_powerup(charge, csrc)
    figures = release.analyse_powerup(write_powerup(tmp_path, data), powerup_params(csrc))
    assert figures["n4"] >= release.MIN_COUNTS
    assert figures["q4_pc"] == pytest.approx(charge * 1e12, rel=1e-3)
    assert abs(figures["q4_pc"] * 1e-12 - charge) <= figures["bound4_pct"] / 100 * charge


@pytest.mark.parametrize("r_sin", [0.0, R_SIN])
@pytest.mark.parametrize("csrc", [9e-12, 65e-12])
def test_powerup_clean_release_inside_its_bound(tmp_path, csrc, r_sin):
    iin_reset = synthetic.VCM - 4e-6 * r_sin
    data = make_powerup(1.003e-12, csrc, iin_reset=iin_reset, r_sin=r_sin)
    figures = release.analyse_powerup(write_powerup(tmp_path, data), powerup_params(csrc))
    assert figures["q4_pc"] == pytest.approx(1.003, rel=1e-3)
    assert abs(figures["q4_pc"] - 1.003) <= figures["bound4_pct"] / 100 * figures["q4_pc"]
    assert figures["cf_pf"] == pytest.approx(2.0, rel=0.01)
    assert abs(figures["iin_release_mv"]) < 0.5


# Cs 50 mV short of vcm when Sin closes dumps 3.25 pC at 65 pF and 0.45 pC at 9 pF into
# the first counts. A window opened 6.5 us after integrate began reads these traces at
# 1.0 pC. Counted from the release, the figure must leave its own bound.
@pytest.mark.parametrize("r_sin", [0.0, R_SIN])
@pytest.mark.parametrize("csrc, short", [(9e-12, 0.05), (65e-12, 0.02), (65e-12, 0.05)])
def test_powerup_charge_dumped_at_the_release_leaves_the_bound(tmp_path, csrc, short, r_sin):
    iin_reset = synthetic.VCM - 4e-6 * r_sin - short
    data = make_powerup(1.0e-12, csrc, iin_reset=iin_reset, r_sin=r_sin)
    figures = release.analyse_powerup(write_powerup(tmp_path, data), powerup_params(csrc))
    error = abs(figures["q4_pc"] - 1.0)
    assert error > figures["bound4_pct"] / 100 * figures["q4_pc"]
    assert figures["iin_release_mv"] < -0.5 * short * 1e3


def test_powerup_release_from_vcm_into_the_drop_across_sin(tmp_path):
    # An ideal Sp leaves iin at vcm, 14 mV above where integrate holds it behind 3.5 kohm,
    # and Cs then gives 0.91 pC to the chamber that no count carries
    data = make_powerup(1.0e-12, 65e-12, iin_reset=synthetic.VCM)
    figures = release.analyse_powerup(write_powerup(tmp_path, data), powerup_params())
    assert figures["iin_release_mv"] == pytest.approx(14.0, abs=0.5)
    assert figures["q4_pc"] - 1.0 > figures["bound4_pct"] / 100 * figures["q4_pc"]


def test_powerup_truncated_trace_gives_no_figure(tmp_path):
    data = make_powerup()
    cut = data["time"] < 25e-6
    short = {name: values[cut] for name, values in data.items()}
    with pytest.raises(MeasurementError, match="trace ends"):
        release.analyse_powerup(write_powerup(tmp_path, short), powerup_params())


def test_powerup_short_trace_gives_no_figure(tmp_path):
    data = make_powerup()
    short = {name: values[:5] for name, values in data.items()}
    with pytest.raises(MeasurementError):
        release.analyse_powerup(write_powerup(tmp_path, short), powerup_params())


def test_powerup_too_few_counts_gives_no_figure(tmp_path):
    # a run that ends where 40 counts cannot fit, whole up to its own t_stop
    data = make_powerup(t_stop=24e-6)
    params = dict(powerup_params(), t_stop=24e-6)
    with pytest.raises(MeasurementError, match="counts"):
        release.analyse_powerup(write_powerup(tmp_path, data), params)


def test_powerup_missing_enable_gives_no_figure(tmp_path):
    data = make_powerup()
    without = tuple(name for name in release.SIGNALS if name != "en")
    with pytest.raises(MeasurementError, match="fields"):
        release.analyse_powerup(write_powerup(tmp_path, data, names=without), powerup_params())
    data["en"][:] = 0.0
    with pytest.raises(MeasurementError, match="in_en"):
        release.analyse_powerup(write_powerup(tmp_path, data), powerup_params())
    data["en"][:] = math.nan
    with pytest.raises(MeasurementError, match="NaN"):
        release.analyse_powerup(write_powerup(tmp_path, data), powerup_params())


def test_powerup_main_prints_the_row_figure(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_powerup(tmp_path, make_powerup())
    (tmp_path / "run.sp").write_text(POWERUP_DECK.read_text())
    assert release.main(["--trace", "powerup.dat", "--powerup"]) == 0
    printed = capsys.readouterr().out
    assert "q4_pc = " in printed and "bound4_pct = " in printed
    (tmp_path / "powerup.dat").write_text("")
    assert release.main(["--trace", "powerup.dat", "--powerup"]) == 1
    printed = capsys.readouterr().out
    assert "failed" in printed and "q4_pc" not in printed


def test_powerup_dump_is_missed_by_a_window_opened_later():
    data = make_powerup(1.0e-12, 65e-12, iin_reset=IIN_CLEAN - 0.05)
    trace = Trace(data["time"], data["inj"], data["out"], data["sum"], data["iin"])
    deck = deck_params(POWERUP_DECK)
    integrate = deck["t_release"] + (synthetic.HOLD_CLOCKS + SYNC_CLOCKS) * synthetic.CLOCK
    late = charge_per_count(trace, deck["i_in"], 2e-12, 65.1e-12, integrate + 6.5e-6,
                            deck["t_stop"], 20, synthetic.CLOCK)
    assert late.charge == pytest.approx(1.0e-12, rel=1e-3, abs=0)
