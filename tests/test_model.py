import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from hyalinecharge import model_bench, model_build

ROOT = Path(__file__).resolve().parent.parent
PARAMETERS = ROOT / "tests" / "cases" / "model_bench_typical.params"
CODE = 15


@pytest.fixture(scope="session")
def harness(tmp_path_factory):
    """The harness of build/model when it is up to date, else one built for this session."""
    built = model_build.OUT / model_build.EXECUTABLE
    if not model_build.stale(built):
        return built
    return model_build.build(tmp_path_factory.mktemp("model"))


def read(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        if line and not line.startswith("#"):
            key, value = line.split()
            values[key] = float(value)
    return values


def write(path, values):
    path.write_text("".join(f"{key} {value!r}\n" for key, value in values.items()))
    return path


def run(harness, parameters, *options):
    result = subprocess.run([str(harness), "--params", str(parameters), *options],
                            capture_output=True, text=True)
    return result, model_bench.figures_of(result.stdout)


def counts(harness, parameters, current, window, code=CODE, *options):
    result, found = run(harness, parameters, "--code", str(code), "--current", repr(current),
                        "--window", repr(window), *options)
    assert result.returncode == 0, result.stderr
    return found


def residual_at(values, cs):
    low, high = values["cs_low"], values["cs_high"]
    x = min(max(cs, low), high)
    return values["residual_low"] + (values["residual_high"] - values["residual_low"]) \
        * (x - low) / (high - low)


def charge_per_count(values, current, code=CODE, cs=65e-12):
    """The charge of one count by the model's own equations, in the linear range."""
    q_code = values["q_base"] + sum(values[f"q_bit{k}"] for k in range(5) if code >> k & 1)
    lag = (current + values["i_leak"]) / values["cf"] / (2 * math.pi * values["gbw"])
    return q_code * (1 - residual_at(values, cs)) + values["c_array"] * lag


def expected_counts(values, current, window, code=CODE, cs=65e-12):
    """Counts from reset: the first once out has climbed from vcm + vos to the upper trip
    point, then one for every further charge of a count."""
    first = values["cf"] * (values["vtrip_hi"] - values["vcm"] - values["vos"])
    taken = (current + values["i_leak"]) * window
    return math.floor((taken - first) / charge_per_count(values, current, code, cs)) + 1


@pytest.mark.parametrize("current", [1e-9, 100e-9, 2e-6])
def test_known_current_gives_known_count(harness, current):
    values = read(PARAMETERS)
    window = 0.01
    found = counts(harness, PARAMETERS, current, window)
    assert abs(found["n_counts_1"] - expected_counts(values, current, window)) <= 1
    assert found["overload_1"] == 0


def test_trim_code_sets_the_charge(harness):
    values = read(PARAMETERS)
    low = counts(harness, PARAMETERS, 100e-9, 0.01, code=0)["n_counts_1"]
    high = counts(harness, PARAMETERS, 100e-9, 0.01, code=31)["n_counts_1"]
    assert abs(low - expected_counts(values, 100e-9, 0.01, code=0)) <= 1
    assert abs(high - expected_counts(values, 100e-9, 0.01, code=31)) <= 1
    assert low > high * 1.3


def test_half_the_charge_doubles_the_count(harness, tmp_path):
    values = read(PARAMETERS)
    halved = dict(values)
    for key in ["q_base", "c_array"] + [f"q_bit{k}" for k in range(5)]:
        halved[key] = 0.5 * values[key]
    single = counts(harness, PARAMETERS, 100e-9, 0.01)["n_counts_1"]
    double = counts(harness, write(tmp_path / "halved.params", halved), 100e-9, 0.01)
    assert abs(double["n_counts_1"] - expected_counts(halved, 100e-9, 0.01)) <= 1
    assert abs(double["n_counts_1"] - 2 * single) <= 3


def test_current_into_the_node_gives_no_count(harness):
    found = counts(harness, PARAMETERS, -100e-9, 0.01)
    assert found["n_counts_1"] == 0
    assert found["out_end_v"] < 1.5


def test_leakage_sign(harness, tmp_path):
    """Isolated, the node integrates its own isolate-state leakage: charge lost from it
    counts. The integrate-state leakage has the other sign, so a swap shows."""
    values = read(PARAMETERS)
    losing = write(tmp_path / "losing.params", dict(values, i_leak_isolate=1e-12, i_leak=-1e-12))
    gaining = write(tmp_path / "gaining.params", dict(values, i_leak_isolate=-1e-12, i_leak=1e-12))
    lost = counts(harness, losing, 1e-6, 5.0, CODE, "--isolate")
    gained = counts(harness, gaining, 1e-6, 5.0, CODE, "--isolate")
    assert lost["n_counts_1"] == pytest.approx(5 * 1e-12 / 1e-12, abs=1.5)
    assert gained["n_counts_1"] == 0


@pytest.mark.parametrize("current", [30e-12, 3e-9, 300e-9, 1e-6, 4.4e-6])
def test_skipped_clocks_count_as_every_clock(harness, current):
    window = 0.3 if current < 1e-9 else 0.005
    skipped = counts(harness, PARAMETERS, current, window, CODE, "--windows", "2")
    stepped = counts(harness, PARAMETERS, current, window, CODE, "--windows", "2",
                     "--every-clock")
    for name in ("n_counts_1", "n_counts_2", "overload_1", "overload_2", "clocks",
                 "out_end_v", "sum_end_v"):
        assert skipped[name] == stepped[name], name
    assert stepped["evaluated_clocks"] == stepped["clocks"]
    if current <= 300e-9:
        assert skipped["evaluated_clocks"] < 0.5 * skipped["clocks"]


@pytest.mark.parametrize("current", [30e-12, 300e-9])
def test_skipped_clocks_count_as_every_clock_after_a_lead(harness, current):
    window, lead = (0.3, 0.05) if current < 1e-9 else (0.005, 1e-3)
    skipped = counts(harness, PARAMETERS, current, window, CODE, "--windows", "2",
                     "--lead", repr(lead))
    stepped = counts(harness, PARAMETERS, current, window, CODE, "--windows", "2",
                     "--lead", repr(lead), "--every-clock")
    for name in ("lead_counts", "n_counts_1", "n_counts_2", "clocks", "out_end_v"):
        assert skipped[name] == stepped[name], name


def test_burst_above_full_scale(harness):
    """10 uA for 10 us: the sequencer runs at its ceiling, overload rises, and the sag of
    the railed node makes every count carry more than its charge."""
    for cs, fewest, most in ((9e-12, 40, 80), (65e-12, 60, 95)):
        found = counts(harness, PARAMETERS, 0.0, 1e-4, CODE, "--cs", repr(cs),
                       "--step", "1e-5:1e-5", "--step", "2e-5:0")
        assert found["overload_1"] == 1
        assert fewest <= found["n_counts_1"] <= most


def test_full_scale_without_overload(harness):
    found = counts(harness, PARAMETERS, 4e-6, 1e-3, CODE, "--windows", "2")
    assert found["overload_1"] == 0 and found["overload_2"] == 0


def setting(text, key, value):
    """text with key's line given value, or left out for None."""
    lines = [line for line in text.splitlines() if line.split()[:1] != [key]]
    return "\n".join(lines + ([f"{key} {value}"] if value is not None else [])) + "\n"


@pytest.mark.parametrize("edit, message", [
    (lambda text: None, "cannot read"),
    (lambda text: "", "no value for vcm"),
    (lambda text: setting(text, "cf", None), "no value for cf"),
    (lambda text: setting(text, "residual_low", None), "no value for residual_low"),
    (lambda text: setting(text, "i_leak_isolate", None), "no value for i_leak_isolate"),
    (lambda text: text + "gain 3\n", "unknown parameter gain"),
    (lambda text: text + "residual 0.003\n", "unknown parameter residual"),
    (lambda text: setting(text, "cf", "2p"), "not a number"),
    (lambda text: setting(text, "cf", "abc"), "not a number"),
    (lambda text: setting(text, "cf", ""), "has no value"),
    (lambda text: setting(text, "cf", "2.0029e-12 2"), "more than one value"),
    (lambda text: setting(text, "cf", "2.0029e-9"), "outside"),
    (lambda text: setting(text, "i_leak", "2e-10"), "outside"),
    (lambda text: setting(text, "gbw", "nan"), "not a number"),
    (lambda text: setting(text, "vtrip_lo", "2.1"), "must lie below"),
    (lambda text: setting(text, "cs_low", "7e-11"), "must lie below"),
    (lambda text: text + "vcm 1.5\n", "given twice"),
])
def test_bad_parameter_file_gives_no_figure(harness, tmp_path, edit, message):
    text = edit(PARAMETERS.read_text())
    path = tmp_path / "model.params"
    if text is not None:
        path.write_text(text)
    result, found = run(harness, path, "--code", "15", "--current", "1e-9", "--window", "1e-3")
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""
    assert found == {}


@pytest.mark.parametrize("options", [
    ["--code", "32", "--current", "1e-9", "--window", "1e-3"],
    ["--code", "15", "--current", "1n", "--window", "1e-3"],
    ["--code", "15", "--current", "1e-9", "--window", "1.5e-8"],
    ["--code", "15", "--window", "1e-3"],
    ["--code", "15", "--current", "1e-9", "--window", "1e-3", "--cs", "65"],
    ["--code", "15", "--current", "1e-9", "--window", "1e-3", "--lead", "1e-8"],
    ["--code", "15", "--current", "1e-9", "--window", "1e-3", "--lead", "1.5e-8"],
])
def test_bad_option_gives_no_figure(harness, options):
    result, found = run(harness, PARAMETERS, *options)
    assert result.returncode != 0 and result.stdout == "" and found == {}


def test_written_parameters_read_back(harness, tmp_path):
    values = read(PARAMETERS)
    path = tmp_path / "written.params"
    model_bench.write_parameters(path, values, "written by the test")
    assert read(path) == pytest.approx(values, rel=1e-9, abs=0)
    assert counts(harness, path, 1e-9, 0.01)["n_counts_1"] == \
        counts(harness, PARAMETERS, 1e-9, 0.01)["n_counts_1"]


def test_figures_are_read_strictly():
    text = "ugf_hz              =  4.410293e+07\npm_deg = 120.467\nDoing analysis at TEMP = 27\n" \
           "q0 = -8.4e-13 from= 6e-08 to= 4.6e-07\nc_par_ff = \n"
    assert model_bench.figures_of(text) == {"ugf_hz": 4.410293e7, "pm_deg": 120.467,
                                            "q0": -8.4e-13}


def test_deck_takes_cells_from_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt hc_core a b\nR1 a b 1\n.ends hc_core\n")
    header = "* typical\n.temp 27\n.param vdd=3.3\n"
    text = model_bench.deck(model_bench.LOOP, "title", header, netlist, -15.0,
                            {"csrc": "65p"}, ["echo extra"])
    assert text.splitlines()[0] == "title"
    assert ".temp -15" in text and ".temp 27" not in text
    assert ".param csrc=65p" in text
    assert "hc_core.spice" not in text.split(".control")[0].replace("* ../cells/hc_core.spice", "")
    assert "echo extra\n.endc" in text
    with pytest.raises(model_bench.BenchError):
        model_bench.deck(model_bench.LOOP, "title", "* no temperature\n", netlist, 27.0, {}, [])


@pytest.mark.parametrize("options", [[], ["--low-end"]])
def test_bench_without_its_run_fails_with_no_figure(tmp_path, options):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "hyalinecharge.model_bench", *options],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert model_bench.figures_of(result.stdout) == {}
    assert "model bench failed" in result.stdout


