.. =============================================================================
   sizing.rst : sizing report of the oscillator
   =============================================================================

=========
4  Sizing
=========

``dayvar size`` writes ``design/sizes.toml`` and ``design/predicted.md``
from the spec file, the tables of the varactor study and the signoff
corners. It picks the spiral from its model, runs the core in ngspice to
find the pair, the tail and the source resistor RS, and fills the tank with
varactors so that a small MIM capacitor only trims the frequency. RS is an
rppd resistor between the joined NMOS sources (net ``nsrc``) and vss. It
lifts the tank common mode by I * RS, and because the tail current rises
with temperature, the common mode of the oscillating tank drifts upward and
moves the varactors along the flank of their C(V). That drift is the lever
of the compensation, and the sizing predicts the slope of f(T) against
vbias at every corner before it accepts a design. ``make`` runs it on
``specs/lcosc.toml``, and signoff holds both files to their rebuilt copies.
Every figure below comes from ``python3 -m dayvar size`` (and so from
``design/predicted.md``) unless another command is named.

4.1  Rules
----------

The rules of the sizing step are listed in the following table. Each is
written once, in ``dayvar/size.py``, except the reach and the peak of
rule 9, which ``dayvar/authority.py`` holds for the sizing and for
``dayvar check-sweeps``.

+---------------------------------+----------------------------------------------+
| Rule                            | Value                                        |
+=================================+==============================================+
| open-loop gain at the ss corner | at least 9 dB at 120 C, before layout        |
+---------------------------------+----------------------------------------------+
| swing at the ss corner          | at least 1.32 Vpp at 120 C (1.2 Vpp of the   |
|                                 | swing row with 10 % margin)                  |
+---------------------------------+----------------------------------------------+
| supply current                  | at most 0.9 of the spec's budget at every    |
|                                 | corner and at -20, 0, 27, 60, 90 and 120 C,  |
|                                 | with the divider's rppd in the final check   |
|                                 | (the search plans with 0.03 mA for it)       |
+---------------------------------+----------------------------------------------+
| pair gm/ID at tt, 27 C          | at most 10 S/A, from the gm/ID tables        |
+---------------------------------+----------------------------------------------+
| tail headroom                   | tail Vsd at least 0.1 V over its saturation  |
|                                 | voltage (vdss of the PSP model) at slow_hot, |
|                                 | 3.0 V and 120 C, with I * RS in place        |
+---------------------------------+----------------------------------------------+
| source resistor RS              | rppd from nsrc to vss, with a drop I * RS at |
|                                 | tt and 27 C of 0.5, 0.6, 0.7 or 0.8 V. The   |
|                                 | width is the least on a 0.5 um grid that     |
|                                 | carries the largest tail current at 1.2      |
|                                 | mA/um of body and 0.3 mA per contact, with   |
|                                 | the PCell's contact bar counted as cuts at a |
|                                 | 0.34 um pitch, and at least 2 um (SG13G2     |
|                                 | process specification, sections 2.8 and      |
|                                 | 2.15)                                        |
+---------------------------------+----------------------------------------------+
| tank                            | varactors fill the tank, and the MIM         |
|                                 | capacitor only trims f0 at tt, 27 C and      |
|                                 | vbias = vdd / 2. The shares are reported,    |
|                                 | not bounded                                  |
+---------------------------------+----------------------------------------------+
| compensation (rule 9)           | at every corner a zero-slope bias between    |
|                                 | 0.1 and 0.9 of vdd and a peak slope of at    |
|                                 | least +20 ppm/K in the slope sweep. The      |
|                                 | sizing asks a predicted peak of at least +25 |
|                                 | ppm/K                                        |
+---------------------------------+----------------------------------------------+
| spiral                          | highest Q at f0 and 120 C with 3 to 5 turns, |
|                                 | 3 nH to 6 nH and an outer diameter of at     |
|                                 | most 330 um                                  |
+---------------------------------+----------------------------------------------+
| bias pick (rules 5 and 6)       | each corner picks the tap of least predicted |
|                                 | box TC over -20, 0, 27, 60, 90 and 120 C.    |
|                                 | The pick's required varactor TC must have    |
|                                 | the sign of the table's equivalent TC there  |
|                                 | and lie inside the window of                 |
|                                 | ``tables/window.csv``; rule 5's 30 % margin  |
|                                 | inside the window's end is reported, not     |
|                                 | met (section 4.13)                           |
+---------------------------------+----------------------------------------------+
| taps (rule 7)                   | eight taps between 0.1 and 0.9 of vdd, one   |
|                                 | at each corner's least predicted box TC (two |
|                                 | corners share one within 0.002 of vdd where  |
|                                 | both stay within 5 ppm/K of their least),    |
|                                 | the taps next to the tt pick 8 ppm/K up its  |
|                                 | predicted box TC curve (limit 10 ppm/K), the |
|                                 | rest in the widest gaps                      |
+---------------------------------+----------------------------------------------+

The reference and start-up of the first core, the bias capacitor and the
finger widths and lengths are kept, except for the reference's PMOS
mirror. It has 8 fingers instead of 2, so that the tail runs at a quarter
of the current density and stays saturated above the drop across RS. A
spec that the rules cannot meet is refused with exit status 2 and a message
that names the figure, and no file is written.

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

4.3  Pair, tail, source resistor and tank
-----------------------------------------

The sizing tries the drops of the source-resistor rule in order, from
0.5 V up. For each drop the tail current per finger is taken from
operating points at every corner and at -20, 0, 27, 60, 90 and 120 C, and
the least tail that gives the swing is found. Every pair within the gm/ID
rule is then run at slow_hot and 120 C with the largest tail inside the
current budget. The pairs span 2 to 48 NMOS fingers per device and PMOS to
NMOS finger ratios of 1 to 4 in steps of 0.5, with fingers of 5 um. For
each pair that reaches 9 dB, the largest tail that keeps the tail headroom
at slow_hot, 3.0 V and 120 C is found by bisection. Of the pairs that keep
9 dB with that headroom, the one with the least capacitance is kept,
because the pair's capacitance is taken from the varactors' share of the
tank.

