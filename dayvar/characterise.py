# ------------------------------------------------------------------------------
# characterise.py : varactor, gm/ID and window tables from the kit
# ------------------------------------------------------------------------------

import math
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from dayvar import DayvarError
from dayvar import ngspice
from dayvar.ngspice import Corner, Run
from dayvar.tables import (AMPLITUDES, FINE_LOW_V, FINE_POINTS, FINE_STEP_V, TEMPERATURES, VARACTOR_GRID,
                           describing_c, write_table)
from dayvar.window import window_rows

# ==============================================================================
# Settings
# ==============================================================================

# Varactor unit as drawn in the core: one finger, gate on the tank
VARACTOR_W_UM = 10.0
VARACTOR_L_UM = 1.0

# Reference finger of the gm/ID tables, per device: lengths in um
FINGER_W_UM = 5.0
LENGTHS_UM  = {"nmos": (0.6, 1.0, 2.0), "pmos": (0.5, 1.0, 2.0)}
VGS_STEP_V  = 0.05

# A core drawing less than this at its operating point has a dead reference
LIVE_IDD_MA = 0.5


@dataclass(frozen=True)
class SignoffCorner:
    name:    str
    process: str
    vdd:     float
    res:     str
    cap:     str


def load_corners(path) -> list[SignoffCorner]:
    path = Path(path)
    try:
        document = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise DayvarError(f"{path}: cannot read the corners ({error})") from None
    entries = document.get("corner")
    if not isinstance(entries, list) or not entries:
        raise DayvarError(f"{path}: no [[corner]] entries")
    corners = []
    for entry in entries:
        if not isinstance(entry, dict):
            raise DayvarError(f"{path}: a [[corner]] entry is not a table")
        vdd = entry.get("vdd")
        if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not math.isfinite(vdd):
            raise DayvarError(f"{path}: corner {entry.get('name')!r} needs vdd as a number")
        words = [entry.get(key, default) for key, default in
                 (("name", None), ("process", None), ("res", "typ"), ("cap", "typ"))]
        if not all(isinstance(word, str) and word for word in words):
            raise DayvarError(f"{path}: corner {entry.get('name')!r} needs name, process, res and cap as words")
        name, process, res, cap = words
        corners.append(SignoffCorner(name, process, float(vdd), res, cap))
    return corners


def processes(corners) -> list[str]:
    return list(dict.fromkeys(corner.process for corner in corners))


def header(title, corner: Corner, temperature) -> str:
    lines = [f"* {title}", *ngspice.model_lines(corner), f".temp {temperature:g}"]
    return "\n".join(lines) + "\n"

# ==============================================================================
# Varactor C(V)
# ==============================================================================

def varactor_deck(process, temperature, frequency_hz) -> str:
    return header(f"varactor unit at {process}, {temperature} C", Corner(process), temperature) + f"""
vg g 0 dc 0 ac 1
xmv 0 g 0 0 sg13_hv_pmos w={VARACTOR_W_UM}u l={VARACTOR_L_UM}u ng=1
.control
set numdgt=10
let n = 0
while n lt {FINE_POINTS}
  let vgb = {FINE_LOW_V} + n*{FINE_STEP_V}
  alter vg dc = vgb
  ac lin 1 {frequency_hz:.6g} {frequency_hz:.6g}
  let cvar = -imag(i(vg))/(2*pi*{frequency_hz:.6g})
  print cvar
  let n = n + 1
end
.endc
.end
"""


def varactor_rows(curves, processes_used):
    """Table rows from curves[(process, temperature)], in fF."""
    rows = []
    for process in processes_used:
        for temperature in TEMPERATURES:
            curve = curves[(process, temperature)]
            for vgb in VARACTOR_GRID:
                values = [describing_c(curve, vgb, amplitude) * 1e15 for amplitude in AMPLITUDES]
                rows.append([process, temperature, vgb, *values])
    return rows

# ==============================================================================
# gm/ID
# ==============================================================================

