.. =============================================================================
   varactor_study.rst : C-V and TC of the hv PMOS varactor
   =============================================================================

=================
3  Varactor study
=================

The varactor of ``lcosc`` is an ``sg13_hv_pmos`` finger of 10 um x 1 um
with its gate on a tank node and its source, drain and n-well tied to
``vbias``. Vgb is the gate minus the well, so a fixed vbias sets Vgb to the
tank common mode minus vbias. The study repeats Figure 1 of the letter on
constant-biased varactors (section II.A) for this device and builds the
tables from which the sizing step reads the varactor.

Every figure of this section comes from ``python3 -m dayvar characterise``
(tables in ``tables/``), from ``python3 -m dayvar regions`` on those
tables, or from ``python3 doc/plot_varactor_study.py`` on those tables.
Each is named where it is shown.

3.1  Method
-----------

One varactor unit is simulated in ngspice on the kit's models at the five
processes of the signoff corners (tt, ss, ff, sf, fs) and at -20, 0, 27,
60, 90 and 120 C, one deck per process and temperature. Each deck steps the
gate's DC level from -3.7 V to +2.7 V in 10 mV steps and runs an AC
analysis at 2.1 GHz at every step. The capacitance is Im(Y) / omega of the
gate. The table keeps every fifth point, from -3.0 V to +2.0 V.

The tank drives the varactor with a large swing. The effective capacitance
at an amplitude A is the first harmonic of the gate charge under
Vgb + A cos(theta), which is the describing-function average of C(V) with
the weight 2 sin²(theta) / pi over half a period. It is computed from the
10 mV curve at A = 0.3, 0.5 and 0.7 V. A differential swing of 1.2 Vpp,
the least that the swing row allows, puts 0.3 V on each tank node.

The first-order TC is the slope at 27 C of a least-squares parabola
through the six temperatures, divided by the parabola's value at 27 C.
``dayvar regions`` labels a bias positive above +20 ppm/K, negative below
-20 ppm/K and flat in between. At a varactor share of one half of the tank,
20 ppm/K of varactor TC moves the frequency by 5 ppm/K, the bound of the
tc_tight row.

3.2  Capacitance against bias
-----------------------------

Figure 3-1 shows the small-signal capacitance at tt. The unit reaches
46.6 fF in inversion (Vgb = -3.0 V) and 18.2 fF at its depletion minimum
near -0.5 V, and rises again to 44.4 fF in accumulation at +2.0 V. Heat
moves the steep flank between -0.9 V and -0.5 V towards positive Vgb by
about 1 mV/K, because the magnitude of the PMOS threshold falls.

.. figure:: plots/cv_tt.png

   Figure 3-1. Small-signal C of one unit at tt, six temperatures
   (``python3 doc/plot_varactor_study.py``).

3.3  TC regions
---------------

Figure 3-2 shows the first-order TC at tt. The three regions of the letter
appear, but in a different order. The TC is strongly positive from -0.9 V
to +1.2 V, where the flank moves with the threshold, and peaks at
+4548 ppm/K on the flank itself. It is negative in inversion below about
-0.95 V and in accumulation above about +1.3 V. The flat region is only the
narrow crossing between them.

.. figure:: plots/tc_tt.png

   Figure 3-2. First-order TC at tt, small signal and three amplitudes,
   with the small-signal regions and the reachable window of corner tt
   (``python3 doc/plot_varactor_study.py``).

The regions at tt are listed in the following table, from
``python3 -m dayvar regions --amplitude A``. A swing widens the positive
region and lowers its peak, because it averages C(V) across the flank.

