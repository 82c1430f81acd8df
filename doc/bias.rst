.. =============================================================================
   bias.rst : datasheet section of the bias divider and tap selector
   =============================================================================

===================================
6  Bias divider and tap selector
===================================

The varactor bias ``vbias`` is a fraction of vdd. The cell ``divider`` is
a string of rppd pieces from vdd to vss with eight taps, d0 to d7, at the
ratios of ``design/taps.csv``. The cell ``selector`` puts one tap on
``vbias`` through a three-level tree of PMOS pass gates, driven by the code
on the pins tap2, tap1 and tap0 (code = 4 tap2 + 2 tap1 + tap0 selects
d<code>). CB, a 5 pF MIM capacitor in the core, decouples ``vbias``. The
top schematic ``cells/lcosc.spice`` holds the core, the divider, the
selector and the spiral model. Every figure below names the run that made
it.

6.1  Ports of the oscillator
----------------------------

The top cell ``lcosc`` has the following ports. The tap pins are read
against d7, the highest tap (0.832 of vdd).

+------------+-----------+-----------------------------------------------------+
| Port       | Direction | Description                                         |
+============+===========+=====================================================+
| vdd        | supply    | 3.0 V to 3.6 V                                      |
+------------+-----------+-----------------------------------------------------+
| vss        | supply    | ground and the only substrate tie                   |
+------------+-----------+-----------------------------------------------------+
| outp, outn | output    | tank nodes                                          |
+------------+-----------+-----------------------------------------------------+
| tap2..tap0 | input     | tap code; low at most 0.2 of d7, high from d7 to    |
|            |           | 3.3 V. The default code is 4 (the tt pick)          |
+------------+-----------+-----------------------------------------------------+

A pin held high below d7 leaves the first inverter's PMOS partly on. At
0.8 of d7 it draws about 0.33 uA per pin from d7 (ff, 120 C, 3.6 V,
``doc/runs/selector_ron.py``), which moves d7 by a few millivolts, so the
tap register that drives the pins must reach d7.

6.2  Divider
------------

The divider is one resistor type, rppd of 2 um width, 80 kohm in all
(``[divider]`` of ``design/sizes.toml``). Each of its nine segments is a
series string of equal pieces of at most 4 kohm, so that the heads are
spread over the string roughly as the resistance is. The pieces are listed
in the following table (``dayvar/divider.py``, from the committed sizes).

+-----------+--------------+--------+-------------+
| Segment   | Target (ohm) | Pieces | Length (um) |
+===========+==============+========+=============+
| vss to d0 | 55840        | 14     | 30.505      |
+-----------+--------------+--------+-------------+
| d0 to d1  | 440          | 1      | 3.125       |
+-----------+--------------+--------+-------------+
| d1 to d2  | 1880         | 1      | 14.235      |
+-----------+--------------+--------+-------------+
| d2 to d3  | 1880         | 1      | 14.235      |
+-----------+--------------+--------+-------------+
| d3 to d4  | 640          | 1      | 4.670       |
+-----------+--------------+--------+-------------+
| d4 to d5  | 840          | 1      | 6.210       |
+-----------+--------------+--------+-------------+
| d5 to d6  | 2520         | 1      | 19.175      |
+-----------+--------------+--------+-------------+
| d6 to d7  | 2520         | 1      | 19.175      |
+-----------+--------------+--------+-------------+
| d7 to vdd | 13440        | 4      | 25.655      |
+-----------+--------------+--------+-------------+

The drawn ratios lie within 0.000004 of the taps. With the head
resistance 30 % above or below its nominal share the worst tap moves by
0.00045 of vdd (d0), under a tenth of the least tap step of 0.006. The
pieces stand upright in one row with a dummy at each end, and each
segment's pieces sit in mirrored pairs about the row's centre. The
single-piece segments are not centred themselves and lie up to three
columns from the centre.

The divider draws 41 uA at tt and 3.3 V. The sizing counts it in the
supply current as one rppd of 80 kohm from vdd to vss at every corner and
temperature (section 4.4). Its Thevenin resistance is 14.6 kohm at the
default tap and 16.9 kohm at d0, and the selector adds at most 2.7 kohm.

Rule 8 of the plan bounds the Thevenin resistance. The varactors' n-well
junction is not in the kit's MOS models. The kit's n-well diode model
(``ddnwpsub``, 45 um square, 3.0 V reverse, 120 C) gives 1.2 nA, which
moves ``vbias`` by about 24 uV through 19.6 kohm, against a tenth of the
least tap step (1.8 mV at 3.0 V). A tap change must settle within 1 us to
that tenth. With CB of 5 pF and the varactors' 3.06 pF on ``vbias`` while
oscillating (``doc/noise.rst``, section 5), the time constant at d0 is
158 ns, and 1 us holds 6.3 of them. At slow_hot and 120 C a change from
code 7 to 0 fails this and takes longer than 1 us. The recorded tap change
of section 6.6 is the measured figure.