@pytest.fixture
def bench_harness(harness, monkeypatch):
    monkeypatch.setattr(model_bench, "HARNESS", harness)
    return harness


def test_first_window_misses_a_count_that_later_ones_read(bench_harness):
    """10 pA over 10 s holds about 100.6 counts of charge. The first window after reset
    starts out at vcm and reads 100 (0 %); later windows read 100 or 101, and the point
    must report +1 %."""
    values = read(PARAMETERS)
    x = (10e-12 + values["i_leak"]) * 10.0 / charge_per_count(values, 10e-12)
    assert math.floor(x) == 100 and 0.1 < x - 100 < 0.9
    error, first = model_bench.linearity_point(PARAMETERS, CODE, 10e-12, 10.0)
    assert first == pytest.approx(0.0, abs=1e-9)
    assert error == pytest.approx(1.0, abs=1e-9)


def test_point_of_many_counts_takes_both_readings(bench_harness, monkeypatch):
    """From MANY_COUNTS up a point is one window after a lead, read as N - 1 and N + 1."""
    monkeypatch.setattr(model_bench, "MANY_COUNTS", 1e3)
    current, window = 1e-6, 0.01
    found = counts(bench_harness, PARAMETERS, current, window, CODE, "--lead",
                   repr(model_bench.lead_for(current)))
    n = found["n_counts_1"]
    error, first = model_bench.linearity_point(PARAMETERS, CODE, current, window)
    assert first is None
    low, high = (model_bench.error_pct(m, current, window) for m in (n - 1, n + 1))
    assert error == (low if abs(low) > abs(high) else high)
    assert abs(n - (current + read(PARAMETERS)["i_leak"]) * window
               / charge_per_count(read(PARAMETERS), current)) < 1.5