+-----------+-------------------+--------------------+-------------------+--------------------+
| Amplitude | Negative, inv.    | Positive           | Flat              | Negative, acc.     |
+===========+===================+====================+===================+====================+
| 0         | -3.00 to -0.95 V, | -0.90 to 1.20 V,   | 1.25 V            | 1.30 to 2.00 V,    |
|           | least -111.1      | greatest +4547.9   |                   | least -145.4       |
+-----------+-------------------+--------------------+-------------------+--------------------+
| 0.3 V     | -3.00 to -1.05 V, | -1.00 to 1.25 V,   | 1.30 V            | 1.35 to 2.00 V,    |
|           | least -105.8      | greatest +1996.0   |                   | least -138.1       |
+-----------+-------------------+--------------------+-------------------+--------------------+
| 0.5 V     | -3.00 to -1.20 V, | -1.15 to 1.25 V,   | 1.30 to 1.35 V    | 1.40 to 2.00 V,    |
|           | least -99.1       | greatest +1287.4   |                   | least -128.9       |
+-----------+-------------------+--------------------+-------------------+--------------------+
| 0.7 V     | -3.00 to -1.35 V, | -1.30 to 1.30 V,   | 1.35 to 1.40 V    | 1.45 to 2.00 V,    |
|           | least -92.1       | greatest +960.6    |                   | least -119.0       |
+-----------+-------------------+--------------------+-------------------+--------------------+

TCs are in ppm/K. In inversion the TC falls towards -53 ppm/K at -3.0 V,
so the most negative inversion TC lies just below the flank, between
-1.25 V and -1.6 V. The table's 50 mV grid can miss a flat crossing
altogether, as it does at tt between -0.95 V and -0.90 V.

3.4  Process corners
--------------------

The regions hold at every process (Figure 3-3). The flank shifts by about
50 mV between ss and ff, and the extremes stay within a few per cent: the
least inversion TC is -108.4 (ss) to -114.0 ppm/K (ff) and the peak is
+4455 (fs) to +4593 ppm/K (ff), from ``python3 -m dayvar regions
--process P``. At 0.5 V amplitude (Figure 3-4) the spread is smaller still.

.. figure:: plots/tc_corners.png

   Figure 3-3. Small-signal first-order TC at the five processes, with the
   reachable window of each corner (``python3 doc/plot_varactor_study.py``).

.. figure:: plots/tc_amplitude_corners.png

   Figure 3-4. First-order TC at 0.5 V amplitude at the five processes
   (``python3 doc/plot_varactor_study.py``).

3.5  Reachable window
---------------------

A divider fed from ``vdd`` sets vbias anywhere from 0 V to vdd, so Vgb
reaches from Vcm - vdd to Vcm, with Vcm the tank common mode. Vcm is taken
from the DC operating point of ``cells/lcosc_core.spice`` at each corner,
with the tank nodes joined by 10 ohm for the spiral. Vcm rises with
temperature, so at a fixed vbias Vgb drifts with it. The table follows the
core of the sizing step (``design/sizes.toml``), in which the source
resistor RS (rppd, 341.6 ohm) lifts the joined NMOS sources (net ``nsrc``)
above vss. The drop across RS rises with temperature, from 0.499 V at 27 C
to 0.656 V at 120 C at tt (``design/predicted.md``, section 3), and Vcm
follows it. The core before RS drifted by 0.21 mV/K at tt. The equivalent
TC of the letter's equation (3) follows C along Vgb(T) = Vcm(T) - vbias
and so holds both the intrinsic TC and this drift.

The windows are listed in the following table, from ``tables/window.csv``
(``python3 -m dayvar characterise``), small signal. The drift is the slope
of a least-squares line through Vcm at the six temperatures. TCs are in
ppm/K and the bias of each extreme is in parentheses.

