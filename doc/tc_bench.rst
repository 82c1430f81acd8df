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
| tc_slope_ppm  | ppm/K  | first-order term of a least-squares parabola of   |
|               |        | f(T) / f27 about 27 C                             |
+---------------+--------+---------------------------------------------------+
| tc_curv_ppm   | ppm/K2 | second-order term of the same parabola            |
+---------------+--------+---------------------------------------------------+
| swing_min_vpp | Vpp    | least differential peak-to-peak swing over the    |
|               |        | six runs                                          |
+---------------+--------+---------------------------------------------------+
| idd_max_ma    | mA     | greatest mean supply current over the six runs,   |
|               |        | the divider's current included                    |
+---------------+--------+---------------------------------------------------+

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
settled is run again with more periods (320, 512, 1024 and 1536 periods
at 2.1 GHz), and a run unsettled at the last count fails the bench.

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
   twelve windows as one exponential (Aitken), less the held value. The
   pbiasf offset is the mean of the last window less the held value.
2. A hold of pbiasf 1 mV off its settled value for 640 periods. The
   slowest time constant is fitted to the logarithm of the distance of
   v(pbiasf) from its settled value, over the windows from 105 ns on.

A run whose tap or netlist differs from the table's (a fault, the
extracted core, another tap) starts from the operating point alone, and
its settle test is unchanged, so it only takes longer.

7.7  Cost
---------

The cost of the bench is given in section 7.10 with the signoff run that
measured it.

7.8  Measurement checks
-----------------------

The checks of the measurement were run at tt and 120 C by
``python3 doc/runs/tc_checks.py`` (``doc/runs/tc_checks.txt``).

7.9  Extraction gap
-------------------

The gap between the schematic and the extracted core was run by
``python3 doc/runs/extraction_gap.py`` (``doc/runs/extraction_gap.txt``).

7.10  Results
-------------

The figures of the signoff run are given in the following table.
