CI
==

``.ci/run`` runs from a fresh clone with an empty ``HOME``. It installs the
Debian packages that it uses (make, patch, git, python3-venv, python3-pip) when
they are missing, checks that Magic, Netgen, KLayout, ngspice, ``signoff`` and
the sky130A kit are present, creates the virtual environment, runs
``make test``, builds every netlist and layout from source, prints
``signoff/pending`` and ``tests/misses``, and runs
``signoff run signoff/ldo.toml`` whole. It fails when any stage fails,
``signoff`` included. Every stage prints its time, and the run ends with a
table of them.

Stage times
-----------

Both runs below were made on this machine (8 cores, 24 GiB) from a fresh clone
of main beside ``../shared``, with ``CI=true bash .ci/run``, at the commit
"Benches: load step, start-up, PSRR and offset with make mc; output error
predicted from the kit's matching in emmer size". The second was held to two
cores with ``taskset -c 0,1``. The Debian packages were already installed, so
the apt stage only checked them. The pip downloads are part of the venv stage,
because the empty ``HOME`` leaves pip without a cache.

The test stage first builds the transistor tables (``make tables``, 30 ngspice
runs of 576 transistors, about 60 s on 8 cores and 200 s on 2), then runs
pytest (592 tests and 4 expected failures, 318 s on 8 cores and 302 s on 2,
because pytest runs one test at a time). pytest holds ``emmer check-model`` on
five cases, ``emmer size`` about 40 times (the first call runs the 30
operating points of the small-signal extraction, the others reuse them),
``emmer op`` once, one run of each bench, the single-device mismatch checks
and a 40-sample run of the offset bench. The signoff stage runs the dc, loop,
loadstep and startup benches 30 times each (five corners, three
temperatures, two input voltages), the openloop and psrr benches 15 times,
the caps command 5 times and the offset bench over 40 mismatch samples on the
schematic, besides DRC, LVS and extraction of the two cells.

.. list-table::
   :header-rows: 1

   * - Stage
     - 8 cores (s)
     - 2 cores (s)
   * - apt
     - 0
     - 0
   * - tools
     - 0
     - 0
   * - venv
     - 20
     - 28
   * - test
     - 380
     - 511
   * - build
     - 16
     - 12
   * - pending, misses
     - 0
     - 0
   * - signoff
     - 70
     - 204
   * - Whole run
     - 486
     - 755

The tables and the bench runs spread over the cores, which is where two cores
lose against eight. On a machine without the Debian packages,
``apt-get update`` and the install come on top, which was not measured here.

Budget
------

The whole run must end within 60 minutes on two cores. Today it takes about
13 minutes on two cores with all eight benches, 205 bench runs, which took
204 s together. The planted faults of the plan add about 85 runs, which at the
same cost would add about 2 minutes. The largest stage is pytest, about
5 minutes on any number of cores. Later issues record their own times in this
table.

Search of emmer size
--------------------

``emmer size`` runs its search on the transistor tables in one Python process
and its ngspice confirmations on the workers. Both runs below were made on
this machine with ``emmer size --dry --workers 2`` on the committed targets
(160 candidates), the first with an empty operating-point cache and the
second with the cache that the first left.

.. list-table::
   :header-rows: 1

   * - Run
     - Time
     - What it runs
   * - Cold
     - 6 min 23 s
     - The search (about 110 s), then 30 ngspice operating points for each of
       the three candidates that were confirmed, and the two runs of the
       output-error prediction
   * - Warm
     - 1 min 53 s
     - The search and the two runs of the output-error prediction

The search takes about 0.7 s a candidate. Most of it is the no-load balance,
whose root finding calls the tables point by point. The scans of a table
column for its weak-inversion end are made over the whole density axis at once
(``Tables.curve``), and the input stack and the cascode bias are computed once
for every corner and shared between the candidates. A first version that
scanned the column point by point took 181 s for a grid of 144 candidates,
about 1.25 s a candidate. The look-ups are not vectorized over the
candidates themselves. Before the search, the single candidate of the targets
took 21 s warm, 6 s of it in table look-ups.

In CI the search runs twice, once in the test of the committed device table
and once in ``make size``. The test fills ``build/smallsignal``, so
``make size`` runs warm.