The tank is then trimmed in up to three passes. The varactors fill it, and
the MIM capacitor trims f0 at tt, 27 C and vbias = vdd / 2. If the trim
takes the headroom, the tail steps down by 4 fingers. RS is sized last, for
the drop at the tail's current at tt and 27 C and as wide as the largest
tail current needs. The search runs the core with each group of parallel
fingers merged onto one kit instance (the kit's m=), whose admittance at
f0 equals that of the drawn core to 1e-9 (section 4.8). The corner runs
that the rules judge use the fingers apart. Each drop is finally judged by
the compensation prediction of section 4.10.

The chosen core is listed in the following table. For ``specs/lcosc.toml``
the first drop, 0.5 V, passed the prediction, and no other drop was
tried.

+--------------------------------------+--------------------------------+
| Figure                               | Value                          |
+======================================+================================+
| pair, fingers of 5 um per device     | 24 NMOS, 72 PMOS               |
+--------------------------------------+--------------------------------+
| tail                                 | 120 fingers                    |
+--------------------------------------+--------------------------------+
| RS, rppd                             | w 3 um, l 3.68 um, 341.6 ohm   |
|                                      | at the typical sheet           |
+--------------------------------------+--------------------------------+
| largest tail current, every corner   | 2.253 mA (fast_cold)           |
| and temperature                      |                                |
+--------------------------------------+--------------------------------+
| tail Vsd over its saturation         | 0.106 V                        |
| voltage, slow_hot, 3.0 V and 120 C   |                                |
+--------------------------------------+--------------------------------+
| varactors                            | 38 fingers per side            |
+--------------------------------------+--------------------------------+
| MIM trim                             | two halves of 3.17 um          |
+--------------------------------------+--------------------------------+

The contacts set the width of RS. At 2.253 mA the body needs 1.88 um, and
eight contacts of 0.3 mA need a bar of 2.69 um, which the 0.5 um grid
rounds to 3 um. The drop across RS per corner is listed in the following
table.

+-----------+------------------+-------------------+
| Corner    | Drop at 27 C (V) | Drop at 120 C (V) |
+===========+==================+===================+
| tt        | 0.499            | 0.656             |
+-----------+------------------+-------------------+
| slow_hot  | 0.468            | 0.607             |
+-----------+------------------+-------------------+
| fast_cold | 0.534            | 0.704             |
+-----------+------------------+-------------------+
| sf_low    | 0.495            | 0.647             |
+-----------+------------------+-------------------+
| fs_high   | 0.503            | 0.658             |
+-----------+------------------+-------------------+

RS is drawn below the NMOS pair rows (``draw_source_resistor`` in
``dayvar/layout/core.py``). Each head has two Via1 columns, the leads are
1.6 um of Metal2, and ``nsrc`` is a 2 um Metal3 trunk. The NMOS rows carry
the tracks vss, nsrc (1.5 um), outp and outn. ``tests/test_layout.py``
checks the tail current path, with at least 7 Via1 cuts per RS head, 7 Via2
cuts per join and leads of at least 1.5 um. Note that each RS head carries
the PCell's single contact bar, which the 0.3 mA per contact of section
2.15 of the process specification does not rate. The count of cuts at a
0.34 um pitch is the sizing's own reading of the bar, and it stands in
``signoff/pending`` as part of ``dayvar:layout:em_tracks``.

The shares of the tank at tt, 27 C and vbias = 1.65 V are listed in the
following table. Capacitances are differential.

+-------------------------------+----------+--------+
| Part                          | C (fF)   | Share  |
+===============================+==========+========+
| varactors, 38 fingers per     | 424.2    | 32.5 % |
| side, first harmonic          |          |        |
+-------------------------------+----------+--------+
| pair and core wiring          | 807.3    | 61.9 % |
+-------------------------------+----------+--------+
| MIM trim, 3.17 um halves      | 31.2     | 2.4 %  |
+-------------------------------+----------+--------+
| loads and spiral oxide        | 42.1     | 3.2 %  |
+-------------------------------+----------+--------+
| total                         | 1304.8   |        |
+-------------------------------+----------+--------+

The pair takes 61.9 % of the tank, because 9 dB at slow_hot and 120 C
needs it (finding DR-18). Revision 4 of the plan sets no share rule, and
the shares are reported only. The varactors' lever is the drift of the
common mode that RS sets (section 4.10) rather than their share.

4.4  Corners
------------

The predicted figures per corner are listed in the following table. f0 and
Vcm are at 27 C with vbias at half the corner's vdd. Gain and swing are the
least, and the supply current and the tail current the largest, over -20,
0, 27, 60, 90 and 120 C. The supply current counts the divider as one
rppd of its 80 kohm from vdd to vss at each corner and temperature.

+-----------+----------+-----------+-------------+--------------+-----------+---------+
| Corner    | f0 (GHz) | gain (dB) | swing (Vpp) | current (mA) | tail (mA) | Vcm (V) |
+===========+==========+===========+=============+==============+===========+=========+
| tt        | 2.1003   | 10.42     | 3.18        | 2.205        | 1.902     | 1.489   |
+-----------+----------+-----------+-------------+--------------+-----------+---------+
| slow_hot  | 2.1431   | 9.22      | 2.72        | 1.867        | 1.609     | 1.491   |
+-----------+----------+-----------+-------------+--------------+-----------+---------+
| fast_cold | 2.0298   | 11.58     | 3.75        | 2.613        | 2.253     | 1.490   |
+-----------+----------+-----------+-------------+--------------+-----------+---------+
| sf_low    | 2.1059   | 10.22     | 3.15        | 2.173        | 1.876     | 1.513   |
+-----------+----------+-----------+-------------+--------------+-----------+---------+
| fs_high   | 2.0784   | 10.52     | 3.20        | 2.216        | 1.908     | 1.463   |
+-----------+----------+-----------+-------------+--------------+-----------+---------+

The swing assumes a current-limited pair, (8 / pi) I Rp peak to peak, and
leaves out the varactor loss. It overstates the swing at tt: the
transient of section 4.5 settled at 2.52 Vpp against 3.18 Vpp predicted
(2.80 against 3.29 Vpp on the first design). A pair that leaves the
current-limited regime and the
varactor loss both lower the swing, and the formula holds neither. The
predicted amplitude of 0.794 V per node at tt (``design/predicted.md``,
section 2) also lies beyond the varactor table's last column of 0.7 V,
where the first-harmonic C is held at its 0.7 V value.

4.5  Predictions against ngspice
--------------------------------

``python3 -m dayvar check-predictions specs/lcosc.toml --jobs 2`` runs two
decks on the schematic with the spiral model and compares them with
``design/predicted.md``. The transient is the measurement of section 4.8
on the committed core with every finger apart, at tt, 27 C, vdd = 3.3 V
and vbias = 1.65 V. Its 256 periods took 20 min. The open-loop deck opens
both gate groups of the pair at slow_hot and 120 C, closes each break for
DC through 1 kH, drives the two gate groups in antiphase, loads each tank
node with a dummy copy of the gates it lost, and reads the return ratio
where its phase crosses 0 degrees. The results for the design with RS are
listed in the following table.

+----------------------------+------------+-------------+----------+--------+
| Figure                     | Predicted  | ngspice     | Error    | Limit  |
+============================+============+=============+==========+========+
| f0 at tt, 27 C             | 2.1003 GHz | 2.12128 GHz | +1.00 %  | 3 %    |
+----------------------------+------------+-------------+----------+--------+
| gain at slow_hot, 120 C    | 9.22 dB    | 7.89 dB at  | -1.33 dB | 1.5 dB |
|                            |            | 2.2086 GHz  |          |        |
+----------------------------+------------+-------------+----------+--------+

The last two windows of the transient differed by 3.29 ppm, more than the
2 ppm of section 4.8. The check therefore settles its run to 20 ppm, a
constant of its own, and the waveform of this run was read again with that
limit.

Both errors lie inside their limits, and the gain clears the 6 dB of the
loop_gain row by 1.9 dB. The AC prediction now overstates the open-loop
gain by more than a decibel, against 0.24 dB on the first design. This is a
weakness of the prediction, and it was not analysed further. Both checks
are recorded runs and gate nothing yet (``dayvar:check:predicted_frequency``
and ``dayvar:check:predicted_gain`` in ``signoff/pending``). They become
invariants once the tc and openloop benches exist.

4.6  Other specs
----------------

``tests/test_size.py`` sizes one other spec file of ``tests/cases/size``
and refuses three more. Each was run here with
``python3 -m dayvar size tests/cases/size/NAME.toml --jobs 3``, and the
outcomes are listed in the following table.

+-------------------------------+--------------------------------------------------+
| Spec                          | Outcome                                          |
+===============================+==================================================+
| current budget of 3.3 mA      | sized, to the same design as the default spec.   |
| (budget_3300.toml)            | The tail headroom, not the budget, bounds the    |
|                               | tail. The command printed 292 operating-point    |
|                               | runs and 31 transients, 711 s on 3 workers and   |
|                               | 26.9 CPU-minutes.                                |
+-------------------------------+--------------------------------------------------+
| current budget of 2.5 mA      | refused by rule 9. The 0.5 V drop gave about     |
| (budget_2500.toml)            | -140 ppm/K at slow_hot, with a pair of 32 NMOS   |
|                               | and 96 PMOS fingers and 16 varactor fingers.     |
|                               | With RS of 492 ohm (0.6 V at tt) slow_hot has a  |
|                               | predicted peak of -100.2 ppm/K and no zero       |
|                               | inside the reach. A 0.7 V drop cannot be built,  |
|                               | because the best tail headroom is 0.030 V.       |
+-------------------------------+--------------------------------------------------+
| f0 of 1.95 GHz                | refused by rule 9. At 0.5 V (330 ohm, a pair of  |
| (target_1950.toml)            | 40 NMOS and 80 PMOS fingers, a tail of 124 and   |
|                               | 36 varactor fingers) tt peaks at -1.6 ppm/K and  |
|                               | slow_hot at -20.6 ppm/K, with no zero inside the |
|                               | reach. At 0.6 V (a pair of 40 and 100 fingers,   |
|                               | 26 varactor fingers) the least peak falls to     |
|                               | -54.2 ppm/K at slow_hot, so the ladder stops.    |
+-------------------------------+--------------------------------------------------+
| current budget of 0.3 mA      | refused, "supply current: a swing of 1.32 Vpp at |
| (budget_300u.toml)            | slow_hot and 120 C needs 1.40 mA at fast_cold    |
|                               | and 120 C, over the budget of 0.27 mA"           |
+-------------------------------+--------------------------------------------------+

The two rule-9 refusals were run before the wording of their message was
final, so their figures are given above in prose and not as the message.
``tests/test_size.py`` matches that message by pattern.

4.7  Run time
-------------

On this 8-core machine, with no other simulation running,
``python3 -m dayvar size specs/lcosc.toml --jobs 8`` ran 263
operating-point decks and 31 transients in 282.9 s of wall time and
21.0 CPU-minutes, as the command prints (4 min 43 s from ``time``). The
operating-point search on the merged core and the corner runs with the
fingers apart took about 2.1 minutes. The 31 transients took the other
2.6 minutes: 15 runs at 0.65 of each corner's vdd and 15 at the predicted
tops, each a merged-finger oscillator of 256 periods, and one run that
went on to 512 periods because it had not settled to 20 ppm. A rule-9
refusal costs about twice that, because it tries a second drop. These
figures are of the sizing before the Taylor step. With its two stages of
runs the sizing takes 603 s and 44.3 CPU-minutes (section 4.13).

``.ci/run`` on a fresh clone with an empty HOME took 1636 s on this
8-core machine, and 1694 s on the next commit. Of the first run, pytest
took 1214 s, most of it the four spec
files of ``tests/test_size.py`` (one sized, three refused, two of them by
rule 9), and ``make signoff`` sized the default spec once more for its
rebuilt views. CI was not timed on 2 cores then; ``doc/ci.rst`` gives the
stage times on two and eight cores since.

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
windows within 0.1 mV. A run that has not settled at 256 periods is run
again at 512 (``run_settled`` in ``dayvar/frequency.py``), and a run that
has not settled by then fails. In the sweeps of the sized design most runs
needed 512 periods.

The sizing's own transients (the compensation runs and the Taylor
sources) start the same way, but hold the tail gate ``pbiasf`` at its
operating-point value through a 100 ohm bench switch for the first 40 ns,
while the oscillation builds up, and are then judged by the settle test of
section 4.1 of the plan (``settle_held`` in ``dayvar/frequency.py``). Only
windows that start after the release count. Three successive pairs of
32-period windows must agree within 2 ppm in frequency and 0.1 mV in
v(vbias), and the last change times the slowest time constant over the
window length, the drift left, must be at most 2 ppm. The sizing states a
slowest time constant of 65 ns. Free runs of 1024 periods of the committed
design at each corner's pick decayed with at most 55.8 ns (slow_hot,
120 C), as ``python3 doc/runs/sizing_settle.py`` measured
(``doc/runs/sizing_settle.txt``, section 1). A run that has not settled at
256 periods is run again at 512 and then at 1024 periods.

