# ------------------------------------------------------------------------------
# test_spiral.py : lumped model of the inductor2 spiral
# ------------------------------------------------------------------------------

import ast
import json
import math
import time

import pytest

from dayvar import ROOT, DayvarError, ngspice, spiral
from dayvar.ngspice import Run
from dayvar.spiral import Geometry

CASES = ROOT / "tests" / "cases" / "spiral"
PYCELLS = ("libs.tech", "klayout", "python", "sg13g2_pycell_lib")

FREQUENCY_HZ = 2.1e9

# four turns in the plan's range, outer diameter 245 um
PLAN_GEOMETRY = Geometry(10.0, 2.1, 152.4, 4)

# PCell default and the estimates it carries
DEFAULT_GEOMETRY = Geometry(2.0, 2.1, 15.48, 1)
L_ESTIMATE_H = 33.303e-12
R_ESTIMATE_OHM = 0.5777

# ==============================================================================
# Inductance
# ==============================================================================

def test_wheeler_against_current_sheet():
    wheeler = spiral.inductance_wheeler(PLAN_GEOMETRY)
    sheet = spiral.inductance_current_sheet(PLAN_GEOMETRY)
    print(f"\nL at {PLAN_GEOMETRY}, outer {spiral.outer_diameter(PLAN_GEOMETRY):.2f} um: "
          f"modified Wheeler {wheeler * 1e9:.4f} nH, current sheet {sheet * 1e9:.4f} nH, "
          f"ratio {wheeler / sheet:.4f}")
    assert spiral.outer_diameter(PLAN_GEOMETRY) == pytest.approx(245.0)
    assert wheeler == pytest.approx(sheet, rel=0.10)


def test_default_geometry_against_pcell_estimates():
    inductance = spiral.inductance_wheeler(DEFAULT_GEOMETRY)
    direct = spiral.resistance_dc(DEFAULT_GEOMETRY, 27)
    skin = spiral.resistance(DEFAULT_GEOMETRY, FREQUENCY_HZ, 27)
    print(f"\nPCell default: L {inductance * 1e12:.3f} pH against lEstim {L_ESTIMATE_H * 1e12} pH; "
          f"R_dc(27) {direct * 1e3:.1f} mohm, rEstim {R_ESTIMATE_OHM * 1e3} mohm, "
          f"R(2.1 GHz, 27) {skin * 1e3:.1f} mohm")
    assert inductance == pytest.approx(L_ESTIMATE_H, rel=0.10)
    assert direct < R_ESTIMATE_OHM < skin

# ==============================================================================
# Resistance and capacitance
# ==============================================================================

def test_dc_resistance_written_out():
    # nr 2, w 10 um, s 2.1 um, d 100 um
    # centre-line diameters 110 and 134.2 um, sum 244.2 um
    # length 8 tan(22.5 deg) x 244.2 = 3.3137085 x 244.2 = 809.2076 um
    # squares 809.2076 / 10 = 80.92076
    # R_dc(27)  = 0.011 x 80.92076 = 0.890128 ohm
    # R_dc(120) = 0.890128 x (1 + 0.0038 x 93) = 0.890128 x 1.3534 = 1.204700 ohm
    geometry = Geometry(10.0, 2.1, 100.0, 2)
    assert spiral.length_um(geometry) == pytest.approx(809.2076, rel=1e-6)
    assert spiral.resistance_dc(geometry, 27) == pytest.approx(0.890128, rel=1e-5)
    assert spiral.resistance_dc(geometry, 120) == pytest.approx(1.204700, rel=1e-5)


def test_skin_resistance_tends_to_dc():
    # the one-sided form tends to R_dc as 1 + t / (2 delta), 1.6e-5 at 1 Hz
    slow = spiral.resistance(PLAN_GEOMETRY, 1.0, 27)
    assert slow == pytest.approx(spiral.resistance_dc(PLAN_GEOMETRY, 27), rel=1e-4)
    assert slow > spiral.resistance_dc(PLAN_GEOMETRY, 27)
    assert spiral.resistance(PLAN_GEOMETRY, FREQUENCY_HZ, 27) > 1.5 * slow


