.. =============================================================================
   noise.rst : phase noise of the bias paths and the bias filters
   =============================================================================

================================
5  Phase noise and bias filters
================================

The oscillator's frequency follows the varactor bias ``vbias`` and the tail
current, so any low-frequency noise on either becomes phase noise.
``vbias`` comes from the rppd divider (80 kohm in all, tap 4 at 0.7585 of
vdd) through the three-level PMOS selector and is decoupled by CB, a MIM
capacitor from ``vbias`` to vss. The tail's gate ``pbiasf`` is fed from
the reference's ``pbias`` through the tail-gate filter, RF of rppd in
series and CF of MIM to vdd (finding DR-26). The target is -115 dBc/Hz at
1 MHz with 2 dB of margin at tt, 27 C, vdd = 3.3 V and the default tap
(vbias = 2.503 V).

The committed parts are listed in the following table (``FIXED`` in
``dayvar/size.py``).

+--------+------------+------------------------------------+
| Part   | Value      | Drawn                              |
+========+============+====================================+
| CB     | 5 pF       | MIM, 57.69 um square               |
+--------+------------+------------------------------------+
| RF     | 200 kohm   | rppd 0.5 um wide, one bend, two    |
|        |            | sections of 194.12 um              |
+--------+------------+------------------------------------+
| CF     | 5 pF       | MIM, 57.69 um square               |
+--------+------------+------------------------------------+

Two runs of ``python3 -m dayvar pn-study --jobs 2`` are reported here,
both with the command's default spec and sizes. The first run was made on
the parts committed before it (CB 2 pF, RF 100 kohm, CF 10 pF) and made
204 ngspice runs in 341 s of wall time (9.9 CPU-minutes). The present
parts were chosen from its sweep. The latest run was made on the present
parts and made 204 ngspice runs in 489 s (13.0 CPU-minutes). It wrote
``doc/runs/pn_study.csv`` (study figures) and ``doc/runs/pn_sweep.csv``
(the sweep of section 5.6) over the files of the first run, so figures of
the first run are quoted from its printed summary and the previous
edition of this section. Every figure below names the run that made it.
The command is defined in ``dayvar/noise.py`` and registered in
``dayvar/cli.py``.

5.1  Study model
----------------

The study runs the core with merged fingers (section 4.8), the spiral
model and 20 fF on each tank node. In the ``.noise`` runs ``vbias`` is fed
from an ideal source at the tap voltage through two rppd resistors of
2 um width. The first is the divider's Thevenin resistance at tap 4
(80 kohm x 0.7585 x 0.2415 = 14.65 kohm), and the second stands for the
selector's three pass gates (3 kohm). Their noise is that of the kit's
rppd model, thermal and 1/f. The drawn divider and selector
(``doc/bias.rst``, section 6) are not run by the study. A zero-volt
source in the tail's drain and a CCVS turn the tail current into a
voltage for ``.noise``.

The transients of sections 5.2 and 5.5 drive ``vbias`` from an ideal
source. They run the tail-gate filter itself, without the 100 ohm bypass
of RF that the other study decks use (``doc/bias.rst``, section 6.7).

The Thevenin resistor carries no DC current, so its 1/f noise is not that
of the divider. The divider was therefore also run as two rppd halves from
vdd (19.32 and 60.68 kohm) carrying its 41 uA. In the latest run the noise
on ``vbias`` at 1 MHz was 14.00 nV/rtHz against 14.02 nV/rtHz with the
Thevenin resistor (-117.58 against -117.56 dBc/Hz), so the model holds at
this offset.

5.2  Sensitivities
------------------

The gains are taken from transients of 512 periods at 400 points a
period, each with one change against the base run. The tail gain Ki comes
from a current of +-20 uA into ``top``, which adds to the tail current.
The gain Kn comes from +-20 uA into ``nsrc``, which only lifts the drop
across RS. The gains of both runs are listed in the following table.

