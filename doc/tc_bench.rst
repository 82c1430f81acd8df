.. =============================================================================
   tc_bench.rst : frequency over temperature bench of the top cell
   =============================================================================

=======================================
7  Frequency over temperature bench
=======================================

The tc bench gives the figures of the rows frequency, tc_typical,
tc_corners, supply_current and swing. It is a command bench
(``python3 -m dayvar.tc bench``) that ``signoff run`` starts once for every
corner. At the corner's picked tap from ``design/taps.csv`` it runs one
transient of the top cell at each of -20, 0, 27, 60, 90 and 120 C and
prints the figures below. Until the top cell is laid out, signoff holds
the schematic to each row (the ROW/schematic items).

7.1  Figures
------------

The figures are listed in the following table. f(T) is the mean frequency
of the last 32-period window of the run at T, from the rising zero
crossings of v(outp) - v(outn).

+---------------+--------+---------------------------------------------------+
| Figure        | Unit   | Definition                                        |
+===============+========+===================================================+
| f27_ghz       | GHz    | f(27 C)                                           |
+---------------+--------+---------------------------------------------------+
| tc_ppm        | ppm/K  | box TC, (fmax - fmin) / (f27 * 140 K)             |
+---------------+--------+---------------------------------------------------+
| tc_slope_ppm  | ppm/K  | least-squares straight line through f(T) / f27,   |
|               |        | the slope of the sizing's sweeps                  |
+---------------+--------+---------------------------------------------------+
| tc_curv_ppm   | ppm/K2 | second-order term of a least-squares parabola of  |
|               |        | f(T) / f27 about 27 C                             |
+---------------+--------+---------------------------------------------------+
| swing_min_vpp | Vpp    | least differential peak-to-peak swing over the    |
|               |        | six runs                                          |
+---------------+--------+---------------------------------------------------+
| idd_max_ma    | mA     | greatest mean supply current over the six runs,   |
|               |        | the divider's current included                    |
+---------------+--------+---------------------------------------------------+
| tap_code      |        | the code the bench drove on tap2..tap0            |
+---------------+--------+---------------------------------------------------+

``python3 -m dayvar check-frequency`` holds f27_ghz of every corner to the
predicted f27 at that corner's picked tap (``design/predicted.md``,
section 7) within 3 %, and fails where tap_code differs from the code
that the prediction is for. It runs in ``make test`` after signoff, from
the run's ``spec/tc/CORNER/command.log`` files.

7.2  Deck
---------

The bench includes signoff's header and writes its own ``.temp`` after it,
then the cells netlist with the fingers of every kit MOS group merged onto
one instance with ``m=``. Only instances of one subcircuit with equal nets,
model and parameters are merged, which is exact. The tap pins are driven
to 0 V or to the lower of vdd and 3.3 V, and each tank node carries 20 fF.
ngspice runs with reltol 1e-4 and a maximum step of one four-hundredth of
a period at 2.1 GHz (1.19 ps). The log of every run is read back, and a
run whose analysis temperature differs from the one asked for fails
(DR-7).

7.3  Start and release
----------------------

Each run starts from the DC operating point at full supply, and a 100 ps,
50 uA current pulse into outp starts the oscillation. The slow nodes
vbias and pbiasf (the tail gate behind the filter) are held by bench
switches of 100 ohm for the first 40 ns, while the oscillation builds up,
each to its own operating-point value plus the offset of
``benches/tc_start.csv``. The offset is the settled mean less the
operating point, so the held nets leave the hold close to where the
oscillating block puts them.

The switches open gradually. Their conductance falls by e every
nanosecond from 40 ns on, and from 65 ns on it is below 1/(7e12 ohm), so
every measured window lies after that. An abrupt opening keeps on vbias
whatever part of its 7.3 mV ripple the instant catches: a switch opened
at 40 ns moved the mean of vbias by -249 uV, and one opened 0.13 ns later
by +116 uV (tt, 120 C). With the 1 ns decay the step was -2.5 uV.

7.4  Settling
-------------

