CI
==

``.ci/run`` runs from a fresh clone with an empty ``HOME``. It installs the
Debian packages that it uses (make, patch, git, python3-venv, python3-pip) when
they are missing, checks that Magic, Netgen, KLayout, ngspice, ``signoff`` and
the sky130A kit are present, creates the virtual environment, runs
``make test``, builds every netlist and layout from source, runs the layout
rule script, prints ``signoff/pending`` and ``tests/misses``, and runs
``signoff run signoff/ldo.toml`` whole. It fails when any stage fails,
``signoff`` included. Every stage prints its time, and the run ends with a
table of them.

Stage times
-----------

The run below was made on this machine (8 cores, 24 GiB) from a fresh clone
of main beside ``../shared``, with ``CI=true taskset -c 0,1 bash .ci/run``, at
the commit "Exact model: the pole at N16 and the feedforward of M32 as named
terms ...". The Debian packages were already installed, so the apt stage only
checked them. The pip downloads are part of the venv stage, because the empty
``HOME`` leaves pip without a cache. Nothing else ran on cores 0 and 1 during
the run.

The test stage first builds the transistor tables (``make tables``, about
180 s on two cores), then runs pytest (1083 tests and 15 expected failures,
804 s). pytest holds ``emmer check-model`` on five cases, the full search of
``emmer size`` once (the committed device table must be what it writes) and
narrowed copies of it many times, the ngspice confirmations of the
compensation, the exact model against the loop and openloop benches at the
least points on the committed netlist and on study point T10 (16 ``signoff
sim`` runs), the excursion model against the loadstep bench, ``emmer op``
once, one run of each bench, the single-device mismatch checks, a 40-sample
run of the offset bench, and the layout rule script on the generated cells and
on synthetic ones. The build stage runs ``make size`` again, warm, and draws
the six layout cells. The rules stage runs the layout rule script. The
signoff stage runs the dc, loop, loadstep, startup and ea_drive benches
30 times each (five corners, three temperatures, two input voltages), the
openloop and psrr benches 15 times, the caps command 5 times and the offset
bench over 40 mismatch samples on the schematic, besides DRC, LVS and
extraction of the six cells and the four planted layout faults.

.. list-table::
   :header-rows: 1

   * - Stage
     - 2 cores (s)
   * - apt
     - 0
   * - tools
     - 0
   * - venv
     - 24
   * - test
     - 984
   * - build
     - 313
   * - rules
     - 7
   * - pending, misses
     - 0
   * - signoff
     - 357
   * - Whole run
     - 1685

The clean-clone run of "Analog core layout: ldo_ea, ldo_b2, ldo_b1 and
ldo_bias in common centroid ..." took 1713 s (test 799 s, build 200 s,
signoff 685 s) while a study ran on the other six cores, and a later run of
the tidy-up commit after it took 2144 s on a slower day of this machine. The
exact model's terms made the compensation slower (the fit of the model at the
benches' loads, and the larger nodal polynomials), which shows in the build
stage, and the agreement test with its 16 bench runs takes 22 s on two cores.

An earlier run, at the commit that introduced the search, took 2332 s,
because one test of the compensation ran the full search with its
confirmations on an empty cache. The whole run took 755 s on two cores before
the search and the ea_drive bench existed.

Budget
------

The whole run must end within 60 minutes on two cores. Today it takes about
28 minutes, 58 percent of it in the test stage and about 21 percent in
signoff. The planted faults of
the plan add about 85 bench runs, which at the signoff stage's cost of about
2.7 s a run on two cores (225 runs in 597 s) would add about 4 minutes. Later
issues record their own times in this table.

Search of emmer size
--------------------

``emmer size`` runs its search on the transistor tables in one Python process
and its ngspice confirmations on the workers. The runs below were made on
this machine with ``emmer size --dry --workers 2`` on the committed targets
(160 candidates), held to six cores by ``taskset`` while a CI run used the
other two, the first with an empty operating-point cache and the second with
the cache that the first left. They were made before the exact model gained
its two terms.

.. list-table::
   :header-rows: 1

   * - Run
     - Time
     - What it runs
   * - Cold
     - 4 min 29 s
     - The search (about 110 s), then 30 ngspice operating points for each of
       the two candidates that were confirmed, and the two runs of the
       output-error prediction
   * - Warm
     - 1 min 55 s
     - The search and the two runs of the output-error prediction

With the terms, ``emmer size`` on the committed targets, cold and with its
workers on all eight cores of this machine and nothing else running, took
5 min 13 s. One compensation on the ngspice parameters of a candidate takes
about 2.2 s, against 5 s before the loop's own denominator was generated
apart and the phase margin's polynomials were taken once a point. The warm
run was not repeated.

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
