import re
import shutil
import subprocess
from pathlib import Path

import pytest

from hyalinecharge import logic_bench

from test_logic_reset import synthesise

ROOT = Path(__file__).resolve().parent.parent


def failed(view, work):
    return re.findall(r"^FAIL (\S+):", (work / f"edges_{view}.log").read_text(), re.M)


@pytest.fixture(scope="module")
def last_clock_slip(tmp_path_factory):
    """A copy of the RTL with the deliberate test bug of tests/faults/window_last_clock.patch."""
    copy = tmp_path_factory.mktemp("slip")
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    subprocess.run(["patch", "-s", "-p1", "-i", str(ROOT / "tests/faults/window_last_clock.patch")],
                   cwd=copy, check=True)
    return copy


def test_rtl_and_gates_pass_every_case(tmp_path):
    assert logic_bench.NETLIST.exists(), "run make build first"
    assert logic_bench.edge_cases(tmp_path, "rtl", logic_bench.RTL) == 0
    gates = [logic_bench.NETLIST, *logic_bench.CELL_MODELS]
    assert logic_bench.edge_cases(tmp_path, "gates", gates) == 0
    for view in ("rtl", "gates"):
        log = (tmp_path / f"edges_{view}.log").read_text()
        assert len(re.findall(r"^PASS ", log, re.M)) == 32
        # the edge 1 ps before a rising edge is sampled one clock earlier than 1 ps after it
        assert "PASS comp_1ps_before_rise.latency: injection on rising edge 1 " in log
        assert "PASS comp_1ps_after_rise.latency: injection on rising edge 2 " in log
        assert "PASS count_on_last_clock.placed" in log


def test_count_lost_on_a_window_last_clock_is_seen(last_clock_slip, tmp_path):
    rtl = [last_clock_slip / "rtl" / p.name for p in logic_bench.RTL]
    assert logic_bench.edge_cases(tmp_path, "rtl", rtl) > 0
    gates = synthesise(last_clock_slip, tmp_path / "syn")
    assert logic_bench.edge_cases(tmp_path, "gates", [gates, *logic_bench.CELL_MODELS]) > 0
    for view in ("rtl", "gates"):
        found = failed(view, tmp_path)
        assert "count_on_last_clock.windows" in found
        assert "count_on_last_clock.window_sum" in found
        assert "held_over_windows.window_sum" in found
        # a count inside a window is still counted
        assert "comp_1ps_after_rise.window_sum" not in found


def bench_printing(tmp_path, monkeypatch, body):
    bench = tmp_path / "fake_tb.sv"
    bench.write_text("module fake_tb;\n    initial begin\n" + body + "    end\nendmodule\n")
    monkeypatch.setattr(logic_bench, "EDGES_TB", bench)


def lines(*text):
    return "".join(f'        $display("{line}");\n' for line in text)


WHOLE = (["checks planned = 8"] + [f"PASS {case}.x: text" for case in logic_bench.EDGE_CASES]
         + ["checks = 8", "failures = 0"])


def test_whole_output_of_a_stand_in_is_read(tmp_path, monkeypatch):
    bench_printing(tmp_path, monkeypatch, lines(*WHOLE) + "        $finish;\n")
    assert logic_bench.edge_cases(tmp_path, "rtl", logic_bench.RTL) == 0


@pytest.mark.parametrize("body, message", [
    (lines(*WHOLE), "did not end at its \\$finish"),
    (lines(*WHOLE[:-3], "checks = 7", "failures = 0") + "        $finish;\n",
     "7 checks ran of the 8"),
    (lines(*[line.replace("held_over_windows", "held") for line in WHOLE]) + "        $finish;\n",
     "no check of held_over_windows"),
    (lines(*WHOLE) + '        $display("%0d", 1 / 0);\n        $finish;\n', "not understood"),
    (lines(*WHOLE) + "        $fatal(1, \"budget\");\n", "vvp failed"),
], ids=["no_finish", "stale_count", "case_missing", "stray_line", "fatal"])
def test_output_that_is_not_whole_gives_no_figure(tmp_path, monkeypatch, body, message):
    bench_printing(tmp_path, monkeypatch, body)
    with pytest.raises(logic_bench.BenchError, match=message):
        logic_bench.edge_cases(tmp_path, "rtl", logic_bench.RTL)