A run is settled when the last three pairs of windows after 65 ns agree
within 2 ppm in frequency and 0.1 mV in the mean of v(vbias), and when
the drift left, the last window-to-window change times the slowest time
constant over the window length, is at most 2 ppm. The slowest time
constant is the one of ``benches/tc_start.csv`` at the corner and
temperature, and the bench prints it beside each run. A run that has not
settled is run again with more periods (288, 512, 1024 and 1536 periods
at 2.1 GHz), and a run unsettled at the last count fails the bench. The
first count leaves four whole windows after 65 ns down to about 1.8 GHz.

7.5  Step correction
--------------------

The trapezoidal rule at a fixed step h reads a tone f as
atan(pi f h) / (pi h). The bench reports f = tan(pi f_read h) / (pi h)
for its step, a change of +16.6 ppm at 1.88 GHz. The correction is exact
for a linear tank. The rest of the step's error is not, because the
settled mean of v(vbias) moves with the step (section 7.8).

7.6  Start table
----------------

``benches/tc_start.csv`` is made by ``python3 -m dayvar.tc start`` on the
top schematic at every corner's picked tap and at the bench's step, and
is committed with the first line naming that command. For each corner and
temperature two runs are made:

1. An operating-point hold of 1024 periods. The vbias offset is the final
   value of the window means of v(vbias), extrapolated from the last
   twelve windows as one exponential (Aitken), less the held value.
2. A hold of pbiasf 1 mV off its settled value for 640 periods. The
   slowest time constant is fitted to the logarithm of the distance of
   v(pbiasf) from its settled value, over the windows from 105 ns on.

pbiasf moves by only a quarter of its way in the first run, so its offset
is the change over the last window of that run scaled by
1 / (1 - exp(-t / tau)) with the fitted time constant. The table gives
time constants of 1.30 to 1.81 us, against 1.35 us for RF (199.6 kohm)
into CF and the tail's gate by hand (``tests/test_tc.py``). The largest
offsets are +90 uV on vbias (fs_high, 120 C) and -46 uV on pbiasf
(sf_low, 120 C). In the bench at tt and 120 C the window means of v(vbias)
after the release stayed within 1.8 uV of the held value, whose offset was
+78.9 uV (``doc/runs/tc_checks.txt``). The table took 14,233 CPU-s for 54 of its 60 runs (the
six first runs at tt were reused from an earlier call).

A run whose tap or netlist differs from the table's (a fault, the
extracted core, another tap) starts from the operating point alone where
the tap differs, and its settle test is unchanged, so it only takes
longer. A stale table costs time, not accuracy.

7.7  Cost
---------

A run of 288 periods at 400 steps a period costs about 85 CPU-s on the
top schematic with merged fingers, so a corner whose six runs settle at
the first count costs about 500 CPU-s, twice the budget of 5 CPU-minutes.
The corners measured in section 7.10 took 564 to 1080 CPU-s, the dearest
being slow_hot, where three runs at the longest time constant (1.8 us)
were run again at 512 periods. The miss is listed on ``signoff/pending``.

7.8  Measurement checks
-----------------------

The checks of the measurement were run at tt and 120 C, tap 4, by
``python3 doc/runs/tc_checks.py`` with ``--only fine``, ``--only short``
and ``--only divider`` on commit 9000213, whose first stop count was 320
periods (``doc/runs/tc_checks.txt``). Their results are listed in the
following table.

+----------------------------+------------------------+---------------+-------+
| Check                      | Run                    | Result        | Limit |
+============================+========================+===============+=======+
| half the step, windows of  | 800 steps a period,    | bench -8.51   | 2 ppm |
| 64 periods                 | judged as the bench    | ppm (-20.93   |       |
|                            |                        | ppm without   |       |
|                            |                        | the step      |       |
|                            |                        | correction)   |       |
+----------------------------+------------------------+---------------+-------+
| nothing held, five slowest | 8 us from the          | not run to    | 2 ppm |
| time constants             | operating point        | the end       |       |
+----------------------------+------------------------+---------------+-------+
| RF shorted until 40 ns,    | 1536 periods (731 ns)  | unsettled:    | must  |
| nothing else held          |                        | 13.1 ppm      | fail  |
|                            |                        | between       |       |
|                            |                        | windows,      |       |
|                            |                        | +439 ppm off  |       |
|                            |                        | the bench     |       |
+----------------------------+------------------------+---------------+-------+

