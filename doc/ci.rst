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
|              | three drawn cells, the ref_start row, the faults and the      |
|              | rebuilt views                                                 |
+--------------+---------------------------------------------------------------+

8.2  Stage times
----------------

@STAGE_TABLE@

8.3  Sizing and recorded runs
-----------------------------

@SIZING@

8.4  Budget left for the benches
--------------------------------

@BUDGET@