+--------------------------+------------+------------+------------------------+
| Gain                     | First run  | Latest run | Step                   |
+==========================+============+============+========================+
| Kv = df/dvbias (GHz/V)   | -0.1246    | -0.1335    | vbias +-10 mV          |
+--------------------------+------------+------------+------------------------+
| Ki = df/dI_tail (kHz/uA) | +6.848     | +12.902    | +-20 uA into ``top``   |
+--------------------------+------------+------------+------------------------+
| Kn, current into nsrc    | +53.69     | +57.17     | +-20 uA into ``nsrc``  |
| (kHz/uA)                 |            |            |                        |
+--------------------------+------------+------------+------------------------+
| df/dv(nsrc), tail fixed  | +158.2     | +168.4     | the ``nsrc`` runs, per |
| (MHz/V)                  |            |            | volt of ``nsrc``       |
+--------------------------+------------+------------+------------------------+
| RS, small signal (ohm)   | 339.5      | 339.4      | the ``nsrc`` runs      |
+--------------------------+------------+------------+------------------------+
| Kp, tail at fixed nsrc   | -46.55     | -43.86     | the ``top`` and        |
| (kHz/uA)                 |            |            | ``nsrc`` runs          |
+--------------------------+------------+------------+------------------------+

The two runs disagree. The latest run's Kv is 7 % larger in magnitude
than the first run's, its Kn 6.5 % larger, and its Ki is 1.9 times the first run's. The
committed CB and filter changed between the runs. CB does not enter the
transients, because they feed ``vbias`` from an ideal source. Each gain is a
difference of two transients in which the tail-gate filter is still
recovering from the build-up of the oscillation (below), and the study
runs the filter without the bypass of RF. The latest run's CF is half
that of the first run, so the same charge through the tail's gate-drain
capacitance moves ``pbiasf`` about twice as far. That is the likely cause
of the larger Ki, but no run has separated it, and other changes to the
tree between the two runs were not traced. This is a listed weakness
(section 5.10).

In both runs a change of the tail current moves the frequency far less
than the same current into ``nsrc``. More tail current lifts the common
mode through RS as the current into ``nsrc`` does, but it also raises the
swing, and the two effects partly cancel. Kv over +-10 mV lies 13 % (first
run) and 21 % (latest run) above the -0.110 GHz/V between taps 3 and 5 of
``doc/runs/reference.csv`` at tt and 27 C. Part of that is the curvature
of f(vbias) there. ``doc/runs/reference.csv`` was run before the filter
was added.

No run of this length settles in the sense of section 4.8. When the
oscillation builds up, the tail current moves from 1.465 mA at the
operating point to 1.504 mA in the last window of the latest run's base
transient, and the filter lets ``pbiasf`` recover only with RF x CF =
1 us. That base transient still falls by 2.58 ppm between its last two
32-period windows (0.93 ppm in the first run). The runs drift together,
so each gain is a difference of two runs taken at the same time, and the
gains of the last two windows must agree within 2 %. In the latest run
they agreed within 0.18 % (Kv), 1.27 % (Ki) and 0.17 % (Kn), and in the
first within 0.13 %, 1.6 % and 0.12 %. Both runs passed this check, so it
does not catch the spread between them. In the latest run f0 is
1.882866 GHz in the last window of the base transient, with a swing of
2.406 Vpp and 1.708 mA of supply current.

5.3  Noise at the operating point
---------------------------------

``.noise`` runs at the operating point, where the tank rests at 1.489 V
against a mean of 1.286 V while it oscillates (latest run). Each density
is split by the kit instances that make it. The densities of the latest
run, with the committed parts, are listed in the following table.

