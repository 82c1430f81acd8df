# ------------------------------------------------------------------------------
# dayvar : sizing and build tool for the compensated LC oscillator
# ------------------------------------------------------------------------------

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class DayvarError(Exception):
    """An input the tool refuses; the command line exits with status 2."""
