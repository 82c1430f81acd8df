# ------------------------------------------------------------------------------
# record.py : records the ngspice runs of the spec-variant sizings
# ------------------------------------------------------------------------------
#
# Run from the project's root, after any change to a sizing deck:
#   python3 tests/cases/size/record.py [NAME ...]

import os
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path[:0] = [str(ROOT), str(ROOT / "tests")]

from dayvar import ngspice                  # noqa: E402
from dayvar.cli import main                 # noqa: E402
from recorded import Recorder               # noqa: E402

HERE     = Path(__file__).resolve().parent
VARIANTS = ("budget_3300", "budget_300u", "budget_2500", "target_1950")


def ngspice_version() -> str:
    found = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    return next((line.strip("* ").strip() for line in found.splitlines() if "ngspice-" in line), "ngspice")


def record(name, jobs):
    recorder = Recorder().install()
    started, cpu = time.monotonic(), ngspice.children_cpu()
    with tempfile.TemporaryDirectory() as scratch:
        status = main(["size", str(HERE / f"{name}.toml"), "--out", str(Path(scratch) / "design"),
                       "--scratch", str(Path(scratch) / "runs"), "--jobs", str(jobs)])
    seconds, cpu = time.monotonic() - started, ngspice.children_cpu() - cpu
    ops = sum(line.startswith("op ") for line in recorder.lines.values())
    transients = len(recorder.lines) - ops
    head = (f"# Recorded by 'python3 tests/cases/size/record.py {name}' with {ngspice_version()}: "
            f"dayvar size exited {status} after {ops} operating points and {transients} transients, "
            f"{seconds:.0f} s on {jobs} workers and {cpu / 60:.1f} CPU-minutes")
    (HERE / f"{name}.runs").write_text("\n".join([head, *sorted(recorder.lines.values())]) + "\n")
    print(head)


def run():
    names = sys.argv[1:] or VARIANTS
    unknown = [name for name in names if name not in VARIANTS]
    if unknown:
        sys.exit(f"record.py: unknown variant {' '.join(unknown)}; the variants are {' '.join(VARIANTS)}")
    if shutil.which("ngspice") is None:
        sys.exit("record.py: ngspice is not on PATH")
    jobs = len(os.sched_getaffinity(0))
    for name in names:
        record(name, jobs)


if __name__ == "__main__":
    run()
