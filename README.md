# Dayvar

Dayvar sizes, builds and checks `lcosc`, a temperature-compensated
complementary -gm LC oscillator on the IHP SG13G2 thick-oxide devices
(`sg13_hv_nmos`, `sg13_hv_pmos`) at 3.3 V. It holds 1.8 to 2.4 GHz from
-20 C to 120 C with one fixed varactor bias taken from a divider of
same-type resistors. The Python package `dayvar` reads the spec file,
renders the schematic netlists from Jinja2 templates and draws the layout
with klayout.db and the kit's PCells.

## Set-up

Two commands do all set-up on a fresh machine:

    make          # reads specs/lcosc.toml, writes design/, cells/, models/, tables/ and build/gds/ (core, divider, selector)
    make test     # unit tests, rebuilt tables against tables/, signoff run on fresh views, stage times, open items

`make` installs the Python packages the project imports (Jinja2 and
pytest) with pip. Each stage of `make test` (install, sizing, build,
pytest, tables-check, oxide, signoff, frequency-check) prints a line with
its wall and CPU seconds into `build/stages.txt`, and `make test` ends with
their table; a stage that failed or a line without its CPU figure fails it.
`make test` goes on past a failed signoff stage so that frequency-check
still reads the run, and the table then fails on the signoff line. `doc/ci.rst`
gives the stage times on two and eight cores. The plots of the varactor study also need matplotlib
(`pip install -e '.[plot]'`). `.ci/run` is the CI entry and calls `make test`.

## Tools

The project needs these tools on PATH, with the IHP SG13G2 kit under
`$PDK_ROOT` (default `/opt/pdk`):

| Tool | Use |
|---|---|
| `signoff` | sign-off: DRC, LVS, extraction, specification rows and faults |
| KLayout | layout generator (`klayout -zz`) and the fault build steps |
| ngspice | simulation, through signoff |
| Magic, Netgen | extraction and LVS, through signoff |
| Python 3.11 | the `dayvar` package |

Sign-off is `signoff run signoff/lcosc.toml`. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is
on the list of open items, `signoff/pending`, which `make test` prints.

## Commands

