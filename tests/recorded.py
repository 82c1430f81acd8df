# ------------------------------------------------------------------------------
# recorded.py : sizing runs replayed from their recorded results
# ------------------------------------------------------------------------------

import hashlib
from pathlib import Path

from dayvar import DayvarError, frequency, ngspice
from dayvar.frequency import Trace

SCRIPT  = "tests/cases/size/record.py"

REAL_RUN_ALL     = ngspice.run_all
REAL_RUN_WINDOWS = frequency.run_windows
COLUMNS = ("starts", "ends", "frequencies", "biases", "vcms", "idds", "swings")


class Missing(AssertionError):
    """A deck whose digest has no recorded result. It is no DayvarError, so
    the sizing can never take it for a refusal."""


def digest(deck) -> str:
    """Digest of a deck's text, with each included file replaced by the
    digest of its contents and the kit's path by $KIT."""
    kit = str(ngspice.kit_root())
    lines = []
    for line in deck.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            lines.append(".include " + hashlib.sha256(Path(words[1]).read_bytes()).hexdigest())
        else:
            lines.append(line.replace(kit, "$KIT"))
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()[:24]


def is_transient(deck) -> bool:
    return any(line.startswith("tran ") for line in deck.splitlines())

# ==============================================================================
# Record file
# ==============================================================================

def trace_text(trace) -> str:
    return " ".join(f"{name}=" + ",".join(repr(value) for value in getattr(trace, name)) for name in COLUMNS)


def op_line(key, log) -> str:
    pairs = ngspice.PRINTED.findall(log)
    return f"op {key} " + " ".join(f"{name}={value}" for name, value in pairs)


def tran_line(key, periods, outcome) -> str:
    if isinstance(outcome, DayvarError):
        return f"tran {key} {periods} error {str(outcome)}"
    return f"tran {key} {periods} trace {trace_text(outcome)}"


def read_records(path):
    """{digest: log text} of the operating points and {digest: (window periods,
    Trace or error text)} of the transients."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise Missing(f"{path}: cannot read the recorded runs ({error}); record them with "
                      f"'python3 {SCRIPT}'") from None
    if not lines or not lines[0].startswith("# Recorded by "):
        raise Missing(f"{path}: the first line does not name the recording run")
    ops, transients = {}, {}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split(" ")
        try:
            if words[0] == "op":
                pairs = [word.split("=", 1) for word in words[2:]]
                if not pairs or any(len(pair) != 2 or not ngspice.NUMBER.fullmatch(pair[1]) for pair in pairs):
                    raise ValueError("a printed value is no number")
                ops[words[1]] = "".join(f"{name} = {value}\n" for name, value in pairs)
            elif words[0] == "tran" and words[3] == "error":
                transients[words[1]] = (int(words[2]), " ".join(words[4:]))
            elif words[0] == "tran" and words[3] == "trace":
                columns = dict(word.split("=", 1) for word in words[4:])
                if sorted(columns) != sorted(COLUMNS):
                    raise ValueError("the columns of a trace are not " + " ".join(COLUMNS))
                values = {name: tuple(float(text) for text in columns[name].split(",")) for name in COLUMNS}
                if len({len(column) for column in values.values()}) != 1:
                    raise ValueError("the columns of a trace differ in length")
                transients[words[1]] = (int(words[2]), Trace(**values))
            else:
                raise ValueError(f"unknown kind {words[0]!r}")
        except (ValueError, IndexError) as error:
            raise Missing(f"{path}:{number}: garbled record ({error})") from None
    return ops, transients

# ==============================================================================
# Replay
# ==============================================================================

class Replay:
    """Stands in for ngspice.run_all and frequency.run_windows while a sizing
    runs, answering each deck from the record of its digest."""

    def __init__(self, path):
        self.path = Path(path)
        self.ops, self.transients = read_records(self.path)
        self.answered = 0

    def missing(self, job, key):
        return Missing(f"{job.folder.name}: no recorded run for the deck of digest {key} in {self.path.name}; "
                       f"the deck has changed, so record the runs again with 'python3 {SCRIPT} "
                       f"{self.path.name.split('.')[0]}'")

    def run_all(self, jobs, workers):
        logs = []
        for job in jobs:
            key = digest(job.deck)
            if key not in self.ops:
                raise self.missing(job, key)
            logs.append(self.ops[key])
        self.answered += len(jobs)
        return logs

    def run_windows(self, jobs, workers, periods=frequency.WINDOW_PERIODS):
        traces = []
        for job in jobs:
            key = digest(job.deck)
            if key not in self.transients:
                raise self.missing(job, key)
            recorded, outcome = self.transients[key]
            if recorded != periods:
                raise Missing(f"{job.folder.name}: recorded with windows of {recorded} periods, read with {periods}")
            traces.append(DayvarError(outcome) if isinstance(outcome, str) else outcome)
        self.answered += len(jobs)
        return traces

    def run(self, job):
        raise Missing(f"{job.folder.name}: a single ngspice run during a replay; every run of the sizing must "
                      f"come from its record")

    def install(self, monkeypatch):
        monkeypatch.setattr(ngspice, "run_all", self.run_all)
        monkeypatch.setattr(ngspice, "run", self.run)
        monkeypatch.setattr(frequency, "run_windows", self.run_windows)
        return self


class Recorder:
    """Runs the real decks and keeps the record line of each."""

    def __init__(self):
        self.lines = {}

    def run_all(self, jobs, workers):
        logs = REAL_RUN_ALL(jobs, workers)
        for job, log in zip(jobs, logs):
            if not is_transient(job.deck):
                key = digest(job.deck)
                self.lines[key] = op_line(key, log)
        return logs

    def run_windows(self, jobs, workers, periods=frequency.WINDOW_PERIODS):
        traces = REAL_RUN_WINDOWS(jobs, workers, periods)
        for job, trace in zip(jobs, traces):
            key = digest(job.deck)
            self.lines[key] = tran_line(key, periods, trace)
        return traces

    def install(self):
        ngspice.run_all = self.run_all
        frequency.run_windows = self.run_windows
        return self