def test_lead_window_comes_first(harness):
    """The leading window holds the start from vcm; the windows after it are whole counts."""
    values = read(PARAMETERS)
    current, lead, window = 1e-6, 1e-3, 0.01
    found = counts(harness, PARAMETERS, current, window, CODE, "--lead", repr(lead),
                   "--windows", "2")
    assert abs(found["lead_counts"] - expected_counts(values, current, lead)) <= 1
    x = (current + values["i_leak"]) * window / charge_per_count(values, current)
    for w in (1, 2):
        assert math.floor(x) <= found[f"n_counts_{w}"] <= math.floor(x) + 1
    plain = counts(harness, PARAMETERS, current, window, CODE)
    assert "lead_counts" not in plain


@pytest.mark.parametrize("cs, weight", [(9e-12, 0.0), (65e-12, 1.0), (37e-12, 0.5),
                                        (1e-12, 0.0), (200e-12, 1.0)])
def test_residual_follows_cs(harness, cs, weight):
    """Straight between the runs at 9 and 65 pF, held beyond them."""
    values = read(PARAMETERS)
    found = counts(harness, PARAMETERS, 100e-9, 0.01, CODE, "--cs", repr(cs))
    expected = values["residual_low"] + weight * (values["residual_high"] - values["residual_low"])
    assert found["residual"] == pytest.approx(expected, rel=1e-6)
    assert abs(found["n_counts_1"] - expected_counts(values, 100e-9, 0.01, cs=cs)) <= 1