Before the hold the sizing asked only 20 ppm between the last two windows.
The same script compared both settings with the free runs at tt and
slow_hot over the six bench temperatures, at each corner's pick, as listed
in the following table. The hold changes neither the step nor the first
stop count.

+-------------------+----------+-----------------------------+-------------------------+
| Settings          | Points a | Frequency against the free  | Box TC, tt and slow_hot |
|                   | period   | runs, worst (ppm)           | (free 10.691, 5.885)    |
+===================+==========+=============================+=========================+
| 20 ppm, no hold   | 400      | -37.37 (slow_hot, -20 C)    | 10.736, 5.965           |
+-------------------+----------+-----------------------------+-------------------------+
| held, settle test | 400      | -1.22 (slow_hot, 90 C)      | 10.690, 5.884           |
+-------------------+----------+-----------------------------+-------------------------+
| 20 ppm, no hold   | 200      | -89.85 (slow_hot, -20 C)    | 10.732, 5.963           |
+-------------------+----------+-----------------------------+-------------------------+
| held, settle test | 200      | -54.02 (slow_hot, 90 C)     | 10.686, 5.881           |
+-------------------+----------+-----------------------------+-------------------------+

At 200 points a period, the Taylor runs' step, about 50 ppm of the error is
the step's own offset, which is common to every temperature. The held runs
lie within 1.22 ppm of the free runs at 400 points a period and within
0.005 ppm/K in box TC. The settings before the hold lay up to 37 ppm from
the settled frequency at 400 points, so the held figures differ from theirs
by up to 37.6 ppm, and by 0.08 ppm/K in box TC.

