.. =============================================================================
   sizing.rst : sizing report of the oscillator
   =============================================================================

=========
4  Sizing
=========

``dayvar size`` writes ``design/sizes.toml`` and ``design/predicted.md``
from the spec file, the tables of the varactor study and the signoff
corners. It picks the spiral from its model, runs the core in ngspice to
find the tail and the pair, and fills the tank with varactors so that a
small MIM capacitor only trims the frequency. ``make`` runs it on
``specs/lcosc.toml``, and signoff holds both files to their rebuilt copies.
Every figure below comes from ``python3 -m dayvar size`` (and so from
``design/predicted.md``) unless another command is named.

4.1  Rules
----------

The rules of the sizing step are listed in the following table. Each is
written once, in ``dayvar/size.py``.

+---------------------------------+------------------------------------------+
| Rule                            | Value                                    |
+=================================+==========================================+
| open-loop gain at the ss corner | at least 9 dB at 120 C, before layout    |
+---------------------------------+------------------------------------------+
| swing at the ss corner          | at least 1.32 Vpp at 120 C (1.2 Vpp of   |
|                                 | the swing row with 10 % margin)          |
+---------------------------------+------------------------------------------+
| supply current                  | at most 0.9 of the spec's budget at every|
|                                 | corner and at -20, 0, 27, 60, 90 and     |
|                                 | 120 C, with 0.03 mA for the divider      |
+---------------------------------+------------------------------------------+
| pair gm/ID at tt, 27 C          | at most 10 S/A, from the gm/ID tables    |
+---------------------------------+------------------------------------------+
| tank                            | varactors at least 50 %, pair at most    |
|                                 | 25 % where the gain allows, MIM only to  |
|                                 | trim f0 at tt, 27 C, vbias = vdd / 2     |
+---------------------------------+------------------------------------------+
| spiral                          | highest Q at f0 and 120 C with 3 to 5    |
|                                 | turns, 3 nH to 6 nH and an outer         |
|                                 | diameter of at most 330 um               |
+---------------------------------+------------------------------------------+

The reference and start-up of the first core, the bias capacitor and the
finger widths and lengths are kept. A spec that the rules cannot meet is
refused with exit status 2 and a message that names the figure, and no
file is written.

4.2  Spiral
-----------

The spiral is the kit's ``inductor2`` PCell. Its model
(``models/inductor2.spice``, rendered from ``dayvar/spiral.py``) gives L
by the modified Wheeler expression for an octagon, the series R of
TopMetal2 (11 mohm/sq, 3 um, 3800 ppm/K, SG13G2 process specification,
sections 2.13 and 2.16) with the one-sided skin-effect form at f0, and
the oxide capacitance of the drawn area as a pi network to the third
terminal. The chosen spiral is listed in the following table.

+-------------------------------------+----------------------------------+
| Figure                              | Value                            |
+=====================================+==================================+
| turns, width, space, inner diameter | 3, 15 um, 2.1 um, 230.465 um     |
+-------------------------------------+----------------------------------+
| outer diameter, area with fill      | 328.9 um, 0.1512 mm²             |
+-------------------------------------+----------------------------------+
| L                                   | 4.381 nH                         |
+-------------------------------------+----------------------------------+
| R at f0, 27 C and 120 C             | 3.942 ohm, 4.916 ohm             |
+-------------------------------------+----------------------------------+
| Q at f0, 27 C and 120 C             | 14.66, 11.76                     |
+-------------------------------------+----------------------------------+
| oxide capacitance                   | 128.2 fF                         |
+-------------------------------------+----------------------------------+

The model was compared with two other sources in ``tests/test_spiral.py``.
At 4 turns, w = 10 um and an outer diameter of 245 um, the modified
Wheeler expression gives 4.9195 nH and the current-sheet expression
4.9064 nH (0.27 % apart, limit 10 %). At the PCell's default geometry the
model gives 35.15 pH against the PCell's estimate of 33.30 pH (+5.5 %),
and the PCell's R estimate of 577.7 mohm lies between the model's DC
resistance (318.6 mohm) and its resistance at 2.1 GHz (616.0 mohm). The
PCell states no frequency for its estimate, so only that bracket is
checked. The rendered SPICE model matches the Python model in an AC
analysis at 27 C and 120 C.

