# ------------------------------------------------------------------------------
# oxide.py : gate-oxide voltage check at the highest supply
# ------------------------------------------------------------------------------

import math
import re
import shlex
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from dayvar import DayvarError, ngspice
from dayvar.characterise import header, load_corners
from dayvar.ngspice import Corner, Run
from dayvar.spec import load_spec

# SG13G2 process specification, sections 2.4 and 2.5
OXIDE_LIMIT_V = 3.3

# Highest level allowed at the tap pins
TAP_HIGH_V = 3.3
CODES      = 8
TAP_PINS   = ("tap0", "tap1", "tap2")
TOP_PORTS  = ("vdd", "vss", "outp", "outn") + TAP_PINS

# Voltages are compared at 1 uV so that a difference that should be exactly
# 3.3 V does not fail on the last bit of a double
RESOLUTION_V = 1e-6

SHOWN_ROWS = 10
INSTANCE   = "xdut"
OP_FILE    = "op.txt"

MOS_MODELS   = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
# Kit devices without a gate oxide; the kit's varactor is left out on purpose
# so that an instance of it fails as unknown instead of going unchecked
OTHER_MODELS = ("rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim")
GROUND       = ("0", "gnd")

# Least field count of each primitive element, name included
PRIMITIVES = {"r": 4, "c": 4, "l": 4, "k": 4, "v": 3, "i": 3, "e": 4, "g": 4,
              "f": 4, "h": 4, "b": 4, "d": 4}
DIRECTIVES = ("param", "model", "global")

PAIRS = (("g-s", "source"), ("g-d", "drain"), ("g-b", "bulk"))
OP_LINE = re.compile(r"^(\S+) = (\S+)$")

# ==============================================================================
# Netlist reading
# ==============================================================================

@dataclass(frozen=True)
class Device:
    name:   str
    model:  str
    drain:  str
    gate:   str
    source: str
    bulk:   str


@dataclass(frozen=True)
class Instance:
    name:   str
    nodes:  tuple
    target: str
    where:  str


@dataclass
class Subcircuit:
    name:      str
    ports:     tuple
    instances: list
    where:     str


