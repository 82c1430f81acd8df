.. =============================================================================
   ci.rst : run time of CI on two and eight cores
   =============================================================================

=====
8  CI
=====

``.ci/run`` installs what the project uses and calls ``make test``. Every
stage of ``make test`` runs under ``python3 -m dayvar.stages run``, which
appends a line with the stage's wall and CPU seconds and its exit status to
``build/stages.txt``. ``make test`` ends with the table of those lines
(``python3 -m dayvar.stages table``). A failed stage stops ``make test``,
and the table fails on a failed stage, a missing stage or a line without
its CPU figure. The CPU figure counts the stage's ended child processes.

8.1  Stages
-----------

The stages of ``make test`` are listed in the following table, in the
order in which they run.

+--------------+---------------------------------------------------------------+
| Stage        | Work                                                          |
+==============+===============================================================+
| install      | ``pip install -e '.[test]'`` (Jinja2, pytest)                 |
+--------------+---------------------------------------------------------------+
| pytest       | the unit tests; the spec-variant sizings of                   |
|              | ``tests/test_size.py`` replay ``tests/cases/size/*.runs``     |
+--------------+---------------------------------------------------------------+
| tables-check | ``dayvar characterise`` into ``build/tables``, held to        |
|              | ``tables/`` by ``dayvar compare-tables``                      |
+--------------+---------------------------------------------------------------+
| sizing       | ``dayvar size`` into ``build/design``, the one whole sizing   |
|              | of a CI run, which signoff's ``[[rebuilt]]`` holds to         |
|              | ``design/``                                                   |
+--------------+---------------------------------------------------------------+
| build        | ``dayvar netlist`` and ``dayvar layout`` from                 |
|              | ``build/design``                                              |
+--------------+---------------------------------------------------------------+
| oxide        | ``dayvar oxide`` on the rebuilt top schematic                 |
+--------------+---------------------------------------------------------------+
| signoff      | ``signoff run signoff/lcosc.toml``: DRC, LVS and PEX of the   |
|              | three drawn cells, the tc bench at five corners on the top    |
|              | schematic, the ref_start row, the faults and the rebuilt      |
|              | views                                                         |
+--------------+---------------------------------------------------------------+
| frequency-   | ``dayvar check-frequency``: each corner's f27 and tap code    |
| check        | from the signoff run against ``design/predicted.md``          |
+--------------+---------------------------------------------------------------+

8.2  Stage times
----------------

The stage times before and after this change are listed in the following
table, in seconds of wall and CPU time. The column for 405f679 is the
profile of the code before: each stage ran in its own fresh clone with an
empty HOME, held to its own two cores with ``taskset``, beside the other
stages on other cores, and the sizing ran under cProfile. Its stages add
up to 7565 s (126 minutes) on two cores, past CI's hard stop. The other
columns are whole runs of ``bash .ci/run`` on a fresh clone of 0dec7fb with
an empty HOME, held to cores 0 and 1 with ``taskset -c 0,1`` and on all
eight cores, as ``make test`` printed them.

+--------------+-------------------+-------------------+-------------------+
| Stage        | 405f679, two      | 0dec7fb, two      | 0dec7fb, eight    |
|              | cores, stages     | cores (wall, CPU) | cores (wall, CPU) |
|              | apart (wall, CPU) |                   |                   |
+==============+===================+===================+===================+
| install      | 7.2, 6.9          | 5.9, 5.5          | 6.5, 6.2          |
+--------------+-------------------+-------------------+-------------------+
| pytest       | 5012.9, 9058.3    | 37.0, 38.5        | 43.6, 45.6        |
+--------------+-------------------+-------------------+-------------------+
| tables-check | 48.8, 90.9        | 42.4, 80.2        | 17.0, 103.4       |
+--------------+-------------------+-------------------+-------------------+
| sizing       | 2220.4, 3909.7    | 1107.9, 2064.8    | 401.6, 2217.2     |
+--------------+-------------------+-------------------+-------------------+
| build        | 9.3, 9.0          | 8.2, 8.1          | 8.7, 8.7          |
+--------------+-------------------+-------------------+-------------------+
| oxide        | 86.4, 170.7       | 80.1, 159.4       | 90.5, 180.2       |
+--------------+-------------------+-------------------+-------------------+
| signoff      | 179.6, 260.0      | 166.0, 237.2      | 114.2, 244.7      |
+--------------+-------------------+-------------------+-------------------+
| total        | 7564.6, 13505.5   | 1447.5, 2593.7    | 682.1, 2806.0     |
+--------------+-------------------+-------------------+-------------------+

``.ci/run`` took 1449 s (24.2 minutes) on two cores and 683 s on eight,
both green. The two-core clone had no ``../shared`` beside it, so
signoff's lock check was not applicable there; the eight-core run had one,
and the lock check passed. In the profile of 405f679, pytest's three spec-variant sizings
took 2031 s (budget_3300), 1546 s (budget_2500) and 1409 s (target_1950)
of its 5013 s (``--durations``), and the rest of pytest about 22 s.

8.3  Sizing and recorded runs
-----------------------------

The sizing rebuild is the one whole sizing of a CI run. On 405f679 it ran
263 operating points and 158 transients (``design/predicted.md``). 68 of
them were runs again at 512 periods, because a free run decays through the
reference and CF for tens of nanoseconds, and its last two windows missed
20 ppm at 256 periods. Its main thread spent 1849 s waiting for
ngspice and about 370 s in Python (cProfile), most of it reading the
waveforms (``read_columns`` 223 s, ``window_mean`` 131 s, both with
cProfile's overhead).

The sizing now holds the tail gate for the first 40 ns of each transient
and settles it by the test of section 4.1 of the plan (``doc/sizing.rst``,
section 4.8). It runs 263 operating points and 103 transients, 13 of them
again at 512 periods, at the same step and first stop count as before.
The waveform is read in one pass, and the window means take only the
samples inside their window, so the main thread now spends about 95 s in
Python on four workers (cProfile of ``python3 -m dayvar size`` into a
scratch folder, 705 s). A transient that an earlier stage ran with the same
netlist, corner, bias, temperature and step is taken again instead of run;
in the committed sizing no such run occurs, because the second Taylor
stage runs at other biases than the first. The rebuild still equals the
committed ``design/`` (signoff's rebuilt check passed in both CI runs), and
``make`` on a fresh clone leaves ``git status`` clean.

The spec-variant tests of ``tests/test_size.py`` keep every assertion and
read recorded ngspice results instead of running the decks. ``python3
tests/cases/size/record.py`` runs each variant's sizing once with the real
decks and writes, for every deck, the values that the sizing reads (the
printed lines of an operating point, the window figures of a transient or
the error of its waveform) under a digest of the deck text, in which each
included file stands as the digest of its contents
(``tests/cases/size/NAME.runs``). The first line of each file names its
run. The replay (``tests/recorded.py``) answers every deck from its digest,
and a deck with no record fails the test with a message that names the
script. A test edits one line of the core template in a copy and expects
that message. The recordings are listed in the following table, as the
script printed them on three workers.

+-------------+--------------+------------+---------------+-------------+
| Variant     | dayvar size  | Operating  | Transients    | CPU-minutes |
|             | exit status  | points     |               |             |
+=============+==============+============+===============+=============+
| budget_3300 | 0            | 292        | 103           | 31.7        |
+-------------+--------------+------------+---------------+-------------+
| budget_300u | 2            | 30         | 0             | 0.1         |
+-------------+--------------+------------+---------------+-------------+
| budget_2500 | 2            | 463        | 60            | 24.3        |
+-------------+--------------+------------+---------------+-------------+
| target_1950 | 2            | 400        | 61            | 25.9        |
+-------------+--------------+------------+---------------+-------------+

No coarser step and no lower stop count was taken. The held runs were
compared with free runs of 1024 periods at tt and slow_hot instead
(``doc/sizing.rst``, section 4.8): within 1.22 ppm and 0.005 ppm/K of box
TC. Against the settings before the hold they differ by up to 37.6 ppm in
frequency and 0.08 ppm/K in box TC, because those settings lay up to
37 ppm from the settled frequency.

8.4  Budget left for the benches
--------------------------------

Section 9 of the plan budgets CI at 60 minutes on two cores: install and
build 3, sizing rebuild 8, extraction and taps step 8, tables 2, pytest 5
and signoff 34 (layout checks 5, tc 8, tc_mc 12, other benches 4, faults
5). On 0dec7fb the run took 24.2 minutes on two cores, which leaves 35.8
minutes. The sizing rebuild alone takes 18.5 minutes, 10.5 over its
budget, and the other stages together 5.7 minutes against their 10. The
extraction and taps step and the benches' 29 minutes of signoff add 37
minutes by the plan's estimates, 1.2 minutes over what is left, so each
must be timed on two cores before it enters CI.
