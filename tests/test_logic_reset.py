import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from hyalinecharge import logic_bench

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = logic_bench.KIT / "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def synthesise(project, out):
    assert shutil.which("yosys"), "yosys is not on PATH"
    out.mkdir(parents=True, exist_ok=True)
    run = subprocess.run(["yosys", "-q", "-c", str(ROOT / "syn/hc_logic.tcl")], cwd=project,
                         capture_output=True, text=True,
                         env=dict(os.environ, TMPDIR="/tmp", LIBERTY=str(LIBERTY), OUT=str(out)))
    assert run.returncode == 0, run.stdout + run.stderr
    return out / "hc_logic.syn.v"


def figures(text):
    return {k: int(v) for k, v in re.findall(r"^(\w+) = (\d+)$", text, re.M)}


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return synthesise(ROOT, tmp_path_factory.mktemp("syn"))


def patched(tmp_path_factory, name):
    """A copy of the RTL with the deliberate test bug of tests/faults/NAME.patch."""
    copy = tmp_path_factory.mktemp(name)
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    subprocess.run(["patch", "-s", "-p1", "-i", str(ROOT / f"tests/faults/{name}.patch")],
                   cwd=copy, check=True)
    return copy


@pytest.fixture(scope="module")
def window_no_reset(tmp_path_factory):
    return patched(tmp_path_factory, "window_no_reset")


@pytest.fixture(scope="module")
def isolate_no_reset(tmp_path_factory):
    return patched(tmp_path_factory, "isolate_no_reset")


def test_rtl_and_gates_leave_no_unknown_output(netlist, tmp_path):
    assert logic_bench.reset_test(tmp_path, "rtl", logic_bench.RTL) == (0, 0)
    assert logic_bench.reset_test(tmp_path, "gates", [netlist, *logic_bench.CELL_MODELS]) == (0, 0)
    for view in ("rtl", "gates"):
        log = figures((tmp_path / f"reset_{view}.log").read_text())
        assert log["outputs"] == 39
        assert log["unknown_at_start"] > 30
        assert log["missed"] == 0
        # both edges of every clock from rst_n low to the end
        assert log["edges"] == 589


def test_a_register_left_out_of_reset_is_seen(window_no_reset, tmp_path):
    # n_counts is unknown on every edge until the first window after the hold ends
    rtl = [window_no_reset / "rtl" / p.name for p in logic_bench.RTL]
    assert logic_bench.reset_test(tmp_path, "rtl", rtl)[0] > 32 * 40
    gates = synthesise(window_no_reset, tmp_path / "syn")
    assert logic_bench.reset_test(tmp_path, "gates", [gates, *logic_bench.CELL_MODELS])[0] > 32 * 40


def test_isolate_flop_left_out_of_reset_is_seen(isolate_no_reset, tmp_path):
    # The mode flop is seen only through in_en, from the end of the first hold on. The
    # earlier test, which looked five clocks after the release, passed it.
    rtl = [isolate_no_reset / "rtl" / p.name for p in logic_bench.RTL]
    assert logic_bench.reset_test(tmp_path, "rtl", rtl)[0] > 2 * 200
    log = (tmp_path / "reset_rtl.log").read_text()
    assert re.search(r"^unknown in_en on \d+ edges$", log, re.M)
    gates = synthesise(isolate_no_reset, tmp_path / "syn")
    assert logic_bench.reset_test(tmp_path, "gates", [gates, *logic_bench.CELL_MODELS])[0] > 2 * 200


def test_reset_test_that_skips_a_state_counts_failures(tmp_path, monkeypatch, capsys):
    # the same test without its held comparator run never raises overload
    bench = tmp_path / "short_tb.sv"
    text = logic_bench.RESET_TB.read_text()
    assert text.count("comp_high(4000);") == 1
    bench.write_text(text.replace("comp_high(4000);", "comp_high(150);"))
    monkeypatch.setattr(logic_bench, "RESET_TB", bench)
    unknown, missed = logic_bench.reset_test(tmp_path, "rtl", logic_bench.RTL)
    assert unknown == 0 and missed >= 2
    out = capsys.readouterr().out
    assert re.search(r"^reset test of the rtl view missed: 24 injections", out, re.M)
    assert re.search(r"^reset test of the rtl view missed: overload", out, re.M)


def test_reset_test_with_unlisted_missed_states_fails(tmp_path, monkeypatch):
    bench = tmp_path / "unlisted_tb.sv"
    text = logic_bench.RESET_TB.read_text()
    assert text.count('$display("missed %s", what);') == 1
    text = text.replace('$display("missed %s", what);', "")
    bench.write_text(text.replace("comp_high(4000);", "comp_high(150);"))
    monkeypatch.setattr(logic_bench, "RESET_TB", bench)
    with pytest.raises(logic_bench.BenchError, match="missed states listed"):
        logic_bench.reset_test(tmp_path, "rtl", logic_bench.RTL)


def test_bench_prints_unknown_outputs_and_failures(netlist, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic_bench, "NETLIST", netlist)
    monkeypatch.setattr(logic_bench, "model_bench", lambda work: 3)
    assert logic_bench.main(["--out", str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out) == {"unknown_outputs_rtl": 0,
                                                "unknown_outputs_gates": 0,
                                                "unknown_outputs": 0, "failures_model": 3,
                                                "failures_edges_rtl": 0,
                                                "failures_edges_gates": 0,
                                                "failures_reset_rtl": 0,
                                                "failures_reset_gates": 0, "failures": 3}


def test_bench_that_cannot_run_its_cases_gives_no_figure(netlist, tmp_path, monkeypatch,
                                                         capsys):
    def broken(work):
        raise logic_bench.BenchError("self-checking bench: no summary line")

    monkeypatch.setattr(logic_bench, "NETLIST", netlist)
    monkeypatch.setattr(logic_bench, "model_bench", broken)
    assert logic_bench.main(["--out", str(tmp_path)]) != 0
    assert figures(capsys.readouterr().out) == {}


def test_bench_without_icarus_gives_no_figure(netlist, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic_bench, "NETLIST", netlist)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert logic_bench.main(["--out", str(tmp_path)]) != 0
    assert figures(capsys.readouterr().out) == {}


def test_bench_without_netlist_gives_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic_bench, "NETLIST", tmp_path / "missing.syn.v")
    assert logic_bench.main(["--out", str(tmp_path)]) != 0
    assert figures(capsys.readouterr().out) == {}


def test_bench_with_an_unreadable_log_gives_no_figure(netlist, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic_bench, "NETLIST", netlist)
    monkeypatch.setattr(logic_bench, "FIGURES", logic_bench.FIGURES + ("unknown_nowhere",))
    assert logic_bench.main(["--out", str(tmp_path)]) != 0
    assert figures(capsys.readouterr().out) == {}
