.. =============================================================================
   core.rst : datasheet section of the oscillator core lcosc_core
   =============================================================================

==================
2  Oscillator core
==================

``lcosc_core`` contains every device of the oscillator but the spiral. A
complementary cross-coupled pair on the tank nodes ``outp`` and ``outn`` is
fed from a PMOS tail, whose gate comes from a constant-gm reference with its
own start-up path. Two PMOS varactors hang on the tank with their gates on
the tank nodes and their wells, sources and drains on ``vbias``. A small
MIM capacitor in two cross-wired halves trims the tank to its frequency,
and a second MIM capacitor decouples ``vbias``. The sizes are those of
``design/sizes.toml``, written by ``dayvar size`` (section 4).

2.1  Ports
----------

The core has the following ports. In the top cell ``lcosc`` the divider and
the tap selector drive ``vbias`` (section 6).

+-----------+-----------+---------------------------------------------------+
| Port      | Direction | Description                                       |
+===========+===========+===================================================+
| vdd       | supply    | 3.0 V to 3.6 V                                    |
+-----------+-----------+---------------------------------------------------+
| vss       | supply    | ground and the only substrate tie                 |
+-----------+-----------+---------------------------------------------------+
| outp      | output    | tank node, to one end of the spiral               |
+-----------+-----------+---------------------------------------------------+
| outn      | output    | tank node, to the other end of the spiral         |
+-----------+-----------+---------------------------------------------------+
| vbias     | input     | varactor well bias                                |
+-----------+-----------+---------------------------------------------------+

2.2  Devices
------------

The devices are listed in the following table. Every transistor finger is
its own kit instance in ``cells/lcosc_core.spice``, because the kit's hv
models put a fixed gate resistance in each instance.

+-----------+--------------+-------------------------------+--------------------+
| Device    | Kind         | Nets (d g s b, or plus minus) | Fingers, size      |
+===========+==============+===============================+====================+
| MP1, MP2  | sg13_hv_pmos | outp/outn outn/outp top top   | 72 x 5 / 0.5       |
+-----------+--------------+-------------------------------+--------------------+
| MN1, MN2  | sg13_hv_nmos | outp/outn outn/outp nsrc vss  | 24 x 5 / 0.6       |
+-----------+--------------+-------------------------------+--------------------+
| RS        | rppd         | nsrc vss                      | 3 / 3.68           |
+-----------+--------------+-------------------------------+--------------------+
| MT        | sg13_hv_pmos | top pbiasf vdd vdd            | 120 x 5 / 1        |
+-----------+--------------+-------------------------------+--------------------+
| RF        | rppd         | pbias pbiasf                  | 0.5 / 2 x 194.12   |
+-----------+--------------+-------------------------------+--------------------+
| CF        | cap_cmim     | pbiasf vdd                    | 57.69 x 57.69      |
+-----------+--------------+-------------------------------+--------------------+
| MR3, MR4  | sg13_hv_pmos | nbias/pbias pbias vdd vdd     | 8 x 5 / 1 each     |
+-----------+--------------+-------------------------------+--------------------+
| MR1       | sg13_hv_nmos | nbias nbias vss vss           | 2 x 5 / 1          |
+-----------+--------------+-------------------------------+--------------------+
| MR2       | sg13_hv_nmos | pbias nbias rs vss            | 8 x 5 / 1          |
+-----------+--------------+-------------------------------+--------------------+
| RR        | rppd         | rs vss                        | 1 / 7              |
+-----------+--------------+-------------------------------+--------------------+
| MS1       | sg13_hv_pmos | sn nbias vdd vdd              | 1 x 5 / 20         |
+-----------+--------------+-------------------------------+--------------------+
| MS2       | sg13_hv_nmos | sn nbias vss vss              | 2 x 5 / 1          |
+-----------+--------------+-------------------------------+--------------------+
| MS3       | sg13_hv_nmos | pbias sn vss vss              | 1 x 5 / 1          |
+-----------+--------------+-------------------------------+--------------------+
| MV1, MV2  | sg13_hv_pmos | vbias outp/outn vbias vbias   | 38 x 10 / 1        |
+-----------+--------------+-------------------------------+--------------------+
| CT1, CT2  | cap_cmim     | outp/outn outn/outp           | 3.17 x 3.17        |
+-----------+--------------+-------------------------------+--------------------+
| CB        | cap_cmim     | vbias vss                     | 57.69 x 57.69      |
+-----------+--------------+-------------------------------+--------------------+

