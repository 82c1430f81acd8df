# ------------------------------------------------------------------------------
# selector.py : tap selector netlist and its switch tree
# ------------------------------------------------------------------------------

from dayvar import DayvarError

PORTS = "d0 d1 d2 d3 d4 d5 d6 d7 tap0 tap1 tap2 vbias vss".split()
BITS  = 3
RAIL  = "d7"

# hv gate lengths where the full supply can reach the oxide, and the PCell's
# least finger on its grid, um
PASS_L_MIN = 0.5
NMOS_L_MIN = 0.6
PMOS_L_MIN = 0.5
WIDTH_MIN  = 0.3
GRID       = 0.01

# Tree nodes by level: level 1 joins taps in pairs, level 2 pairs in quads
LEVELS = [
    [f"d{code}" for code in range(8)],
    [f"pair{index}" for index in range(4)],
    [f"quad{index}" for index in range(2)],
    ["vbias"],
]


def buffered(bit):
    """Gate net that is low while tap<bit> is low."""
    return f"sel{bit}"


def inverted(bit):
    """Gate net that is low while tap<bit> is high."""
    return f"sel{bit}_n"


def switches():
    """Pass gates as (name, level, output, input, gate), one pair per output node.

    The even input of a pair conducts with its bit low, so its PMOS takes the
    buffered bit; the odd input takes the inverted bit."""
    found = []
    for bit in range(BITS):
        inputs, outputs = LEVELS[bit], LEVELS[bit + 1]
        for index, output in enumerate(outputs):
            for half, gate in ((0, buffered(bit)), (1, inverted(bit))):
                source = inputs[2 * index + half]
                found.append((f"pass{bit + 1}_{source}", bit + 1, output, source, gate))
    return found


def inverters():
    """Tap-bit inverters as (name, input, output): the pin drives only the first."""
    found = []
    for bit in range(BITS):
        found.append((f"inv{bit}a", f"tap{bit}", inverted(bit)))
        found.append((f"inv{bit}b", inverted(bit), buffered(bit)))
    return found

# ==============================================================================
# Size checks
# ==============================================================================

def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def check_sizes(sizes):
    """The [selector] section, refused where the oxide rule or the drawing needs it."""
    part = sizes.get("selector")
    if not isinstance(part, dict):
        raise DayvarError("sizes: no [selector] section")
    least = {"pass_w": WIDTH_MIN, "pass_l": PASS_L_MIN, "pass_fingers": 2,
             "inverter_nmos_w": WIDTH_MIN, "inverter_nmos_l": NMOS_L_MIN,
             "inverter_pmos_w": WIDTH_MIN, "inverter_pmos_l": PMOS_L_MIN}
    for key, bound in least.items():
        value = part.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise DayvarError(f"sizes: selector.{key} is missing or not a number")
        if value < bound:
            raise DayvarError(f"sizes: selector.{key} = {value} is below {bound}")
        if key != "pass_fingers" and not on_grid(value):
            raise DayvarError(f"sizes: selector.{key} = {value} is off the {GRID} um grid")

    # Each switch is drawn as two-finger units beside its partner
    if not isinstance(part["pass_fingers"], int) or part["pass_fingers"] % 2:
        raise DayvarError(f"sizes: selector.pass_fingers = {part['pass_fingers']} must be even")
    return part


def render_selector(sizes):
    # imported here because klayout's own Python, which draws the layout, has no Jinja2
    from dayvar.netlist import HEADER, render

    part = check_sizes(sizes)
    return render("selector.spice.j2", HEADER, selector=part, switches=switches(),
                  inverters=inverters(), rail=RAIL)