The study runs the core with each group of parallel fingers merged onto
one kit instance with the kit's m=. Before it does, ``dayvar tc-study``
compares the differential admittance of the core at f0 with the fingers
apart and merged, at tt and 27 C and at slow_hot and 120 C, against a
limit of 5 % in both conductance and capacitance. On the design with RS the
two agreed to 1e-9 (G of -4.225056421 mS and -4.225056422 mS at slow_hot).
On the first design one transient of 400 periods at tt and 27 C gave the
same windows to eight digits (2.0751894 GHz) with the fingers apart and
merged, in 637 s against 32 s of wall time.

4.9  TC budget
--------------

The TC budget of the sized design was taken at tt by the run of
``python3 -m dayvar tc-study specs/lcosc.toml --label sized --jobs 5`` that
wrote the sweeps of section 4.10 (``doc/runs/sized_budget.csv``). Each
device group is frozen at 27 C in turn with the kit's ``trise``, RS as a
group of its own, at vbias = 2.475 V, the bias of the tt sweep nearest zero
slope. The slope is the least-squares slope over -20, 0, 27, 60, 90 and
120 C. The budget is listed in the following table.

+-------------------------------------+---------------+-----------------+
| Frozen at 27 C                      | Slope (ppm/K) | Share of the    |
|                                     |               | slope (ppm/K)   |
+=====================================+===============+=================+
| nothing                             | +16.25        |                 |
+-------------------------------------+---------------+-----------------+
| pair                                | +104.87       | -88.6           |
+-------------------------------------+---------------+-----------------+
| varactors                           | +96.81        | -80.6           |
+-------------------------------------+---------------+-----------------+
| tail, reference and start-up        | -51.92        | +68.2           |
+-------------------------------------+---------------+-----------------+
| source resistor RS                  | +7.57         | +8.7            |
+-------------------------------------+---------------+-----------------+
| spiral                              | -43.68        | +59.9           |
+-------------------------------------+---------------+-----------------+
| all five groups                     | -0.03         |                 |
+-------------------------------------+---------------+-----------------+
| varactors as linear capacitors      | -120.51       | a_osc           |
+-------------------------------------+---------------+-----------------+


The share of a group is the slope with nothing frozen less the slope with
that group frozen. The shares add up to -32.4 ppm/K against +16.25 ppm/K
in all, because the groups act on each other through the swing and the
common mode. With all five frozen the slope is -0.03 ppm/K.

The varactors carry the compensation. Replaced by fixed capacitors of
their first-harmonic C at 27 C (1656.97 fF per side) they leave
a_osc = -120.51 ppm/K, so their whole share is +136.8 ppm/K. Frozen with
``trise`` they still follow the common mode and cost -80.6 ppm/K, so the
drift of the common mode along C(V) is worth about +217 ppm/K. That drift
is 2.47 mV/K between -20 C and 120 C at this bias (1.176 V to 1.522 V, the
vcm column of the budget file), against 0.65 mV/K in the first design.
The reference's share is positive because the tail current it sets, and
with it I * RS, rises with temperature. RS's own TC adds +8.7 ppm/K. The
box TC at this bias was 18.398 ppm/K at the bench's step and window and
18.401 ppm/K at half the step and twice the window, 0.003 ppm/K apart
against the limit of 0.5 ppm/K (finding DR-5).

.. figure:: plots/tc_budget.png

   Figure 4-1. TC budget of the sized design at tt and vbias = 2.475 V
   (``python3 doc/plot_sizing.py``).

4.10  Compensation and the slope sweep
--------------------------------------

RS lifts the tank common mode by I * RS, and the drop rises with
temperature with the tail current (section 4.3). The mean of the
oscillating tank therefore drifts by 2.3 to 2.6 mV/K over the corners and
moves the varactors along the flank of their C(V). Against vbias the slope
of f(T) rises from strongly negative at low bias to a positive peak and
falls again, so every corner has two zero-slope biases.

The sizing predicts this curve before any sweep is run. Each corner is run
as an oscillator (merged fingers, the spiral model, an ideal vbias) at
-20, 27 and 120 C, first at 0.65 of its vdd and then at the top of the
slope curve that those runs predict. The curve moves the varactors'
first-harmonic C along ``tables/varactor_cv.csv`` at each run's own Vcm
and swing, with the rest of the tank held, in steps of 10 mV. These
transients are settled when their last two windows agree within 20 ppm at
256 periods, and they run to 512 periods otherwise. The sizing asks a
predicted peak of +25 ppm/K, 5 ppm/K over rule 9, to allow for the coarser
grid of the sweep. The ladder of drops stops at a drop that cannot be built
or that lowers the least predicted peak. The prediction for the sized
design is listed in the following table (``design/predicted.md``,
section 5). The drift is that of the oscillating tank's mean between the
coldest and the hottest run.

+-----------+---------+-----------+-----------+--------+-----------------+
| Corner    | Top (V) | Run at    | Predicted | Drift  | Predicted       |
|           |         | the top   | peak      | (mV/K) | zeros, V (of    |
|           |         | (ppm/K)   | (ppm/K)   |        | vdd)            |
+===========+=========+===========+===========+========+=================+
| tt        | 2.180   | +56.80    | +56.80    | 2.429  | 1.882 (0.570),  |
|           |         |           |           |        | 2.469 (0.748)   |
+-----------+---------+-----------+-----------+--------+-----------------+
| slow_hot  | 2.210   | +37.33    | +37.57    | 2.301  | 1.967 (0.656),  |
|           |         |           |           |        | 2.442 (0.814)   |
+-----------+---------+-----------+-----------+--------+-----------------+
| fast_cold | 2.190   | +80.64    | +80.64    | 2.590  | 1.814 (0.504),  |
|           |         |           |           |        | 2.513 (0.698)   |
+-----------+---------+-----------+-----------+--------+-----------------+
| sf_low    | 2.180   | +67.67    | +67.76    | 2.481  | 1.853 (0.618),  |
|           |         |           |           |        | 2.463 (0.821)   |
+-----------+---------+-----------+-----------+--------+-----------------+
| fs_high   | 2.210   | +47.67    | +47.67    | 2.363  | 1.910 (0.531),  |
|           |         |           |           |        | 2.478 (0.688)   |
+-----------+---------+-----------+-----------+--------+-----------------+

