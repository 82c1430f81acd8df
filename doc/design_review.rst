.. ========================================================================
   design_review.rst
   Design review findings and their status
   ========================================================================

====================
1  Design review
====================

Three cells of Dayvar are built: the core ``lcosc_core``, the bias
divider ``divider`` and the tap selector ``selector``. The core contains
the cross-coupled pair, the PMOS tail with its tail-gate filter and its
constant-gm reference and start-up, the source resistor RS (rppd) from the
joined NMOS sources (``nsrc``) to vss, two PMOS varactors, the tank MIM
capacitor and the vbias decoupling MIM capacitor CB. The divider is a
string of rppd with the eight taps of ``design/taps.csv``, and the
selector puts one tap on ``vbias`` by the code on tap2..tap0 (``doc/bias.rst``).
Their schematic netlists are rendered from ``design/sizes.toml`` through
Jinja2 templates, and the top schematic ``cells/lcosc.spice`` joins them
with the spiral model. Their klayout.db layouts are judged by ``signoff
run signoff/lcosc.toml`` (drc, lvs, pex), with three planted layout faults
in the core (tank nodes shorted, varactor vbias strap opened, a spacing
cut). The current density of the tail row's tracks and of the RS heads is
listed on ``signoff/pending`` as ``dayvar:layout:em_tracks``. A slow-ramp
start-up row of the project's own (ref_start) is simulated on the
extracted core at every corner. The varactor study
(``doc/varactor_study.rst``) tabulates the varactor, both hv devices and
the reachable bias window at every corner. The sizing step (``dayvar
size``) chooses the spiral, the pair, the tail, RS and the tank from the
spec and the tables, and its Taylor step picks each corner's bias and
places the taps. The TC study (``dayvar tc-study``) sweeps the frequency
slope against vbias at every corner and takes the TC budget at tt with
device groups frozen. ``dayvar check`` tests the committed picks against
the tables, ``dayvar tc-reference`` runs the direct reference that
``dayvar check-taylor`` compares with the Taylor step, ``dayvar oxide``
checks every gate oxide at 3.6 V, and ``dayvar pn-study`` sizes CB and the
tail-gate filter for phase noise. The tc bench (``python3 -m dayvar.tc
bench``) runs the top schematic at every corner through ``signoff run``
(``doc/tc_bench.rst``). No other bench, top layout or digital part exists
yet.

Fifteen findings (DR-1 to DR-15) were raised on revision 1 of the
architecture and answered in revision 2. No limit was eased. A finding is
serious where a binding row, an invariant or a named fault would fail as
first planned, and moderate otherwise. Its status is in place where the fix
lives in the files that exist now, and pending otherwise, with the later
part that adds its test. A pending row stays on ``signoff/pending`` until
that test exists. The only runs behind a status below are those that the
status names.

1.1  Findings
-------------

The findings, their failing cases as quoted in the review, and their fixes
are listed in the following table.