+---------------------------------------+-------------+-------------+-------------+
| Density                               | 100 kHz     | 1 MHz       | 10 MHz      |
+=======================================+=============+=============+=============+
| vbias, divider (nV/rtHz)              | 15.50       | 11.41       | 1.68        |
+---------------------------------------+-------------+-------------+-------------+
| vbias, selector (nV/rtHz)             | 7.01        | 5.17        | 0.76        |
+---------------------------------------+-------------+-------------+-------------+
| vbias, reference, filter, tail and RS | 6.87        | 6.28        | 2.36        |
| through the tank (nV/rtHz)            |             |             |             |
+---------------------------------------+-------------+-------------+-------------+
| vbias, all (nV/rtHz)                  | 18.34       | 14.02       | 3.03        |
+---------------------------------------+-------------+-------------+-------------+
| tail, reference (pA/rtHz)             | 242.8       | 18.5        | 1.58        |
+---------------------------------------+-------------+-------------+-------------+
| tail, RF (pA/rtHz)                    | 287.1       | 41.2        | 4.15        |
+---------------------------------------+-------------+-------------+-------------+
| tail, its own (pA/rtHz)               | 17.8        | 10.4        | 9.77        |
+---------------------------------------+-------------+-------------+-------------+
| tail, all (pA/rtHz)                   | 376.4       | 46.3        | 10.7        |
+---------------------------------------+-------------+-------------+-------------+
| nsrc, RS alone (nV/rtHz)              | 5.16        | 2.68        | 2.30        |
+---------------------------------------+-------------+-------------+-------------+

The pole of ``vbias`` lies at 1 / (2 pi x 17.65 kohm x 8.33 pF), 1.08 MHz,
where 8.33 pF is CB and the varactors together (section 5.7). Above it
the tank's common mode reaches ``vbias`` through the varactors, so the
reference's noise appears on ``vbias`` as well as in the tail current. In
the tail current RF's own noise is now larger than the reference's at
every offset. RS carries the whole tail current, and its 1/f noise about
doubles its density at 100 kHz.

5.4  Phase noise of the committed parts
---------------------------------------

Each density is converted with L(fm) = 10 log10(K^2 vn^2 / (2 fm^2)),
with Kv for ``vbias``, Ki for the tail current and df/dv(nsrc) for RS. The
total is the power sum of the three terms and Leeson's figure. Because the
reference's noise is in both the ``vbias`` and the tail term, that sum
counts it twice. A second output of the ``.noise`` runs, a B-source of
Kv v(vbias) + Kp I_tail + df/dv(nsrc) v(nsrc), adds each source's paths
with their signs (Kp of section 5.2). The terms of the latest run for
CB = 5 pF, RF = 200 kohm and CF = 5 pF are listed in the following table
(dBc/Hz).

+------------------------------------+-----------+-----------+-----------+
| Term                               | 100 kHz   | 1 MHz     | 10 MHz    |
+====================================+===========+===========+===========+
| vbias                              | -95.23    | -117.56   | -150.86   |
+------------------------------------+-----------+-----------+-----------+
| of which the divider               | -96.69    | -119.35   | -156.01   |
+------------------------------------+-----------+-----------+-----------+
| of which the selector              | -103.58   | -126.24   | -162.90   |
+------------------------------------+-----------+-----------+-----------+
| of which the core through the tank | -103.76   | -124.54   | -153.02   |
+------------------------------------+-----------+-----------+-----------+
| tail current                       | -89.28    | -127.48   | -160.18   |
+------------------------------------+-----------+-----------+-----------+
| RS                                 | -104.23   | -129.92   | -151.26   |
+------------------------------------+-----------+-----------+-----------+
| Leeson                             | -105.98   | -125.98   | -145.98   |
+------------------------------------+-----------+-----------+-----------+
| total, power sum                   | -88.12    | -116.41   | -143.78   |
+------------------------------------+-----------+-----------+-----------+
| total, coherent output             | -87.88    | -117.14   | -144.83   |
+------------------------------------+-----------+-----------+-----------+