With the 0.5 V drop (341.6 ohm) the prediction has a zero inside the
reach at every corner, and its least peak is +37.57 ppm/K at slow_hot. These
predictions are of the design with the tail-gate filter, which the study
decks bypass (``doc/bias.rst``, section 6.7). The sweeps below ran on the
design before the filter was added.

``python3 -m dayvar tc-study specs/lcosc.toml --label sized --jobs 5``
swept every corner on the schematic with merged fingers and an ideal
vbias. Each corner was run at 13 biases (0.10, 0.20, 0.30 and 0.40, 0.45
to 0.80 in steps of 0.05, and 0.90 of its vdd) at -20, 27 and 120 C, with
0 C and 60 C added at the biases on both sides of each zero. The runs are
in ``doc/runs/sized_sweep.csv`` (tt) and ``doc/runs/sized_CORNER_sweep.csv``
for slow_hot, fast_cold, sf_low and fs_high. The slope is the least-squares
slope of f over -20, 27 and 120 C, divided by f at 27 C, and a zero is
interpolated linearly between the two biases around it. The box TC is
taken over -20, 0, 27, 60 and 120 C at the sweep bias nearest each zero.
The results are listed in the following table.

+-----------+---------+-----------------+-----------------+--------------------------+
| Corner    | vdd (V) | Zeros, V (of    | Peak (ppm/K at  | Box TC at the nearest    |
|           |         | vdd)            | V)              | bias (ppm/K, V, slope    |
|           |         |                 |                 | there)                   |
+===========+=========+=================+=================+==========================+
| tt        | 3.3     | 1.912 (0.579),  | +60.77 at 2.310 | 24.06 at 1.98 (+22.4),   |
|           |         | 2.514 (0.762)   |                 | 18.40 at 2.475 (+19.3)   |
+-----------+---------+-----------------+-----------------+--------------------------+
| slow_hot  | 3.0     | 1.996 (0.665),  | +39.83 at 2.250 | 16.03 at 1.95 (-10.6),   |
|           |         | 2.486 (0.829)   |                 | 32.86 at 2.40 (+33.2)    |
+-----------+---------+-----------------+-----------------+--------------------------+
| fast_cold | 3.6     | 1.846 (0.513),  | +80.61 at 2.340 | 23.45 at 1.80 (-15.1),   |
|           |         | 2.544 (0.707)   |                 | 17.31 at 2.52 (+10.8)    |
+-----------+---------+-----------------+-----------------+--------------------------+
| sf_low    | 3.0     | 1.883 (0.628),  | +71.06 at 2.250 | 26.78 at 1.95 (+24.8),   |
|           |         | 2.513 (0.838)   |                 | 50.07 at 2.40 (+51.3)    |
+-----------+---------+-----------------+-----------------+--------------------------+
| fs_high   | 3.6     | 1.945 (0.540),  | +49.84 at 2.340 | 16.97 at 1.98 (+11.3),   |
|           |         | 2.517 (0.699)   |                 | 8.01 at 2.52 (-0.7)      |
+-----------+---------+-----------------+-----------------+--------------------------+

``python3 -m dayvar check-sweeps`` reads these files and passes, so rule 9
holds at all five corners. Every zero lies between 0.513 (fast_cold) and
0.838 (sf_low) of vdd, inside the reach of 0.1 to 0.9 of vdd, and the least
peak is +39.83 ppm/K at slow_hot. The nearest sweep bias lies 3 mV
(fs_high, 2.52 V) to 113 mV (sf_low, 2.40 V) from its zero, so each box TC
above holds the residual slope at that bias and is not the box TC at the
zero. Each corner's bias is picked from the taps of ``design/taps.csv`` by
its predicted box TC (section 4.13).

.. figure:: plots/slope_corners.png

   Figure 4-2. Frequency slope against vbias / vdd of the sized design at
   every corner, with the zeros marked and the range outside the divider's
   reach shaded (``python3 doc/plot_sizing.py``, from
   ``doc/runs/sized_sweep.csv`` and ``doc/runs/sized_CORNER_sweep.csv``).

The predicted zeros and peaks are compared with those of the sweep in the
following table. The comparison is recorded here and is not a CI step.

+-----------+--------------+--------------+------------+-----------+-----------+
| Corner    | Predicted    | Swept zeros  | Difference | Predicted | Swept     |
|           | zeros (V)    | (V)          | (mV)       | peak      | peak      |
|           |              |              |            | (ppm/K)   | (ppm/K)   |
+===========+==============+==============+============+===========+===========+
| tt        | 1.882, 2.469 | 1.912, 2.514 | +30, +45   | +56.80    | +60.77    |
+-----------+--------------+--------------+------------+-----------+-----------+
| slow_hot  | 1.967, 2.442 | 1.996, 2.486 | +29, +44   | +37.57    | +39.83    |
+-----------+--------------+--------------+------------+-----------+-----------+
| fast_cold | 1.814, 2.513 | 1.846, 2.544 | +32, +31   | +80.64    | +80.61    |
+-----------+--------------+--------------+------------+-----------+-----------+
| sf_low    | 1.853, 2.463 | 1.883, 2.513 | +30, +50   | +67.76    | +71.06    |
+-----------+--------------+--------------+------------+-----------+-----------+
| fs_high   | 1.910, 2.478 | 1.945, 2.517 | +35, +39   | +47.67    | +49.84    |
+-----------+--------------+--------------+------------+-----------+-----------+

The zeros of the sweep lie 29 to 50 mV above the predicted ones at every
corner. Two effects move them, and neither was analysed further: the
sweep interpolates linearly across 0.05 of vdd on a curved hump, and the
prediction's transients settle to 20 ppm against the sweep's 2 ppm. The
peaks agree within 4 ppm/K, although the sweep's grid is 0.05 of vdd and
the prediction's 10 mV.

4.11  First design and attempts
-------------------------------

The first sized design had no RS. Its pair had 24 NMOS and 48 PMOS fingers
per device, its tail 32 fingers and its reference mirror 2 fingers, and the
varactors had 36 fingers per side. It gave 9.02 dB at slow_hot and 120 C
and drew up to 2.66 mA at fast_cold. Its study was run with
``--label sized``, and its files were renamed to
``doc/runs/first_sweep.csv`` and ``doc/runs/first_budget.csv`` (the label
``first`` in ``doc/plot_sizing.py``) when the design with RS took the label
``sized``. The three attempts keep their ``attemptN`` files.

