import re
import subprocess
import sys

import numpy as np
import pytest

from hyalinecharge import power_bench
from test_logic_reset import synthesise, ROOT


def test_replay_keeps_each_edge_as_one_ramp(tmp_path):
    time = np.linspace(0, 1e-6, 100001)
    comp = 0.6 * (np.tanh((time - 0.3e-6) / 0.1e-9) - np.tanh((time - 0.6e-6) / 0.1e-9))
    edges, level = power_bench.replay(time, comp, 0.25e-6, 0.0, 1.2, tmp_path / "comp.inc")
    text = (tmp_path / "comp.inc").read_text()
    pairs = np.array([[float(a), float(b)] for a, b in re.findall(r"^\+ (\S+) (\S+)$", text, re.M)])
    assert edges == 2 and level == 0
    assert len(pairs) == 6
    assert pairs[0, 0] == 0 and pairs[0, 1] == 0
    assert np.all(np.diff(pairs[:, 0]) > 0)
    assert abs(np.interp(0.6, pairs[1:3, 1], pairs[1:3, 0]) - 0.05e-6) < 0.02e-9
    assert abs(np.interp(0.6, pairs[3:5, 1][::-1], pairs[3:5, 0][::-1]) - 0.35e-6) < 0.02e-9
    assert abs(pairs[-1, 0] - 0.75e-6) < 1e-12


def test_replay_starting_high(tmp_path):
    time = np.linspace(0, 1e-6, 100001)
    comp = np.where(time < 0.5e-6, 1.2, 0.0)
    edges, level = power_bench.replay(time, comp, 0.25e-6, 0.0, 1.2, tmp_path / "comp.inc")
    assert edges == 1 and level == 1


def test_comparator_events_alternate():
    time = np.linspace(0, 1e-6, 1001)
    comp = np.where((time > 0.3e-6) & (time < 0.6e-6), 1.2, 0.0)
    start, events = power_bench.comparator_events(time, comp, 0.6)
    assert start == 0
    assert [level for _, level in events] == [1, 0]
    assert abs(events[0][0] - 0.3e-6) < 2e-9 and abs(events[1][0] - 0.6e-6) < 2e-9


def test_edges_that_move_by_a_clock_are_refused():
    reference = np.array([1.0, 2.0, 3.0]) * 1e-6
    power_bench.same_edges(reference, reference + 0.4e-9, "a run")
    with pytest.raises(power_bench.BenchError):
        power_bench.same_edges(reference, reference + np.array([0, 0, 100e-9]), "a run")
    with pytest.raises(power_bench.BenchError):
        power_bench.same_edges(reference, reference[:2], "a run")


def test_gate_level_state_of_the_logic(tmp_path, monkeypatch):
    """The gate-level run on a comparator that stays high from 3.2 us injects every second
    clock once integrate has begun, and hands over a known state for every flop."""
    out = tmp_path / "syn"
    verilog = synthesise(ROOT, out)
    spice = out / "hc_logic.syn.spice"
    subprocess.run([sys.executable, str(ROOT / "syn/spice_netlist.py"), str(verilog),
                    str(power_bench.STDCELL), str(spice)], check=True)
    monkeypatch.setattr(power_bench, "LOGIC_VERILOG", verilog)

    flops = power_bench.flops(verilog, spice)
    assert len(flops) == 124
    states, inj, valid, counts = power_bench.gate_level_run(
        tmp_path, flops, 0, [(3.2e-6, 1)], 0.2e-6, 4.0261e-6, 5.5e-6)
    assert len(states) == 124
    assert len(inj) >= 10 and np.allclose(np.diff(inj), 200e-9)
    assert np.allclose(np.diff(valid), power_bench.WINDOW_LEN * 100e-9)
    # a window of five clocks holds two or three injections
    assert counts in (2, 3)

    power_bench.state_file(flops, states, 1.2, tmp_path / "state.inc")
    text = (tmp_path / "state.inc").read_text()
    held = re.findall(r"^Bhold_\w+ (xlogic\.x\w+\.net[2456]) 0 i=10m\*\(v\(\1\)-(0|1\.2)\)\*v\(force\)$",
                      text, re.M)
    assert len(held) == len(text.splitlines()) - 1 >= 2 * 124
    negative_edge = [name for name, (_, clk, _) in states.items() if clk]
    assert len(negative_edge) == 1


def test_bench_outside_signoff_gives_no_figure(monkeypatch, capsys):
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(key, raising=False)
    assert power_bench.main() != 0
    assert not re.search(r"^\w+ = ", capsys.readouterr().out, re.M)


def test_each_supply_and_both():
    analog = {"p_analog_mw": 0.8, "p_shift_mw": 0.02}
    logic = {"p_logic_mw": 0.03, "p_clock_pin_mw": 0.007}
    power = power_bench.supplies(analog, logic)
    assert power["p_vdda_mw"] == pytest.approx(0.8, rel=1e-12)
    assert power["p_vddd_mw"] == pytest.approx(0.057, rel=1e-12)
    assert power["p_total_mw"] == pytest.approx(0.857, rel=1e-12)
    with pytest.raises(KeyError):
        power_bench.supplies(analog, {"p_logic_mw": 0.03})
