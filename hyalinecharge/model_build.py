"""Builds the model's harness with Verilator: python3 -m hyalinecharge.model_build [OUT]."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "model"
SOURCES = ["model/hc_cfc_bench.vlt", "rtl/hc_sequencer.sv", "rtl/hc_window.sv",
           "rtl/hc_logic.sv", "model/hc_cfc_model.sv", "model/hc_cfc_bench.sv",
           "model/harness.cpp"]
EXECUTABLE = "hc_cfc_bench"


def command(out):
    out = Path(out).resolve()
    return ["verilator", "--cc", "--exe", "--build", "--build-jobs", "1", "-j", "1", "-Wall",
            "--top-module", "hc_cfc_bench", "-Mdir", str(out / "obj"),
            "-o", str(out / EXECUTABLE),
            "-MAKEFLAGS", "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2", "-CFLAGS", "-O2",
            *[str(ROOT / source) for source in SOURCES]]


def build(out=OUT):
    """Builds the harness into out and returns its path; raises on a failed build."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(command(out), capture_output=True, text=True)
    (out / "build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"verilator failed, see {out / 'build.log'}")
    return out / EXECUTABLE


def stale(executable):
    """True if executable is missing or older than a source of the model."""
    executable = Path(executable)
    if not executable.exists():
        return True
    built = executable.stat().st_mtime
    return any((ROOT / source).stat().st_mtime > built for source in SOURCES)


if __name__ == "__main__":
    try:
        print(build(Path(sys.argv[1]) if len(sys.argv) > 1 else OUT))
    except RuntimeError as error:
        print(error, file=sys.stderr)
        sys.exit(1)