The slope of the first design at tt was swept over eight biases from 0 V
to 3.3 V at -20, 27 and 120 C, with 0 C and 60 C added at the two biases
nearest zero slope. The results are listed in the following table
(``doc/runs/first_sweep.csv``).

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

The TC budget was taken at tt. The frequency slope is the least-squares
slope of f over the six temperatures, divided by f at 27 C. Each device
group was frozen at 27 C in turn with the kit's ``trise``
(``trise`` = 27 - T), and the spiral through the ``dtemp`` of its
resistor. The varactors were also replaced by linear capacitors of their
first-harmonic C at 27 C (1594 fF per side from
``tables/varactor_cv.csv`` at the run's own Vcm and swing), which gives
the slope of the rest of the tank, a_osc. The budget at vbias = 2.0 V, the
bias of the sweep nearest zero slope, is listed in the following table
(``doc/runs/first_budget.csv``).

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

The varactors' own share splits as the letter's equation (3) suggests.
Frozen with ``trise`` they still follow the common mode, and their
intrinsic TC costs -16.1 ppm/K. Replaced by fixed capacitors they cost
+1.3 ppm/K (-106.35 against -107.64), so the drift of the common mode
along C(V) is worth +17.4 ppm/K, and the two nearly cancel. The pair's
capacitance and the tail current, which rises with temperature by design,
carry the uncompensated slope. In oscillation the common mode drifted by
0.65 mV/K (0.675 V at -20 C to 0.765 V at 120 C), three times the
0.21 mV/K of the DC operating point in the window table of that core.
The drift stays below the flank's own shift of about 1 mV/K (section 3.2),
so it could at best cancel the varactor's intrinsic TC and could not
outweigh it.

The step was checked once at vbias = 2.0 V and -20, 27 and 120 C. The box
TC was 105.963 ppm/K at the bench's step and window and 105.965 ppm/K at
half the step and twice the window, 0.002 ppm/K apart against a limit of
0.5 ppm/K (finding DR-5).

The budget pointed at two levers. The pair's capacitance and the tail
current carried most of the slope, and the drift of the common mode along
the varactor's flank was the only term of the right sign. The plan then
named the NMOS size as the designed handle on that drift, so each
attempt kept the first design but for the pair. Each was run with
``python3 -m dayvar tc-study --sizes doc/runs/attemptN_sizes.toml --label
attemptN``, and its gain is that of the sizing step's AC run at slow_hot
and 120 C. The results are listed in the following table.

+------------+--------+--------+--------+-----------------+----------------+-----------+
| Run        | NMOS   | PMOS   | Gain   | Least slope     | a_osc          | Varactors |
|            | per    | per    | (dB)   | (ppm/K, vbias)  | (ppm/K)        | (ppm/K)   |
|            | device | device |        |                 |                |           |
+============+========+========+========+=================+================+===========+
| first      | 24     | 48     | 9.02   | -106.97 (2.0 V) | -107.64        | +1.3      |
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
columns of the attempts' sweep files), which then outruns the flank's own
shift, so the varactors' share turns strongly positive while a_osc stays
near -100 ppm/K. Only attempt 3 crosses zero, at 1.933 V and 2.064 V
(interpolated on the 0.5 V grid), with a box TC of 11.29 ppm/K at
vbias = 2.0 V over -20, 0, 27, 60 and 120 C. Its step check gave 10.836
against 10.819 ppm/K.

Every attempt broke the gain rule of the sizing. The open-loop gain at
slow_hot and 120 C fell from 9.02 dB to between 6.61 and 7.68 dB, under
the 9 dB that the rule asks before layout, and attempt 3 kept only 0.61 dB
above the 6 dB of the loop_gain row. The gain was bound by the current
budget (the first tail already drew 2.66 mA of the 2.7 mA at fast_cold and
120 C) and by the spiral's Q of 11.76 at 120 C, which the area row bounds.
Under the rules of that time no bias between 0 V and 3.3 V gave zero
slope at tt with a pair that kept 9 dB.

Two levers were not tried as attempts. The reference's TC moves both the
drift and the pair's capacitance. Frozen at 27 C, it made the slope of the
first design 61 ppm/K better and that of attempt 1 40 ppm/K worse, so its
best setting depends on the pair. A smaller swing sharpens the varactor's
first-harmonic C(V), which the budget cannot separate from the drift.

RS was then taken into the plan (revision 4, finding DR-22), so that the
drift is set by the drop across RS and not by the pair. The pair keeps the
gain rule, and the sized design with RS of 341.6 ohm reaches 9.22 dB at
slow_hot and 120 C. Its oscillating tank drifts by 2.3 to 2.6 mV/K, and
its slope crosses zero twice inside the reach at every corner
(section 4.10).

.. figure:: plots/slope_sweep.png

   Figure 4-3. Frequency slope at tt against vbias before RS, for the first
   sized design and the three attempts (``python3 doc/plot_sizing.py``,
   from ``doc/runs/first_sweep.csv`` and ``doc/runs/attemptN_sweep.csv``).

4.12  Time per transient
------------------------

The figures of this section are of the first design. A merged-finger
transient of the study took about 20 s for 256 periods (80 runs, including
three at four times the work, took 30 to 32 CPU-minutes per study). With
the fingers apart, the 400-period run of section 4.8 took 637 s of wall
time, about 410 s for 256 periods. The plan's budget is 1.2 CPU-minutes
per extracted transient (finding DR-14). The schematic with fingers apart
is about 5.7 times over it before extraction adds any node, and merging the
fingers with the kit's m= brings the run to about 0.35 minutes, a saving of
about 95 %. The AC check of section 4.8 showed the merged core equal to the
drawn one at f0, but the check against the extracted pair of plan section
6.3 does not exist yet.

4.13  Taylor step, picks and taps
---------------------------------

The sizing ends with the Taylor step of rules 4 to 7. It runs two more
stages of oscillator transients (merged fingers, the spiral model, an
ideal vbias). The first runs each corner at both predicted zeros of
section 4.10 at -20, 27 and 120 C. The Taylor step on those runs gives a
root at each zero and a predicted box TC curve around it, and the second
stage runs each corner once more at its root of least predicted box TC,
over -20, 0, 27, 60, 90 and 120 C. These runs are the sources of the step
and are written to ``design/taylor.csv``. Both stages take 200 points a
period, half the bench's step, and settle to 20 ppm like the predictions
of section 4.10.

The step itself follows the letter's equations (1) to (3) and the plan's
rules 4 to 6. For each run the rest of the tank is the run's total C,
from f and the spiral's L and R, less the varactors' first-harmonic C from
``tables/varactor_cv.csv`` at the run's own Vcm and swing. Between the
run temperatures it lies on the parabola through -20, 27 and 120 C. a_osc
is the least-squares slope of f over -20, 27 and 120 C with the
varactors held at their C of 27 C, and c_osc is the second-order term. The
required equivalent varactor TC comes from equation (1) expanded to second
order in the varactors' change, with the R² C / L term of the spiral's
series resistance. The equivalent TC of the varactors is taken from the
table along Vgb = Vcm(T) - vbias with the swing A(T) of the source run,
and it is split into an intrinsic part (Vgb and A held at 27 C) and a
drift part (the rest). The root is the bias within 0.15 V of the source
where the equivalent TC meets the requirement.

Rule 4 asks a_osc from a netlist with the varactors replaced by linear
capacitors. That netlist was not used for the step, because it does not
oscillate like the design. With the varactors linear at their 27 C C of
1656.97 fF per side, the tt swing at 2.475 V rose from 2.374 to 2.583 Vpp
at 27 C (+8.8 %, no varactor loss), and it fell by 2.1 % from -20 C to
120 C where the design's rose by 3.3 % (``doc/runs/sized_budget.csv``).
That run's slope, -120.51 ppm/K (section 4.9), is therefore not the rest
of the tank of the oscillating design. The step subtracts the table's C
from the oscillating run instead, which gives -155.0 ppm/K at the tt
source of 2.469 V. The departure is listed as case C in
``doc/design_review.rst``, section 1.4.

The Taylor step at each corner's second-stage source (the root of least
predicted box TC) is listed in the following table (``design/predicted.md``,
section 6). TCs are in ppm/K.

