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
core of the sizing step (``design/sizes.toml``), whose Vcm drifts by
0.21 mV/K at tt. The first core, with a smaller pair (16 NMOS and 32 PMOS
fingers per device against 24 and 48), drifted by 0.38 mV/K when this study was first run on it, which agrees with the plan's note that a smaller NMOS raises the
drift. The equivalent TC of
the letter's equation (3) follows C along Vgb(T) = Vcm(T) - vbias and so
holds both the intrinsic TC and this drift.

The windows are listed in the following table, from ``tables/window.csv``
(``python3 -m dayvar characterise``), small signal. TCs are in ppm/K and the
bias of each extreme is in parentheses.

+-----------+-----+---------+---------+-----------------+-------------------+-------------------+
| Corner    | vdd | Vcm at  | Vcm     | Vgb window (V)  | Intrinsic TC in   | Equivalent TC     |
|           | (V) | 27 C    | drift   |                 | the window        | (vbias)           |
|           |     | (V)     | (mV/K)  |                 | (Vgb)             |                   |
+===========+=====+=========+=========+=================+===================+===================+
| tt        | 3.3 | 0.881   | 0.21    | -2.42 to 0.88   | -111.1 (-1.25) to | -128.1 (2.05) to  |
|           |     |         |         |                 | +4548 (-0.60)     | +3910 (1.45)      |
+-----------+-----+---------+---------+-----------------+-------------------+-------------------+
| slow_hot  | 3.0 | 0.919   | 0.15    | -2.08 to 0.92   | -108.4 (-1.30) to | -119.0 (2.15) to  |
|           |     |         |         |                 | +4502 (-0.65)     | +4147 (1.55)      |
+-----------+-----+---------+---------+-----------------+-------------------+-------------------+
| fast_cold | 3.6 | 0.843   | 0.28    | -2.76 to 0.84   | -114.0 (-1.15) to | -140.3 (1.90) to  |
|           |     |         |         |                 | +4593 (-0.55)     | +3742 (1.40)      |
+-----------+-----+---------+---------+-----------------+-------------------+-------------------+
| sf_low    | 3.0 | 0.909   | 0.22    | -2.09 to 0.91   | -112.6 (-1.20) to | -130.8 (2.00) to  |
|           |     |         |         |                 | +4520 (-0.55)     | +3876 (1.45)      |
+-----------+-----+---------+---------+-----------------+-------------------+-------------------+
| fs_high   | 3.6 | 0.852   | 0.20    | -2.75 to 0.85   | -109.8 (-1.25) to | -125.5 (2.05) to  |
|           |     |         |         |                 | +4455 (-0.60)     | +3966 (1.45)      |
+-----------+-----+---------+---------+-----------------+-------------------+-------------------+

Every window holds the inversion region and the positive region. None
reaches the accumulation region above +1.3 V, because Vcm stays below 1 V.
The equivalent TC at 0.3 V amplitude spans -120.3 to +1709 ppm/K at tt and
-112.4 to +1792 ppm/K at slow_hot, from the same table.

The gate oxide bounds the window's low end. With vbias at vdd = 3.6 V and a
0.7 V swing the oxide sees up to 3.46 V, over the 3.3 V maximum of the
SG13G2 process specification (sections 2.4 and 2.5), so at the two 3.6 V
corners the lowest 0.16 V of the window is out of use at that swing. Every
negative extreme above lies at least 1 V inside that bound.

3.6  Compensable rest-of-tank TC
--------------------------------

With the varactors a share s of the tank capacitance, equations (1) to (3)
of the letter give a frequency slope of a_osc - (s / 2) a_var_eq to first
order, where a_osc is the slope of the rest of the tank. Zero slope needs
a_var_eq = 2 a_osc / s. The sign of the rest-of-tank TC therefore sets the
region. A positive a_osc needs a positive a_var_eq, which the flank offers
in abundance: at s = 0.5 up to +870 ppm/K of a_osc at tt, small signal. A
negative a_osc, the usual sign (pair capacitance and spiral both slow the
tank as it warms), needs a negative a_var_eq, and that is scarce.

With the core as sized the least equivalent TC is -128 ppm/K at tt and
-119 ppm/K at slow_hot in small signal, and -120 and -112 ppm/K at 0.3 V.
At s = 0.5 the varactors can therefore cancel a rest-of-tank slope no more
negative than about -32 ppm/K at tt and -30 ppm/K at slow_hot, and with
the 30 % margin of sizing rule 5 about -22 and -21 ppm/K. At s = 1, the
bound if the varactors were the whole tank, it is twice that. The first
core's slope of -93 ppm/K at vbias = 2.0 V (finding DR-16 of the design
review) is far outside this range, as its measurement found.

The negative reach grows with the drift of the common mode (Figure 3-5).
A faster drift moves Vgb along the steep flank, where C falls as Vgb
rises, and the drift part then outweighs the positive intrinsic TC. From
the 50 mV table with a straight-line Vcm(T), the least equivalent TC at tt
is about -435 ppm/K at 1.0 mV/K and -1480 ppm/K at 1.5 mV/K in small
signal, and about -240 and -530 ppm/K at 0.5 V amplitude. The same
estimate gives -133 ppm/K for the core's own 0.21 mV/K drift, against
-128 ppm/K in ``tables/window.csv`` from the 10 mV curve and the six
simulated Vcm values, so the figure is good to about 5 %. Near the steep
flank at 1.5 mV/K the curve is stepped by the 50 mV grid. A negative
rest-of-tank TC of the size that DR-16 measured can therefore only be
cancelled with a common-mode drift of about 1 mV/K or more, so the NMOS
size, which sets the drift, is a designed handle of the sizing step.

.. figure:: plots/equivalent_tt.png

   Figure 3-5. Equivalent varactor TC against vbias at tt for the core's
   drift and for 1.0 and 1.5 mV/K, small signal and 0.5 V amplitude
   (``python3 doc/plot_varactor_study.py``).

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
The 120 ngspice runs took 9.9 s on 8 workers and the whole command 14 s on
this 8-core machine. Held to 2 cores with ``taskset`` and ``--jobs 2`` the
command took 50 s and wrote identical tables.