+-----------+-----+---------+---------+-----------------+-------------------+-------------------+
| Corner    | vdd | Vcm at  | Vcm     | Vgb window (V)  | Intrinsic TC in   | Equivalent TC     |
|           | (V) | 27 C    | drift   |                 | the window        | (vbias)           |
|           |     | (V)     | (mV/K)  |                 | (Vgb)             |                   |
+===========+=====+=========+=========+=================+===================+===================+
| tt        | 3.3 | 1.489   | 2.14    | -1.81 to 1.49   | -121.7 (1.45) to  | -2888 (2.10) to   |
|           |     |         |         |                 | +4548 (-0.60)     | +1781 (0.70)      |
+-----------+-----+---------+---------+-----------------+-------------------+-------------------+
| slow_hot  | 3.0 | 1.491   | 1.90    | -1.51 to 1.49   | -120.5 (1.45) to  | -2147 (2.20) to   |
|           |     |         |         |                 | +4502 (-0.65)     | +1593 (0.75)      |
+-----------+-----+---------+---------+-----------------+-------------------+-------------------+
| fast_cold | 3.6 | 1.490   | 2.35    | -2.11 to 1.49   | -122.8 (1.45) to  | -3688 (2.05) to   |
|           |     |         |         |                 | +4593 (-0.55)     | +1987 (0.70)      |
+-----------+-----+---------+---------+-----------------+-------------------+-------------------+
| sf_low    | 3.0 | 1.513   | 2.11    | -1.49 to 1.51   | -135.1 (1.50) to  | -3004 (2.10) to   |
|           |     |         |         |                 | +4520 (-0.55)     | +1824 (0.75)      |
+-----------+-----+---------+---------+-----------------+-------------------+-------------------+
| fs_high   | 3.6 | 1.463   | 2.11    | -2.14 to 1.46   | -121.1 (1.45) to  | -2703 (2.10) to   |
|           |     |         |         |                 | +4455 (-0.60)     | +1726 (0.70)      |
+-----------+-----+---------+---------+-----------------+-------------------+-------------------+

Every window holds the inversion region and the positive region, and with
Vcm near 1.5 V it now reaches into the accumulation region as well. The
regions column of the table lists negative, flat and positive at every
corner and amplitude. In small signal accumulation begins at +1.30 V at
every process, so the top 0.16 V (fs_high) to 0.21 V (sf_low) of the window
lies in it, and the least intrinsic TC of every corner falls there, at
+1.45 V (+1.50 V at sf_low). With a swing accumulation begins higher
(+1.35 V to +1.45 V at tt), and the least intrinsic TC moves back into
inversion at every corner except sf_low at 0.3 V.

The least equivalent TC lies at vbias = 2.05 V to 2.20 V, which puts Vgb
at 27 C between -0.56 V and -0.71 V on the steep flank. It is 18 to 30
times the least intrinsic TC of the same corner, because the drift of Vcm
dominates it (section 3.6). The equivalent TC at 0.3 V amplitude spans
-1388 to +1638 ppm/K at tt and -1074 to +1465 ppm/K at slow_hot, and at
0.7 V amplitude -679 to +1342 ppm/K and -542 to +1202 ppm/K, from the same
table.

The gate oxide bounds the window's low end. With vbias at vdd and a 0.7 V
swing the oxide sees up to vdd - Vcm + 0.7 V, which is 2.84 V at fs_high
and 2.81 V at fast_cold. Both lie under the 3.3 V maximum of the SG13G2
process specification (sections 2.4 and 2.5), so the whole window is in
use at every amplitude of the table. At the swing that
``design/predicted.md`` (section 4) gives for fast_cold, 3.75 Vpp or about
0.94 V on each node, the oxide sees about 3.05 V.

The raised Vcm shortens the inversion side of the two 3.0 V corners
instead, whose windows end at -1.51 V (slow_hot) and -1.49 V (sf_low). At
0.7 V amplitude the most negative inversion TC of ss and sf lies below
that, at -1.70 V (-90.2 ppm/K) and -1.60 V (-93.1 ppm/K) in
``tables/varactor_cv.csv``. The least intrinsic TC inside those two
windows at 0.7 V is therefore -73.7 ppm/K (slow_hot, -1.50 V) and
-83.9 ppm/K (sf_low, -1.45 V), from ``tables/window.csv``.

3.6  Compensable rest-of-tank TC
--------------------------------