+-------+------------------------------------+----------+--------------------------------+----------------------------+------------------------------+
| Id    | Failing case                       | Severity | Fix in the design              | Test or run                | Status                       |
+=======+====================================+==========+================================+============================+==============================+
| DR-1  | With the divider on ``top``, Vgb   | serious  | The divider is fed from        | ``tables/window.csv`` at 5 | In place.                    |
|       | stays between about -0.75 V and    |          | ``vdd``, so vbias reaches both | corners. Test that         | ``tables/window.csv`` gives  |
|       | +0.8 V, where the varactor TC is   |          | the positive window and the    | ``dayvar size`` refuses a  | the reachable Vgb window and |
|       | +235 to +2130 ppm/K at every       |          | inversion region. The          | requirement outside the    | the signed intrinsic and     |
|       | process. A negative TC (at most    |          | reachable window and its       | window.                    | equivalent TC over it at all |
|       | about -130 ppm/K) needs Vgb below  |          | signed TC are tabulated at     |                            | 5 corners (``python3 -m      |
|       | about -1.0 V or above +1.3 V.      |          | every corner, and the tool     |                            | dayvar characterise``). At   |
|       | Whenever the rest-of-tank TC is    |          | fails outside it.              |                            | tt the window of the core    |
|       | negative, every tap has the wrong  |          |                                |                            | with RS is -1.81 V to +1.49  |
|       | sign and ``dayvar size`` refuses   |          |                                |                            | V. ``dayvar size`` refuses a |
|       | them all.                          |          |                                |                            | pick whose required varactor |
|       |                                    |          |                                |                            | TC lies outside the window's |
|       |                                    |          |                                |                            | equivalent TC at the root's  |
|       |                                    |          |                                |                            | amplitude, and ``dayvar      |
|       |                                    |          |                                |                            | check`` tests the committed  |
|       |                                    |          |                                |                            | picks the same way.          |
|       |                                    |          |                                |                            | tests/test_size.py puts a    |
|       |                                    |          |                                |                            | requirement of about -400    |
|       |                                    |          |                                |                            | ppm/K against window ends of |
|       |                                    |          |                                |                            | -410 ppm/K (kept) and -390   |
|       |                                    |          |                                |                            | ppm/K (refused). The picks   |
|       |                                    |          |                                |                            | of the sized design need     |
|       |                                    |          |                                |                            | -609 to -652 ppm/K, 6 to 35  |
|       |                                    |          |                                |                            | % inside the window's end    |
|       |                                    |          |                                |                            | (design/predicted.md,        |
|       |                                    |          |                                |                            | section 7). The divider is   |
|       |                                    |          |                                |                            | not drawn yet.               |
+-------+------------------------------------+----------+--------------------------------+----------------------------+------------------------------+
| DR-2  | A tail mirrored from a resistor to | serious  | Constant-gm tail reference,    | swing_min_vpp and          | Partly in place. The         |
|       | ground gives 1.13 mA at slow_hot   |          | independent of vdd, whose      | idd_max_ma of the tc bench | reference and its start-up   |
|       | and 1.92 mA at fast_cold. Rp falls |          | current rises with temperature | at 5 corners. Start-up     | are drawn in the core. The   |
|       | 26 % from 27 C to 120 C            |          | about as fast as Rp falls.     | bench at the 4 corner      | tc bench gives swing_min_vpp |
|       | (TopMetal2, 3800 ppm/K), so 2.0 mA |          | Swing and current are budgeted | crossings.                 | and idd_max_ma at every      |
|       | gives 0.98 Vpp at slow_hot and     |          | over each corner's whole       |                            | corner from its six          |
|       | 120 C. A tail raised for 1.2 Vpp   |          | sweep.                         |                            | temperatures: at least 2.27  |
|       | takes fast_cold near 3.6 mA.       |          |                                |                            | Vpp (slow_hot) and at most   |
|       |                                    |          |                                |                            | 2.62 mA (fast_cold) on the   |
|       |                                    |          |                                |                            | top schematic                |
|       |                                    |          |                                |                            | (doc/tc_bench.rst, section   |
|       |                                    |          |                                |                            | 7.10). The start-up bench at |
|       |                                    |          |                                |                            | the four crossings is        |
|       |                                    |          |                                |                            | pending.                     |
+-------+------------------------------------+----------+--------------------------------+----------------------------+------------------------------+
| DR-3  | Uncompensated f(T) at tt has a     | serious  | I * Rp held flat over          | tc_curv_ppm of the tc      | In place. The Taylor step is |
|       | second-order term of -1.4 to       |          | temperature. Second-order      | bench. Tap picker test     | taken to second order along  |
|       | -1.5 ppm/K², from a 29 % fall in   |          | Taylor step along Vcm(T) -     | with unequal predicted box | Vgb = Vcm(T) - vbias with    |
|       | swing between -20 C and 120 C.     |          | Vbias(T) with A(T).            | TCs in both orders.        | A(T) (dayvar/taylor.py),     |
|       | After an exact first-order         |          | Neighbouring taps at most      | Invariant of predicted     | each corner picks the tap of |
|       | cancellation the box TC is still   |          | 10 ppm/K of predicted box TC   | against simulated box TC.  | least predicted box TC, and  |
|       | 47 to 52 ppm/K, and taps spaced at |          | apart, and the pick by least   |                            | tests/test_taps.py picks     |
|       | 30 % of the requirement add up to  |          | predicted box TC. A higher-Q   |                            | between unequal box TCs in   |
|       | 15 % of a_osc as slope. Both TC    |          | spiral cuts the pair's share   |                            | both orders. The tc bench    |
|       | rows fail.                         |          | of C.                          |                            | prints tc_curv_ppm, +0.15 to |
|       |                                    |          |                                |                            | +0.34 ppm/K2 at the picks,   |
|       |                                    |          |                                |                            | and box TCs of 6.03 to 13.73 |
|       |                                    |          |                                |                            | ppm/K against predicted 6.37 |
|       |                                    |          |                                |                            | to 12.95 ppm/K               |
|       |                                    |          |                                |                            | (doc/tc_bench.rst, section   |
|       |                                    |          |                                |                            | 7.10). python3 -m dayvar     |
|       |                                    |          |                                |                            | check-taylor holds the       |
|       |                                    |          |                                |                            | predicted box TC at tt's     |
|       |                                    |          |                                |                            | default tap to the direct    |
|       |                                    |          |                                |                            | reference (10.76 against     |
|       |                                    |          |                                |                            | 10.68 ppm/K).                |
+-------+------------------------------------+----------+--------------------------------+----------------------------+------------------------------+
| DR-4  | From a 1 ns supply ramp, a run     | serious  | Start from the DC operating    | Settle test of the tc      | In place. The tc bench       |
|       | judged settled on amplitude still  |          | point at full supply. Settle   | bench, with a slow bias    | starts every run from the    |
|       | has vbias charging into CB (0.39 V |          | on frequency (2 ppm between    | node that must be reported | operating point at full      |
|       | at 27 ns against 0.72 V final).    |          | 32-period windows) and on      | unsettled.                 | supply with the 100 ps kick, |
|       | The first window read -3650, -5330 |          | v(vbias) (0.1 mV). Divider     |                            | holds vbias and pbiasf for   |
|       | and -3230 ppm at -20, 27 and       |          | Thevenin resistance times (CB  |                            | 40 ns and judges settling    |
|       | 120 C, a spread of 15 ppm/K of box |          | + 2 C_var) at most 20 ns.      |                            | after the switches open, by  |
|       | TC.                                |          |                                |                            | three window pairs and the   |
|       |                                    |          |                                |                            | drift left from the measured |
|       |                                    |          |                                |                            | slowest time constant        |
|       |                                    |          |                                |                            | (dayvar/tc.py;               |
|       |                                    |          |                                |                            | doc/tc_bench.rst, sections   |
|       |                                    |          |                                |                            | 7.3 and 7.4). The run at tt  |
|       |                                    |          |                                |                            | and 120 C with RF shorted    |
|       |                                    |          |                                |                            | until 40 ns and nothing else |
|       |                                    |          |                                |                            | held is kept as              |
|       |                                    |          |                                |                            | rf_short_tt_120.csv in       |
|       |                                    |          |                                |                            | tests/cases/tc, and          |
|       |                                    |          |                                |                            | tests/test_tc.py requires    |
|       |                                    |          |                                |                            | the settle test to call it   |
|       |                                    |          |                                |                            | unsettled (python3           |
|       |                                    |          |                                |                            | doc/runs/tc_checks.py --only |
|       |                                    |          |                                |                            | short: 13.1 ppm between      |
|       |                                    |          |                                |                            | windows at 731 ns).          |
+-------+------------------------------------+----------+--------------------------------+----------------------------+------------------------------+
| DR-5  | Trapezoidal integration on an      | moderate | reltol 1e-4 and a maximum step | One recorded tc run at     | Partly in place. reltol 1e-4 |
|       | ideal tank read -329, -82 and -21  |          | of T/400. The step check is    | half the step and twice    | and a maximum step of a      |
|       | ppm at maximum steps of T/100,     |          | judged on box TC (within 0.5   | the windows, in the        | four-hundredth of a period   |
|       | T/200 and T/400. At reltol 1e-3    |          | ppm/K), because the error of a | varactor study or the      | at 2.1 GHz; the bench undoes |
|       | the figure jumped by up to 650 ppm |          | fixed step is common to all    | bench report.              | the trapezoidal phase error  |
|       | between step sizes, and the        |          | temperatures.                  |                            | of its step                  |
|       | scatter reached 4 ppm/K of box TC. |          |                                |                            | (doc/tc_bench.rst, section   |
|       |                                    |          |                                |                            | 7.5). At tt and 120 C the    |
|       |                                    |          |                                |                            | bench reads -8.51 ppm from a |
|       |                                    |          |                                |                            | run at half the step and     |
|       |                                    |          |                                |                            | twice the windows, against 2 |
|       |                                    |          |                                |                            | ppm, because the settled     |
|       |                                    |          |                                |                            | mean of vbias moves with the |
|       |                                    |          |                                |                            | step                         |
|       |                                    |          |                                |                            | (doc/runs/tc_checks.txt).    |
|       |                                    |          |                                |                            | Listed on signoff/pending.   |
+-------+------------------------------------+----------+--------------------------------+----------------------------+------------------------------+
| DR-6  | The hv models carry a fixed gate   | serious  | Schematic devices are written  | Schematic against          | In place. Pair and varactors |
|       | resistance per instance, not       |          | as the extraction lists them.  | extracted negative         | are repeated single-finger   |
|       | divided by ng. At 2.1 GHz and tt,  |          | The pair is sized from the     | conductance and            | kit instances in             |
|       | one 102-finger PMOS instance gave  |          | negative conductance at f0 in  | capacitance at f0, within  | ``cells/lcosc_core.spice``.  |
|       | 7.00 mS of differential negative   |          | an AC analysis, not from DC    | 5 %, at tt and slow_hot.   | The AC comparison is pending |
|       | conductance against 9.63 mS with   |          | gm/ID alone. Fingers are       |                            | with sizing.                 |
|       | the fingers apart. At slow_hot the |          | merged only after an AC check. |                            |                              |
|       | loop gain read 4.1 to 4.5 dB       |          |                                |                            |                              |
|       | against 9.2 to 11.5 dB, and the    |          |                                |                            |                              |
|       | rest-of-tank TC changed sign (-343 |          |                                |                            |                              |
|       | against +142 ppm/K).               |          |                                |                            |                              |
+-------+------------------------------------+----------+--------------------------------+----------------------------+------------------------------+
| DR-7  | ngspice keeps the last ``.temp``   | moderate | The bench writes its ``.temp`` | Log reader test with a log | In place. The tc bench       |
|       | card. A corner temperature in the  |          | card after the header and      | at the wrong temperature,  | writes its own .temp after   |
|       | signoff header after the bench's   |          | reads the temperature back     | which must fail.           | signoff's header, and the    |
|       | card puts all six tc runs at one   |          | from each log, failing on a    |                            | project's ngspice runner     |
|       | temperature, so the box TC reads   |          | difference.                    |                            | reads the analysis           |
|       | near zero and both TC rows pass    |          |                                |                            | temperature back from every  |
|       | falsely.                           |          |                                |                            | log and fails on a           |
|       |                                    |          |                                |                            | difference                   |
|       |                                    |          |                                |                            | (dayvar/ngspice.py). A test  |
|       |                                    |          |                                |                            | in tests/test_ngspice_log.py |
|       |                                    |          |                                |                            | judges a 27 C log at 60 C    |
|       |                                    |          |                                |                            | and must fail.               |
+-------+------------------------------------+----------+--------------------------------+----------------------------+------------------------------+
| DR-8  | With one gate group opened, the    | serious  | Both gate groups are opened    | openloop bench compared    | Pending with the benches.    |
|       | other half drives one tank node    |          | and driven in antiphase, with  | once with gm * Rp / 2.     |                              |
|       | from the other. On ideal elements  |          | a dummy on each tank node, and | Netlist cutter tests with  |                              |
|       | with 40 % single-ended             |          | the differential return ratio  | swapped source and drain   |                              |
|       | capacitance, the gain at 0 degrees |          | is reported. Devices are found | and with a missing finger, |                              |
|       | read 1.7 to 33.9 dB for gm * Rp of |          | by gate net and either         | which must fail.           |                              |
|       | 2.2 to 4.5, and the opened circuit |          | diffusion, with a width-sum    |                            |                              |
|       | oscillates by itself above gm * Rp |          | check.                         |                            |                              |
|       | of about 4.2 to 5.1. Magic lists   |          |                                |                            |                              |
|       | source and drain in either order,  |          |                                |                            |                              |
|       | so a drain-based rule misses       |          |                                |                            |                              |
|       | fingers.                           |          |                                |                            |                              |
+-------+------------------------------------+----------+--------------------------------+----------------------------+------------------------------+
| DR-9  | The invariant compared the Taylor  | serious  | A direct reference without the | Invariant test of the      | In place. ``python3 -m       |
|       | requirement with the varactor TC   |          | Taylor step. f(T) is simulated | Taylor step against the    | dayvar tc-reference`` runs   |
|       | at the tap the Taylor step had     |          | at two or three taps, the      | direct reference.          | f(T) at each corner's pick   |
|       | picked, so a flipped sign still    |          | zero-slope bias is             | ``[[fault]]`` with the     | and the taps beside it       |
|       | passed. The fault build rendered   |          | interpolated, and the varactor | sign patch and that test   | without the Taylor step      |
|       | the committed design files, so     |          | TC there is the reference. The | as its command.            | (doc/runs/reference.csv),    |
|       | spec:tc_typical did not move, and  |          | sign fault is caught by that   |                            | and ``dayvar check-taylor``  |
|       | a refusing tool crashed the build  |          | test.                          |                            | interpolates the direct      |
|       | instead of failing a check.        |          |                                |                            | zero-slope bias and compares |
|       |                                    |          |                                |                            | the equivalent TC there with |
|       |                                    |          |                                |                            | the Taylor requirement: same |
|       |                                    |          |                                |                            | sign and within 20 %. On the |
|       |                                    |          |                                |                            | committed design the two     |
|       |                                    |          |                                |                            | agree within 1.3 % at every  |
|       |                                    |          |                                |                            | corner (doc/sizing.rst,      |
|       |                                    |          |                                |                            | section 4.13), and           |
|       |                                    |          |                                |                            | tests/test_reference.py runs |
|       |                                    |          |                                |                            | the check. The ``[[fault]]`` |
|       |                                    |          |                                |                            | tc_sign flips the sign of    |
|       |                                    |          |                                |                            | the step's first-order       |
|       |                                    |          |                                |                            | sensitivity of ln f to the   |
|       |                                    |          |                                |                            | varactors' C and has         |
|       |                                    |          |                                |                            | ``dayvar check-taylor`` as   |
|       |                                    |          |                                |                            | its command;                 |
|       |                                    |          |                                |                            | tests/test_reference.py      |
|       |                                    |          |                                |                            | applies it to a copy, which  |
|       |                                    |          |                                |                            | the check fails with         |
|       |                                    |          |                                |                            | "differs in sign".           |
+-------+------------------------------------+----------+--------------------------------+----------------------------+------------------------------+
| DR-10 | At vdd = 3.6 V the selector's      | moderate | The selector is powered and    | Gate-oxide voltage check   | In place for operating       |
|       | inverters and transmission gates   |          | driven so that no gate oxide   | of every device at 3.6 V,  | points. The selector's pass  |
|       | see 3.45 to 3.6 V across the gate  |          | sees more than 3.3 V at vdd =  | -20 C and 120 C.           | gates have their n-wells on  |
|       | oxide, over the 3.3 V maximum      |          | 3.6 V.                         |                            | d7 and its inverters run     |
|       | (SG13G2 process specification,     |          |                                |                            | from d7, so no oxide in it   |
|       | sections 2.4 and 2.5). signoff     |          |                                |                            | sees more than d7 (0.832 of  |
|       | does not check device voltages.    |          |                                |                            | vdd). ``python3 -m dayvar    |
|       |                                    |          |                                |                            | oxide`` runs the top         |
|       |                                    |          |                                |                            | schematic at vdd = 3.6 V,    |
|       |                                    |          |                                |                            | -20 C and 120 C, every       |
|       |                                    |          |                                |                            | process and tap code with    |
|       |                                    |          |                                |                            | the pins at 0 or 3.3 V, and  |
|       |                                    |          |                                |                            | fails above 3.3 V. The worst |
|       |                                    |          |                                |                            | is 3.300 V on each first     |
|       |                                    |          |                                |                            | inverter's NMOS, whose gate  |
|       |                                    |          |                                |                            | is the pin, and every other  |
|       |                                    |          |                                |                            | device stays at or below     |
|       |                                    |          |                                |                            | 2.995 V (doc/runs/oxide.csv; |
|       |                                    |          |                                |                            | doc/bias.rst, section 6.5).  |
|       |                                    |          |                                |                            | tests/test_oxide.py holds    |
|       |                                    |          |                                |                            | 3.301 V against 3.300 V. The |
|       |                                    |          |                                |                            | tank swing is not in the     |
|       |                                    |          |                                |                            | check and is listed on       |
|       |                                    |          |                                |                            | ``signoff/pending``.         |
+-------+------------------------------------+----------+--------------------------------+----------------------------+------------------------------+
| DR-11 | Common-centroid varactors share    | moderate | The fault is planted on the    | ``[[fault]]`` varactor     | In place. In the signoff run |
|       | one n-well. A cut in MV1's own     |          | strap that carries vbias to    | strap, which must fail     | the fault                    |
|       | strap leaves the well tied through |          | the whole varactor array.      | lvs.                       | varactor_strap_open is       |
|       | MV2's strap, LVS still matches,    |          | Every fault build remakes      |                            | caught by lvs, with the      |
|       | and the fault goes uncaught.       |          | everything downstream of its   |                            | array's bodies, sources and  |
|       |                                    |          | patch.                         |                            | drains missing from the      |
|       |                                    |          |                                |                            | vbias port.                  |
+-------+------------------------------------+----------+--------------------------------+----------------------------+------------------------------+
| DR-12 | signoff's ``[[rebuilt]]`` demands  | moderate | Tables are written at six      | Table comparer test with a | In place. ``make test``      |
|       | equal files, and a CSV rebuilt by  |          | significant digits and         | value just past the        | rebuilds the tables and      |
|       | ngspice on another machine can     |          | compared with rebuilt copies   | tolerance.                 | ``dayvar compare-tables``    |
|       | differ in its last digit, failing  |          | by the project's numeric check |                            | holds them to the committed  |
|       | the check or flipping a tap.       |          | with a stated tolerance.       |                            | ones within 1e-4 relative    |
|       |                                    |          | ``[[rebuilt]]`` stays on       |                            | plus 1e-6 of each column's   |
|       |                                    |          | netlists, design files and the |                            | largest value.               |
|       |                                    |          | LEF.                           |                            | tests/test_compare.py has    |
|       |                                    |          |                                |                            | values at 0.9 and 1.1 times  |
|       |                                    |          |                                |                            | the tolerance.               |
+-------+------------------------------------+----------+--------------------------------+----------------------------+------------------------------+
| DR-13 | A 2-turn, 3 nH TopMetal2 spiral    | moderate | 3 to 4 turns, outer diameter   | Spiral model test at one   | Pending with the spiral and  |
|       | needs an outer diameter of 351 to  |          | under 250 um, Q checked again  | geometry against the       | top layout.                  |
|       | 383 um for Q of 8.5 to 12. With    |          | at 120 C.                      | current-sheet expression.  |                              |
|       | the PCell's fill block it takes    |          |                                | Area figure in the signoff |                              |
|       | 0.17 to 0.20 mm², about five times |          |                                | run.                       |                              |
|       | the budget, and the area row       |          |                                |                            |                              |
|       | fails.                             |          |                                |                            |                              |
+-------+------------------------------------+----------+--------------------------------+----------------------------+------------------------------+
| DR-14 | signoff would run about 167        | serious  | At most 1.2 CPU-minutes per    | CI times on 8 and 2 cores, | Pending with the benches.    |
|       | transients (tc 30, tc_mc 120,      |          | extracted transient            | recorded in the closing    |                              |
|       | startup 5, faults 12). One 100 ns  |          | (operating-point start, stop   | note of the benches part.  |                              |
|       | run with 254 finger instances took |          | when settled, fingers merged   |                            |                              |
|       | 63 s wall and 125 CPU-s. At about  |          | after the AC check). CI is     |                            |                              |
|       | 2 CPU-minutes each that is         |          | timed on 8 and on 2 cores      |                            |                              |
|       | 42 minutes on 8 cores and about    |          | before the benches join the    |                            |                              |
|       | 165 on 2, before install, tests,   |          | run.                           |                            |                              |
|       | DRC, LVS and extraction, against a |          |                                |                            |                              |
|       | 60-minute CI.                      |          |                                |                            |                              |
+-------+------------------------------------+----------+--------------------------------+----------------------------+------------------------------+
| DR-15 | Only ``dayvar size`` refused a     | moderate | ``dayvar check`` tests the     | ``[[fault]]`` divider      | In place for ``dayvar        |
|       | wrong region. Nothing read the     |          | committed design against the   | ratio with                 | check``. It reads            |
|       | divider back, so a patched divider |          | tables, and ``dayvar netlist`` | ``dayvar check`` as its    | design/sizes.toml,           |
|       | in ``design/sizes.toml`` went      |          | runs it first.                 | command.                   | design/taps.csv and          |
|       | through netlist, layout and sheet  |          |                                |                            | design/taylor.csv against    |
|       | unrefused.                         |          |                                |                            | the tables and exits with    |
|       |                                    |          |                                |                            | status 2 when a corner's     |
|       |                                    |          |                                |                            | picked tap lies outside the  |
|       |                                    |          |                                |                            | reach, in the wrong TC       |
|       |                                    |          |                                |                            | region or outside the        |
|       |                                    |          |                                |                            | window. ``dayvar netlist``   |
|       |                                    |          |                                |                            | runs it first. The           |
|       |                                    |          |                                |                            | ``[[fault]]`` divider_region |
|       |                                    |          |                                |                            | moves taps 0 to 4 to 0.22 to |
|       |                                    |          |                                |                            | 0.30 of vdd, and             |
|       |                                    |          |                                |                            | tests/test_check.py applies  |
|       |                                    |          |                                |                            | it to a copy, which ``dayvar |
|       |                                    |          |                                |                            | check`` refuses. The fault's |
|       |                                    |          |                                |                            | second command,              |
|       |                                    |          |                                |                            | spec:tc_typical, waits for   |
|       |                                    |          |                                |                            | the tc bench and is listed   |
|       |                                    |          |                                |                            | on ``signoff/pending``. The  |
|       |                                    |          |                                |                            | divider is not drawn yet.    |
+-------+------------------------------------+----------+--------------------------------+----------------------------+------------------------------+

