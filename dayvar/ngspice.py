# ------------------------------------------------------------------------------
# ngspice.py : batch runs of ngspice on the kit's models
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from dayvar import DayvarError

KIT = "ihp-sg13g2"

# Safety net only: a run that has not ended by then has hung
HANG_SECONDS = 1800

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
PRINTED = re.compile(r"^(\S+) = (\S+)$", re.M)
TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")
FAILURE = re.compile(r"^\s*(error|fatal)\b|aborted|timestep too small|could not find|"
                     r"unable to open|unknown (subckt|model|parameter)|singular matrix", re.I | re.M)


@dataclass(frozen=True)
class Corner:
    process: str
    res:     str = "typ"
    cap:     str = "typ"


def kit_root() -> Path:
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT
    if not (root / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        raise DayvarError(f"{root}: the kit's ngspice set-up is missing")
    return root


def model_lines(corner: Corner) -> list[str]:
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    return [f".lib {models}/cornerMOShv.lib mos_{corner.process}",
            f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
            f".lib {models}/cornerRES.lib res_{corner.res}",
            f".lib {models}/cornerCAP.lib cap_{corner.cap}"]


# ==============================================================================
# One run
# ==============================================================================

@dataclass(frozen=True)
class Run:
    folder:      Path
    deck:        str
    temperature: float


def run(job: Run) -> str:
    """Runs one deck in its own folder and returns the log; any failure raises."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise DayvarError("ngspice is not on PATH")
    root = kit_root()
    job.folder.mkdir(parents=True, exist_ok=True)
    # ngspice's OpenMP threads spin against each other when runs share the cores
    kit_init = (root / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (job.folder / ".spiceinit").write_text(kit_init + "\nset num_threads=1\n")
    deck = job.folder / "deck.sp"
    deck.write_text(job.deck)
    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(root.parent), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=job.folder, env=environment,
                                capture_output=True, text=True, timeout=HANG_SECONDS)
    except subprocess.TimeoutExpired:
        raise DayvarError(f"{deck}: ngspice did not end within {HANG_SECONDS} s") from None
    log = result.stdout + result.stderr
    (job.folder / "deck.log").write_text(log)
    check_log(log, job.temperature, deck)
    if result.returncode != 0:
        raise DayvarError(f"{deck}: ngspice exited with status {result.returncode}")
    return log


def check_log(log: str, temperature: float, where) -> None:
    failure = FAILURE.search(log)
    if failure:
        line = log[log.rfind("\n", 0, failure.start()) + 1:].split("\n", 1)[0].strip()
        raise DayvarError(f"{where}: ngspice reported '{line}'")
    seen = set()
    for value in TEMPERATURE.findall(log):
        if not NUMBER.fullmatch(value):
            raise DayvarError(f"{where}: analysis temperature {value!r} is not a number")
        seen.add(float(value))
    if not seen:
        raise DayvarError(f"{where}: the log names no analysis temperature")
    if seen != {float(temperature)}:
        found = ", ".join(f"{value:g}" for value in sorted(seen))
        raise DayvarError(f"{where}: ran at {found} C, not at {temperature:g} C")


def printed(log: str, name: str, count: int, where) -> list[float]:
    """The values of the lines 'name = number', exactly count of them."""
    values = []
    for key, text in PRINTED.findall(log):
        if key != name:
            continue
        if not NUMBER.fullmatch(text):
            raise DayvarError(f"{where}: {name} = {text} is not a finite number")
        values.append(float(text))
    if len(values) != count:
        raise DayvarError(f"{where}: {len(values)} values of {name}, expected {count}")
    return values


def children_cpu() -> float:
    """CPU seconds of the ended ngspice runs of this process."""
    times = os.times()
    return times.children_user + times.children_system


def run_all(jobs: list[Run], workers: int) -> list[str]:
    """Runs the decks in parallel, one ngspice thread each; logs in the order given."""
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        return list(pool.map(run, jobs))