def gmid_deck(device, process, temperature, vds, frequency_hz, points) -> str:
    sign = 1 if device == "nmos" else -1
    lines = []
    for index, length in enumerate(LENGTHS_UM[device]):
        lines += [f"vd{index} d{index} 0 {sign * vds:.6g} ac 0",
                  f"vg{index} g{index} 0 0 ac 0",
                  f"xm{index} d{index} g{index} 0 0 sg13_hv_{device} w={FINGER_W_UM}u l={length}u ng=1"]
    count = len(LENGTHS_UM[device])
    node = [f"@n.xm{index}.nsg13_hv_{device}" for index in range(count)]
    omega = f"(2*pi*{frequency_hz:.6g})"
    body = ["set numdgt=10", "let n = 0", f"while n lt {points}",
            f"  let vgs = n*{VGS_STEP_V}"]
    body += [f"  alter vg{index} dc = {sign}*vgs" for index in range(count)]
    body += ["  op"]
    body += [f"  print {node[index]}[ids] {node[index]}[gm] {node[index]}[gds]" for index in range(count)]
    body += [f"  alter @vg{index}[acmag] = 1" for index in range(count)]
    body += [f"  alter @vd{index}[acmag] = 0" for index in range(count)]
    body += [f"  ac lin 1 {frequency_hz:.6g} {frequency_hz:.6g}"]
    body += [f"  let cgg{index} = -imag(i(vg{index}))/{omega}" for index in range(count)]
    body += ["  print " + " ".join(f"cgg{index}" for index in range(count))]
    body += [f"  alter @vg{index}[acmag] = 0" for index in range(count)]
    body += [f"  alter @vd{index}[acmag] = 1" for index in range(count)]
    body += [f"  ac lin 1 {frequency_hz:.6g} {frequency_hz:.6g}"]
    body += [f"  let cdd{index} = -imag(i(vd{index}))/{omega}" for index in range(count)]
    body += [f"  let cgd{index} = imag(i(vg{index}))/{omega}" for index in range(count)]
    body += ["  print " + " ".join(f"cdd{index} cgd{index}" for index in range(count))]
    body += ["  let n = n + 1", "end"]
    return (header(f"gm/ID of sg13_hv_{device} at {process}, {temperature} C", Corner(process), temperature)
            + "\n".join(lines) + "\n.control\n" + "\n".join(body) + "\n.endc\n.end\n")


def gmid_rows(device, process, temperature, log, points, where):
    lengths = LENGTHS_UM[device]
    node = [f"@n.xm{index}.nsg13_hv_{device}" for index in range(len(lengths))]
    rows = []
    for index, length in enumerate(lengths):
        ids = ngspice.printed(log, f"{node[index]}[ids]", points, where)
        gm = ngspice.printed(log, f"{node[index]}[gm]", points, where)
        gds = ngspice.printed(log, f"{node[index]}[gds]", points, where)
        cgg = ngspice.printed(log, f"cgg{index}", points, where)
        cdd = ngspice.printed(log, f"cdd{index}", points, where)
        cgd = ngspice.printed(log, f"cgd{index}", points, where)
        for point in range(points):
            current = abs(ids[point])
            gm_id = abs(gm[point]) / current if current > 0 else 0.0
            rows.append([process, temperature, length, round(point * VGS_STEP_V, 6),
                         current / FINGER_W_UM * 1e6, gm_id, abs(gm[point]) / FINGER_W_UM * 1e6,
                         abs(gds[point]) / FINGER_W_UM * 1e6, cgg[point] / FINGER_W_UM * 1e15,
                         cgd[point] / FINGER_W_UM * 1e15, cdd[point] / FINGER_W_UM * 1e15])
    return rows

# ==============================================================================
# Tank common mode of the core
# ==============================================================================

def core_deck(corner: SignoffCorner, temperature, netlist: Path) -> str:
    # 10 ohm stands for the spiral's DC path between the tank nodes
    return header(f"core operating point at {corner.name}, {temperature} C",
                  Corner(corner.process, corner.res, corner.cap), temperature) + f"""
.include {netlist}
vdd vdd 0 {corner.vdd:g}
vbias vbias 0 {corner.vdd / 2:g}
rtank outp outn 10
xdut vdd 0 outp outn vbias lcosc_core
.control
set numdgt=10
op
let vcm = (v(outp) + v(outn))/2
let idd_ma = -1000*i(vdd)
print vcm idd_ma
.endc
.end
"""

