# ------------------------------------------------------------------------------
# predict.py : predicted f0 and gain against ngspice
# ------------------------------------------------------------------------------

import time
from pathlib import Path

from dayvar import ROOT, DayvarError, ngspice
from dayvar.characterise import load_corners
from dayvar.frequency import LOAD_FF, measure, transient_deck
from dayvar.ngspice import NUMBER, Corner, Run
from dayvar.openloop import expected_widths, open_core, zero_phase_gain

# The f0 check holds 3 %, so 20 ppm between the last two windows is settled
# enough; the schematic with every finger apart takes 20 minutes for 256 periods.
CHECK_SETTLE_PPM = 20.0


def header(corner, temperature, title) -> list[str]:
    return [f"* {title} at {corner.name}, {temperature:g} C",
            *ngspice.model_lines(Corner(corner.process, corner.res, corner.cap)),
            f".temp {temperature:g}",
            f".include {ROOT / 'models' / 'inductor2.spice'}"]


def openloop_deck(corner, temperature, vbias, sizes, opened, f_hz) -> str:
    spiral = sizes["spiral"]
    lines = header(corner, temperature, "lcosc open loop") + [
        f".include {opened}",
        f"vdd vdd 0 {corner.vdd:g}",
        f"vbias vbias 0 {vbias:g}",
        f"cloadp outp 0 {LOAD_FF}f",
        f"cloadn outn 0 {LOAD_FF}f",
        f"xl1 outp outn 0 inductor2 w={spiral['w']}u s={spiral['s']}u d={spiral['d']}u nr_r={spiral['turns']}",
        "xdut vdd 0 outp outn vbias gate_a gate_b lcosc_core_open",
        # The breaks are closed for DC and open at f0; both gate groups are driven in antiphase
        "la gate_a outn 1k", "lb gate_b outp 1k",
        "ca gate_a drive_a 1", "cb gate_b drive_b 1",
        "va drive_a 0 dc 0 ac 0.5", "vb drive_b 0 dc 0 ac 0.5 180",
        ".control", "set numdgt=10",
        f"ac lin 1501 {f_hz / 2:.6g} {2 * f_hz:.6g}",
        "let ratio = (v(outn) - v(outp))/(v(gate_a) - v(gate_b))",
        "let ratio_re = real(ratio)", "let ratio_im = imag(ratio)",
        "wrdata ratio.txt ratio_re ratio_im",
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


def check(spec, sizes, limits, scratch, workers, predicted_f0, predicted_gain):
    """Runs the tt transient and the slow-corner open-loop deck; returns their figures."""
    corners = {corner.process: corner for corner in load_corners(limits)}
    typical, slow = corners["tt"], corners["ss"]
    f_hz = spec.f_target_ghz * 1e9
    scratch = Path(scratch)
    scratch.mkdir(parents=True, exist_ok=True)
    opened = scratch / "lcosc_core_open.spice"
    core = (ROOT / "cells" / "lcosc_core.spice").read_text()
    opened.write_text(open_core(core, expected_widths(sizes)))

    hot = spec.temp_max_c
    # The committed core with every finger apart, as the schematic stands
    transient = transient_deck((ROOT / "cells" / "lcosc_core.spice").resolve(), typical, 27,
                               typical.vdd / 2, sizes["spiral"], f_hz,
                               models=(ROOT / "models" / "inductor2.spice").resolve())
    jobs = [Run(scratch / "transient", transient, 27),
            Run(scratch / "openloop", openloop_deck(slow, hot, slow.vdd / 2, sizes, opened.resolve(), f_hz), hot)]
    start = time.monotonic()
    ngspice.run_all(jobs, min(2, workers))
    seconds = time.monotonic() - start

    settled = measure(scratch / "transient" / "wave.txt", settle_ppm=CHECK_SETTLE_PPM)
    f0 = settled.frequency_hz
    windows = settled.windows_hz
    crossing_hz, gain = zero_phase_gain(scratch / "openloop" / "ratio.txt", f_hz / 2, 2 * f_hz)
    return {
        "f0_ghz": f0 / 1e9, "f0_previous_ghz": windows[-2] / 1e9, "f0_predicted_ghz": predicted_f0,
        "f0_error": f0 / 1e9 / predicted_f0 - 1,
        "gain_db": gain, "gain_predicted_db": predicted_gain, "gain_error_db": gain - predicted_gain,
        "crossing_ghz": crossing_hz / 1e9, "seconds": seconds,
    }


def read_predicted(path, corner) -> dict:
    """The corner's row of the table in design/predicted.md."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DayvarError(f"{path}: cannot read ({error.strerror})") from None
    start = next((index for index, line in enumerate(lines) if line.startswith("| Corner |")), None)
    if start is None:
        raise DayvarError(f"{path}: no corner table")
    names = [cell.strip() for cell in lines[start].strip("|").split("|")]
    table = []
    for line in lines[start + 1:]:
        if not line.startswith("|"):
            break
        table.append(line)
    rows = [line for line in table if line.startswith(f"| {corner} |")]
    if len(rows) != 1:
        raise DayvarError(f"{path}: {len(rows)} rows for corner {corner}, expected one")
    cells = [cell.strip() for cell in rows[0].strip("|").split("|")]
    if len(cells) != len(names):
        raise DayvarError(f"{path}: the row of {corner} has {len(cells)} cells for {len(names)} columns")
    row = dict(zip(names, cells))
    found = {}
    for key, column in (("f0_ghz", "f0 (GHz)"), ("gain_db", "gain (dB)")):
        text = row.get(column, "")
        if not NUMBER.fullmatch(text):
            raise DayvarError(f"{path}: the row of {corner} has no readable {column}")
        found[key] = float(text)
    return found