def test_area_capacitance_against_extraction_rules():
    # TopMetal2 to substrate in the kit's Magic extraction rules, aF/um2
    magic = 3.233
    model = spiral.area_capacitance() * 1e6
    print(f"\nTopMetal2 area capacitance {model:.4f} aF/um2 over {spiral.HEIGHT_UM} um, "
          f"extraction rules {magic} aF/um2")
    assert spiral.HEIGHT_UM == pytest.approx(11.23)
    assert model == pytest.approx(magic, rel=0.10)


def test_oxide_capacitance_and_area():
    geometry = Geometry(10.0, 2.1, 100.0, 2)
    expected = spiral.area_capacitance() * 809.2076e-6 * 10e-6
    assert spiral.oxide_capacitance(geometry) == pytest.approx(expected, rel=1e-6)
    assert spiral.area_um2(geometry) == pytest.approx((100 + 40 + 4.2 + 60) ** 2)


def test_quadratic_temperature_fit():
    room, tc1, tc2 = spiral.resistance_coefficients(PLAN_GEOMETRY, FREQUENCY_HZ)
    errors = {}
    for temperature in (-20, 0, 27, 60, 90, 120):
        fitted = room * (1 + tc1 * (temperature - 27) + tc2 * (temperature - 27) ** 2)
        errors[temperature] = fitted / spiral.resistance(PLAN_GEOMETRY, FREQUENCY_HZ, temperature) - 1
    print("\nR fit error by temperature: "
          + ", ".join(f"{temperature} C {error * 1e6:+.0f} ppm" for temperature, error in errors.items()))
    for temperature in (-20, 27, 120):
        assert errors[temperature] == pytest.approx(0, abs=1e-12)
    assert max(abs(error) for error in errors.values()) < 1e-3

# ==============================================================================
# Geometry limits
# ==============================================================================

def kit_inductor_min_d():
    """The kit's own inductor_minD, lifted from its PCell library with the grid it runs on."""
    root = ngspice.kit_root().joinpath(*PYCELLS)
    source = root / "ihp" / "utility_functions.py"
    parameters = json.loads((root / "sg13g2_tech.json").read_text())["techParams"]
    wanted = {"fix", "GridFix", "inductor_minD"}
    functions = [node for node in ast.parse(source.read_text()).body
                 if isinstance(node, ast.FunctionDef) and node.name in wanted]
    assert {node.name for node in functions} == wanted

    # the library's getGridResolution returns 0, so GridFix runs on the technology grid
    namespace = {"math": math, "SG13_GRID": parameters["grid"], "SG13_IGRID": 1 / parameters["grid"],
                 "SG13_EPSILON": parameters["epsilon1"]}
    exec(compile(ast.Module(functions, type_ignores=[]), str(source), "exec"), namespace)
    return namespace["inductor_minD"]


def test_min_d_matches_kit():
    kit = kit_inductor_min_d()
    for nr in range(1, 11):
        for w in (2.0, 2.5, 3.3, 4.0, 7.0, 10.0, 15.0, 17.0, 23.0, 30.0):
            for s in (2.1, 2.5, 3.0, 4.7):
                assert spiral.inductor_min_d(w, s, nr) == pytest.approx(kit(w, s, nr, 0.01), abs=1e-9)


def test_min_d_kit_defaults():
    # inductor2 and inductor3 defaults: 14.76 um (below inductor2's own 15.48 um) and 25.84 um
    assert spiral.inductor_min_d(2.0, 2.1, 1) == pytest.approx(14.76)
    assert spiral.inductor_min_d(2.0, 2.1, 2) == pytest.approx(25.84)
    assert spiral.inductor_min_d(10.0, 2.1, 3) == pytest.approx(150.115)


ACCEPTED = [
    Geometry(2.0, 2.1, 15.48, 1),
    Geometry(2.0, 2.1, 25.84, 2),
    Geometry(10.0, 2.1, 150.115, 3),
    Geometry(10.0, 2.1, 150.115, 4.0),
    Geometry(2.0, 2.1, 496.0, 1),
    Geometry(2.0, 2.1, 50.0, 10),
    Geometry(30, 3.0, 420.0, 1),
]