The committed parts give -116.41 dBc/Hz at 1 MHz as a power sum in the
latest run. That is 1.41 dB under the -115 dBc/Hz target, so the parts
meet the target but miss the 2 dB margin that the study aims at by
0.59 dB. The coherent output gives -117.14 dBc/Hz, 2.14 dB under the
target. In the first run's sweep the same parts gave -117.16 dBc/Hz with
2.16 dB of margin. The ``.noise`` decks of the same parts differ between
the runs only in the gains of the coherent output, so the difference comes
from the gains. The tail term of these parts rose by 5.50 dB, exactly the
ratio of the two Ki, and the larger Kv raises the ``vbias`` term by
0.60 dB.

``vbias`` still sets the total at 1 MHz, with the tail term 9.9 dB below
it (16.9 dB in the first run, on its parts). At 100 kHz the tail term is
6.0 dB above the ``vbias`` term. The offset of the target is 1 MHz, so no
part is sized for 100 kHz.

Leeson's figure of the latest run uses the spiral of ``dayvar/spiral.py``
at f0 and 27 C (L = 4.381 nH, Q = 13.55, Rp = 706.3 ohm) and the signal
power of the simulated swing in that Rp, (2.406 V / 2)^2 / (2 Rp) =
1.024 mW. The noise factor F = 6.46 is taken from ``.noise`` across the
tank at f0 at the operating point, as the whole differential noise over
that of the spiral's loss. It counts the pair (3.93 times the spiral's
noise) and the varactors' channels (1.53 times) as excess noise. The
operating point holds the pair at its balanced gm and the varactors near
their threshold, so F is an upper estimate. The pair over the spiral and
the varactors together gives F = 2.56, which would put Leeson's figure
4.0 dB lower. The swing also implies a loaded Rp of pi A / (4 I_tail) =
628.3 ohm (Q = 12.12), 11 % below the spiral's, and with it Leeson's
figure is -125.52 dBc/Hz at 1 MHz. Leeson's figure is therefore uncertain
by several decibels, but it lies 9.6 dB below the total at 1 MHz and adds
0.5 dB to it (0.2 dB with F = 2.56).

5.5  Check with a tone on vbias
-------------------------------

A transient of 1.2 us with vbias = 2.503 V + 2 mV sin(2 pi 20 MHz t) from
the ideal source checks the conversion once in each run. The period of
each oscillation cycle is read from the rising zero crossings of
v(outp) - v(outn) after 0.4 us. A least-squares fit of a quadratic trend
and the tone to the cycle frequencies (1506 of them in the latest run)
gives the peak deviation. The results are listed in the following table.

+---------------------------------+-------------+-------------+
| Figure                          | First run   | Latest run  |
+=================================+=============+=============+
| peak deviation (kHz)            | 238.97      | 251.72      |
+---------------------------------+-------------+-------------+
| sideband, measured, 20 log10(   | -44.47      | -44.02      |
| deviation / (2 fm)) (dBc)       |             |             |
+---------------------------------+-------------+-------------+
| sideband from Kv, 20 log10(     | -44.11      | -43.51      |
| Kv Vm / (2 fm)) (dBc)           |             |             |
+---------------------------------+-------------+-------------+
| difference, limit 1 dB (dB)     | -0.37       | -0.51       |
+---------------------------------+-------------+-------------+

Each run is held against its own Kv, so the check passes in both runs
although their Kv differ by 7 %. The measured deviation also differs by
5 % between the runs. The tone's current in the source gives 7.92 pF on
``vbias`` while the tank oscillates, against 8.33 pF at the operating
point (latest run). The varactors' share of it is 2.92 pF in the latest
run and 3.06 pF in the first.

5.6  CB and filter sweep
------------------------

CB was run at 2, 5, 10, 20 and 30 pF and the filter at RF of 50, 100 and
200 kohm with CF of 5, 10 and 20 pF, every combination, with the gains of
section 5.2. Each MIM capacitor is a square sized with 1.5 fF/um^2 and
0.04 fF/um of edge as ``dayvar/size.py`` sizes it, and RF is a straight
rppd of 0.5 um width. The CB sweep of the latest run at the committed
filter (200 kohm, 5 pF) is listed in the following table (dBc/Hz at
1 MHz).