1.2  Findings of revision 3
---------------------------

The first core was measured as an oscillator with a lumped spiral, which
gave finding DR-16, and a reviewer read revision 3 of the architecture
against the requirements, which gave DR-17 to DR-21. They are listed in
the following table.

+-------+------------------------------------+----------+--------------------------------+----------------------------+------------------------------+
| Id    | Failing case                       | Severity | Fix in revision 3              | Test or run                | Status                       |
+=======+====================================+==========+================================+============================+==============================+
| DR-16 | With the tank dominated by fixed   | serious  | Varactors at least half of the | Sizing report with the     | Partly in place. Revision 4  |
|       | MIM capacitance the frequency      |          | tank, pair at most a quarter,  | shares and the TC budget   | drops the share rule, and    |
|       | slope at tt stayed between -174    |          | MIM only to trim f0, pair as   | table. A tt sweep of the   | the shares are reported,     |
|       | and -94 ppm/K for every vbias from |          | small as the gain allows. TC   | slope against vbias that   | with the varactors at 32.5 % |
|       | 0 V to 3.3 V. Freezing groups      |          | budget table by frozen device  | crosses zero inside the    | and the pair at 61.9 % of    |
|       | split -93 ppm/K at vbias = 2.0 V   |          | groups.                        | window.                    | the tank (doc/sizing.rst,    |
|       | into pair -65, reference current   |          |                                |                            | section 4.3). The tt sweep   |
|       | -24 and varactors -1 ppm/K.        |          |                                |                            | of the design with RS        |
|       |                                    |          |                                |                            | crosses zero at 1.912 V and  |
|       |                                    |          |                                |                            | 2.514 V (section 4.10). The  |
|       |                                    |          |                                |                            | budget of the design with RS |
|       |                                    |          |                                |                            | is in doc/sizing.rst,        |
|       |                                    |          |                                |                            | section 4.9, and that of the |
|       |                                    |          |                                |                            | first design in section      |
|       |                                    |          |                                |                            | 4.11.                        |
+-------+------------------------------------+----------+--------------------------------+----------------------------+------------------------------+
| DR-17 | The best 4-turn spiral under 250   | serious  | Highest Q that the area allows | Spiral model checks and    | In place. The model          |
|       | um reached Q of only 10.5 to 14.3  |          | (outer diameter up to about    | the sizing report's spiral | (dayvar/spiral.py,           |
|       | at 120 C with skin effect.         |          | 330 um), skin effect always in | figures.                   | models/inductor2.spice) uses |
|       |                                    |          | the model, Q at 27 C and 120 C |                            | the one-sided skin form. The |
|       |                                    |          | reported.                      |                            | pick is 3 turns, w 15 um, OD |
|       |                                    |          |                                |                            | 328.9 um, 4.381 nH, Q 14.66  |
|       |                                    |          |                                |                            | at 27 C and 11.76 at 120 C.  |
|       |                                    |          |                                |                            | tests/test_spiral.py         |
|       |                                    |          |                                |                            | compares modified Wheeler    |
|       |                                    |          |                                |                            | with the current-sheet form  |
|       |                                    |          |                                |                            | (+0.27 %), the PCell's       |
|       |                                    |          |                                |                            | default L estimate (+5.5 %)  |
|       |                                    |          |                                |                            | and the SPICE model with the |
|       |                                    |          |                                |                            | Python one. The review's w   |
|       |                                    |          |                                |                            | 17 um, OD 245 um spiral lies |
|       |                                    |          |                                |                            | below the PCell's minimum    |
|       |                                    |          |                                |                            | inner diameter.              |
+-------+------------------------------------+----------+--------------------------------+----------------------------+------------------------------+
| DR-18 | A pair at gm/ID 10 has omega C / G | serious  | Spiral, pair share and gain    | Sizing report shares and   | Partly in place. The 9 dB    |
|       | of about 1.56 at ss and 120 C, so  |          | sized together. A larger pair  | gain. One-point gain check | gain needs a pair of 24 NMOS |
|       | 9 dB at a 25 % share needs a tank  |          | is allowed where the gain      | against an open-loop AC    | and 72 PMOS fingers per      |
|       | Q of 17.6. The best spirals gave   |          | needs it, with the excess      | deck. The zero-slope       | device, 61.9 % of the tank.  |
|       | 7.2 to 9.4 dB.                     |          | reported.                      | sweep.                     | Predicted gain 9.22 dB at    |
|       |                                    |          |                                |                            | slow_hot and 120 C, 7.89 dB  |
|       |                                    |          |                                |                            | in the open-loop AC deck     |
|       |                                    |          |                                |                            | (doc/sizing.rst, section     |
|       |                                    |          |                                |                            | 4.5). With RS the slope      |
|       |                                    |          |                                |                            | crosses zero at every corner |
|       |                                    |          |                                |                            | at that gain (section 4.10). |
+-------+------------------------------------+----------+--------------------------------+----------------------------+------------------------------+
| DR-19 | The varactor's own TC in inversion | serious  | The lever is stated: the tank  | Sizing report split of     | In place.                    |
|       | is only -26 to -92 ppm/K, so at a  |          | common mode drifts and moves   | a_VAR_Eq, the zero-slope   | design/predicted.md, section |
|       | 50 % share it cannot cancel a rest |          | Vgb along the steep flank of   | sweep, the Taylor against  | 6, splits the equivalent TC  |
|       | of tank near -92 ppm/K.            |          | C(V). a_VAR_Eq is split into   | direct invariant.          | at every root into an        |
|       |                                    |          | an intrinsic and a drift part. |                            | intrinsic part (Vgb and      |
|       |                                    |          |                                |                            | swing held at 27 C) and a    |
|       |                                    |          |                                |                            | drift part. At the picks'    |
|       |                                    |          |                                |                            | roots the intrinsic part is  |
|       |                                    |          |                                |                            | -21 to +61 ppm/K and the     |
|       |                                    |          |                                |                            | drift part -602 to -683      |
|       |                                    |          |                                |                            | ppm/K, against a requirement |
|       |                                    |          |                                |                            | of -609 to -652 ppm/K. With  |
|       |                                    |          |                                |                            | RS the oscillating tank's    |
|       |                                    |          |                                |                            | mean drifts by 2.3 to 2.6    |
|       |                                    |          |                                |                            | mV/K (design/predicted.md,   |
|       |                                    |          |                                |                            | section 5). The slope sweep  |
|       |                                    |          |                                |                            | is in doc/sizing.rst,        |
|       |                                    |          |                                |                            | section 4.10, and the Taylor |
|       |                                    |          |                                |                            | against direct invariant     |
|       |                                    |          |                                |                            | passes within 1.3 % (section |
|       |                                    |          |                                |                            | 4.13).                       |
+-------+------------------------------------+----------+--------------------------------+----------------------------+------------------------------+
| DR-20 | A varactor frozen with trise still | serious  | a_osc from a tank with each    | Invariant test of the      | In place, with a departure   |
|       | follows Vcm(T), so a_osc would     |          | varactor replaced by a linear  | Taylor step against the    | from rule 4 (case C of       |
|       | hold the drift and rule 6 would    |          | capacitor of its effective C   | direct reference.          | section 1.4). The Taylor     |
|       | add it again.                      |          | at 27 C.                       |                            | step holds the varactors at  |
|       |                                    |          |                                |                            | their first-harmonic C of 27 |
|       |                                    |          |                                |                            | C from                       |
|       |                                    |          |                                |                            | tables/varactor_cv.csv, so   |
|       |                                    |          |                                |                            | the drift is not in a_osc,   |
|       |                                    |          |                                |                            | and the rest of the tank     |
|       |                                    |          |                                |                            | comes from the oscillating   |
|       |                                    |          |                                |                            | run less that C, not from a  |
|       |                                    |          |                                |                            | netlist with linear          |
|       |                                    |          |                                |                            | capacitors. The linear       |
|       |                                    |          |                                |                            | netlist's slope at tt is in  |
|       |                                    |          |                                |                            | doc/sizing.rst, section 4.9. |
|       |                                    |          |                                |                            | The Taylor against direct    |
|       |                                    |          |                                |                            | invariant (``dayvar          |
|       |                                    |          |                                |                            | check-taylor``) agrees       |
|       |                                    |          |                                |                            | within 1.3 % at every corner |
|       |                                    |          |                                |                            | (section 4.13).              |
+-------+------------------------------------+----------+--------------------------------+----------------------------+------------------------------+
| DR-21 | A tail that tracks Rp rises 1.35   | serious  | Current budgeted at the        | tc bench idd_max_ma at     | In place. dayvar size        |
|       | times from 27 C to 120 C, and the  |          | hottest point of every corner, | every corner. Predicted    | budgets the current at every |
|       | 20 ns settling rule forced 0.1 mA  |          | counting tail, reference and   | current per corner in the  | corner and temperature with  |
|       | into the divider.                  |          | divider. Divider set by        | sizing report.             | the divider, at most 2.613   |
|       |                                    |          | leakage and a 1 us tap change. |                            | mA at fast_cold              |
|       |                                    |          |                                |                            | (design/predicted.md,        |
|       |                                    |          |                                |                            | section 4). The tc bench     |
|       |                                    |          |                                |                            | reads at most 2.62 mA at     |
|       |                                    |          |                                |                            | fast_cold and 120 C on the   |
|       |                                    |          |                                |                            | top schematic with the drawn |
|       |                                    |          |                                |                            | divider, against 3 mA        |
|       |                                    |          |                                |                            | (doc/tc_bench.rst, section   |
|       |                                    |          |                                |                            | 7.10).                       |
+-------+------------------------------------+----------+--------------------------------+----------------------------+------------------------------+

