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

    make          # reads specs/lcosc.toml, writes cells/lcosc_core.spice, tables/ and build/gds/lcosc_core.gds
    make test     # unit tests, rebuilt tables against tables/, signoff run on fresh views, open items

`make` installs the Python packages the project imports (Jinja2 and
pytest) with pip. The plots of the varactor study also need matplotlib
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
| `dayvar netlist [SPEC] [--sizes FILE] [--out DIR]` | spec, design/sizes.toml, templates/ | cells/lcosc_core.spice |
| `dayvar layout [SPEC] [--sizes FILE] [--out DIR]` | spec, design/sizes.toml | build/gds/lcosc_core.gds |
| `dayvar characterise [SPEC] [--out DIR] [--jobs N]` | spec, signoff corners, cells/lcosc_core.spice, kit models | tables/*.csv |
| `dayvar compare-tables COMMITTED REBUILT` | two table folders | a summary line, or the differences and exit status 2 |
| `dayvar regions [--process P] [--amplitude A]` | tables/varactor_cv.csv | the varactor's TC regions by bias |

A refused input (missing or garbled file, missing key, value out of range,
a kit other than ihp-sg13g2) ends with a message and exit status 2.

## Layout of the repository

| Path | Contents |
|---|---|
| `dayvar/` | the package; `dayvar/layout/` holds the klayout.db generator |
| `specs/lcosc.toml` | the spec file |
| `design/sizes.toml` | device sizes, first hand-calculated |
| `templates/` | Jinja2 netlist templates |
| `tables/` | characterisation tables, generated and committed |
| `cells/` | schematic netlists, generated and committed |
| `benches/` | ngspice decks run by signoff |
| `signoff/` | sign-off configuration, the locked limits copy and the open items |
| `doc/` | design documents; `doc/plot_varactor_study.py` draws the study's plots (needs the `plot` extra) |
| `tests/` | pytest, with `cases/` (own inputs) and `faults/` (planted faults) |