With the varactors a share s of the tank capacitance, equations (1) to (3)
of the letter give a frequency slope of a_osc - (s / 2) a_var_eq to first
order, where a_osc is the slope of the rest of the tank. Zero slope needs
a_var_eq = 2 a_osc / s. The sign of the rest-of-tank TC therefore sets the
region. A positive a_osc needs a positive a_var_eq, which the flank offers
in abundance: at s = 0.5 up to +445 ppm/K of a_osc at tt, small signal. A
negative a_osc, the usual sign (pair capacitance and spiral both slow the
tank as it warms), needs a negative a_var_eq, and inside the windows the
intrinsic TC goes no lower than -135.1 ppm/K (sf_low).

With the core as sized the least equivalent TC in ``tables/window.csv`` is
-2888 ppm/K at tt and -2147 ppm/K at slow_hot in small signal, -1388 and
-1074 ppm/K at 0.3 V and -679 and -542 ppm/K at 0.7 V. At s = 0.5 the
varactors can therefore cancel a rest-of-tank slope down to about
-722 ppm/K at tt and -537 ppm/K at slow_hot in small signal, and with the
30 % margin of sizing rule 5 about -505 and -376 ppm/K. At 0.7 V amplitude
the same bounds are -170 and -135 ppm/K, and -119 and -95 ppm/K with the
margin. At s = 1, the bound if the varactors were the whole tank, they are
twice that. The first core's slope of -93 ppm/K at vbias = 2.0 V (finding
DR-16 of the design review) lies inside this range at tt and slow_hot at
every amplitude of the table, with little of the margin left at slow_hot
and 0.7 V. The core before RS reached only -128 ppm/K at tt in small
signal, about -22 ppm/K of a_osc at s = 0.5 with the margin.

The negative reach grows with the drift of the common mode (Figure 3-5).
A faster drift moves Vgb along the steep flank, where C falls as Vgb
rises, and the drift part then outweighs the positive intrinsic TC. From
the 50 mV table with a straight-line Vcm(T) through Vcm at 27 C, as
``python3 doc/plot_varactor_study.py`` prints it, the least equivalent TC
at tt is about -433 ppm/K at 1.0 mV/K and -1477 ppm/K at 1.5 mV/K in small
signal, and about -240 and -531 ppm/K at 0.5 V amplitude. For the core's
own 2.14 mV/K the same estimate gives -3660 ppm/K in small signal and
-1131 ppm/K at 0.5 V, against -2888 and -923 ppm/K in
``tables/window.csv``, so the straight line overstates the reach by about
a quarter.

The difference comes from the shape of Vcm(T). The three Vcm values in
``tables/window.csv`` rise by 1.71 mV/K from -20 C to 27 C and by
2.36 mV/K from 27 C to 120 C. With Vcm(T) taken as the parabola through
those three values, the 50 mV curves of ``tables/varactor_cv.csv``,
interpolated as the plot script does, and a 10 mV vbias step give
-2864 ppm/K in small signal and -913 ppm/K at 0.5 V, within about 1 % of
the window table. This comparison was computed with a
short Python read of the two tables, which is not kept in the repository.
Near the steep flank the curves are stepped by the 50 mV grid.

A negative rest-of-tank TC of the size that DR-16 measured needs a
common-mode drift of about 1 mV/K or more, and RS gives the present core
1.90 mV/K to 2.35 mV/K over the five corners. The drop across RS, which
sets the drift, is therefore a designed handle of the sizing step
(``design/predicted.md``, section 5).

.. figure:: plots/equivalent_tt.png

   Figure 3-5. Equivalent varactor TC against vbias at tt with a
   straight-line Vcm(T), for the core's drift of 2.14 mV/K and for 1.0 and
   1.5 mV/K, small signal and 0.5 V amplitude. The small-signal curve of
   the core's drift falls below the axis's -3000 ppm/K between 2.06 V and
   2.15 V (``python3 doc/plot_varactor_study.py``).

3.7  Second checks
------------------

Each kind of figure in the varactor table was compared once with a second
method, in ``tests/test_varactor_checks.py``, which CI runs. The figures below are
printed by ``python3 -m pytest -q -s tests/test_varactor_checks.py``.