+-----------+------------+--------+-------+----------+----------+-----------+---------+-----------+
| Corner    | Root (V,   | a_osc  | Share | Required | Required | Intrinsic | Drift   | Window    |
|           | of vdd)    |        |       | (first   |          |           |         | end (left |
|           |            |        |       | order)   |          |           |         | of it)    |
+===========+============+========+=======+==========+==========+===========+=========+===========+
| tt        | 2.5060     | -162.6 | 0.515 | -628.0   | -632.3   | +19.3     | -651.7  | -814      |
|           | (0.7594)   |        |       |          |          |           |         | (22 %)    |
+-----------+------------+--------+-------+----------+----------+-----------+---------+-----------+
| slow_hot  | 2.4979     | -162.9 | 0.519 | -624.1   | -628.6   | +57.2     | -685.8  | -664      |
|           | (0.8326)   |        |       |          |          |           |         | (5 %)     |
+-----------+------------+--------+-------+----------+----------+-----------+---------+-----------+
| fast_cold | 2.5369     | -158.3 | 0.508 | -619.0   | -623.0   | -22.0     | -601.0  | -955      |
|           | (0.7047)   |        |       |          |          |           |         | (35 %)    |
+-----------+------------+--------+-------+----------+----------+-----------+---------+-----------+
| sf_low    | 2.4965     | -168.6 | 0.518 | -647.4   | -651.9   | +10.5     | -662.4  | -848      |
|           | (0.8322)   |        |       |          |          |           |         | (23 %)    |
+-----------+------------+--------+-------+----------+----------+-----------+---------+-----------+
| fs_high   | 2.5145     | -155.5 | 0.511 | -604.7   | -608.8   | +28.7     | -637.4  | -761      |
|           | (0.6985)   |        |       |          |          |           |         | (20 %)    |
+-----------+------------+--------+-------+----------+----------+-----------+---------+-----------+

The second-order terms add only 4 to 5 ppm/K to the first-order
requirement, and the R² C / L term is 0.005 to 0.006 of it. The drift
part carries the whole requirement, and the varactors' intrinsic TC at a
fixed Vgb lies between -22 and +57 ppm/K, as finding DR-19 expected. The
roots at the lower zeros of section 4.10 (1.84 to 1.99 V) ask -908 to
-1027 ppm/K, which lies beyond the window's end at every corner, so no tap
is placed there.

Rule 5 asks the requirement to lie at least 30 % inside the window's end.
It does not at any corner: the margin is 5 % at slow_hot and 20 to 35 %
elsewhere, and ``dayvar:rule:5_margin`` stays on ``signoff/pending``. The
window of ``tables/window.csv`` is built from the core's DC operating
point, whose tank common mode at tt is 1.489 V at 27 C and drifts by
2.14 mV/K, while the oscillating tank's mean is 1.270 V and drifts by
2.43 mV/K (``doc/runs/sized_budget.csv``). The window therefore places the
reach at other biases than the design sees, and the margin is read against
it as it stands. The sizing refuses a pick whose requirement lies outside
the window (finding DR-1), and it reports, but does not refuse, a margin
under 30 %.

Rule 7 places the eight taps (``design/taps.csv``, ``[divider]`` of
``design/sizes.toml``). Each corner's predicted box TC over the six bench
temperatures is searched on a grid of 0.0005 of vdd within 0.1 V of its
roots, from the tank whose source lies nearest. Each corner's least gets a
tap, and corners whose leasts lie within 0.002 of vdd share one if each
stays within 5 ppm/K of its own least. The taps next to the tt pick are
placed where tt's predicted box TC is 8 ppm/K over the pick's, under the
10 ppm/K of rule 7 by a margin for the grid, and the remaining taps halve
the widest gaps. The default tap is the tt pick. The taps and picks are
listed in the following table (``design/predicted.md``, section 7).

+-----------+------+--------+-----------+------------+---------------+----------+------------+-----------+
| Corner    | Code | Ratio  | vbias (V) | Box TC     | Least box TC  | Slope    | Required,  | Left of   |
|           |      | of vdd |           | at the     | (ppm/K, of    | (ppm/K)  | equivalent | the       |
|           |      |        |           | pick       | vdd)          |          | (ppm/K)    | window's  |
|           |      |        |           | (ppm/K)    |               |          |            | end       |
+===========+======+========+===========+============+===============+==========+============+===========+
| tt        | 4    | 0.7585 | 2.5030    | 10.77      | 10.77         | +1.24    | -632.7,    | 22 %      |
|           |      |        |           |            | (0.7585)      |          | -637.3     |           |
+-----------+------+--------+-----------+------------+---------------+----------+------------+-----------+
| slow_hot  | 7    | 0.8320 | 2.4960    | 6.37       | 6.37          | +0.88    | -628.9,    | 5 %       |
|           |      |        |           |            | (0.8320)      |          | -632.1     |           |
+-----------+------+--------+-----------+------------+---------------+----------+------------+-----------+
| fast_cold | 1    | 0.7035 | 2.5326    | 12.95      | 12.95         | +1.80    | -623.5,    | 35 %      |
|           |      |        |           |            | (0.7035)      |          | -630.3     |           |
+-----------+------+--------+-----------+------------+---------------+----------+------------+-----------+
| sf_low    | 7    | 0.8320 | 2.4960    | 11.58      | 11.19         | +0.32    | -652.0,    | 23 %      |
|           |      |        |           |            | (0.8310)      |          | -653.0     |           |
+-----------+------+--------+-----------+------------+---------------+----------+------------+-----------+
| fs_high   | 0    | 0.6980 | 2.5128    | 6.84       | 6.84          | +0.69    | -609.0,    | 20 %      |
|           |      |        |           |            | (0.6980)      |          | -611.5     |           |
+-----------+------+--------+-----------+------------+---------------+----------+------------+-----------+