def logical_lines(path: Path):
    """(line number, text) with continuations joined, comments dropped and
    everything in lower case, as ngspice reads it."""
    try:
        raw = path.read_text().splitlines()
    except FileNotFoundError:
        raise DayvarError(f"{path}: netlist not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DayvarError(f"{path}: cannot read the netlist ({error})") from None
    found = []
    for number, line in enumerate(raw, start=1):
        text = line.split(";", 1)[0]
        text = re.split(r"\s\$", text, maxsplit=1)[0].strip().lower()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not found:
                raise DayvarError(f"{path}:{number}: continuation with no line before it")
            found[-1] = (found[-1][0], found[-1][1] + " " + text[1:].strip())
            continue
        found.append((number, text))
    return found


def fields(text: str, where: str) -> list[str]:
    """Whitespace-separated fields, with 'a = b' as one field and braces or
    quotes kept whole."""
    text = re.sub(r"\s*=\s*", "=", text)
    found, current, depth, quote = [], "", 0, None
    for character in text:
        if quote:
            current += character
            if character == quote:
                quote = None
            continue
        if character in "'\"":
            quote = character
        elif character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth < 0:
                raise DayvarError(f"{where}: unbalanced braces")
        if character.isspace() and depth == 0:
            if current:
                found.append(current)
            current = ""
        else:
            current += character
    if depth or quote:
        raise DayvarError(f"{where}: unbalanced braces or quotes")
    if current:
        found.append(current)
    return found


def leading(words: list[str]) -> list[str]:
    """The words before the first parameter."""
    found = []
    for word in words:
        if "=" in word or word == "params:":
            break
        found.append(word)
    return found


class Netlists:
    """Subcircuits of the project's netlists: the files read through .include
    from the top netlist, then the library folders for any name still missing."""

    def __init__(self, library=()):
        self.subcircuits = {}
        self.globals = set()
        self.read_files = set()
        self.pulled = []
        self.index = {}
        for folder in library:
            folder = Path(folder)
            if not folder.is_dir():
                raise DayvarError(f"{folder}: netlist folder not found")
            for path in sorted(folder.glob("*.spice")):
                try:
                    text = path.read_text()
                except (OSError, UnicodeDecodeError) as error:
                    raise DayvarError(f"{path}: cannot read the netlist ({error})") from None
                for name in re.findall(r"^[ \t]*\.subckt[ \t]+(\S+)", text, re.I | re.M):
                    self.index.setdefault(name.lower(), []).append(path.resolve())

    def read(self, path) -> None:
        path = Path(path).resolve()
        if path in self.read_files:
            return
        self.read_files.add(path)
        current = None
        for number, text in logical_lines(path):
            where = f"{path}:{number}"
            words = fields(text, where)
            keyword = words[0]
            if keyword == ".subckt":
                if current is not None:
                    raise DayvarError(f"{where}: .subckt inside {current.name}")
                names = leading(words[1:])
                if len(names) < 2:
                    raise DayvarError(f"{where}: .subckt needs a name and at least one port")
                if len(set(names[1:])) != len(names) - 1:
                    raise DayvarError(f"{where}: a port of {names[0]} is listed twice")
                current = Subcircuit(names[0], tuple(names[1:]), [], where)
            elif keyword == ".ends":
                if current is None:
                    raise DayvarError(f"{where}: .ends with no .subckt open")
                if len(words) > 1 and words[1] != current.name:
                    raise DayvarError(f"{where}: .ends {words[1]} closes {current.name}")
                self.define(current)
                current = None
            elif keyword in (".include", ".inc"):
                if len(words) != 2:
                    raise DayvarError(f"{where}: .include needs one file name")
                target = Path(words[1].strip("'\""))
                self.read(target if target.is_absolute() else path.parent / target)
            elif keyword == ".global":
                self.globals.update(words[1:])
            elif keyword == ".end":
                break
            elif keyword.startswith("."):
                if keyword[1:] not in DIRECTIVES:
                    raise DayvarError(f"{where}: {keyword} is not expected in a cell netlist")
            elif current is None:
                raise DayvarError(f"{where}: element {keyword} outside a subcircuit")
            else:
                current.instances.extend(self.element(words, where))
        if current is not None:
            raise DayvarError(f"{current.where}: .subckt {current.name} has no .ends")

    def element(self, words, where) -> list[Instance]:
        kind = words[0][0]
        if kind == "x":
            names = leading(words)
            if len(names) < 3:
                raise DayvarError(f"{where}: instance {words[0]} needs nodes and a subcircuit")
            return [Instance(names[0], tuple(names[1:-1]), names[-1], where)]
        if kind == "m":
            raise DayvarError(f"{where}: {words[0]} is a MOS element; the kit's MOS devices are subcircuits")
        if kind not in PRIMITIVES:
            raise DayvarError(f"{where}: element {words[0]} is of a kind this check does not read")
        if len(words) < PRIMITIVES[kind]:
            raise DayvarError(f"{where}: element {words[0]} has too few fields")
        return []

    def define(self, subcircuit: Subcircuit) -> None:
        known = self.subcircuits.get(subcircuit.name)
        if known is not None:
            raise DayvarError(f"{subcircuit.where}: {subcircuit.name} is already defined at {known.where}")
        self.subcircuits[subcircuit.name] = subcircuit

    def lookup(self, name: str, where: str) -> Subcircuit:
        if name not in self.subcircuits:
            paths = [path for path in self.index.get(name, []) if path not in self.read_files]
            if len(paths) > 1:
                raise DayvarError(f"{where}: {name} is defined in {', '.join(map(str, paths))}")
            if not paths:
                raise DayvarError(f"{where}: instance of unknown subcircuit {name}")
            self.read(paths[0])
            self.pulled.append(paths[0])
            if name not in self.subcircuits:
                raise DayvarError(f"{paths[0]}: {name} was not read back")
        return self.subcircuits[name]


def flatten(netlist, cell, library=(), prefix=INSTANCE) -> tuple[list[Device], Subcircuit, list[Path]]:
    """Every kit MOS instance under `cell` with ngspice's hierarchical names,
    as seen from an instance `prefix` whose nodes carry the cell's port names.
    Also returns the cell and the library files that a deck must include
    beside the netlist."""
    netlists = Netlists(library)
    netlists.read(netlist)
    top = netlists.lookup(cell.lower(), str(netlist))
    devices = []

    def walk(subcircuit, path, nets, stack):
        if subcircuit.name in stack:
            raise DayvarError(f"{subcircuit.where}: {subcircuit.name} instantiates itself")
        for instance in subcircuit.instances:

            def net(node):
                if node in GROUND:
                    return "0"
                if node in nets:
                    return nets[node]
                if node in netlists.globals:
                    return node
                return f"{path}.{node}"

            name = f"{path}.{instance.name}"
            if instance.target in MOS_MODELS:
                if len(instance.nodes) != 4:
                    raise DayvarError(f"{instance.where}: {instance.name} has {len(instance.nodes)} nodes, "
                                      f"a {instance.target} has 4 (d g s b)")
                devices.append(Device(name, instance.target, *map(net, instance.nodes)))
            elif instance.target in OTHER_MODELS:
                continue
            else:
                child = netlists.lookup(instance.target, instance.where)
                if len(instance.nodes) != len(child.ports):
                    raise DayvarError(f"{instance.where}: {instance.name} has {len(instance.nodes)} nodes, "
                                      f"{child.name} has {len(child.ports)} ports")
                walk(child, name, dict(zip(child.ports, map(net, instance.nodes))), stack | {subcircuit.name})

    walk(top, prefix, {port: port for port in top.ports}, frozenset())
    return devices, top, netlists.pulled

# ==============================================================================
# Operating points
# ==============================================================================

@dataclass(frozen=True)
class Case:
    process:     str
    temperature: float
    code:        int
    res:         str = "typ"
    cap:         str = "typ"

    @property
    def label(self) -> str:
        text = f"{self.process}, {self.temperature:g} C, code {self.code}"
        if (self.res, self.cap) != ("typ", "typ"):
            text += f" (res {self.res}, cap {self.cap})"
        return text

    @property
    def folder(self) -> str:
        return f"{self.process}_{self.res}_{self.cap}_{self.temperature:g}_code{self.code}"


def tap_levels(code: int) -> dict:
    return {pin: TAP_HIGH_V if code >> bit & 1 else 0.0 for bit, pin in enumerate(TAP_PINS)}


def oxide_deck(case: Case, vdd, netlist: Path, pulled, top: Subcircuit) -> str:
    missing = [port for port in TOP_PORTS if port not in top.ports]
    extra = [port for port in top.ports if port not in TOP_PORTS]
    if missing or extra:
        raise DayvarError(f"{top.where}: {top.name} must have the ports {' '.join(TOP_PORTS)}, "
                          f"not {' '.join(top.ports)}")
    lines = [f".include {path}" for path in [Path(netlist).resolve(), *pulled]]
    lines += [f"vdd vdd 0 {vdd:g}", "vvss vss 0 0"]
    lines += [f"v{pin} {pin} 0 {level:g}" for pin, level in tap_levels(case.code).items()]
    # The tank nodes are left to the cell, whose spiral ties them together at DC
    lines += [f"{INSTANCE} {' '.join(top.ports)} {top.name}"]
    # Start the operating point with gmin stepping. The first plain Newton step
    # of the divider's rppd chain can be singular at some codes, and the runner
    # refuses that warning even when the solution converges afterwards.
    lines += [".options noopiter",
              ".control", "set numdgt=10", "op", f"print all > {OP_FILE}", ".endc", ".end"]
    title = f"gate-oxide operating point of {top.name}, {case.label}, written by dayvar oxide"
    return header(title, Corner(case.process, case.res, case.cap), case.temperature) + "\n".join(lines) + "\n"


def read_op(path) -> dict:
    """Every 'name = value' line of an operating point printed by ngspice."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise DayvarError(f"{path}: operating point not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DayvarError(f"{path}: cannot read the operating point ({error})") from None
    values = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        found = OP_LINE.match(line.strip())
        if not found or not ngspice.NUMBER.fullmatch(found.group(2)):
            raise DayvarError(f"{path}:{number}: cannot read {line.strip()!r}")
        name, value = found.group(1).lower(), float(found.group(2))
        if not math.isfinite(value):
            raise DayvarError(f"{path}:{number}: {name} is not finite")
        if name in values:
            raise DayvarError(f"{path}:{number}: {name} is printed twice")
        values[name] = value
    if not values:
        raise DayvarError(f"{path}: the operating point is empty")
    return values

# ==============================================================================
# Voltages across the oxide
# ==============================================================================

@dataclass(frozen=True)
class Stress:
    device:  Device
    pair:    str
    voltage: float
    case:    object

    @property
    def over(self) -> bool:
        return round(self.voltage / RESOLUTION_V) > round(OXIDE_LIMIT_V / RESOLUTION_V)


def stresses(devices, voltages: dict, case, where) -> list[Stress]:
    if not devices:
        raise DayvarError(f"{where}: no kit MOS device to check")

    def voltage(net):
        if net == "0":
            return 0.0
        if net not in voltages:
            raise DayvarError(f"{where}: no voltage for node {net}")
        return voltages[net]

    found = []
    for device in devices:
        gate = voltage(device.gate)
        for pair, terminal in PAIRS:
            found.append(Stress(device, pair, abs(gate - voltage(getattr(device, terminal))), case))
    return found


def worst_rows(found) -> list[Stress]:
    """Each device and pair at its worst case, worst first; ties keep the
    order of the cases."""
    worst = {}
    for stress in found:
        key = (stress.device.name, stress.pair)
        if key not in worst or stress.voltage > worst[key].voltage:
            worst[key] = stress
    if not worst:
        raise DayvarError("no oxide voltage was computed")
    return sorted(worst.values(), key=lambda stress: -stress.voltage)


def write_report(path, command, rows) -> None:
    lines = [f"# Generated by '{command}'; do not edit. Largest |Vg - Vx| of each kit MOS instance over "
             f"every case; limit {OXIDE_LIMIT_V:g} V",
             "device,model,pair,gate_net,other_net,voltage_v,process,res,cap,temperature_c,code,over"]
    for row in rows:
        other = getattr(row.device, dict(PAIRS)[row.pair])
        case = row.case
        lines.append(",".join([row.device.name, row.device.model, row.pair, row.device.gate, other,
                               f"{row.voltage:.6f}", case.process, case.res, case.cap,
                               f"{case.temperature:g}", str(case.code), "yes" if row.over else "no"]))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def judge(rows) -> None:
    worst = rows[0]
    if worst.over:
        count = sum(row.over for row in rows)
        raise DayvarError(f"{worst.device.name} sees {worst.voltage:.4f} V across {worst.pair} at "
                          f"{worst.case.label}, over the {OXIDE_LIMIT_V:g} V limit "
                          f"({count} device pairs over it)")

# ==============================================================================
# Run
# ==============================================================================

def limits_kit(path) -> None:
    path = Path(path)
    try:
        kit = tomllib.loads(path.read_text()).get("kit")
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise DayvarError(f"{path}: cannot read the limits ({error})") from None
    if kit != ngspice.KIT:
        raise DayvarError(f"{path}: kit {kit!r} is not {ngspice.KIT}")


def cases_of(limits, temperatures) -> list[Case]:
    limits_kit(limits)
    models = dict.fromkeys((corner.process, corner.res, corner.cap) for corner in load_corners(limits))
    return [Case(process, float(temperature), code, res, cap)
            for process, res, cap in models for temperature in temperatures for code in range(CODES)]


def run_check(netlist, cell, library, limits, vdd, temperatures, scratch, workers) -> dict:
    devices, top, pulled = flatten(netlist, cell, library)
    if not devices:
        raise DayvarError(f"{netlist}: no kit MOS device under {cell}")
    cases = cases_of(limits, temperatures)
    scratch = Path(scratch).resolve()
    jobs = []
    for case in cases:
        folder = scratch / case.folder
        # A folder kept from an earlier run must not lend its result
        (folder / OP_FILE).unlink(missing_ok=True)
        jobs.append(Run(folder, oxide_deck(case, vdd, netlist, pulled, top), case.temperature))

    start, cpu = time.monotonic(), ngspice.children_cpu()
    ngspice.run_all(jobs, workers)
    wall, cpu = time.monotonic() - start, ngspice.children_cpu() - cpu

    found = []
    for case, job in zip(cases, jobs):
        path = job.folder / OP_FILE
        found += stresses(devices, read_op(path), case, path)
    return {"devices": devices, "cases": cases, "rows": worst_rows(found), "wall": wall, "cpu": cpu}

# ==============================================================================
# Command
# ==============================================================================

def command_oxide(args) -> int:
    """0 when every oxide is within the limit; any failure raises DayvarError,
    which the command line turns into exit status 2."""
    spec = load_spec(args.spec)
    library = [folder for folder in args.library.split(",") if folder]
    temperatures = (spec.temp_min_c, spec.temp_max_c)
    found = run_check(args.netlist, args.cell, library, args.limits, spec.vdd_max_v, temperatures,
                      args.scratch, args.jobs)
    rows = found["rows"]
    processes = list(dict.fromkeys(case.process for case in found["cases"]))
    print(f"{args.cell} from {args.netlist}: {len(found['devices'])} kit MOS instances, {len(found['cases'])} "
          f"operating points ({', '.join(processes)}; {' and '.join(f'{t:g}' for t in temperatures)} C; "
          f"codes 0 to {CODES - 1} at 0 or {TAP_HIGH_V:g} V) at vdd {spec.vdd_max_v:g} V in "
          f"{found['wall']:.1f} s on {args.jobs} workers ({found['cpu']:.1f} CPU-s)")
    worst = rows[0]
    print(f"worst: {worst.device.name} {worst.pair} {worst.voltage:.4f} V at {worst.case.label}")
    width = max(len("device"), *(len(row.device.name) for row in rows[:SHOWN_ROWS])) + 2
    print(f"{'device':<{width}}{'model':<14}{'pair':<6}{'voltage (V)':>12}  case")
    for row in rows[:SHOWN_ROWS]:
        print(f"{row.device.name:<{width}}{row.device.model:<14}{row.pair:<6}{row.voltage:>12.4f}  "
              f"{row.case.label}")
    if args.out:
        command = shlex.join(["dayvar", "oxide", args.spec, "--netlist", args.netlist, "--cell", args.cell,
                              "--library", args.library, "--limits", args.limits])
        write_report(args.out, command, rows)
        print(f"wrote {args.out}")
    judge(rows)
    print(f"every gate oxide is within {OXIDE_LIMIT_V:g} V")
    return 0


def add_command(commands) -> None:
    oxide = commands.add_parser("oxide", help="gate-oxide voltages of every kit MOS instance at the highest vdd")
    oxide.add_argument("spec", nargs="?", default="specs/lcosc.toml")
    oxide.add_argument("--netlist", default="cells/lcosc.spice")
    oxide.add_argument("--cell", default="lcosc")
    oxide.add_argument("--library", default="cells,models", help="folders searched for subcircuits, comma-separated")
    oxide.add_argument("--limits", default="signoff/lcosc.limits.toml")
    oxide.add_argument("--scratch", default="build/oxide")
    oxide.add_argument("--out", default="", help="CSV report of every device and pair")
    oxide.add_argument("--jobs", type=int, default=2)
    oxide.set_defaults(run=command_oxide)