1.3  Findings of revision 4
---------------------------

Revision 4 of the plan added the source resistor RS and answers findings
DR-22 to DR-26, which are listed in the following table.

+-------+------------------------------------+----------+--------------------------------+----------------------------+------------------------------+
| Id    | Failing case                       | Severity | Fix in revision 4              | Test or run                | Status                       |
+=======+====================================+==========+================================+============================+==============================+
| DR-22 | The pair that 9 dB at slow_hot and | serious  | A source resistor RS from the  | Five-corner slope sweep of | In place. The tt sweep of    |
|       | 120 C needs holds the oscillating  |          | joined NMOS sources (nsrc) to  | the sized design, recorded | the design with RS crosses   |
|       | common-mode drift to 0.65 mV/K, so |          | vss sets the drift apart from  | with its command; the      | zero at 1.912 V and 2.514 V, |
|       | the tt slope of the first sized    |          | the pair. Rule 9 asks a        | rule-9 check ``dayvar      | and the least peak over the  |
|       | design is -107 ppm/K at best       |          | zero-slope bias inside the     | check-sweeps`` and its     | five corners is +39.83 ppm/K |
|       | (vbias 2.0 V) and never crosses    |          | divider's reach and a peak     | tests.                     | at slow_hot (doc/sizing.rst, |
|       | zero. A smaller NMOS drifts enough |          | slope of at least +20 ppm/K at |                            | section 4.10). ``python3 -m  |
|       | but loses the gain.                |          | every corner.                  |                            | dayvar check-sweeps`` judges |
|       |                                    |          |                                |                            | rule 9 on the recorded       |
|       |                                    |          |                                |                            | sweeps and passes.           |
|       |                                    |          |                                |                            | tests/test_authority.py      |
|       |                                    |          |                                |                            | tests the check.             |
+-------+------------------------------------+----------+--------------------------------+----------------------------+------------------------------+
| DR-23 | When the oscillation builds up the | serious  | The tc, tc_mc and              | One recorded run with the  | Partly in place. The tc      |
|       | tank common mode falls and pulls   |          | co-simulation benches hold     | divider drawn, vbias       | bench runs the drawn divider |
|       | vbias through the varactor wells.  |          | vbias at its operating-point   | within 0.1 mV after the    | and selector and holds vbias |
|       | With a rule-8 divider vbias is     |          | value through a bench switch   | release and the frequency  | for 40 ns with a gradual     |
|       | still 15.7 mV low at about 390 ns, |          | of at most 100 ohm for 40 ns,  | within 2 ppm of the        | release (doc/tc_bench.rst,   |
|       | so every tc run fails its settle   |          | then release it. Rule 8 stays  | ideal-source run.          | section 7.3). python3        |
|       | limit.                             |          | for the chip.                  |                            | doc/runs/tc_checks.py --only |
|       |                                    |          |                                |                            | divider holds the drawn      |
|       |                                    |          |                                |                            | divider to an ideal source   |
|       |                                    |          |                                |                            | at the tap: vbias within     |
|       |                                    |          |                                |                            | 0.032 mV of its ratio, far   |
|       |                                    |          |                                |                            | inside a tenth of the least  |
|       |                                    |          |                                |                            | tap step, but the frequency  |
|       |                                    |          |                                |                            | 5.5 ppm (tt, 27 C) and 45.6  |
|       |                                    |          |                                |                            | ppm (slow_hot, 120 C) away   |
|       |                                    |          |                                |                            | from Kv times that move,     |
|       |                                    |          |                                |                            | against 2 ppm. Most of it is |
|       |                                    |          |                                |                            | the 2f ripple that an ideal  |
|       |                                    |          |                                |                            | source removes from vbias.   |
|       |                                    |          |                                |                            | Listed on signoff/pending.   |
+-------+------------------------------------+----------+--------------------------------+----------------------------+------------------------------+
| DR-24 | The corners' zero-slope biases     | serious  | Taps placed by the corner      | taps.csv with each         | In place. design/taps.csv    |
|       | spread from 0.444 to 0.588 of vdd, |          | picks, unequal divider         | corner's pick and          | holds eight taps placed by   |
|       | which eight taps at a 10 ppm/K     |          | segments allowed, rule 9's     | predicted box TC; the tc   | the five corner picks        |
|       | pitch cannot span.                 |          | reach stated as a fraction of  | bench at every corner with | (doc/sizing.rst, section     |
|       |                                    |          | vdd.                           | its own tap.               | 4.13). The tc bench runs     |
|       |                                    |          |                                |                            | each corner at its own       |
|       |                                    |          |                                |                            | picked tap and prints it as  |
|       |                                    |          |                                |                            | tap_code, and python3 -m     |
|       |                                    |          |                                |                            | dayvar check-frequency fails |
|       |                                    |          |                                |                            | where that code differs from |
|       |                                    |          |                                |                            | the one the prediction is    |
|       |                                    |          |                                |                            | for.                         |
+-------+------------------------------------+----------+--------------------------------+----------------------------+------------------------------+
| DR-25 | I * RS of an rsil RS scales as     | serious  | RS is rppd like the reference  | The rule-9 sweep of the    | In place. RS is rppd like    |
|       | R_rsil / R_rppd squared, and the   |          | resistor, so that I * RS       | sized design; the split    | the reference resistor, so   |
|       | two sheets vary apart, so the      |          | follows one sheet resistance.  | cases only for an RS of    | no split case is needed.     |
|       | slope loses its zero at a split of |          | An RS of another layer must    | another layer.             |                              |
|       | the two layers.                    |          | pass both split cases.         |                            |                              |
+-------+------------------------------------+----------+--------------------------------+----------------------------+------------------------------+
| DR-26 | A Leeson figure from the operating | moderate | The pn figure adds the         | pn bench terms, checked    | Partly in place. ``python3   |
|       | point alone would read about -125  |          | frequency noise of vbias and   | once against a transient   | -m dayvar pn-study`` adds    |
|       | dBc/Hz at 1 MHz and pass the       |          | nsrc through df/dvbias and     | with a small tone on       | the frequency noise of       |
|       | stretch row falsely, because the   |          | df/dvnsrc, from .noise at      | vbias.                     | vbias, the tail current and  |
|       | divider's and the reference's      |          | those nodes.                   |                            | nsrc from .noise to a Leeson |
|       | noise reach the frequency through  |          |                                |                            | figure, and its tone check   |
|       | vbias and nsrc.                    |          |                                |                            | on vbias agrees with Kv      |
|       |                                    |          |                                |                            | within 0.5 dB                |
|       |                                    |          |                                |                            | (doc/noise.rst). CB of 5 pF  |
|       |                                    |          |                                |                            | and the tail-gate filter of  |
|       |                                    |          |                                |                            | 200 kohm and 5 pF in the     |
|       |                                    |          |                                |                            | core come from its sweep, at |
|       |                                    |          |                                |                            | about -116.4 dBc/Hz at 1 MHz |
|       |                                    |          |                                |                            | in the latest run. The pn    |
|       |                                    |          |                                |                            | bench on the extracted top   |
|       |                                    |          |                                |                            | is pending with the benches. |
+-------+------------------------------------+----------+--------------------------------+----------------------------+------------------------------+