@pytest.mark.parametrize("geometry", ACCEPTED, ids=str)
def test_accepted_geometry(geometry):
    geometry.validate()


REFUSED = [
    (Geometry(1.99, 2.1, 50.0, 1),       "spiral w: 1.99 um is below"),
    (Geometry(2.0, 2.09, 50.0, 1),       "spiral s: 2.09 um is below"),
    (Geometry(2.0, 2.1, 15.47, 1),       "spiral d: 15.47 um is below the PCell minimum of 15.48"),
    (Geometry(2.0, 2.1, 25.835, 2),      "spiral d: 25.835 um is below the PCell minimum of 25.84"),
    (Geometry(10.0, 2.1, 150.11, 3),     "spiral d: 150.11 um is below the PCell minimum of 150.115"),
    (Geometry(2.0, 2.1, 50.0, 0),        "spiral nr: must be a whole number"),
    (Geometry(2.0, 2.1, 50.0, 2.5),      "spiral nr: must be a whole number"),
    (Geometry(2.0, 2.1, 50.0, 11),       "spiral nr: must be a whole number"),
    (Geometry(2.0, 2.1, 496.01, 1),      "outer diameter 500.01 um exceeds"),
    (Geometry("10", 2.1, 100.0, 2),      "spiral w: must be a number, found '10'"),
    (Geometry(10.0, True, 100.0, 2),     "spiral s: must be a number, found True"),
    (Geometry(10.0, 2.1, math.nan, 2),   "spiral d: must be finite"),
    (Geometry(10.0, 2.1, math.inf, 2),   "spiral d: must be finite"),
    (Geometry(10.0, 2.1, 100.0, None),   "spiral nr: must be a number, found None"),
    (Geometry(10.0, 2.1, 100.0, 10**400), "spiral nr: must be finite"),
]


@pytest.mark.parametrize("geometry, message", REFUSED, ids=str)
def test_refused_geometry(geometry, message):
    with pytest.raises(DayvarError, match=message.replace(".", r"\.")):
        geometry.validate()


def test_model_functions_refuse_bad_geometry():
    geometry = Geometry(1.99, 2.1, 50.0, 1)
    for function in (spiral.inductance_wheeler, spiral.inductance_current_sheet,
                     spiral.oxide_capacitance, spiral.area_um2):
        with pytest.raises(DayvarError, match="spiral w"):
            function(geometry)
    with pytest.raises(DayvarError, match="spiral w"):
        spiral.quality(geometry, FREQUENCY_HZ, 27)


@pytest.mark.parametrize("frequency, temperature, message", [
    (0.0,       27,       "frequency: must be above 0"),
    (math.nan,  27,       "frequency: must be a finite number"),
    ("2.1e9",   27,       "frequency: must be a finite number"),
    (2.1e9,     math.inf, "temperature: must be a finite number"),
    (2.1e9,     -300,     "below the linear TCR's range"),
])
def test_resistance_refuses_bad_conditions(frequency, temperature, message):
    with pytest.raises(DayvarError, match=message):
        spiral.resistance(PLAN_GEOMETRY, frequency, temperature)

# ==============================================================================
# Geometry search
# ==============================================================================

