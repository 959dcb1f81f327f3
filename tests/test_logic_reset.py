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


@pytest.fixture(scope="module")
def faulty(tmp_path_factory):
    """A copy of the RTL with the deliberate test bug of tests/faults/window_no_reset.patch."""
    copy = tmp_path_factory.mktemp("fault")
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    subprocess.run(["patch", "-s", "-p1", "-i", str(ROOT / "tests/faults/window_no_reset.patch")],
                   cwd=copy, check=True)
    return copy


def test_rtl_and_gates_leave_no_unknown_output(netlist, tmp_path):
    assert logic_bench.reset_test(tmp_path, "rtl", logic_bench.RTL) == 0
    assert logic_bench.reset_test(tmp_path, "gates", [netlist, *logic_bench.CELL_MODELS]) == 0
    log = figures((tmp_path / "reset_gates.log").read_text())
    assert log["outputs"] == 39
    assert log["unknown_at_start"] > 30


def test_a_register_left_out_of_reset_is_seen(faulty, tmp_path):
    rtl = [faulty / "rtl" / p.name for p in logic_bench.RTL]
    assert logic_bench.reset_test(tmp_path, "rtl", rtl) == 64
    gates = synthesise(faulty, tmp_path / "syn")
    assert logic_bench.reset_test(tmp_path, "gates", [gates, *logic_bench.CELL_MODELS]) == 64


def test_bench_prints_unknown_outputs_and_failures(netlist, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic_bench, "NETLIST", netlist)
    monkeypatch.setattr(logic_bench, "model_bench", lambda work: 3)
    assert logic_bench.main(["--out", str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out) == {"unknown_outputs_rtl": 0,
                                                "unknown_outputs_gates": 0,
                                                "unknown_outputs": 0, "failures": 3}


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