1.4  Further cases
------------------

Two more cases came from a second reading of the architecture, a third
(case C) from the Taylor step of the sizing, a fourth (case D) from the
tail-gate filter and a fifth (case E) from the documents. They are listed
in the following table. Case A was simulated on the core, case B waits for
the digital part, case C is a departure from rule 4 of the plan, and case
D concerns the study decks.

+----+----------------------------------+------------------------------+--------------------------------+------------------------------+
| Id | Failing case                     | Fix in the design            | Test or run                    | Status                       |
+====+==================================+==============================+================================+==============================+
| A  | The constant-gm reference has a  | The reference must start     | Row ref_start of               | Core row met, least 1.27 mA  |
|    | second stable state at zero      | from a 1 ms supply ramp from | ``signoff/lcosc.toml``: supply | at slow_hot and -20 C        |
|    | current. Every tc run starts     | 0 V at each corner's process | current after a 1 ms ramp from | (signoff sim ref_start). The |
|    | from a DC operating point on     | and supply, at -20 C and     | 0 V with every node at 0 V, at | fault no_kick is not caught, |
|    | which the solver finds the       | 120 C.                       | least 0.5 mA at every corner,  | because the reference also   |
|    | conducting state, so only a      |                              | -20 C and 120 C. Once the      | starts from leakage, and is  |
|    | start-up bench can show a dead   |                              | oscillator with its spiral     | listed on                    |
|    | reference.                       |                              | exists, the startup bench asks | ``signoff/pending``, as is   |
|    |                                  |                              | final_vpp of at least 1.2 V.   | the final_vpp form.          |
+----+----------------------------------+------------------------------+--------------------------------+------------------------------+
| B  | The reset code of the tap        | The reset value is generated | Test that the register output  | Pending with the digital     |
|    | register is not tied to the      | from ``design/taps.csv``.    | after reset equals the tt pick | part.                        |
|    | default tap that sign-off tests. |                              | in ``design/taps.csv``.        |                              |
+----+----------------------------------+------------------------------+--------------------------------+------------------------------+
| C  | Rule 4 takes a_osc from a        | The Taylor step takes the    | ``dayvar check-taylor``        | In place. ``python3 -m       |
|    | netlist with the varactors       | rest of the tank from the    | against the direct reference   | dayvar check-taylor`` on the |
|    | replaced by linear capacitors of | oscillating run itself: the  | of ``dayvar tc-reference`` at  | committed design: the        |
|    | their 27 C C. Without the        | run's total C less the       | every corner's pick            | requirement from the         |
|    | varactors' loss that netlist     | varactors' first-harmonic C  | (doc/sizing.rst, section       | oscillating runs agrees with |
|    | oscillates with another swing:   | from tables/varactor_cv.csv  | 4.13).                         | the direct reference within  |
|    | at tt and vbias = 2.475 V it     | at the run's own Vcm and     |                                | 1.2 % at every corner, and   |
|    | swung 2.583 Vpp against 2.374    | swing, with a_osc the slope  |                                | the predicted box TC at tt's |
|    | Vpp at 27 C, its swing fell by   | with that C held at 27 C.    |                                | default tap is 10.76 against |
|    | 2.1 % from -20 C to 120 C where  |                              |                                | 10.68 ppm/K direct           |
|    | the design's rose by 3.3 %, and  |                              |                                | (doc/runs/reference.csv).    |
|    | its slope was -120.51 ppm/K      |                              |                                |                              |
|    | (doc/runs/sized_budget.csv). The |                              |                                |                              |
|    | rest of the tank of the          |                              |                                |                              |
|    | oscillating design gives -155.0  |                              |                                |                              |
|    | ppm/K at the tt source of 2.469  |                              |                                |                              |
|    | V (design/predicted.md, section  |                              |                                |                              |
|    | 6). The requirement is about 3.9 |                              |                                |                              |
|    | times a_osc there, so the linear |                              |                                |                              |
|    | netlist would leave it about 130 |                              |                                |                              |
|    | ppm/K short.                     |                              |                                |                              |
+----+----------------------------------+------------------------------+--------------------------------+------------------------------+
| D  | The tail-gate filter that        | The study decks (the         | ``python3                      | In place as a recorded run.  |
|    | finding DR-26 adds has RF * CF = | sizing's transients,         | doc/runs/filter_bypass.py``:   | After the release the        |
|    | 1 us. The build-up of the        | tc-study, tc-reference and   | the bypass released at 400 ns  | frequency stays 0.22 ppm     |
|    | oscillation moves the tail's     | the recorded runs) bypass RF | against the bypass kept, and   | from the bypassed run        |
|    | drain, and MT's gate-drain       | with 100 ohm. Operating      | the filter alone, over 1600    | (doc/runs/filter_bypass.txt; |
|    | capacitance leaves a few         | points, the merge check and  | periods.                       | doc/bias.rst, section 6.7).  |
|    | millivolts on CF that decay      | the noise study keep the     |                                | Run at tt and 27 C only. The |
|    | through RF. A transient of 512   | filter. The reference's runs |                                | benches on the extracted top |
|    | periods then still drifts by     | may go on to 1024 periods.   |                                | are pending.                 |
|    | tens of ppm (+44 ppm after 1600  |                              |                                |                              |
|    | periods at tt), so no study run  |                              |                                |                              |
|    | would settle to 2 ppm.           |                              |                                |                              |
+----+----------------------------------+------------------------------+--------------------------------+------------------------------+
| E  | Documents read the tc rows as    | Each point stated once.      | None, documents only.          | In place (signoff/pending,   |
|    | unknown after extraction, and    |                              |                                | doc/tc_bench.rst 7.10,       |
|    | omitted the slow_hot tap change  |                              |                                | doc/bias.rst 6.2).           |
|    | over 1 us and that vdd is held   |                              |                                |                              |
|    | constant.                        |                              |                                |                              |
+----+----------------------------------+------------------------------+--------------------------------+------------------------------+