def test_best_geometry_inside_bounds():
    start = time.perf_counter()
    best = spiral.best_geometry(FREQUENCY_HZ, 120, 330, 3e-9, 6e-9)
    seconds = time.perf_counter() - start

    best.validate()
    inductance = spiral.inductance_wheeler(best)
    print(f"\nbest at 2.1 GHz, 120 C, outer <= 330 um, 3 to 6 nH: {best}, "
          f"L {inductance * 1e9:.3f} nH, Q27 {spiral.quality(best, FREQUENCY_HZ, 27):.2f}, "
          f"Q120 {spiral.quality(best, FREQUENCY_HZ, 120):.2f}, "
          f"R27 {spiral.resistance(best, FREQUENCY_HZ, 27):.3f} ohm, "
          f"R120 {spiral.resistance(best, FREQUENCY_HZ, 120):.3f} ohm, "
          f"C_ox {spiral.oxide_capacitance(best) * 1e15:.1f} fF, "
          f"outer {spiral.outer_diameter(best):.3f} um, area {spiral.area_um2(best) * 1e-6:.4f} mm2, "
          f"search {seconds * 1e3:.0f} ms")
    assert seconds < 1.0
    assert best.nr in (3, 4, 5)
    assert best.s in spiral.SEARCH_SPACES_UM
    assert best.w in spiral.SEARCH_WIDTHS_UM
    assert spiral.outer_diameter(best) <= 330
    assert 3e-9 <= inductance <= 6e-9


def test_best_geometry_against_public_functions():
    # the same grid scored through quality() and area_um2() instead of the search's shortcut
    scored = []
    for nr in (3, 4):
        for w in spiral.SEARCH_WIDTHS_UM:
            for s in spiral.SEARCH_SPACES_UM:
                d = max(spiral.D_MIN_UM, spiral.inductor_min_d(w, s, nr))
                while True:
                    geometry = Geometry(w, s, round(d, 3), nr)
                    if spiral.outer_diameter(geometry) > 300:
                        break
                    if 2e-9 <= spiral.inductance_wheeler(geometry) <= 4e-9:
                        scored.append((spiral.quality(geometry, 2.4e9, 60), geometry))
                    d += 5.0
    top = max(q for q, _ in scored)
    best = spiral.best_geometry(2.4e9, 60, 300, 2e-9, 4e-9, turns=(3, 4))
    assert spiral.quality(best, 2.4e9, 60) == pytest.approx(top, rel=1e-12)


@pytest.mark.parametrize("arguments, message", [
    ((FREQUENCY_HZ, 120, 330, 1e-6, 2e-6),               "no spiral of 3, 4, 5 turns within 330 um"),
    ((FREQUENCY_HZ, 120, 50, 1e-12, 1e-6),               "no spiral of 3, 4, 5 turns within 50 um"),
    ((FREQUENCY_HZ, 120, 330, 6e-9, 3e-9),               "l_min 6e-09 H is above l_max"),
    ((math.nan, 120, 330, 3e-9, 6e-9),                   "frequency: must be a finite number"),
    ((FREQUENCY_HZ, "hot", 330, 3e-9, 6e-9),             "temperature: must be a finite number"),
    ((FREQUENCY_HZ, 120, 10**400, 3e-9, 6e-9),           "od_max_um: must be a finite number"),
    ((FREQUENCY_HZ, 120, 330, 3e-9, 6e-9, (3, 2.5)),     "turn count 2.5"),
    ((FREQUENCY_HZ, 120, 330, 3e-9, 6e-9, (11,)),        "turn count 11"),
    ((FREQUENCY_HZ, 120, 330, 3e-9, 6e-9, ()),           "no turn count"),
])
def test_best_geometry_refusals(arguments, message):
    with pytest.raises(DayvarError, match=message):
        spiral.best_geometry(*arguments)


SMALL  = Geometry(4.0, 2.1, 100.0, 3)
LARGE  = Geometry(5.0, 2.1, 120.0, 3)


@pytest.mark.parametrize("candidates, expected", [
    # greatest Q in both orders
    ([(SMALL, 10.0, 9e4), (LARGE, 11.0, 8e4)], LARGE),
    ([(LARGE, 11.0, 8e4), (SMALL, 10.0, 9e4)], LARGE),
    # equal Q goes to the smaller area, in both orders
    ([(SMALL, 10.0, 7e4), (LARGE, 10.0, 8e4)], SMALL),
    ([(LARGE, 10.0, 8e4), (SMALL, 10.0, 7e4)], SMALL),
    # higher Q wins over smaller area
    ([(SMALL, 10.0, 7e4), (LARGE, 10.5, 9e4)], LARGE),
    # full tie keeps the first
    ([(LARGE, 10.0, 8e4), (SMALL, 10.0, 8e4)], LARGE),
])
def test_pick_best(candidates, expected):
    assert spiral.pick_best(candidates) == expected


