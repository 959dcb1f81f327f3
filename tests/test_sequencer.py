import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_sequencer_directed_cases(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    image = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl/hc_sequencer.sv"),
                    str(ROOT / "tests/cases/hc_sequencer_tb.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    summary = re.search(r"^(\d+) passed, (\d+) failed$", run.stdout, re.M)
    assert summary, f"no summary line:\n{run.stdout}\n{run.stderr}"
    assert int(summary.group(2)) == 0, run.stdout
    assert int(summary.group(1)) >= 20


def test_sequencer_synthesises(tmp_path):
    assert shutil.which("yosys"), "yosys is not on PATH"
    run = subprocess.run(["yosys", "-q", "-p", f"read_slang {ROOT / 'rtl/hc_sequencer.sv'}; "
                          "synth -top hc_sequencer; check -assert"],
                         capture_output=True, text=True, cwd=tmp_path,
                         env=dict(os.environ, TMPDIR="/tmp"))
    assert run.returncode == 0, run.stderr