+---------+-----------+------------+---------+---------+-----------+--------+-------+
| CB (pF) | Side (um) | Area (um2) | vbias   | Total   | Coherent  | 4 tau  | Meets |
|         |           |            |         |         | total     | (ns)   |       |
+=========+===========+============+=========+=========+===========+========+=======+
| 2       | 36.47     | 1330       | -116.19 | -115.32 | -115.79   | 376    | no    |
+---------+-----------+------------+---------+---------+-----------+--------+-------+
| 5       | 57.69     | 3328       | -117.56 | -116.41 | -117.14   | 588    | no    |
+---------+-----------+------------+---------+---------+-----------+--------+-------+
| 10      | 81.60     | 6659       | -119.90 | -118.08 | -119.12   | 941    | yes   |
+---------+-----------+------------+---------+---------+-----------+--------+-------+
| 20      | 115.42    | 13322      | -123.72 | -120.19 | -121.41   | 1648   | too   |
|         |           |            |         |         |           |        | slow  |
+---------+-----------+------------+---------+---------+-----------+--------+-------+
| 30      | 141.37    | 19985      | -126.51 | -121.21 | -122.32   | 2354   | too   |
|         |           |            |         |         |           |        | slow  |
+---------+-----------+------------+---------+---------+-----------+--------+-------+

The filter sweep of the latest run at CB = 5 pF is listed in the
following table (dBc/Hz at 1 MHz). The RS term (-129.69 to -129.92) and
Leeson's figure (-125.98) are in both totals.

+-----------+---------+---------+-----------+---------+---------+----------+--------+
| RF (kohm) | CF (pF) | CF area | RF length | Tail    | Total   | Coherent | Margin |
|           |         | (um2)   | (um)      |         |         | total    | (dB)   |
+===========+=========+=========+===========+=========+=========+==========+========+
| 50        | 5       | 3328    | 97.04     | -121.06 | -113.91 | -115.83  | -1.09  |
+-----------+---------+---------+-----------+---------+---------+----------+--------+
| 50        | 10      | 6659    | 97.04     | -125.01 | -115.70 | -116.80  | 0.70   |
+-----------+---------+---------+-----------+---------+---------+----------+--------+
| 50        | 20      | 13322   | 97.04     | -129.66 | -116.81 | -117.32  | 1.81   |
+-----------+---------+---------+-----------+---------+---------+----------+--------+
| 100       | 5       | 3328    | 194.34    | -124.25 | -115.43 | -116.67  | 0.43   |
+-----------+---------+---------+-----------+---------+---------+----------+--------+
| 100       | 10      | 6659    | 194.34    | -128.37 | -116.59 | -117.22  | 1.59   |
+-----------+---------+---------+-----------+---------+---------+----------+--------+
| 100       | 20      | 13322   | 194.34    | -132.78 | -117.16 | -117.46  | 2.16   |
+-----------+---------+---------+-----------+---------+---------+----------+--------+
| 200       | 5       | 3328    | 388.96    | -127.48 | -116.41 | -117.14  | 1.41   |
+-----------+---------+---------+-----------+---------+---------+----------+--------+
| 200       | 10      | 6659    | 388.96    | -131.46 | -117.04 | -117.41  | 2.04   |
+-----------+---------+---------+-----------+---------+---------+----------+--------+
| 200       | 20      | 13322   | 388.96    | -135.32 | -117.32 | -117.53  | 2.32   |
+-----------+---------+---------+-----------+---------+---------+----------+--------+

With CB = 5 pF the margin is reached only with RF of 100 kohm and CF of
20 pF, or with RF of 200 kohm and CF of 10 or 20 pF. The ``vbias`` term at
CB = 5 pF moves by 3.0 dB over the filters (-115.34 at 50 kohm and 5 pF to
-118.34 at 200 kohm and 20 pF), because part of the noise on ``vbias`` is
the reference's through the tank. No filter reaches the margin with
CB = 2 pF (at best -116.20 dBc/Hz with 200 kohm and 20 pF). For the same
RF x CF the smaller RF with the larger CF gives a total 0.1 to 0.4 dB
lower, because RF's own noise sets much of the tail term, but it needs
more MIM area.

