# ------------------------------------------------------------------------------
# stages.py : wall and CPU time of each stage of make test
# ------------------------------------------------------------------------------

import argparse
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

LINE = re.compile(r"stage (?P<name>[a-z][a-z-]*): wall (?P<wall>\d+\.\d) s, cpu (?P<cpu>\d+\.\d) s, "
                  r"status (?P<status>-?\d+)")


class StageError(Exception):
    """A stage log that does not show every stage passed, with its times."""


def children_cpu() -> float:
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def run(name, log, command) -> int:
    """Runs one stage, appends its line to the log and returns its status."""
    if not re.fullmatch(r"[a-z][a-z-]*", name):
        raise StageError(f"stage name {name!r} is not lower-case words joined by '-'")
    if not command:
        raise StageError(f"stage {name} has no command")
    started, cpu = time.monotonic(), children_cpu()
    try:
        status = subprocess.call(command)
    except OSError as error:
        print(f"stages: {name}: {error}", file=sys.stderr)
        status = 127
    line = f"stage {name}: wall {time.monotonic() - started:.1f} s, cpu {children_cpu() - cpu:.1f} s, status {status}"
    Path(log).parent.mkdir(parents=True, exist_ok=True)
    with open(log, "a") as out:
        out.write(line + "\n")
    print(line, flush=True)
    return status


def read_log(path, expected) -> list[dict]:
    """The stages of a log, each passed and with its times, and every
    expected stage among them."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise StageError(f"{path}: cannot read the stage log ({error})") from None
    stages = []
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        found = LINE.fullmatch(line.strip())
        if not found:
            raise StageError(f"{path}:{number}: {line.strip()!r} is no stage line with wall and CPU seconds")
        stage = {"name": found["name"], "wall": float(found["wall"]), "cpu": float(found["cpu"]),
                 "status": int(found["status"])}
        if stage["status"] != 0:
            raise StageError(f"{path}:{number}: stage {stage['name']} failed with status {stage['status']}")
        stages.append(stage)
    names = [stage["name"] for stage in stages]
    missing = [name for name in expected if name not in names]
    if missing:
        raise StageError(f"{path}: no line for the stage {', '.join(missing)}")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise StageError(f"{path}: more than one line for the stage {', '.join(repeated)}")
    return stages


def table(stages) -> str:
    width = max(len("stage"), *(len(stage["name"]) for stage in stages))
    rows = [f"{'stage':<{width}}  {'wall (s)':>9}  {'cpu (s)':>9}"]
    rows += [f"{stage['name']:<{width}}  {stage['wall']:9.1f}  {stage['cpu']:9.1f}" for stage in stages]
    rows.append(f"{'total':<{width}}  {sum(stage['wall'] for stage in stages):9.1f}  "
                f"{sum(stage['cpu'] for stage in stages):9.1f}")
    return "\n".join(rows)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m dayvar.stages")
    commands = parser.add_subparsers(dest="command", required=True)
    runner = commands.add_parser("run", help="run one stage and log its times")
    runner.add_argument("log")
    runner.add_argument("name")
    runner.add_argument("stage_command", nargs=argparse.REMAINDER)
    summary = commands.add_parser("table", help="print the stage table; fail unless every stage passed")
    summary.add_argument("log")
    summary.add_argument("--expect", default="", help="stages that must have a line, joined by commas")
    args = parser.parse_args(argv)
    try:
        if args.command == "run":
            command = args.stage_command[1:] if args.stage_command[:1] == ["--"] else args.stage_command
            return run(args.name, args.log, command)
        expected = [name for name in args.expect.split(",") if name]
        print(table(read_log(args.log, expected)))
        return 0
    except StageError as error:
        print(f"stages: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