The review's 4-turn, 17 um spiral of 245 um (finding DR-17) cannot be
drawn, because its inner diameter lies below the PCell's minimum. At
120 C the chosen spiral reaches Q = 11.76, under the 15 that finding DR-16
asked for, and the rest of the sizing works with that Q.

4.3  Pair, tail and tank
------------------------

The tail is first set by the swing at slow_hot and 120 C, and every pair
whose gm/ID stays within 10 S/A at tt is then run at slow_hot and 120 C
with the largest tail that the current budget allows. Of the pairs that
reach 9 dB, the one with the least capacitance is kept, with PMOS to NMOS
finger ratios of 1, 1.5 and 2 tried, and the tail is then cut to the least
that keeps 9 dB. The chosen pair has 24 NMOS and 48 PMOS fingers of 5 um
per device, and the tail 32 fingers.

The shares of the tank at tt, 27 C and vbias = 1.65 V are listed in the
following table. Capacitances are differential.

+-------------------------------+----------+--------+
| Part                          | C (fF)   | Share  |
+===============================+==========+========+
| varactors, 36 fingers per     | 606.8    | 46.5 % |
| side, first harmonic          |          |        |
+-------------------------------+----------+--------+
| pair and core wiring          | 635.8    | 48.7 % |
+-------------------------------+----------+--------+
| MIM trim, 2.56 um halves      | 20.5     | 1.6 %  |
+-------------------------------+----------+--------+
| loads and spiral oxide        | 42.1     | 3.2 %  |
+-------------------------------+----------+--------+

The pair takes 23.7 points more than the quarter of the rule, and the
varactors fall 3.5 points short of half. Finding DR-18 foresaw this: the
pair's share needed for 9 dB scales with omega C / G of the devices over
the tank Q, and with Q = 11.76 at 120 C no pair reaches 9 dB at a lower
share within the current budget.
The 2.5 mA budget of the case below is refused for exactly this reason.
The shortfall stands in ``signoff/pending`` as ``dayvar:rule:varactor_share``.

The larger pair lowers the drift of the tank common mode from 0.38 mV/K
to 0.21 mV/K at tt (``tables/window.csv``), so the most negative
equivalent varactor TC in the window is -128 ppm/K (``doc/varactor_study.rst``,
section 3.6). With a varactor share of 46.5 % that cancels a rest-of-tank
slope of at most about -30 ppm/K. Whether a zero-slope bias exists is the
question of the TC budget, which is not built yet.

4.4  Corners
------------

The predicted figures per corner are listed in the following table. f0 is
at 27 C with vbias at half the corner's vdd. Gain and swing are the least
and current the largest over -20, 0, 27, 60, 90 and 120 C.

+-----------+----------+-----------+-------------+--------------+
| Corner    | f0 (GHz) | gain (dB) | swing (Vpp) | current (mA) |
+===========+==========+===========+=============+==============+
| tt        | 2.0999   | 9.92      | 3.29        | 2.252        |
+-----------+----------+-----------+-------------+--------------+
| slow_hot  | 2.2173   | 9.02      | 2.82        | 1.926        |
+-----------+----------+-----------+-------------+--------------+
| fast_cold | 1.9951   | 10.89     | 3.88        | 2.659        |
+-----------+----------+-----------+-------------+--------------+
| sf_low    | 2.1451   | 9.94      | 3.27        | 2.238        |
+-----------+----------+-----------+-------------+--------------+
| fs_high   | 2.0617   | 9.91      | 3.31        | 2.258        |
+-----------+----------+-----------+-------------+--------------+

The swing assumes a current-limited pair, (8 / pi) I Rp peak to peak, and
leaves out the varactor loss. It overstates the swing at tt: the
transient of section 4.5 settled at 2.80 Vpp against 3.29 Vpp predicted.
The difference was not analysed further. A pair that leaves the
current-limited regime and the varactor loss both lower the swing, and
the formula holds neither. The
predicted amplitude of 0.82 V per node also lies beyond the table's last
column of 0.7 V, where the first-harmonic C is held at its 0.7 V value.

4.5  Predictions against ngspice
--------------------------------