5.7  Tap change and the largest CB
----------------------------------

A tap change must settle within 1 us to a tenth of the smallest tap step,
which the study takes as four time constants of the bias pole. The
varactors add their capacitance to CB. In the latest run ``vbias`` holds
8.33 pF at 1 MHz at the operating point, of which CB alone is 5.00 pF, so
the varactors add 3.33 pF (the first run found the same 3.33 pF beside
its 2.00 pF CB). While the tank oscillates they add 2.92 pF in the latest
run and 3.06 pF in the first (section 5.5). With 14.65 kohm of divider and
3 kohm of selector, four time constants fit in 1 us for CB + 3.33 pF up to
14.16 pF, so the study's limit is CB of at most 10.83 pF in both runs. CB
of 20 and 30 pF is too slow whatever the filter.

That limit holds at the default tap only. At d0 the divider's Thevenin
resistance is 16.9 kohm, and the drawn selector adds 2.7 kohm at slow_hot
(``doc/bias.rst``, sections 6.2 and 6.3), 19.6 kohm in all. With the
varactors' 3.06 pF of the first run, four time constants then fit in 1 us
for CB up to 9.7 pF. The latest run's 2.92 pF gives 9.9 pF, and the
operating point's 3.33 pF gives 9.5 pF. With 3.06 pF at d0, four time
constants take 630 ns with CB of 5 pF and 1.02 us with CB of 10 pF. A
change from d7 to d0 must fall from 0.134 to 0.0006 of vdd, which needs
5.4 time constants, 852 ns with CB of 5 pF and 1.38 us with CB of 10 pF.
These figures are computed from the time constant and were not run as
transients.

5.8  Recommended parts
----------------------

The study recommends the least MIM area of CB and CF together among the
45 combinations of ``doc/runs/pn_sweep.csv`` that reach -117 dBc/Hz at
1 MHz and settle a tap change at the default tap. Equal areas go to the
smaller RF. The first run recommended CB 5 pF, RF 200 kohm and CF 5 pF,
which are the committed parts. The latest run recommends CB 10 pF,
RF 100 kohm and CF 5 pF. Its choice and the other candidates are listed in
the following table (latest run, dBc/Hz at 1 MHz, four time constants
at the default tap).

+-----------------------+--------------+---------+----------+--------+-------+-------+
| CB, RF, CF            | Status       | Total   | Coherent | Margin | MIM   | 4 tau |
|                       |              |         | total    | (dB)   | (um2) | (ns)  |
+=======================+==============+=========+==========+========+=======+=======+
| 5 pF, 200 kohm, 5 pF  | committed    | -116.41 | -117.14  | 1.41   | 6656  | 588   |
+-----------------------+--------------+---------+----------+--------+-------+-------+
| 10 pF, 100 kohm, 5 pF | latest run's | -117.04 | -118.83  | 2.04   | 9987  | 941   |
|                       | pick         |         |          |        |       |       |
+-----------------------+--------------+---------+----------+--------+-------+-------+
| 10 pF, 200 kohm, 5 pF | equal area   | -118.08 | -119.12  | 3.08   | 9987  | 941   |
+-----------------------+--------------+---------+----------+--------+-------+-------+
| 5 pF, 200 kohm, 10 pF | equal area   | -117.04 | -117.41  | 2.04   | 9987  | 588   |
+-----------------------+--------------+---------+----------+--------+-------+-------+
| 5 pF, 100 kohm, 20 pF |              | -117.16 | -117.46  | 2.16   | 16650 | 588   |
+-----------------------+--------------+---------+----------+--------+-------+-------+