1.5  Findings of revision 5
---------------------------

Revision 5 of the plan follows the first runs of the extracted core and of
a trial top cell with the kit's spiral, and answers findings DR-27 to
DR-32, which are listed in the following table. Only DR-28 is in place;
the others wait for the benches, the extracted top and its layout, and
each has a row on ``signoff/pending``.

+-------+------------------------------------+----------+--------------------------------+----------------------------+------------------------------+
| Id    | Failing case                       | Severity | Fix in revision 5              | Test or run                | Status                       |
+=======+====================================+==========+================================+============================+==============================+
| DR-27 | The extracted core runs 6.0 %      | serious  | Tables for both values of      | The tc bench on the        | Pending. No part of the fix  |
|       | above its schematic (1.9959        |          | pre_layout, devices sized on   | extracted core at tt and   | exists yet. The gap run      |
|       | against 1.8827 GHz at tt, 27 C,    |          | the schematic, and the taps    | slow_hot with the          | comes with the tc bench, and |
|       | code 4), because Magic writes      |          | placed on the extracted core   | committed taps (the gap,   | the tables of both flags,    |
|       | pre_layout=0 on every finger. The  |          | by dayvar taps, which checks   | recorded); the tc bench at | dayvar extract and dayvar    |
|       | zero-slope biases move with it:    |          | rule 9 there. Predictions for  | every corner on the        | taps come with the extracted |
|       | the tt zero from 0.761 to 0.783 of |          | both netlists; the datasheet   | extracted top.             | top. Listed on               |
|       | vdd, and the slow_hot zero to      |          | states the gap.                |                            | signoff/pending.             |
|       | 0.855, above the highest tap.      |          |                                |                            |                              |
+-------+------------------------------------+----------+--------------------------------+----------------------------+------------------------------+
| DR-28 | CI took 2875 s on eight cores      | serious  | A budget per step on two       | ``.ci/run`` on a fresh     | In place for today's CI.     |
|       | before any bench, with the sizing  |          | cores, one whole sizing per    | clone held to two cores,   | Every stage of make test     |
|       | rebuild at 71.8 CPU-minutes and    |          | CI, spec-variant tests on      | with a stage table;        | logs its wall and CPU        |
|       | whole spec-variant sizings in      |          | recorded runs keyed by deck    | doc/ci.rst.                | seconds (dayvar/stages.py,   |
|       | pytest; on two cores it would run  |          | digest, and the sizing's       |                            | tests/test_stages.py). The   |
|       | past CI's hard stop.               |          | transients settled by the      |                            | spec-variant sizings replay  |
|       |                                    |          | rules of section 4.1.          |                            | ``tests/cases/size/*.runs``  |
|       |                                    |          |                                |                            | (tests/test_size.py,         |
|       |                                    |          |                                |                            | tests/test_recorded.py).     |
|       |                                    |          |                                |                            | ``.ci/run`` on a fresh clone |
|       |                                    |          |                                |                            | of 0dec7fb with an empty     |
|       |                                    |          |                                |                            | HOME took 1449 s held to two |
|       |                                    |          |                                |                            | cores (taskset -c 0,1) and   |
|       |                                    |          |                                |                            | 683 s on eight cores, both   |
|       |                                    |          |                                |                            | green. The benches are not   |
|       |                                    |          |                                |                            | in the run yet (doc/ci.rst). |
+-------+------------------------------------+----------+--------------------------------+----------------------------+------------------------------+
| DR-29 | From an operating-point start the  | serious  | Hold the slow nodes, then      | The 40 ns release at tt    | Partly in place. The tc      |
|       | frequency decays through the tail- |          | release; three successive      | and 120 C kept as a case   | bench holds vbias and pbiasf |
|       | gate filter for microseconds, and  |          | window pairs; the drift left   | that must be reported      | with the filter in place,    |
|       | two 32-period windows agreed       |          | from the measured slowest time | unsettled; the bench       | each at its operating point  |
|       | within 2 ppm while 145 ppm off.    |          | constant; a coarser step or    | against a run of five time | plus the settled offset of   |
|       | Shorting RF for 40 ns leaves the   |          | .ic start only where checked   | constants and against half | benches/tc_start.csv,        |
|       | 120 C run 370 ppm off after 730    |          | against a fully settled run.   | the step.                  | releases them gradually, and |
|       | ns.                                |          |                                |                            | judges settling by three     |
|       |                                    |          |                                |                            | window pairs and the drift   |
|       |                                    |          |                                |                            | left from the time constant  |
|       |                                    |          |                                |                            | that the table measured at   |
|       |                                    |          |                                |                            | that corner and temperature  |
|       |                                    |          |                                |                            | (1.30 to 1.81 us). The       |
|       |                                    |          |                                |                            | RF-shorted case at tt and    |
|       |                                    |          |                                |                            | 120 C is kept in             |
|       |                                    |          |                                |                            | tests/cases/tc and called    |
|       |                                    |          |                                |                            | unsettled                    |
|       |                                    |          |                                |                            | (tests/test_tc.py). The      |
|       |                                    |          |                                |                            | check against a run of five  |
|       |                                    |          |                                |                            | time constants with nothing  |
|       |                                    |          |                                |                            | held is not recorded and the |
|       |                                    |          |                                |                            | half-step check is missed;   |
|       |                                    |          |                                |                            | both are listed on           |
|       |                                    |          |                                |                            | signoff/pending.             |
+-------+------------------------------------+----------+--------------------------------+----------------------------+------------------------------+
| DR-30 | A merged instance overstates a     | moderate | The Monte Carlo netlist keeps  | One-sample-set comparison  | Pending with the tc_mc       |
|       | current-setting group's mismatch:  |          | the tail and the reference     | of merged and per-finger   | bench. Listed on             |
|       | the tail as one m=120 instance     |          | mirror as separate fingers, or | Monte Carlo on the tail    | signoff/pending.             |
|       | showed 0.399 % current sigma       |          | checks the merged form once    | current.                   |                              |
|       | against 0.054 % with its fingers   |          | against the fingers apart and  |                            |                              |
|       | apart.                             |          | states the bias.               |                            |                              |
+-------+------------------------------------+----------+--------------------------------+----------------------------+------------------------------+
| DR-31 | The divider-ratio fault planted in | moderate | The sizes.toml plant keeps     | The two divider entries    | Partly in place. The         |
|       | design/sizes.toml cannot reach     |          | dayvar check as its catch; a   | and the pair-width entry   | sizes.toml plant is the      |
|       | spec:tc_typical, because dayvar    |          | second plant redraws the       | in signoff/lcosc.toml.     | [[fault]] divider_region     |
|       | netlist runs dayvar check first,   |          | divider at the moved ratio     |                            | with dayvar check as its     |
|       | and a pair-width fault built from  |          | after check and taps and fails |                            | command. The drawn-divider   |
|       | the taps step would rerun about 90 |          | spec:tc_typical; fault builds  |                            | plant and pair_third_width   |
|       | extracted transients.              |          | keep the committed taps.       |                            | come with the tc and         |
|       |                                    |          |                                |                            | openloop benches and are     |
|       |                                    |          |                                |                            | listed on signoff/pending.   |
+-------+------------------------------------+----------+--------------------------------+----------------------------+------------------------------+
| DR-32 | The kit's inductor2 at the sized   | moderate | The top's layout plans its     | signoff lcosc.area_um2;    | Pending with the top layout  |
|       | geometry draws a box of 388.9 by   |          | area against the spiral's box, | drc, lvs and pex of the    | (dayvar:part:top_layout).    |
|       | 389.9 um (0.152 mm2), and a trial  |          | a vss tap reaches the spiral's | top.                       | The parts add up to about    |
|       | top with the core came to 0.243    |          | well, and the spiral's oxide C |                            | 0.207 mm2 before the top is  |
|       | mm2 before the divider and         |          | lives in its model only.       |                            | placed                       |
|       | selector. LVS of the top runs on   |          |                                |                            | (dayvar:layout:area_budget). |
|       | the kit's KLayout deck, which      |          |                                |                            |                              |
|       | needs a vss tap under the spiral.  |          |                                |                            |                              |
+-------+------------------------------------+----------+--------------------------------+----------------------------+------------------------------+
