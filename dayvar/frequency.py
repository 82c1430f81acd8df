# ------------------------------------------------------------------------------
# frequency.py : oscillation frequency from a differential waveform
# ------------------------------------------------------------------------------

import math
from pathlib import Path

from dayvar import DayvarError

WINDOW_PERIODS = 32


def read_waveform(path) -> tuple[list[float], list[float]]:
    """Time and v(outp) - v(outn) from ngspice's wrdata of two vectors."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DayvarError(f"{path}: cannot read the waveform ({error.strerror})") from None
    times, values = [], []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise DayvarError(f"{path}:{number}: expected time and value, found {len(fields)} fields")
        try:
            time, value = float(fields[0]), float(fields[1])
        except ValueError:
            raise DayvarError(f"{path}:{number}: {line.strip()!r} is not two numbers") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise DayvarError(f"{path}:{number}: a value is not finite")
        if times and time <= times[-1]:
            raise DayvarError(f"{path}:{number}: time does not increase")
        times.append(time)
        values.append(value)
    if not times:
        raise DayvarError(f"{path}: the waveform is empty")
    return times, values


def rising_crossings(times, values) -> list[float]:
    """Times where the waveform rises through zero, interpolated linearly."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if before < 0 <= after:
            part = -before / (after - before)
            found.append(times[index - 1] + part * (times[index] - times[index - 1]))
    return found


def window_frequencies(times, values, periods=WINDOW_PERIODS) -> list[float]:
    """Mean frequency of each run of `periods` periods, from the end backwards."""
    crossings = rising_crossings(times, values)
    if len(crossings) < periods + 1:
        raise DayvarError(f"{len(crossings)} rising zero crossings, fewer than the "
                          f"{periods + 1} of one {periods}-period window")
    found = []
    end = len(crossings) - 1
    while end - periods >= 0:
        found.append(periods / (crossings[end] - crossings[end - periods]))
        end -= periods
    return found[::-1]