Three combinations share the least area of 9987 um^2, and the rule for
equal areas picks the one with the smaller RF. CB 10 pF with the committed
filter has the same area and a total 1.0 dB below the pick's.

The design keeps CB at 5 pF and does not take the latest run's
recommendation of 10 pF. The study's limit of 10.83 pF is taken at the
default tap, while at d0 the divider's Thevenin resistance and the
selector allow only about 9.7 pF (section 5.7). CB of 10 pF would
therefore not settle a tap change to d0 within 1 us. With CB at 5 pF the
committed filter misses the margin in the latest run (section 5.4), and
within the sweep only a CF of 10 pF with RF of 200 kohm, or a CF of 20 pF
with RF of 100 or 200 kohm, reaches it. The committed parts are not changed
by this section, because the result depends on Ki, which the two runs do
not agree on.

5.9  Start-up with the filter
-----------------------------

The ramp of ``benches/ref_start.sp`` (vdd from 0 V over 1 ms, every node
at 0 V, 10 ohm across the tank, vbias = 0.5 V) was run on the core with
every finger apart and the filter in place. The supply current is the mean
from 1.15 to 1.2 ms. The results of the latest run are listed in the
following table.

+-----------+---------+----------+-------------------+---------------------+
| Corner    | vdd (V) | Temp (C) | Committed filter, | Recommended filter, |
|           |         |          | 200 kohm, 5 pF    | 100 kohm, 5 pF      |
|           |         |          | (mA)              | (mA)                |
+===========+=========+==========+===================+=====================+
| slow_hot  | 3.0     | -20      | 1.266             | 1.266               |
+-----------+---------+----------+-------------------+---------------------+
| slow_hot  | 3.0     | 120      | 1.833             | 1.833               |
+-----------+---------+----------+-------------------+---------------------+
| tt        | 3.3     | 27       | 1.669             | 1.669               |
+-----------+---------+----------+-------------------+---------------------+

The first run gave the same three currents for its committed filter
(100 kohm, 10 pF) and for its recommended one (200 kohm, 5 pF). The
reference and the tail conduct at every point, above the 0.5 mA of the
ref_start row. With a 1 ms ramp the filter's 1 us is settled long before
the measurement, so every filter gives the same current. A fast supply
step, where CF holds ``pbiasf`` at vdd while the reference starts, was not
run.

5.10  Limits of the study
-------------------------

The study was run at tt, 27 C and the default tap only. Kv, Ki and the
noise at other corners, temperatures and taps were not run. The
following limits apply to its figures.

* The gains are differences of transients in which the tail-gate filter
  is still recovering from the build-up, because the study runs the
  filter without the RF bypass of the other study decks (``doc/bias.rst``,
  section 6.7). The two runs differ by 7 % in Kv and by a factor of about
  1.9 in Ki, and each passed its own window check. The margin of the
  committed parts depends on this spread (section 5.4). A run of the
  gains with the bypass released after the build-up, as in
  ``doc/bias.rst`` section 6.7, was not made.
* The noise is that of the operating point, whose tank common mode lies
  0.20 V above the oscillating mean (latest run). Upconversion of the
  pair's 1/f noise and the tail's noise near 2 f0 is not in any term.
* The gains are quasi-static. The tone check holds Kv to 0.51 dB at
  20 MHz in the latest run, but only against that run's own Kv. Ki and
  the RS gain were not checked with a tone.
* The selector is 3 kohm of rppd, not the pass gates, and the divider is
  its Thevenin resistance. The drawn selector measures 1554 ohm at tt and
  code 4 (``doc/bias.rst``, section 6.3), so its noise here is likely
  overstated. The drawn cells were not run in this study.
* The study's settling check uses the default tap. The limit at d0 in
  section 5.7 is computed, not run, and the recommendation's rule for
  equal areas takes the smaller RF even where another combination of the
  same area has the lower total.
* The power sum counts the reference's noise twice, and the coherent
  output depends on Kp, which is a difference of two gains of opposite
  effect. The recommendation is judged on the power sum.