6.3  Selector
-------------

The selector has 14 pass switches in three levels. tap0 picks within the
pairs d0/d1 to d6/d7, tap1 within the resulting pairs and tap2 the last.
Each switch is a sg13_hv_pmos of two fingers of 7.5 um by 0.5 um, with
its n-well on d7, so that no junction can forward-bias and no pass gate's
oxide sees more than d7. The plan asks for transmission gates. The NMOS
half is left out, because with its gate no higher than d7 an NMOS passing
d0 has a Vgs of at most 0.134 of vdd. At ff, 120 C and 3.6 V that is
0.482 V against a threshold of 0.938 V, and such an NMOS passed 15.6 pA
at 10 mV. Each tap bit is buffered by two inverters powered from d7 and
vss (NMOS 2.5 / 0.6 um, PMOS 2.5 / 2.0 um), and the pin drives only the
first.

The on-resistance from the picked tap to ``vbias`` was measured with 1 uA
drawn from ``vbias`` (``python3 doc/runs/selector_ron.py``, written to
``doc/runs/selector_ron.csv``). It is listed in the following table,
against a limit of 3 kohm at slow_hot.

+------+------------------------------+--------------------+
| Code | slow_hot (ss, 120 C, 3.0 V)  | tt (27 C, 3.3 V)   |
|      | (ohm)                        | (ohm)              |
+======+==============================+====================+
| 0    | 2686.7                       | 1789.0             |
+------+------------------------------+--------------------+
| 4    | 2353.1                       | 1553.8             |
+------+------------------------------+--------------------+
| 7    | 2074.0                       | 1347.0             |
+------+------------------------------+--------------------+

6.4  Layout
-----------

Both cells are drawn by ``dayvar layout`` with klayout.db and the kit's
PCells, and ``signoff run signoff/lcosc.toml`` judges DRC, LVS and
extraction of each. The figures are listed in the following table
(``signoff run signoff/lcosc.toml --only drc,lvs,pex`` on the committed
sizes).

+-----------+------------------+-------------+-----------------+-----------+
| Cell      | Size (um)        | Area (um²)  | Devices in lvs  | Wiring    |
|           |                  |             |                 | (fF)      |
+===========+==================+=============+=================+===========+
| divider   | 90.60 x 45.59    | 4131        | 27              | 292.6     |
+-----------+------------------+-------------+-----------------+-----------+
| selector  | 61.72 x 176.60   | 10900       | 40              | 353.1     |
+-----------+------------------+-------------+-----------------+-----------+

The divider's pins d0, d2, d4 and d6 leave on Metal2 at the lower right
edge and d1, d3, d5 and d7 at the upper right edge. The selector is tall
because of its channel of 26 Metal3 trunks. With the core of 41149 um²
and the spiral's 0.1512 mm², the parts add up to about 0.207 mm² before
the top is placed, over the area row's 0.2 mm².

6.5  Gate oxide
---------------

``python3 -m dayvar oxide`` flattens the top schematic to its 458 kit MOS
instances and runs an operating point at vdd = 3.6 V, at -20 C and 120 C,
at every process of the signoff corners and at every code, with the pins
at 0 V or 3.3 V (80 cases, 98 s on two workers). It fails on any gate to
source, drain or bulk voltage above 3.3 V. The worst is 3.300 V, on the
NMOS of each first inverter, whose gate is the pin itself, so the check
passes with no margin at the highest pin level. Every other device stays
at or below d7, 2.995 V (``doc/runs/oxide.csv``). The check takes the
operating point only, so the tank swing is not in it.

6.6  Bias hold and tap change
-----------------------------

When the oscillation builds up, the tank's common mode falls and pulls
``vbias`` through the varactor wells (finding DR-23). The benches
therefore hold ``vbias`` at its operating-point value through a bench
switch of 100 ohm for the first 40 ns (``top_deck`` in
``dayvar/frequency.py``, with ``hold_v``). ``python3
doc/runs/hold_check.py`` runs the top schematic with the drawn divider and
selector at tt, 27 C and the default tap, with and without the hold, and
the core alone with an ideal source at the same bias. Its results are in
``doc/runs/hold_check.txt`` and listed in the following table.