def test_pick_best_refuses_nothing():
    with pytest.raises(DayvarError, match="no candidate"):
        spiral.pick_best([])

# ==============================================================================
# Rendered model in ngspice
# ==============================================================================

def test_render_model_header():
    text = spiral.render_model(FREQUENCY_HZ)
    assert text.splitlines()[0] == "* Generated by 'dayvar netlist'; do not edit."
    assert ".subckt inductor2 la lb sub w=2u s=2.1u d=15.48u nr_r=1 freq=2100000000 dtemp=0\n" in text
    assert "{{" not in text


@pytest.mark.parametrize("frequency", [0.0, -1e9, math.nan, "2.1e9", None])
def test_render_model_refuses_bad_frequency(frequency):
    with pytest.raises(DayvarError, match="spiral frequency"):
        spiral.render_model(frequency)


def impedance_deck(temperature, tnom=None):
    g = PLAN_GEOMETRY
    deck = (CASES / "impedance.cir").read_text().format(
        temperature=temperature, w=g.w, s=g.s, d=g.d, nr=g.nr, frequency=f"{FREQUENCY_HZ:g}")
    if tnom is not None:
        deck = deck.replace(f".temp {temperature}\n", f".temp {temperature}\n.options tnom={tnom}\n")
        assert f"tnom={tnom}" in deck
    return deck


def test_model_in_ngspice(tmp_path):
    model = spiral.render_model(FREQUENCY_HZ)
    cases = [("t27", 27, None), ("t120", 120, None), ("t120_tnom50", 120, 50)]
    jobs = []
    for name, temperature, tnom in cases:
        folder = tmp_path / name
        folder.mkdir()
        (folder / "inductor2.spice").write_text(model)
        jobs.append(Run(folder, impedance_deck(temperature, tnom), temperature))

    inductance = spiral.inductance_wheeler(PLAN_GEOMETRY)
    half = spiral.oxide_capacitance(PLAN_GEOMETRY) / 2
    print(f"\nngspice at {PLAN_GEOMETRY}, 2.1 GHz:")
    for (name, temperature, _), job, log in zip(cases, jobs, ngspice.run_all(jobs, 2)):
        simulated = {key: ngspice.printed(log, key, 1, job.folder)[0] for key in ("r_ohm", "l_h", "chalf_f")}
        expected = {"r_ohm": spiral.resistance(PLAN_GEOMETRY, FREQUENCY_HZ, temperature),
                    "l_h": inductance, "chalf_f": half}
        print(f"  {name}: R {simulated['r_ohm']:.5f} ohm (model {expected['r_ohm']:.5f}), "
              f"L {simulated['l_h'] * 1e9:.5f} nH (model {expected['l_h'] * 1e9:.5f}), "
              f"C_ox/2 {simulated['chalf_f'] * 1e15:.3f} fF (model {expected['chalf_f'] * 1e15:.3f})")
        for key, value in expected.items():
            assert simulated[key] == pytest.approx(value, rel=0.01), key


def test_model_frozen_with_dtemp(tmp_path):
    # At 120 C with dtemp = 27 - 120 the resistor must sit at its 27 C value
    folder = tmp_path / "frozen"
    folder.mkdir()
    (folder / "inductor2.spice").write_text(spiral.render_model(FREQUENCY_HZ))
    deck = impedance_deck(120).replace(f"nr_r={PLAN_GEOMETRY.nr}", f"nr_r={PLAN_GEOMETRY.nr} dtemp=-93")
    assert "dtemp=-93" in deck
    job = Run(folder, deck, 120)
    simulated = ngspice.printed(ngspice.run(job), "r_ohm", 1, folder)[0]
    assert simulated == pytest.approx(spiral.resistance(PLAN_GEOMETRY, FREQUENCY_HZ, 27), rel=1e-6)
    assert simulated < 0.9 * spiral.resistance(PLAN_GEOMETRY, FREQUENCY_HZ, 120)