def core_common_mode(log, where) -> float:
    vcm, = ngspice.printed(log, "vcm", 1, where)
    idd, = ngspice.printed(log, "idd_ma", 1, where)
    if idd < LIVE_IDD_MA:
        raise DayvarError(f"{where}: the core draws {idd:.3g} mA, so its reference is dead")
    return vcm

# ==============================================================================
# Command
# ==============================================================================

def characterise(spec, limits_path, netlist, out, workers, scratch):

    corners = load_corners(limits_path)
    used = processes(corners)
    frequency_hz = spec.f_target_ghz * 1e9
    vds = spec.vdd_nom_v / 2
    points = int(round(spec.vdd_nom_v / VGS_STEP_V)) + 1
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise DayvarError(f"{netlist}: core netlist not found")
    scratch = Path(scratch)

    jobs, keys = [], []
    for process in used:
        for temperature in TEMPERATURES:
            jobs.append(Run(scratch / f"varactor_{process}_{temperature}",
                            varactor_deck(process, temperature, frequency_hz), temperature))
            keys.append(("varactor", process, temperature))
            for device in ("nmos", "pmos"):
                jobs.append(Run(scratch / f"gmid_{device}_{process}_{temperature}",
                                gmid_deck(device, process, temperature, vds, frequency_hz, points),
                                temperature))
                keys.append((device, process, temperature))
    for corner in corners:
        for temperature in TEMPERATURES:
            jobs.append(Run(scratch / f"core_{corner.name}_{temperature}",
                            core_deck(corner, temperature, netlist), temperature))
            keys.append(("core", corner.name, temperature))

    start = time.monotonic()
    logs = dict(zip(keys, ngspice.run_all(jobs, workers)))
    elapsed = time.monotonic() - start

    curves = {}
    gmid = {"nmos": [], "pmos": []}
    common_mode = {}
    for (kind, name, temperature), log in logs.items():
        folder = f"gmid_{kind}" if kind in ("nmos", "pmos") else kind
        where = scratch / f"{folder}_{name}_{temperature}" / "deck.sp"
        if kind == "varactor":
            curves[(name, temperature)] = ngspice.printed(log, "cvar", FINE_POINTS, where)
        elif kind == "core":
            common_mode[(name, temperature)] = core_common_mode(log, where)
        else:
            gmid[kind] += gmid_rows(kind, name, temperature, log, points, where)

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    # Descriptions stay free of commas so that the first line is one CSV field
    unit = f"unit: one sg13_hv_pmos finger w={VARACTOR_W_UM:g}u l={VARACTOR_L_UM:g}u ng=1"
    write_table(out / "varactor_cv.csv", "varactor_cv",
                f"{unit} with its gate on the tank and source drain and well tied; C from Im(Y) at "
                f"{spec.f_target_ghz:g} GHz in fF; c_aNNN_ff is the first-harmonic C at NNN mV amplitude",
                varactor_rows(curves, used))
    for device in ("nmos", "pmos"):
        write_table(out / f"gmid_{device}.csv", f"gmid_{device}",
                    f"one sg13_hv_{device} finger w={FINGER_W_UM:g}u ng=1 at |VDS| = {vds:g} V; "
                    f"magnitudes per um of width; capacitances from Im(Y) at {spec.f_target_ghz:g} GHz",
                    gmid[device])
    write_table(out / "window.csv", "window",
                f"{unit}; vbias from 0 to vdd; tank common mode from the operating point of "
                f"{netlist.name}; TC in ppm/K at 27 C: intrinsic at fixed Vgb and equivalent "
                f"along Vgb = Vcm(T) - vbias",
                window_rows(corners, curves, common_mode))
    return elapsed, len(jobs)