The half-step check is missed. The phase correction takes out the
trapezoidal rule's error on the tank, but the settled mean of v(vbias)
also moves with the step, about as h squared: at 120 C the operating-point
hold settled about 270 uV higher at 200 steps a period than the limit of
a small step, 68 uV higher at 400 and 17 uV higher at 800 (exploratory
runs of the bench deck, not committed). Through Kv of about 120 ppm/mV
that alone is 6 ppm between 400 and 800 steps. A step fine enough for
2 ppm would be near 1000 steps a period, 2.5 times the bench's cost. The
miss is listed on ``signoff/pending`` with the figure.

The free run could not be finished in the session. The first attempt
ended at the runner's 1800 s hang limit, and the second was killed by the
kernel's out-of-memory killer at 15.8 GB, because ngspice kept every node
of 6.7 million time points. ``tc_checks.py`` now lifts the hang limit for
it; a run that saves only the four vectors the windows read takes about
80 minutes of one core. The check stays on ``signoff/pending``.

The drawn divider was held against an ideal source at the tap ratio at
tt and 27 C and at slow_hot and 120 C (DR-23). The results are listed in
the following table. Kv is measured from two ideal sources 1 mV apart.

+----------+-------+------------+-----------+--------+----------+-----------+-------------+
| Corner   | Temp  | vbias less | Kv        | Drawn  | Kv x     | Tenth of  | Drawn less  |
|          | (C)   | ratio x    | (ppm/V)   | less   | moved    | least tap | ideal behind|
|          |       | vdd (mV)   |           | ideal  | (ppm)    | step (mV) | 20 kohm     |
|          |       |            |           | (ppm)  |          |           | (ppm)       |
+==========+=======+============+===========+========+==========+===========+=============+
| tt       | 27    | +0.011     | -59,796   | +4.83  | -0.65    | 1.82      | +2.08       |
+----------+-------+------------+-----------+--------+----------+-----------+-------------+
| slow_hot | 120   | +0.032     | -122,705  | +41.62 | -3.93    | 1.65      | +14.51      |
+----------+-------+------------+-----------+--------+----------+-----------+-------------+

The divider holds the mean of vbias within 0.032 mV of its ratio, far
inside a tenth of the least tap step, but the frequency does not follow
the mean: the difference is 5.5 and 45.6 ppm from Kv times the measured
move, against 2 ppm. An ideal source behind 20 kohm at the drawn mean
takes away most of it, so the larger part is the 2f ripple that CB alone
leaves on vbias (7.3 mV peak to peak at tt and 120 C) and that an ideal
source removes. The rest, 14.5 ppm at slow_hot and 120 C, was not traced.
The check is missed as written and listed on ``signoff/pending``. The
bench itself always runs the drawn divider.

7.9  Extraction gap
-------------------