The taps are 0.698, 0.7035, 0.727, 0.75, 0.7585, 0.769, 0.8005 and
0.832 of vdd. slow_hot and sf_low share tap 7, 0.00 and 0.39 ppm/K over
their own leasts. tt's neighbours, taps 3 and 5, give 18.56 and
18.37 ppm/K at tt against 10.77 ppm/K at the pick. Every pick's equivalent TC has the
sign of its requirement, in the negative region of the window. The
falling zeros lie near 2.5 V at every corner, so the picks need only
0.698 to 0.832 of vdd, and the span between the corners is that of vdd
(3.0 to 3.6 V), not of the zeros.

``python3 -m dayvar check`` repeats the refusals of the sizing on the
committed ``design/sizes.toml``, ``design/taps.csv`` and
``design/taylor.csv``: a picked tap outside the reach, a pick whose
equivalent TC lies in another region than its requirement, or a
requirement outside the window exits with status 2 (finding DR-15).
``dayvar netlist`` runs it first.

``python3 -m dayvar tc-reference --jobs 8`` runs the direct reference
without the Taylor step (finding DR-9). At every corner it runs the top
schematic (merged fingers, the spiral model, an ideal vbias, RF
bypassed as in every study deck) at the pick and the taps on both sides
of it, where they exist, at -20, 27 and 120 C, and the pick over all six
bench temperatures, and writes ``doc/runs/reference.csv``. Its runs
settle to 2 ppm at 256, 512 or 1024 periods, at the bench's 400 points a
period. The run on the committed taps took 120 transients (20 of them
went on to 1024 periods), 1174 s of wall time and 95.5 CPU-minutes on 8
cores, as the command prints. It ran before the sizing's transients took
the hold of section 4.8, with tap 3 at 0.7505 of vdd. The sizing since
then moved tap 3 to 0.75 and left every pick where it was, and
``check-taylor`` needs only the picks, so the reference was not run
again. ``python3 -m dayvar check-taylor``
interpolates the direct zero-slope bias through the taps' slopes, takes
the table's equivalent TC along the direct runs' own Vcm and swing at
that zero, and compares it with the Taylor requirement from
``design/taylor.csv``. It asks the same sign and 20 %, and a predicted
box TC at tt's default tap within 5 ppm/K of the direct one. Its output
is listed in the following table.

+-----------+-----+------------+------------+-----------+--------+------------+-----------+
| Corner    | Tap | Direct     | Direct     | Taylor    | Error  | Box TC,    | Box TC,   |
|           |     | zero (V)   | equivalent | required  |        | direct     | predicted |
|           |     |            | TC (ppm/K) | (ppm/K)   |        | (ppm/K)    | (ppm/K)   |
+===========+=====+============+============+===========+========+============+===========+
| tt        | 4   | 2.5109     | -624.5     | -631.7    | -1.1 % | 10.68      | 10.76     |
+-----------+-----+------------+------------+-----------+--------+------------+-----------+
| slow_hot  | 7   | 2.4994     | -625.6     | -628.4    | -0.4 % | 5.88       | 6.37      |
+-----------+-----+------------+------------+-----------+--------+------------+-----------+
| fast_cold | 1   | 2.5387     | -621.0     | -622.8    | -0.3 % | 13.63      | 12.95     |
+-----------+-----+------------+------------+-----------+--------+------------+-----------+
| sf_low    | 7   | 2.5019     | -643.5     | -651.3    | -1.2 % | 11.90      | 11.58     |
+-----------+-----+------------+------------+-----------+--------+------------+-----------+
| fs_high   | 0   | 2.5183     | -603.5     | -608.3    | -0.8 % | 7.85       | 6.84      |
+-----------+-----+------------+------------+-----------+--------+------------+-----------+

The requirement agrees with the direct reference within 1.2 % at every
corner, and the predicted box TC at the picks lies within 1.01 ppm/K of
the direct one (0.08 ppm/K at tt), as ``python3 -m dayvar check-taylor``
printed on the committed design. The Taylor roots lie 1.5 to 5.4 mV below
the direct zeros. The second stage of runs made this agreement. A
first reference, run on an earlier tap set whose sources were the runs at
the predicted zeros alone, put the requirement within 1.0 to 2.8 % but the
predicted box TC at tt's default tap at 6.31 ppm/K against 13.04 ppm/K
direct, because that source lay 50 mV from the tap and the root was
misplaced by 13 mV. That reference is not kept; its figures are those the
command printed then.

The direct slopes at tt's neighbour taps, over -20, 27 and 120 C, are
+18.29 ppm/K at tap 3 (2.477 V) and -14.78 ppm/K at tap 5 (2.538 V), with
a box TC over those three temperatures of 17.72 and 15.72 ppm/K against
10.68 ppm/K over the six at the pick. The reference does not run the
neighbours at 0, 60 and 90 C, so rule 7's 10 ppm/K between neighbours is
read here on three temperatures only.

The Taylor runs take 200 points a period against the bench's 400.
``python3 doc/runs/taylor_step_check.py`` ran the tt default tap at 200
points a period over the six temperatures, held and settled as the
sizing's runs are (6 runs, 26 s of wall time). It gave a box TC of
10.698 ppm/K and a slope of +4.242 ppm/K against 10.675 and +4.278 ppm/K
in ``doc/runs/reference.csv`` (``doc/runs/taylor_step_check.txt``).

With the two stages of Taylor runs ``python3 -m dayvar size
specs/lcosc.toml --jobs 7`` ran 263 operating-point decks and 158
transients in 1044.5 s of wall time and 71.8 CPU-minutes, as the command
printed, on 8 cores shared with other runs. Before the tail-gate filter
the same sizing took 95 transients and 603 s on 8 cores, and before the
Taylor step 283 s and 21.0 CPU-minutes (section 4.7). With the hold of
section 4.8, ``python3 -m dayvar size specs/lcosc.toml`` on three cores ran
263 operating-point decks and 103 transients in 745.5 s of wall time and
31.4 CPU-minutes, as the command printed, and the sizing stage of
``.ci/run`` held to two cores took 1107.9 s (``doc/ci.rst``).