``python3 -m dayvar check-predictions`` runs two decks on the schematic
with the spiral model and compares them with ``design/predicted.md``. The
transient is the measurement of section 4.8 on the committed core with
every finger apart, at tt, 27 C, vdd = 3.3 V and vbias = 1.65 V. The open-loop deck opens both gate groups
of the pair at slow_hot and 120 C, closes each break for DC through 1 kH,
drives the two gate groups in antiphase, loads each tank node with a dummy
copy of the gates it lost, and reads the return ratio where its phase
crosses 0 degrees. The results are listed in the following table.

+----------------------------+------------+-------------+---------+-------+
| Figure                     | Predicted  | ngspice     | Error   | Limit |
+============================+============+=============+=========+=======+
| f0 at tt, 27 C             | 2.0999 GHz | 2.07519 GHz | -1.18 % | 3 %   |
+----------------------------+------------+-------------+---------+-------+
| gain at slow_hot, 120 C    | 9.02 dB    | 8.78 dB at  | -0.24 dB| 1.5 dB|
|                            |            | 2.2756 GHz  |         |       |
+----------------------------+------------+-------------+---------+-------+

The run settled: its last two windows agreed within 0.01 ppm
(2.0751895 GHz). Both checks are recorded runs and gate nothing yet. They
become invariants once the tc and openloop benches exist.

4.6  Other specs
----------------

``tests/test_size.py`` sizes two other spec files of ``tests/cases/size``
and refuses two more. The outcomes are listed in the following table.

+-------------------------------+--------------------------------------------+
| Spec                          | Outcome                                    |
+===============================+============================================+
| f0 of 1.95 GHz                | sized, f0 of 1.9500 GHz at tt, 9.10 dB at  |
|                               | slow_hot, varactors 41.1 % of the tank     |
+-------------------------------+--------------------------------------------+
| current budget of 3.3 mA      | sized, same pair, tail of 36 fingers,      |
|                               | varactors 46.0 %                           |
+-------------------------------+--------------------------------------------+
| current budget of 2.5 mA      | refused: loop gain, 8.4 dB at slow_hot     |
|                               | with the largest tail in the budget        |
+-------------------------------+--------------------------------------------+
| current budget of 0.3 mA      | refused: supply current, the swing alone   |
|                               | needs 1.48 mA                              |
+-------------------------------+--------------------------------------------+

4.7  Run time
-------------

On this 8-core machine ``dayvar size`` ran 249 ngspice decks in 35 s of
wall time (3.3 CPU-minutes in all, from ``time``). ``dayvar check-predictions`` took
370 s, nearly all of it the transient of 256 periods with 270 device
instances and the spiral model.

4.8  Frequency measurement
--------------------------

Every transient of the TC study is measured the same way, by
``dayvar/frequency.py``. The deck starts from the operating point at full
supply, kicks ``outp`` with 100 ps of 50 uA, and runs 256 periods at a
step of one four-hundredth of a period with reltol 1e-4. The deck writes
its ``.temp`` card, and the log's analysis temperature must equal it. The
rising zero crossings of v(outp) - v(outn) are interpolated, and the
frequency is the mean of the last 32-period window. A run is settled when
the last two windows agree within 2 ppm and the mean v(vbias) of the two
windows within 0.1 mV. A run that has not settled by its last period fails.

The study runs the core with each group of parallel fingers merged onto
one kit instance with the kit's m=. Before it does, ``dayvar tc-study``
compares the differential admittance of the core at f0 with the fingers
apart and merged, at tt and 27 C and at slow_hot and 120 C. The two agreed
within 3e-10 in both conductance and capacitance, against a limit of 5 %.
One transient of 400 periods at tt and 27 C gave the same windows to eight
digits (2.0751894 GHz) with the fingers apart and merged, in 637 s against
32 s of wall time.

4.9  TC budget
--------------