The extracted core is ``signoff extract signoff/lcosc.toml lcosc_core``
(Magic, flat, the schematic's port and net names) with its fingers merged
exactly, joined to the divider and selector schematics and the spiral
model. The merge leaves 42 MOS lines of its 434 against 14 of 418 in the
schematic, because Magic gives the end fingers other diffusion areas and
swaps source and drain on some. One extracted transient costs about 1.5
times a schematic one.

Trial transients at tt, 27 C and tap 4 (operating-point hold, 384
periods, not judged for settling) read 1.9958565 GHz on the extracted
core against 1.8826834 GHz on the schematic, +6.01 %. Setting
``pre_layout=1`` on the extracted MOS lines read -4.08 %, and dropping
Magic's wiring capacitance +12.98 %, so most of the gap is the kit's
``pre_layout=0`` overlap and fringe terms that Magic's capacitance does
not make up for (DR-27).

``python3 doc/runs/extraction_gap.py`` runs the bench on both netlists at
tt and slow_hot: the picked tap at every temperature, and the two
neighbouring taps at -20, 27 and 120 C for the zero-slope bias
(``doc/runs/extraction_gap.txt``). The taps stay placed on the schematic,
and the gap stays on ``signoff/pending`` until they are placed on the
extracted netlist.

7.10  Results
-------------

The figures at each corner's picked tap are listed in the following
table. tt, slow_hot, fast_cold and fs_high come from the signoff run in
``.ci/run`` of commit 9000213, whose first stop count was 320 periods and
whose start table lacked the pbiasf correction of section 7.6. In that
run sf_low failed: its 120 C run had not settled at 1536 periods, with
0.073 ppm between the last windows and 6.5 ppm of drift left. The sf_low
row comes from ``signoff sim signoff/lcosc.toml tc --corner sf_low
--schematic`` on the corrected table, where every run settled at 288
periods but one at 512. The slope is recomputed from each run's printed
frequencies as the straight-line fit. Predicted figures are those of
``design/predicted.md``, section 7.

+-----------+------+-----------+-----------+--------+-------+--------+--------+--------+-------+-------+
| Corner    | Tap  | f27       | f27       | Box TC | Box   | Slope  | Curv.  | Swing  | Idd   | CPU-s |
|           |      | (GHz)     | predicted | (ppm/K)| pred. | (ppm/K)| (ppm/  | min    | max   |       |
|           |      |           | (GHz)     |        |       |        | K2)    | (Vpp)  | (mA)  |       |
+===========+======+===========+===========+========+=======+========+========+========+=======+=======+
| tt        | 4    | 1.882713  | 1.8828    | 10.80  | 10.77 | +0.71  | +0.251 | 2.362  | 2.214 | 636   |
+-----------+------+-----------+-----------+--------+-------+--------+--------+--------+-------+-------+
| slow_hot  | 7    | 1.934789  | 1.9346    | 6.03   | 6.37  | -0.77  | +0.155 | 2.271  | 1.895 | 1080  |
+-----------+------+-----------+-----------+--------+-------+--------+--------+--------+-------+-------+
| fast_cold | 1    | 1.826456  | 1.8264    | 13.73  | 12.95 | -1.89  | +0.339 | 2.459  | 2.619 | 564   |
+-----------+------+-----------+-----------+--------+-------+--------+--------+--------+-------+-------+
| sf_low    | 7    | 1.870177  | 1.8701    | 12.24  | 11.58 | -0.95  | +0.307 | 2.310  | 2.202 | 652   |
+-----------+------+-----------+-----------+--------+-------+--------+--------+--------+-------+-------+
| fs_high   | 0    | 1.894057  | 1.8939    | 7.71   | 6.84  | -0.51  | +0.183 | 2.407  | 2.222 | 689   |
+-----------+------+-----------+-----------+--------+-------+--------+--------+--------+-------+-------+

The TC figures hold with vdd constant over temperature. vbias is a fixed
fraction of vdd, so at a fixed tap the frequency moves by several percent
per volt of vdd (the tap ratio times Kv of section 7.8, and the core's own
share).

Every binding row holds on the schematic with room: f27 of 1.883 GHz at
tt against 1.8 to 2.4 GHz, box TCs of 6.0 to 13.7 ppm/K against 20 (tt)
and 40, at most 2.62 mA against 3 mA, and at least 2.27 Vpp against
1.2 Vpp. The stretch row tc_tight (5 ppm/K) is missed at every corner.
The predicted f27 lies within 0.01 % of the bench, because both come from
the same schematic transient form; the prediction moves only from the
Taylor source to the tap. The extracted core runs about 6 % higher
(section 7.9), and with the extracted core, divider and selector
tc_typical fails at tt for every tap of the divider and tc_corners fails
at fast_cold, because the taps are placed on the schematic.