def test_residual_at_small_cs_moves_the_count(harness, tmp_path):
    """A residual 1 % larger at 9 pF gives about 1 % more counts there, and none at 65 pF."""
    values = read(PARAMETERS)
    raised = values["residual_low"] + 0.01
    moved = write(tmp_path / "moved.params", dict(values, residual_low=raised))
    for cs in (9e-12, 65e-12):
        before = counts(harness, PARAMETERS, 1e-6, 0.01, CODE, "--cs", repr(cs))["n_counts_1"]
        after = counts(harness, moved, 1e-6, 0.01, CODE, "--cs", repr(cs))["n_counts_1"]
        if cs < 10e-12:
            ratio = (1 - values["residual_low"]) / (1 - raised)
            assert after == pytest.approx(before * ratio, rel=2e-4)
        else:
            assert after == before


@pytest.mark.parametrize("values, expected", [([-2.0, 1.0], -2.0), ([1.0, -2.0], -2.0),
                                              ([0.5, 1.5], 1.5), ([1.5, 0.5], 1.5),
                                              ([8.3e-15, 7.4e-15], 8.3e-15),
                                              ([7.4e-15, 8.3e-15], 8.3e-15)])
def test_worst_is_the_largest_magnitude(values, expected):
    assert model_bench.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.worst([])


HEADER = """* typical
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_typ
.lib /kit/models/cornerHBT.lib hbt_typ
.lib /kit/models/cornerDIO.lib dio_tt
.option seed=1 method=gear
.temp 27
.param vdd=3.3
.param vddd=1.2
"""


def test_corner_header_takes_the_other_corner():
    table = model_bench.corners()
    slow = [corner for corner in table.values() if corner["process"] == "ss"]
    assert len(slow) == 1
    text = model_bench.corner_header(HEADER, slow[0], 55)
    for line in ("cornerMOSlv.lib mos_ss", "cornerMOShv.lib mos_ss", "cornerRES.lib res_wcs",
                 "cornerCAP.lib cap_wcs", "cornerHBT.lib hbt_wcs", "cornerDIO.lib dio_ss",
                 ".temp 55", ".param vdd=3\n", ".param vddd=1.08"):
        assert line in text, line
    assert "mos_tt" not in text and ".temp 27" not in text


@pytest.mark.parametrize("edit", [
    lambda text: text.replace(".lib /kit/models/cornerDIO.lib dio_tt\n", ""),
    lambda text: text + ".lib /kit/models/cornerRES.lib res_typ\n",
    lambda text: text.replace(".param vddd=1.2\n", ""),
    lambda text: text.replace(".temp 27\n", ""),
])
def test_corner_header_refuses_a_header_it_cannot_follow(edit):
    corner = {"name": "fast_hot", "process": "ff", "vdd": 3.6, "temp": 55, "res": "bcs",
              "cap": "bcs", "hbt": "bcs", "params": {"vddd": 1.32}}
    with pytest.raises(model_bench.BenchError):
        model_bench.corner_header(edit(HEADER), corner, 55)


def test_corners_of_a_missing_file_fail(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.corners(tmp_path / "none.toml")
    (tmp_path / "empty.toml").write_text("kit = 'nokit'\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.corners(tmp_path / "empty.toml")


def test_leak_deck_isolate_state(tmp_path):
    """The leak deck's default is the integrate state; the bench sets isolate=1."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt hc_core a b\nR1 a b 1\n.ends hc_core\n")
    default = model_bench.deck(model_bench.LEAK, "title", HEADER, netlist, 55.0, {}, [])
    isolate = model_bench.deck(model_bench.LEAK, "title", HEADER, netlist, 55.0,
                               {"isolate": 1}, [])
    assert ".param isolate=0" in default and ".param isolate=1" not in default
    assert ".param isolate=1" in isolate and ".param isolate=0" not in isolate