The frequency slope at tt is the least-squares slope of f over the six
temperatures, divided by f at 27 C. Each device group was frozen at 27 C in
turn with the kit's ``trise`` (``trise`` = 27 - T), and the spiral through
the ``dtemp`` of its resistor. The varactors were also replaced by linear
capacitors of their first-harmonic C at 27 C (1594 fF per side from
``tables/varactor_cv.csv`` at the run's own Vcm and swing), which gives
the slope of the rest of the tank, a_osc. The budget at vbias = 2.0 V, the
bias of the sweep nearest zero slope, is listed in the following table,
from ``python3 -m dayvar tc-study --label sized`` (``doc/runs/sized_budget.csv``).

+-------------------------------------+---------------+-----------------+
| Frozen at 27 C                      | Slope (ppm/K) | Share of the    |
|                                     |               | slope (ppm/K)   |
+=====================================+===============+=================+
| nothing                             | -106.35       |                 |
+-------------------------------------+---------------+-----------------+
| pair                                | -33.47        | -72.9           |
+-------------------------------------+---------------+-----------------+
| varactors                           | -90.24        | -16.1           |
+-------------------------------------+---------------+-----------------+
| tail, reference and start-up        | -45.48        | -60.9           |
+-------------------------------------+---------------+-----------------+
| spiral                              | -132.03       | +25.7           |
+-------------------------------------+---------------+-----------------+
| all four groups                     | -0.03         |                 |
+-------------------------------------+---------------+-----------------+
| varactors as linear capacitors      | -107.64       | a_osc           |
+-------------------------------------+---------------+-----------------+

The share of a group is the slope with nothing frozen less the slope with
that group frozen. The four shares add up to -124 ppm/K against -106 ppm/K
in all, because the groups act on each other through the swing and the
common mode. With all four frozen the slope is -0.03 ppm/K, so nothing else
in the deck moves the frequency.

The varactors' own share splits as the letter's equation (3) suggests. Frozen
with ``trise`` they still follow the common mode, and their intrinsic TC
costs -16.1 ppm/K. Replaced by fixed capacitors they cost +1.3 ppm/K
(-106.35 against -107.64), so the drift of the common mode along C(V) is
worth +17.4 ppm/K, and the two nearly cancel. The pair's capacitance and
the tail current, which rises with temperature by design, carry the
uncompensated slope. In oscillation the common mode drifts by 0.65 mV/K
(0.675 V at -20 C to 0.765 V at 120 C), three times the 0.21 mV/K of the
DC operating point in ``tables/window.csv``, so the window table does not
describe the oscillating tank's drift. The drift stays below the flank's
own shift of about 1 mV/K (section 3.2), so here it can at best cancel the
varactor's intrinsic TC and cannot outweigh it.

The step was checked once at vbias = 2.0 V and -20, 27 and 120 C: the box
TC was 105.963 ppm/K at the bench's step and window and 105.965 ppm/K at
half the step and twice the window, 0.002 ppm/K apart against a limit of
0.5 ppm/K (finding DR-5).

4.10  Slope against vbias
-------------------------

The slope was swept over eight biases from 0 V to 3.3 V at -20, 27 and
120 C, with 0 C and 60 C added at the two biases nearest zero slope. Every
bias a divider fed from vdd can reach lies in this range. The results of
the sized design are listed in the following table
(``doc/runs/sized_sweep.csv``).

+-----------+-----------+---------------+---------------+
| vbias (V) | f27 (GHz) | slope (ppm/K) | box (ppm/K)   |
+===========+===========+===============+===============+
| 0.0       | 2.25043   | -335.80       | 333.39        |
+-----------+-----------+---------------+---------------+
| 0.5       | 2.33158   | -287.83       | 284.55        |
+-----------+-----------+---------------+---------------+
| 1.0       | 2.28528   | -293.49       | 290.83        |
+-----------+-----------+---------------+---------------+
| 1.5       | 2.12288   | -195.28       | 193.35        |
+-----------+-----------+---------------+---------------+
| 2.0       | 1.99032   | -106.97       | 105.96        |
+-----------+-----------+---------------+---------------+
| 2.5       | 1.97162   | -111.34       | 109.94        |
+-----------+-----------+---------------+---------------+
| 3.0       | 1.96725   | -119.10       | 116.96        |
+-----------+-----------+---------------+---------------+
| 3.3       | 1.96605   | -121.81       | 119.67        |
+-----------+-----------+---------------+---------------+

The slope does not cross zero. Its least magnitude, -107 ppm/K at
vbias = 2.0 V, is five times the 20 ppm/K of the tc_typical row.

.. figure:: plots/slope_sweep.png

   Figure 4-1. Frequency slope at tt against vbias for the sized design and
   the three attempts of section 4.11 (``python3 doc/plot_sizing.py``).

.. figure:: plots/tc_budget.png

   Figure 4-2. TC budget of the sized design at vbias = 2.0 V
   (``python3 doc/plot_sizing.py``).

4.11  Attempts
--------------

The budget points at two levers. The pair's capacitance and the tail
current carry most of the slope, and the drift of the common mode along
the varactor's flank is the only term of the right sign. The plan names
the NMOS size as the designed handle on that drift, so each attempt keeps
the sized design but for the pair. Each was run with
``python3 -m dayvar tc-study --sizes doc/runs/attemptN_sizes.toml --label
attemptN``, and its gain is that of the sizing step's AC run at slow_hot
and 120 C. The results are listed in the following table.

+------------+--------+--------+--------+-----------------+----------------+-----------+
| Run        | NMOS   | PMOS   | Gain   | Least slope     | a_osc          | Varactors |
|            | per    | per    | (dB)   | (ppm/K, vbias)  | (ppm/K)        | (ppm/K)   |
|            | device | device |        |                 |                |           |
+============+========+========+========+=================+================+===========+
| sized      | 24     | 48     | 9.02   | -106.97 (2.0 V) | -107.64        | +1.3      |
+------------+--------+--------+--------+-----------------+----------------+-----------+
| attempt 1  | 8      | 64     | 7.21   | -41.01 (2.0 V)  | -108.63        | +68.1     |
+------------+--------+--------+--------+-----------------+----------------+-----------+
| attempt 2  | 6      | 96     | 7.68   | -29.42 (2.0 V)  | -128.18        | +99.4     |
+------------+--------+--------+--------+-----------------+----------------+-----------+
| attempt 3  | 6      | 64     | 6.61   | +10.54 (2.0 V), | -102.97        | +114.0    |
|            |        |        |        | zero at 1.933 V |                |           |
|            |        |        |        | and 2.064 V     |                |           |
+------------+--------+--------+--------+-----------------+----------------+-----------+

The column "Varactors" is the slope with nothing frozen less a_osc, the
varactors' whole share. A smaller NMOS raises the drift of the oscillating
tank's common mode (1.6 to 1.9 mV/K against 0.65 mV/K, from the vcm
columns of ``doc/runs/*_sweep.csv``), which now outruns the flank's own
shift, so the varactors' share turns strongly positive while a_osc stays
near -100 ppm/K. Only attempt 3 crosses zero, at 1.933 V and 2.064 V
(interpolated on the 0.5 V grid), with a box TC of 11.29 ppm/K at
vbias = 2.0 V over -20, 0, 27, 60 and 120 C. Its step check gave 10.836
against 10.819 ppm/K.

Every attempt breaks rule 3 of the sizing: the open-loop gain at slow_hot
and 120 C falls from 9.02 dB to 6.61 to 7.68 dB, under the 9 dB that the
rule asks before layout, and attempt 3 keeps only 0.61 dB above the
6 dB of the loop_gain row. The gain is bound by the current budget (the
sized tail already draws 2.66 mA of the 2.7 mA at fast_cold and 120 C)
and by the spiral's Q of 11.76 at 120 C, which the area row bounds. So
under the rules as they stand no bias between 0 V and 3.3 V gives zero
slope at tt, and the best figure within the rules is -107 ppm/K at
vbias = 2.0 V. A zero-slope bias exists with a pair of 6 NMOS and 64 PMOS
fingers, at a gain of 6.61 dB before layout.

Two levers were not tried as attempts. The reference's TC moves both the
drift and the pair's capacitance: frozen at 27 C, it made the slope of the
sized design 61 ppm/K better and that of attempt 1 40 ppm/K worse, so its
best setting depends on the pair. A smaller swing sharpens the varactor's
first-harmonic C(V), which the budget cannot separate from the drift.

4.12  Time per transient
------------------------

A merged-finger transient of the study takes about 20 s for 256 periods
(80 runs, including three at four times the work, took 30 to 32 CPU-minutes
per study). With the fingers apart, the 400-period run of section 4.8
took 637 s of wall time, about 410 s for 256 periods. The plan's budget is
1.2 CPU-minutes per extracted transient (finding DR-14). The schematic
with fingers apart is about 5.7 times over it before extraction adds any
node, and merging the fingers with the kit's m= brings the run to about
0.35 minutes, a saving of about 95 %. The AC check of section 4.8 showed
the merged core equal to the drawn one at f0, but the check against the
extracted pair of plan section 6.3 does not exist yet.
