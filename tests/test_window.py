import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/hc_sequencer.sv", "rtl/hc_window.sv", "rtl/hc_logic.sv",
           "tests/cases/hc_window_tb.sv"]


def test_window_directed_cases(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    image = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *(str(ROOT / s) for s in SOURCES)],
                   check=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    summary = re.search(r"^(\d+) passed, (\d+) failed$", run.stdout, re.M)
    assert summary, f"no summary line:\n{run.stdout}\n{run.stderr}"
    assert int(summary.group(2)) == 0, run.stdout
    assert int(summary.group(1)) >= 150