Widths and lengths are in um. RR is the reference's resistor. RF and CF
form the tail-gate filter (section 5). A CF over 5625 um², the largest
MIM of rule MIM.g, is drawn as an odd number of MIMs in parallel. The
start-up holds ``sn`` high while ``nbias``
is low, and MS3 then pulls ``pbias`` down until the reference conducts.
The gate of MS1 sits on ``nbias`` and not on ``vss``, so that its oxide does
not see the full supply while the reference runs.

2.3  Layout
-----------

The layout is drawn by ``dayvar layout`` with klayout.db and the kit's
SG13_dev PCells. The transistors stand in rows: tail and reference PMOS,
pair PMOS, pair NMOS, varactors, and reference NMOS with the start-up
devices. An ABBA array of more than 64 fingers is folded into two rows, the
second a mirror of the first, so the PMOS pair and the varactors take two
rows each. Each row is one multi-finger PCell per device group with an
end dummy on each side, gate tied to its source. The pair and the varactors
are interleaved as ABBA units of two fingers, so that both devices share one
centroid. Sources and drains drop onto Metal2 tracks over the active, gates
are joined by Metal1 buses above or below the active, and every row has a
full-length substrate or well tie. A channel of Metal3 trunks on the left
joins the rows, and the capacitors reach it on Metal4. The ports are
labelled on their Metal3 trunks. Each varactor row reaches ``vbias``
through one Metal2 strap, and the strap fault cuts both. CF lies under the tail
row at the right edge, and RF runs along the bottom edge beside the
reference resistor, with ``pbiasf`` on a trunk of its own next to
``pbias``.

The following figures come from ``signoff run signoff/lcosc.toml --only
drc,lvs,pex`` on the committed sizes.

+--------------------------------------+-------------------------------------+
| Figure                               | Value                               |
+======================================+=====================================+
| cell area (311.31 um x 132.18 um)    | 41149 um²                           |
+--------------------------------------+-------------------------------------+
| extracted wiring capacitance         | 974.9 fF                            |
+--------------------------------------+-------------------------------------+
| matched devices in lvs               | 425                                 |
+--------------------------------------+-------------------------------------+

2.4  Start-up after a slow supply ramp
--------------------------------------

The bench ``benches/ref_start.sp`` ramps the supply from 0 V over 1 ms with
every node at 0 V, so the reference starts from its zero-current state. A
10 ohm resistor stands for the spiral's DC path. The row ref_start of
``signoff/lcosc.toml`` asks for at least 0.5 mA of supply current 0.2 ms
after the ramp, on the extracted core, at every corner and at -20 C and
120 C. The supply currents of ``signoff run signoff/lcosc.toml`` (its
``spec/values.csv``) are listed in the following table, in mA.

+-------------+----------+----------+
| Corner      | -20 C    | 120 C    |
+=============+==========+==========+
| tt          | 1.523    | 2.222    |
+-------------+----------+----------+
| slow_hot    | 1.304    | 1.896    |
+-------------+----------+----------+
| fast_cold   | 1.794    | 2.629    |
+-------------+----------+----------+
| sf_low      | 1.506    | 2.208    |
+-------------+----------+----------+
| fs_high     | 1.537    | 2.228    |
+-------------+----------+----------+

With MS3 left out (fault no_kick) the reference still started in
simulation, because at tiny currents the 1:4 pair has a loop gain above
one and leakage is enough to start it. The fault is therefore not caught
by this row and stays listed in ``signoff/pending``.