| Command | Reads | Writes |
|---|---|---|
| `dayvar spec [SPEC]` | spec file | a summary line |
| `dayvar size [SPEC] [--out DIR] [--jobs N]` | spec, tables/, signoff corners | design/sizes.toml (with the divider's tap ratios), design/taps.csv, design/taylor.csv (the Taylor step's source runs), design/predicted.md, or a refusal naming the figure |
| `dayvar check [SPEC] [--sizes FILE]` | design/sizes.toml, taps.csv and taylor.csv beside it, tables/ | each corner's picked tap against the sign of its required varactor TC and the window, or exit status 2 naming the bias, the region and the required sign |
| `dayvar netlist [SPEC] [--sizes FILE] [--out DIR] [--models DIR]` | spec, design/, templates/ | runs `dayvar check` first, then cells/lcosc_core.spice, divider.spice, selector.spice, lcosc.spice (top with tap2..tap0), models/inductor2.spice |
| `dayvar layout [SPEC] [--sizes FILE] [--out DIR]` | spec, design/sizes.toml | build/gds/lcosc_core.gds, divider.gds and selector.gds |
| `dayvar characterise [SPEC] [--out DIR] [--jobs N]` | spec, signoff corners, cells/lcosc_core.spice, kit models | tables/*.csv |
| `dayvar compare-tables COMMITTED REBUILT` | two table folders | a summary line, or the differences and exit status 2 |
| `dayvar regions [--process P] [--amplitude A]` | tables/varactor_cv.csv | the varactor's TC regions by bias |
| `dayvar tc-study [SPEC] [--sizes FILE] [--label NAME] [--corners LIST]` | sizes, models/, tables/, signoff corners | doc/runs/NAME_sweep.csv (tt) and NAME_CORNER_sweep.csv: the slope sweep of every corner; NAME_budget.csv: the TC budget at tt; NAME_sizes.toml: the sizes run (tens of minutes) |
| `dayvar check-sweeps [--runs DIR] [--label NAME]` | doc/runs/NAME*_sweep.csv, signoff corners | rule 9 at every corner: a zero-slope bias inside the divider's reach and a peak slope of at least +20 ppm/K, or exit status 2 |
| `dayvar tc-reference [SPEC] [--sizes FILE] [--out FILE]` | design/, models/, signoff corners | doc/runs/reference.csv: transients at the taps around every corner's pick (about 10 minutes on 8 cores) |
| `dayvar check-taylor [SPEC] [--reference FILE]` | design/, tables/, doc/runs/reference.csv | the Taylor requirement against the direct reference at every corner (same sign, within 20 %) and the box TC at tt's default tap (within 5 ppm/K), or exit status 2 |
| `dayvar oxide [SPEC] [--netlist FILE] [--cell NAME] [--out FILE]` | cells/, models/, signoff corners | every kit MOS instance's gate to source, drain and bulk voltage at vdd = 3.6 V, -20 C and 120 C, every process and tap code (pins at 0 or 3.3 V), or exit status 2 above 3.3 V (about 2 minutes) |
| `dayvar pn-study [SPEC] [--sizes FILE] [--out DIR]` | design/, models/, signoff corners | doc/runs/pn_study.csv and pn_sweep.csv: noise terms of vbias, the tail and RS, the Leeson figure, the tone check and the CB and filter sweep (about 8 minutes on 2 cores) |
| `dayvar check-predictions [SPEC]` | design/, cells/, models/ | predicted f0 and gain against a transient and an open-loop AC run (minutes) |
| `dayvar check-frequency [--predicted FILE] [--run DIR]` | design/predicted.md, the signoff run's spec/tc/CORNER/command.log and spec/values.csv | each corner's f27 at its picked tap, predicted against the tc bench, and the worst corner, or exit status 2 beyond 3 % or on a missing or garbled figure |
| `python3 -m dayvar.tc bench` | under `signoff run`: SIGNOFF_CORNER, _VDD, _HEADER, _NETLIST, _DIR, design/taps.csv, benches/tc_start.csv | one settled transient of the top cell per temperature at the corner's picked tap, and the figures f27_ghz, tc_ppm, tc_slope_ppm, tc_curv_ppm, swing_min_vpp, idd_max_ma and tap_code (doc/tc_bench.rst) |
| `python3 -m dayvar.tc start [--corners LIST]` | cells/, models/, design/taps.csv, signoff corners | benches/tc_start.csv: the settled offsets of vbias and pbiasf and the slowest time constant at every corner and temperature (about 4 CPU-hours) |

A refused input (missing or garbled file, missing key, value out of range,
a kit other than ihp-sg13g2) ends with a message and exit status 2.

## Layout of the repository

| Path | Contents |
|---|---|
| `dayvar/` | the package; `dayvar/layout/` holds the klayout.db generator |
| `specs/lcosc.toml` | the spec file |
| `design/` | sizes.toml, taps.csv, taylor.csv and predicted.md, generated by `dayvar size` and committed |
| `models/` | the lumped model of the kit's `inductor2`, generated and committed |
| `templates/` | Jinja2 netlist templates |
| `tables/` | characterisation tables, generated and committed |
| `cells/` | schematic netlists, generated and committed |
| `benches/` | ngspice decks run by signoff, and the tc bench's start table |
| `signoff/` | sign-off configuration, the locked limits copy and the open items |
| `doc/` | design documents; `doc/plot_varactor_study.py` and `doc/plot_sizing.py` draw their plots (need the `plot` extra) |
| `doc/runs/` | recorded runs of `dayvar tc-study`, `dayvar tc-reference`, `dayvar pn-study` and `dayvar oxide`, the sizes they ran, and the scripts taylor_step_check.py, selector_ron.py, filter_bypass.py, hold_check.py, tc_checks.py and extraction_gap.py with their outputs |
| `tests/` | pytest, with `cases/` (own inputs) and `faults/` (planted faults). The spec-variant sizings of `tests/test_size.py` read the recorded results of their ngspice runs, `tests/cases/size/*.runs`, keyed by a digest of each deck; `python3 tests/cases/size/record.py` runs the decks again and rewrites them after a change to a sizing deck |