+----------------------------------+--------------------+--------------------+----------+
| Figure (tt, 27 C)                | Table              | Second method      | Limit    |
+==================================+====================+====================+==========+
| C in strong inversion, -3.0 V    | 46.64 fF           | 49.72 fF from      | 10 %     |
|                                  |                    | 3.9 e0 / tox x W L |          |
|                                  |                    | (tox 6.945 nm)     |          |
+----------------------------------+--------------------+--------------------+----------+
| first-order TC at -2.0 V         | -78.97 ppm/K       | -78.98 ppm/K from  | 2 %,     |
|                                  |                    | two fresh decks at | same     |
|                                  |                    | 22 C and 32 C      | sign     |
+----------------------------------+--------------------+--------------------+----------+
| first-order TC at +0.3 V         | +307.85 ppm/K      | +307.31 ppm/K, as  | 2 %,     |
|                                  |                    | above              | same     |
|                                  |                    |                    | sign     |
+----------------------------------+--------------------+--------------------+----------+
| first-harmonic C at -1.0 V,      | 41.04 fF           | 41.05 fF from a    | 1 %      |
| 0.5 V amplitude                  |                    | transient with a   |          |
|                                  |                    | 2.1 GHz sine       |          |
+----------------------------------+--------------------+--------------------+----------+

The varactor table lies 6.2 % below the oxide capacitance of the drawn
gate. The 10 % limit leaves room for the inversion layer's own capacitance
in series with the oxide and for the gate overlap, which the hand
calculation leaves out. The small-signal C at the transient's bias is
43.64 fF, so the swing moves C by 6 % there and the transient check is not
trivially met.

The gm/ID tables were compared the same way at tt, 27 C, L = 1 um and
VGS = 1.0 V, in ``tests/test_gmid_checks.py``. There gm comes from a
central difference of ID over +-10 mV of VGS, gds from one over +-10 mV of
VDS, and the capacitances from an AC analysis at 210 MHz instead of
2.1 GHz. Every column agrees within 0.2 % against a limit of 2 % (NMOS
gm/ID 5.1906 S/A in both, cgg/W 3.6588 fF/um in the table against
3.6600 fF/um; PMOS gds/W 0.015149 against 0.015150 uS/um), from
``python3 -m pytest -q -s tests/test_gmid_checks.py``.

3.8  Tables
-----------

The tables are generated by ``python3 -m dayvar characterise`` and
committed. Every value is written with six significant digits.

+-------------------------+----------------------------------------------------------------+
| File                    | Contents                                                       |
+=========================+================================================================+
| ``varactor_cv.csv``     | C of one unit against Vgb (-3.0 V to 2.0 V, 50 mV), process    |
|                         | and temperature, small signal and at 0.3, 0.5 and 0.7 V        |
+-------------------------+----------------------------------------------------------------+
| ``gmid_nmos.csv``,      | ID/W, gm/ID, gm/W, gds/W, cgg/W, cgd/W and cdd/W of one 5 um   |
| ``gmid_pmos.csv``       | finger against VGS (0 V to 3.3 V, 50 mV) at three lengths,     |
|                         | a drain-source magnitude of 1.65 V, process and temperature    |
+-------------------------+----------------------------------------------------------------+
| ``window.csv``          | per corner and amplitude: Vcm, its drift, the Vgb window, the  |
|                         | extremes of the intrinsic and equivalent TC, the regions       |
+-------------------------+----------------------------------------------------------------+

The window depends on the core netlist, so it is rebuilt whenever the core
changes. ``make test`` rebuilds all four tables into ``build/tables`` and
``python3 -m dayvar compare-tables tables build/tables`` holds them to the
committed copies within 1e-4 relative plus 1e-6 of the column's largest
value, because a rebuild on another machine can differ in the last digit.
With the core before RS the 120 ngspice runs took 9.9 s on 8 workers and
the whole command 14 s on an 8-core machine. Held to 2 cores with
``taskset`` and ``--jobs 2`` the same command took 50 s and wrote identical
tables. The present ``window.csv`` comes from a run with ``--jobs 2`` on
the core with RS, which took 96.5 s for the 120 runs while other
simulations shared the machine.