+------------------------+-------------+---------------+-----------+-----------+-------------+
| Run                    | f (GHz)     | To the ideal  | vbias at  | Worst     | Within      |
|                        |             | source at the | the end   | after the | 0.1 mV      |
|                        |             | same bias     | (V)       | release   | after the   |
|                        |             | (ppm)         |           | (mV)      | release (ns)|
+========================+=============+===============+===========+===========+=============+
| ideal source at the    | 1.882668965 |               | 2.503030  |           |             |
| operating point        |             |               |           |           |             |
+------------------------+-------------+---------------+-----------+-----------+-------------+
| ideal source at the    | 1.882666706 |               | 2.503050  |           |             |
| held run's final bias  |             |               |           |           |             |
+------------------------+-------------+---------------+-----------+-----------+-------------+
| divider, held 40 ns    | 1.882691556 | +13.20        | 2.503051  | 1.417     | 429         |
+------------------------+-------------+---------------+-----------+-----------+-------------+
| divider, no hold       | 1.882691912 | +13.39        | 2.503048  | 97.816    | 623         |
+------------------------+-------------+---------------+-----------+-----------+-------------+

The runs with the divider took 2048 periods and the ideal-source runs
512. Every run settled by the measurement's rule in the end (2 ppm
between the last two windows and 0.1 mV of ``vbias``), and ``vbias``
came within 0.02 mV of its operating-point value of 2.503033 V. The hold
cuts the largest excursion after the release from 98 mV to 1.4 mV, but
``vbias`` still needs 429 ns to stay within 0.1 mV, because the tank's
common mode goes on falling after 40 ns. The held run therefore does not
settle within 512 periods, which the benches must allow for.

Once settled, the divider runs lie 13.2 to 13.4 ppm above the ideal
source at the same mean bias, against the 2 ppm that finding DR-23 asks.
The mean of ``vbias`` agrees to 1 uV, so the difference is not a DC
error. A likely cause, not tested here, is the current at twice f0 that
the varactor wells carry into ``vbias``. The ideal source absorbs it,
while CB and the divider leave a ripple that moves the varactors' mean
capacitance. The TC benches must therefore run the drawn divider and not
an ideal source.
This was run at tt and 27 C only, so how the offset moves with
temperature is not known. It is listed on ``signoff/pending``.

The same script changes the code from 5 to 6, the largest step between
neighbouring taps (0.0315 of vdd), 200 ns into a run without a hold. The
mean of ``vbias`` over each period went from 2.5193 V to 2.6433 V and
stayed within 1.80 mV of its final value (a tenth of the least tap step
at 3.0 V) from 382 ns after the change, against the 1 us of rule 8. The
value before the change was still recovering from the build-up. These
runs are not of the committed design. They used CB of 2 pF and the
filter of 100 kohm and 10 pF (bypassed) of the sizes before the noise
study, and the divider of the sizing before the last one, whose taps 1,
3, 5 and 6 lay 0.0005 of vdd higher (tap 4, the total resistance and the
step from 5 to 6 were the same). With CB of 5 pF the ripple on ``vbias``
and the time constant differ, so the figures of this section must be
made again, which ``signoff/pending`` lists.

6.7  Study decks and the tail-gate filter
-----------------------------------------

The tail-gate filter (RF of 200 kohm, CF of 5 pF, section 5) has a time
constant of 1 us. The build-up of the oscillation moves the tail's drain
by over 100 mV, and MT's gate-drain capacitance puts a few millivolts of
that on CF, which then decays through RF. In a transient of 512 periods
the frequency still drifts by tens of ppm. The study decks (the sizing's
transients, ``dayvar tc-study``, ``dayvar tc-reference`` and the runs of
this section) therefore bypass RF with 100 ohm. ``python3
doc/runs/filter_bypass.py`` compared three runs of 1600 periods at tt,
27 C and the default tap, whose windows are listed in the following table
against the last window of the bypassed run (``doc/runs/filter_bypass.txt``).

+------------------------+-----------+-----------+-----------+-----------+
| Run                    | Window 8  | Window 16 | Window 32 | Window 44 |
|                        | (ppm)     | (ppm)     | (ppm)     | (ppm)     |
+========================+===========+===========+===========+===========+
| RF bypassed            | -1.38     | -0.08     | +0.00     | +0.00     |
+------------------------+-----------+-----------+-----------+-----------+
| bypass released at     | -1.38     | -0.08     | +0.22     | +0.22     |
| 400 ns                 |           |           |           |           |
+------------------------+-----------+-----------+-----------+-----------+
| filter alone           | +114.32   | +93.17    | +61.36    | +44.47    |
+------------------------+-----------+-----------+-----------+-----------+

Once the bypass opens, the frequency stays 0.22 ppm from the bypassed
run, so the bypass gives the filter's steady state. Without it the run
is still 44 ppm off after 1600 periods. The noise study of section 5 runs
the filter itself, because ``.noise`` needs it.
