Design
======

The regulator is the capacitor-free LDO of Section IV of "A 50-mA 1-nF
Low-Voltage Low-Dropout Voltage Regulator for SoC Applications" (Giustolisi,
Palumbo and Spitale, ETRI Journal, 2010), rebuilt for SKY130 with
nfet_01v8_lvt and pfet_01v8_lvt devices. It takes 1.2 V to 1.5 V in and gives
1.0 V at up to 10 mA. Every size is held in ``ldo/devices.toml``, and every
netlist and layout is generated from that table.

The whole regulator exists as a schematic sized by ``emmer size`` and checked
by the dc bench at every corner. Six of its cells are laid out: the pass
device ``ldo_pass``, one compensation capacitor ``ldo_cmim`` (C_SM), the
error amplifier's input stage ``ldo_ea``, the B2 mirrors ``ldo_b2``, the first
current amplifier ``ldo_b1`` and the bias ``ldo_bias`` (Analog core layout).
C_CA and the top cell that joins them are not laid out yet, so every bench
still runs on the schematic.

Regulator
---------

The schematic of the whole regulator is ``ldo/ldo.spice``, the subcircuit
``ldo`` with the ports VIN, VSS, VREF, VFB, VOUT and IBIAS. It is written by
``emmer netlist`` from the template ``src/emmer/templates/ldo.spice.j2`` and
the device table ``ldo/devices.toml``, which ``emmer size`` writes from
``ldo/targets.toml``. Device names follow the reference paper where the paper
names a device. Every NMOS body is on VSS and every PMOS body on VIN.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Function
   * - Bias
     - M23, M24, M25, M11, M12, M33, M34
     - IBIAS (1 uA) into the diode M23 sets the NMOS bias line, M24 and the
       diode M25 the PMOS line (I_B = 1 uA). M11 into the diode M12 gives the
       NMOS cascode gate VCN, M34 into the diode M33 the PMOS cascode gate VCP
   * - Class-AB input
     - M1 to M8
     - M1 and M4 on VREF, M2 and M3 on VFB. The flipped followers M3 with M5
       and M4 with M6 set the sources X1 and X2 of the pair. M7 and M8 feed the
       followers with I_B
   * - Loads and output
     - M9, M10, M13 to M22
     - Low-voltage cascode loads M17 (with M9) and M18 (with M10). M13 with
       M14 carries I_D1 / 2 into the second current amplifier M16 with M15,
       whose output M22 with M21 pulls GATE down by B2. M19 with M20 pulls
       GATE up by B2 / 2 from I_D2. The committed table has B2 = 1
   * - First current amplifier
     - M26 to M31, M35, M36
     - Input at node CA (M26 with M27), I_CA = 0.5 uA from M28 with its
       cascode M35. The output M29 with M30 (B1 = 4) goes into the input of
       the second current amplifier, and M31 with its cascode M36 takes off
       its DC current B1 I_CA
   * - Power stage
     - Mp, M32
     - Mp, 2040/1 um. M32 on the gate of M6, ten fingers of M6, sinks the
       fixed minimum load I_L,min, 19.4 to 22.8 uA at balance over the
       corners, and more when VFB rises
   * - Compensation
     - C_CA, C_SM
     - cap_mim_m3_1, top plate on CA and on GATE, bottom plate on VOUT

M33 to M36 have no counterpart in the paper. The cascodes M35
and M36 keep the drains of M28 and M31 at the same voltage. Without them the
DC current of the first current amplifier left a systematic error of 10 to
17 mV at the output in the first runs of the schematic.

Sizing
~~~~~~

``emmer size`` reads the targets (limits, margins, bias currents, the search
grid and the chosen devices), searches B1, B2, I_CA and I_L,min, sizes the
rest and checks named constraints at every corner (tt, ss, ff, sf, fs),
temperature (-40, 27 and 125 C) and input voltage (1.2 and 1.5 V) from the
transistor tables that ``make tables`` builds. The tables hold VGS, gm/ID,
VDsat, gds, Cgg and Cgd per um of width over a current-density grid for
finger widths of 1, 5 and 10 um, L from 0.35 to 8 um, six values of VDS and
four of the source-to-bulk voltage, and the off-current. They are built from
the kit's combined models, the same ones that signoff uses.

For each candidate it computes:

* the fingers of M1 to M4 from gm/ID = 24 at I_B, tt and 27 C,
* the first current amplifier from I_CA in units of 0.25 uA (M26, M27, M28
  and M35 take the fingers of the targets for each unit, so their density
  stays put), and the mirrors from B1 and B2,
* M32 as whole fingers of M6 for I_L,min at tt, 27 C, taken at its own VDS,
* the width of Mp for 1.05 times 10 mA at the dropout row's own point (VIN
  1.19 V, VOUT 0.99 V) with the 0.83 ohm of the extracted straps, with its
  gate at the lowest voltage that the pull-down reaches there, at the weakest
  corner and temperature (sf, -40 C), rounded to an even number of fingers in
  each of its six rows (design review R10).

.. list-table:: Named constraints
   :header-rows: 1

   * - Constraint
     - Figure
   * - follower_saturation
     - VDS - VDsat of M3 and M4, with VDS3 = VGS3 + VGS5 - VREF (design review R4)
   * - shunt_saturation
     - X1 - VDsat of M5 and M6 (R9)
   * - shunt_range
     - Current of M5 and M6 with their gate at VIN - VDsat7 over their current
       at balance, at least 10
   * - input_pair_headroom
     - VDS of M1 and M2 less the larger of VDsat and 4 kT/q (R9)
   * - source_headroom
     - VSD - VDsat of M7 and M8
   * - minimum_load
     - Current of M32 at balance, VOUT = VREF, inside 19 to 25 uA. M32 moves
       in steps of one finger of M6 (about 2 uA) against a spread of 17 % over
       the corners, so the plan's 20 to 24 uA cannot be held exactly
   * - ea_output_low
     - Gate that Mp needs for 10 mA at the dropout row's own point, less the
       lowest gate, where the pull-down M22 with M21 in triode carries the
       pull-up current with VOUT 1 % low. The dc bench prints the gate there
       as gate_low_mv
   * - mp_drive
     - Current of Mp at that point with the gate at its lowest, in units of
       10 mA
   * - no_load_balance
     - The no-load operating point at fs and ff, 125 C, 1.5 V (R11). Mp
       passes the combined-model current at its gap below VIN, the pull-up
       M19 with M20 is in triode, I_D2 rises and M32 on I_B + I_D2 with it.
       The least of three relative margins: quiescent current against 50 uA,
       VOUT against 1.04 V, and the gm of Mp against 16.5 /V times I_L,min.
       The dc bench prints the gap as gate_gap_mv

Each constraint has a least margin in ``[margins]`` of the targets. A
candidate that fails one is dropped. A constraint that analysis shows out of
reach is listed in ``[[out_of_reach]]`` with its reason, at the points named
or at every point. ``emmer size`` then prints it as UNMET and goes on, and its
last line says UNMET with every open item. Today these are shunt_range at
every point (see Class-AB range) and the no-load balance at fs, 125 C (see
Quiescent current at fs and 125 C).

Search
~~~~~~

The grid is B1 of 4, 6, 8, 12 and 16, B2 of 1 to 4, I_CA of 0.25 to 1 uA in
steps of 0.25 uA and I_L,min of 20 and 22 uA, 160 candidates. Each one goes
through the DC constraints and the no-load balance on the tables, an
output-error estimate from the tables (every mirror's threshold mismatch
scaled by its gm against gm1, at tt, 27 C, without the mean), and C_CA and
C_SM on the exact model with small-signal parameters estimated from the
tables (``src/emmer/tablesignal.py``). The candidates that hold every DC
constraint and the balance are ranked by their least relative margin over
the balance, the output error and C_CA + C_SM within 50 pF. The output error
is held at 13 mV, the 15 mV of the row less a margin of 2 mV for the mean
(1.2 mV over the 300 samples of ``make mc``), which the estimate leaves out,
and for the estimate's own error (its 3 sigma is 3 % under the bench's). The
table estimate of K_1 is not safe at the cold corners (``tests/misses``), so
the compensation of the best candidates is confirmed on the ngspice operating
points of their own netlists, best first, and the first that holds is
chosen. The excursion model then predicts both load-step peaks at every
point for that candidate (Excursion model).

The result of ``emmer size`` on the committed targets (run on the commit that
added the pole at N16 and the feedforward to the exact model; the 160 search
lines, the 30 UNMET lines of shunt_range and the line that names the output
file left out):

::

    candidate 1: B1 4, B2 1, I_CA 0.25 uA, I_L,min 20 uA, score +0.101: exact model on the ngspice operating points fails K_1, K_E and the phase margin within 50 pF (least K_1 1.141, least K_E 1.296, least phase margin 56.2 deg)
    candidate 2: B1 4, B2 1, I_CA 0.5 uA, I_L,min 20 uA, score +0.048: exact model on the ngspice operating points holds K_1, K_E and the phase margin within 50 pF (least K_1 1.414, least K_E 1.372, least phase margin 69.8 deg)

    chosen of 160 candidates: B1 4, B2 1, I_CA 0.5 uA, I_L,min 20 uA, score +0.048 (no-load balance +0.231, output error +0.048, C_CA + C_SM +0.389)
    runner-up: B1 4, B2 1, I_CA 0.25 uA, I_L,min 20 uA, score +0.101, weakest C_CA + C_SM +0.101

    constraint                       least figure                   margin   where (corner, temp, VIN)
    follower_saturation                  154.7 mV                +104.7 mV   sf, 125 C, 1.2 V
    shunt_saturation                     113.5 mV                 +63.5 mV   ss, 125 C, 1.2 V
    input_pair_headroom                   28.5 mV                  +8.5 mV   sf, -40 C, 1.2 V
    source_headroom                      185.6 mV                +135.6 mV   fs, 125 C, 1.2 V
    minimum_load                          19.4 uA                  +0.4 uA   sf, -40 C, 1.2 V
    ea_output_low                         21.6 mV                 +26.9 mV   sf, -40 C, 1.19 V
    mp_drive                                1.106                   +0.056   sf, -40 C, 1.19 V
    no_load_balance             38.5 uA, 1.0145 V +0.231 (quiescent current)   ff, 125 C, 1.5 V
    shunt_range                             1.721                   -8.279   fs, 125 C, 1.2 V, unmet at 30 points
    no_load_balance             54.0 uA, 1.0420 V -0.079 (quiescent current)   fs, 125 C, 1.5 V, unmet at 1 points

    Mp 2040/1 um, M32 10 x 1/8 um, M1 to M4 3 x 5/1 um
    Quiescent budget at fs, 125 C, 1.5 V, no load (VFB - VREF 42.0 mV, gate 41.4 mV below VIN, Mp gm 657 uA/V):
      Mp into M32                  41.5 uA
      error amplifier               7.2 uA
      first current amplifier       2.5 uA
      bias                          2.8 uA
      margin                       -4.0 uA of 50 uA
    Closed forms (16) and (12) at tt, 27 C: Gm1 25.3 uA/V, Gm2,min 396 uA/V at 20.7 uA, C_CA 6.11 pF, C_SM 9.81 pF
    Exact model on the table estimate: C_CA 10.16 pF, C_SM 17.21 pF, least K_1 1.236, least phase margin 74.3 deg
    Exact model on the ngspice operating points: C_CA = 11.81 pF, C_SM = 21.19 pF, C_CA + C_SM 33.0 pF, 36.8 pF at the MIM high corner
    least K_1 1.414 at ss, 125 C, 1.2 V, Gm2 0.361 mS, C_L 1000 pF, as the openloop bench fits it; 1.191 at fs, -40 C, 1.5 V, Gm2 0.498 mS, C_L 1000 pF from the loop's own denominator
    least K_E 1.372 at ff, -40 C, 1.5 V, Gm2 0.5 mS, C_L 1000 pF, as fitted; 1.442 at ff, -40 C, 1.5 V, Gm2 0.5 mS, C_L 1000 pF from the denominator
    least phase margin 69.8 deg at ff, -40 C, 1.5 V, Gm2 0.5 mS, C_L 1000 pF
    the fit left a right-half-plane pole at 6 points, which take K_1 and K_E of the denominator: tt, -40 C, 1.2 V, Gm2 41.2 mS, C_L 100 pF; ss, -40 C, 1.2 V, Gm2 42.3 mS, C_L 100 pF; ss, 125 C, 1.2 V, Gm2 23.7 mS, C_L 1000 pF; ff, -40 C, 1.2 V, Gm2 39.3 mS, C_L 100 pF; sf, -40 C, 1.2 V, Gm2 43.2 mS, C_L 100 pF; fs, 125 C, 1.2 V, Gm2 22 mS, C_L 1000 pF
    Excursion model, 1 to 10 mA and back in 1 us into 1000 pF, C_X 0.14 pF:
    undershoot                           314.0 mV                -229.0 mV   fs, 125 C, 1.2 V (limit 85 mV), over the limit at 30 of 30 points
    overshoot                            332.4 mV                -247.4 mV   fs, 125 C, 1.5 V (limit 85 mV), over the limit at 30 of 30 points
    output error on the table estimate: 3 sigma 12.4 mV at tt, 27 C, held at 13 mV
    predicted output error at tt, 27 C, 1 mA: |mean| + 3 sigma 12.8 mV (mean 0.96 mV, sigma 3.95 mV), largest M26 2.76 mV, M29 1.38 mV, M28 0.97 mV
    UNMET no_load_balance (quiescent current) 54.0 uA, 1.0420 V at fs, 125 C, 1.5 V: out of reach, see targets
    UNMET undershoot (predicted) 314.0 mV at fs, 125 C, 1.2 V against 85 mV, over it at 30 points: out of reach, see targets
    UNMET overshoot (predicted) 332.4 mV at fs, 125 C, 1.5 V against 85 mV, over it at 30 points: out of reach, see targets
    emmer size UNMET: shunt_range at 30 points; no_load_balance at 1 points; undershoot 314.0 mV predicted; overshoot 332.4 mV predicted

Of the 160 candidates, every one with I_L,min of 22 uA fails minimum_load at
ff, 125 C, 1.5 V (M32 of 11 fingers reaches 25.0 uA). With B2 of 2 to 4 the
table estimate finds no C_CA and C_SM within 50 pF at B1 = 4. The one
candidate with B2 > 1 that it holds (B1 6, B2 2, I_CA 0.25 uA) ranks third
and was not confirmed, because the second held on ngspice. The first
(I_CA 0.25 uA) misses K_1 and K_E on ngspice within 50 pF.
The probe of the same design point by hand (B2 = 4, B1 = 4, I_CA = 0.5 uA,
C_CA + C_SM = 44 pF, loop bench on scratch copies of the netlist) reached a
phase margin of only 35.5 to 40.8 deg at 1.2 V, no load and 1 nF, while
B2 = 2 at 2 and 42 pF reached 52.9 to 56.5 deg at three points. The tool's
answer is therefore B2 = 1 and a small B1 (B = 4), with I_CA of 0.5 uA.
Gm1 stays near 25 uA/V, while Gm2,min rises from about 211 uA/V on the first
schematic to about 400 uA/V with the fixed minimum load, which is what held
C_CA + C_SM at 39.4 pF at the MIM high corner (33.1 pF before) with a quarter
of the old B. On the corrected exact model it is 36.8 pF. The prediction of the output error falls from 29.3 mV to
12.8 mV, because B1 I_CA falls from 4 uA to 2 uA and M26 grows from one to
four fingers of 1/2 um.

The unit devices of the first current amplifier are chosen in the targets.
Three choices were run through the whole flow (``emmer size``, then
``signoff run signoff/ldo.toml --only spec`` and ``make mc``, each on the
netlist it wrote, not committed except the last):

.. list-table::
   :header-rows: 1

   * - M26 a unit, M28 unit
     - Chosen I_CA
     - C_CA + C_SM at MIM high
     - Output error: predicted, 40 samples, 300 samples (mV)
   * - 1 x 1/2 um, 5/4 um
     - 0.75 uA
     - 35.0 pF
     - 15.5, 15.25, not run
   * - 1 x 1/2 um, 5/8 um
     - 0.75 uA
     - 35.0 pF
     - 14.7, 14.99, 15.92
   * - 2 x 1/2 um, 5/8 um (committed)
     - 0.5 uA
     - 39.4 pF (36.8 pF after the re-sizing on the corrected exact model)
     - 12.8, 13.10, 13.90

The second choice passed the 40 samples of the row by 5 uV while 300 samples
missed, so it was not kept. An M26 unit of 1/4 um (twice the area at a lower
gm/ID) was also tried with ``emmer size --dry``: it leaves no candidate whose
compensation holds on ngspice (K_E 1.27 at best against 1.3, with I_CA of
1 uA).

Class-AB range
~~~~~~~~~~~~~~

At balance M5 carries I_B + I_D1 with its gate at the drain of M3. The
follower needs that gate above X1 + VDsat3, and M7 leaves it at most
VIN - VDsat7 on a step, so the shunt's current can rise only by the ratio of
its current at those two gate voltages. The long, narrow 1/8 um shunts sit in
strong inversion at balance (VGS5 0.78 to 0.88 V over the corners), and the
sizing gives them a range of 1.7 (fs, 125 C, 1.2 V) to 6.6 (ff, -40 C,
1.5 V), against the 10 of the plan. A wider shunt lowers VGS5 and breaks the
follower: two fingers of M5 and M6 take follower_saturation to -36.5 mV at
sf, 125 C. A stronger-inversion pair lowers X1, which is the other side of
the window. On the tables, gm/ID of 20 and 16 (1 um fingers) did not widen the
range (1.72 became 1.68 and 1.58 at the worst point), while the output-error
estimate rose from 17.2 to 21.6 and 29.1 mV (design review R8). The ea_drive bench measures the resulting
class_ab_ratio (about 5 at tt, 27 C and 2.3 to 2.7 at fs, 125 C on the first
schematic). shunt_range is listed out of reach in the targets, and the load
steps carry its cost.

Compensation
~~~~~~~~~~~~

The closed forms of equations (12) and (16) are only the starting point.
``emmer size`` then sizes C_CA and C_SM on the exact model of Fig. 2 (with
C_X, the capacitance at node CA) with the regulator's own small-signal
parameters and two terms that Fig. 2 does not have, the pole at N16 and the
feedforward of the minimum load M32 (The exact model against the benches).
``src/emmer/smallsignal.py`` runs one operating point of the sized netlist
at every corner, temperature (-40, 27 and 125 C), input voltage (1.2 and
1.5 V) and load (0, 0.1, 1 and 10 mA), 30 ngspice runs in all, and takes
from the devices:

.. list-table::
   :header-rows: 1

   * - Element
     - From
   * - Gm1
     - gm of M1 and M2 through the mirror gains: gm19 over the conductance
       of D2 for I_D2, gm13 over that of D1 times gm22 over that of N16 for
       I_D1. The conductance of a diode node is the diode's (through its
       cascode, exactly, so that a cascode in triode shorts it) with the
       pair's gds. Each mirror output is taken through its cascode, and each
       half is divided by the give of X1 or X2 through the follower and shunt
   * - R_o1
     - The cascoded output conductances of M19 with M20 and of M22 with M21
   * - C_o1
     - Gate capacitance of Mp to its source and bulk, with the overlaps, and
       the drains of M20 and M21
   * - Gm2, R_o2, C_gd
     - gm of Mp, gds of Mp and M32, and the gate-drain capacitance of Mp
       with its overlap
   * - R_CA, C_X, B
     - The conductance of node CA, the gates of M26 and M29 with the drains
       of M27 and M35, and gm29 R_CA times gm22 over the conductance of N16
   * - tau_16, Gm1_16
     - The capacitance of N16 (gates of M16 and M22, drains of M14, M15, M30
       and M36) over its conductance, and the I_D1 half of Gm1
   * - G_F, tau_F
     - gm32 / gm6 times the current of M2 into X2, and the pole of D4 (gates
       of M6 and M32, drains of M4 and M8) in the loop of M4 and M6

A drain counts its intrinsic capacitance, its gate overlap and its junction.
The devices are found by name and the nodes from the netlist, so a netlist
without the cascodes M9 and M10 (the plain-diode loads of point T10) gives
its parameters too, and a missing or renamed device stops the run with its
name.

The operating points do not depend on the capacitors, so the parameters are
cached in ``build/smallsignal`` by the netlist without its capacitor lines and
by the extraction's own code. Between the four loads Gm2 is stepped in six
more points, with every parameter interpolated in log, so that the least K
over Gm2 is not missed. Both capacitors are scaled at each point by the MIM
capacitance of its corner against nominal (2.23 / 2.0 at ss, 1.78 / 2.0 at
ff), as the corners of the specification set it. For each pair of
capacitors on a grid (C_CA from 0.5 to 20 pF, C_SM from 1 to 60 pF) the
tool first screens K_1 and K_E of the loop's own denominator (the three
coefficients after the constant one, with the pole at N16 and without the
feedforward) at every point and both load capacitors, with
C_FB = C_SM + C_gd of the point. Going from the cheapest pair up, a pair
must then hold a phase margin of at least 55 deg on the whole model at the
40 points of least K_E, and K_1 >= 1.15 and K_E >= 1.3 as the openloop
bench reads them: its own three-pole fit over its own sweep (40 points a
decade from 1 mHz to 1 GHz) of the model's T(s), at the benches' four loads.
The fit takes the points from the least K_1 of the denominator up and stops at the first that
misses a goal.
Where the fit leaves a right-half-plane pole in every band, which happens
at a few points at 10 mA, the point takes K of the denominator and
``emmer size`` names it. C_CA + C_SM must stay within 50 pF at the MIM high
corner (2.231 fF/um2). Where no pair holds, it prints the best pair and
where it fails, exits with 1 and writes nothing.

The bench's K is a fitted figure, and the model's must be too. With the
feedforward, T(s) has zeros near the unity-gain frequency that the
three-pole form absorbs into its poles, so the fitted K_1 at no load and
100 pF lies 20 to 40 % under K_1 of the denominator, which the feedforward
does not change.

On the first schematic (with the leakage replica and I_L,min near 10 uA,
Gm2,min about 211 uA/V), B1 and B2 were chosen in the targets. The pairs below
were tried with ``emmer size`` on copies of those targets (scratch runs, not
committed), each with its own operating points.

.. list-table::
   :header-rows: 1

   * - B1, B2, I_CA
     - Gm1 (tt, 27 C)
     - Result on the exact model
   * - 5, 4, 0.5 uA
     - 101 uA/V
     - No pair within 50 pF: at best K_1 0.55 and K_E 0.61
   * - 10, 2, 0.5 uA
     - 51 uA/V
     - No pair: with K_1 >= 1.15, K_E reaches only 0.89 and the phase margin
       32 deg (no load, 1 nF)
   * - 10, 1, 0.5 uA
     - 25 uA/V
     - No pair: K_1 1.03 and K_E 1.15 at best
   * - 20, 1, 0.5 uA
     - 25 uA/V
     - Holds, but the quiescent current at ff, 125 C reaches 49.6 uA
   * - 16, 1, 0.5 uA
     - 25 uA/V
     - Holds (C_CA 3.82 pF, C_SM 29.98 pF), but the dc bench gave 50.5 uA at
       ff, 125 C and 1.5 V
   * - 16, 1, 0.25 uA, M26 of 1/2 um
     - 25 uA/V
     - First schematic: C_CA 3.54 pF, C_SM 26.09 pF, least phase margin
       56.4 deg

On that schematic a small Gm1 was what the compensation needed, and it came
from B2 = 1, as the plan intended (design review R3 puts Gm1 below about 0.4 Gm2,min, here
25 uA/V against 211 uA/V). A large B1 then keeps B = 16. I_CA was halved to
hold the DC current of the first current amplifier, B1 I_CA = 4 uA, inside the
current budget, and M26 was shortened to 2 um so that R_CA stays between
370 and 620 kohm over the corners (480 kohm at tt, 27 C).

Three benches judge the compensation on the schematic:

.. list-table::
   :header-rows: 1

   * - Bench
     - Method
   * - loop
     - A Tian probe between VOUT and VFB, two AC runs for each of the eight
       points (0, 0.1, 1 and 10 mA, each with 100 pF and 1 nF), 200 points a
       decade from 1 mHz to 1 GHz. It prints pm_deg, ugf_hz and gain_db for
       each point, and takes the worse of the first and the last falling 0 dB
       crossing
   * - openloop
     - VFB held to VOUT at DC through 1e12 H and to ground through 1e3 F, AC on
       VREF, so that v(out)/v(vref) is T(s). The post script
       ``emmer.openloop`` fits two zeros over three poles by the
       Sanathanan-Koerner iteration from the low end to half a decade above
       the unity-gain frequency, and prints k1, ke and the residual. A fit
       with a residual above 5 %, a pole in the right half plane, too few
       samples or a band that does not reach a decade below the dominant pole
       prints no K and fails the run
   * - caps
     - A command bench (``emmer.caps``) that simulates every cap_mim_m3_1 of
       the netlist alone with the corner's models and prints ccomp_pf, the
       sum of their capacitance

The worst figures of ``emmer size`` and of the whole ``signoff run
signoff/ldo.toml`` on the committed netlist (B1 = 4, B2 = 1, I_CA = 0.5 uA,
C_CA = 11.81 pF, C_SM = 21.19 pF), both run on the commit that added the pole
at N16 and the feedforward to the exact model:

.. list-table::
   :header-rows: 1

   * - Figure
     - emmer size, exact model
     - Benches, schematic
   * - K_1
     - 1.414 as fitted (ss, 125 C, 1.2 V, no load, 1 nF)
     - 1.361 (ss, 125 C, no load, 1 nF), limit 1
   * - K_E
     - 1.372 as fitted (ff, -40 C, 1.5 V, no load, 1 nF)
     - 1.479 (ff, -40 C, 1.2 V), no limit
   * - Phase margin
     - 69.8 deg (ff, -40 C, 1.5 V, no load, 1 nF)
     - 68.8 deg (ff, -40 C, 1.5 V, no load, 1 nF), limit 45 deg
   * - C_CA + C_SM
     - 33.0 pF, 36.8 pF at the MIM high corner
     - 29.3 pF (ff) to 36.9 pF (ss), limit 50 pF

The openloop fit takes a band of half a decade above unity gain. At 0.1 mA
and 100 pF the third pole of this design lies one to two decades above that
band, and the fit put a pole in the right half plane. Where a fit leaves a
pole there, it is taken again up to 1.5 and then 2 decades above unity gain,
and the point fails only if every band leaves one (``tests/test_openloop.py``,
on the bench's own data at tt and ss, -40 C). K_1 at such points is large
(above 9, and up to 219 at ss, -40 C in the run above) and far from the
limit. The exact model used to lie 14 to 18 deg below the Tian probe's phase
margin at no load and 1 nF. The feedforward of M32 was the cause, and with it
and the corrected Gm1 the model agrees with both benches at the least points
(The exact model against the benches). The loop bench's phase margin agrees
with a loop broken by a large inductor within 0.01 deg (``tests/test_loop.py``),
and the openloop fit's T(0) with the data at 1 mHz within 1e-5.

DC figures
~~~~~~~~~~

The dc bench (``ldo/benches/dc.spice``) runs at every corner, at -40, 27 and
125 C and at VIN of 1.2 and 1.5 V on the schematic. It prints the quiescent
current with no external load (IBIAS included), the load regulation from no
load to 10 mA, the line regulation at 10 mA from 1.2 to 1.5 V, and the dropout
at 10 mA, found by sweeping VIN down from 1.5 V until VOUT is 1 % below its
value at 1.5 V. The figures below come from ``signoff run signoff/ldo.toml
--only spec`` on the committed netlist.

.. list-table:: Dropout at 10 mA (mV) and quiescent current (uA), schematic
   :header-rows: 1

   * - Corner
     - Dropout, -40 / 27 / 125 C
     - Iq at 1.2 V, -40 / 27 / 125 C
     - Iq at 1.5 V, -40 / 27 / 125 C
   * - tt
     - 130.7 / 135.9 / 142.7
     - 29.9 / 31.6 / 33.7
     - 34.2 / 35.2 / 36.9
   * - ss
     - 156.4 / 156.6 / 158.5
     - 28.3 / 30.2 / 32.0
     - 32.6 / 33.8 / 35.2
   * - ff
     - 113.5 / 121.2 / 132.3
     - 31.5 / 33.0 / 37.6
     - 36.0 / 36.8 / 41.2
   * - sf
     - 176.9 / 171.3 / 168.3
     - 28.1 / 30.2 / 32.2
     - 32.6 / 33.9 / 35.2
   * - fs
     - 107.2 / 116.1 / 132.8
     - 31.5 / 33.1 / 50.1
     - 35.9 / 36.9 / 56.8

The dropout holds at every point, with the least margin at sf and -40 C
(176.9 mV, against 164.5 mV for the 2280 um Mp of the first schematic). The
quiescent current holds everywhere except at fs and 125 C, which stays open
(Quiescent current at fs and 125 C). It is 8 to 11 uA higher than on the
first schematic at the other points, because the fixed minimum load of about
20 uA replaces the 10 uA sink and the leakage replica. The line regulation is
1.2 to 7.4 mV/V and the load regulation at most 4.3 mV/mA (fs, 125 C,
1.2 V). The dc bench also prints gate_gap_mv, the gate's distance below VIN at
no load, and gate_low_mv, the gate at the dropout point, which
``tests/test_balance.py`` compares with the sizing.

Load steps, start-up and supply rejection
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loadstep bench steps the load from 1 mA to 10 mA at 20 us and back at
121 us, with 1 us edges, first into 1 nF and then into 100 pF, and prints the
undershoot on the rising edge, the overshoot on the falling edge and the time
to settle within 1 % of the final output (the 100 pF figures under names of
their own, because the rows hold 1 nF). A swapped edge prints a negative
excursion, which signoff refuses under a lone maximum. The startup bench ramps
VIN, VREF and IBIAS from zero in 10 us with no load and prints VOUT at 100 us.
The psrr bench prints the rejection from VIN to VOUT at 1 kHz at 0 and 10 mA
into 1 nF. Figures from ``signoff run signoff/ldo.toml --only spec`` on the
committed netlist, over every corner, temperature and input voltage:

.. list-table::
   :header-rows: 1

   * - Figure
     - Least
     - Greatest
     - Limit
   * - Undershoot, 1 nF (mV)
     - 107.7 (sf, -40 C, 1.5 V)
     - 318.6 (fs, 125 C, 1.2 V)
     - at most 100
   * - Overshoot, 1 nF (mV)
     - 162.1 (ff, -40 C, 1.2 V)
     - 334.9 (fs, 125 C, 1.5 V)
     - at most 100
   * - Settling (us)
     - 3.8
     - 19.9
     - none
   * - VOUT at 100 us of start-up (V)
     - 1.000 (sf, -40 C, 1.2 V)
     - 1.049 (fs, 125 C, 1.2 V)
     - 0.95 to 1.05
   * - PSRR at 1 kHz (dB)
     - 24.6 (sf, -40 C)
     - 36.8 (ff, -40 C)
     - at least 40 (stretch)
   * - class_ab_ratio of ea_drive
     - 1.89 (fs, 125 C, 1.2 V)
     - 9.76 (sf, -40 C, 1.5 V)
     - none (stretch)

Start-up holds everywhere, with 1 mV left at fs, 125 C, 1.2 V, where the
no-load balance lifts VOUT. Both load-step rows miss at every point, a little
more than on the first schematic (102.7 to 293.1 mV and 162.1 to 327.6 mV),
and the rejection misses its stretch target. The ea_drive bench holds the
gate at its 1 mA and 10 mA voltages and steps V_D from -200 to 200 mV. Its
class-AB ratio, the peak current into the gate at 100 mV over the quiescent
one, is the range of the shunts seen at the gate (Class-AB range). The loop
crosses unity at 21 to 297 kHz over the loads (loop bench), so it cannot
follow a 1 us edge. Within the edge Mp carries the load almost exactly (its
current lags the load by at most about 0.4 mA at tt, 27 C), so the excursion is
the VOUT change that moves the gate to the new load's voltage within the
edge, and C_L hardly matters (211.4 mV at 1 nF against 205.2 mV at 100 pF
at tt, 27 C, 1.2 V). The excursion model below describes this, and the rows
are out of reach within the budgets, as shown there.

Excursion model
~~~~~~~~~~~~~~~

``src/emmer/excursion.py`` integrates VOUT, the gate and node CA through one
edge with scipy's ``solve_ivp`` (Radau), from the rest point at the first
load to 6 us after the edge starts. Its terms are:

- Mp's current, Cgg and Cgd from the transistor tables at each step's VSG
  and VSD, taken as a resistor below the tables' least VSD of 50 mV;
- the load ramp on C_L, and C_SM with Mp's Cgd between the gate and VOUT;
- the first current amplifier: C_CA drives CA against R_CA and C_X, M26
  carries I_CA + (CA at rest - CA) / R_CA between zero (class A) and the
  largest current that its cascode passes, and B times its change is added
  to the pull-down, scaled where M21 and M22 leave saturation;
- the error amplifier's pull-up and pull-down against V_D and the gate
  voltage, quasi-static.

The last term and R_CA come from one ngspice run a point, the surface run
(``src/emmer/templates/ea_surface.spice.j2``). It holds VOUT at VREF and the
gate at 31 voltages from 0 to VIN, as the ea_drive bench does at two, and
sweeps V_D from -0.5 to 0.5 V in 5 mV steps. It then holds CA and sweeps it
for the current of M26. R_CA is the inverse slope of that current at rest.
C_X is summed from the tables (gates of M26 and M29, Cgd of M27 and M35). The
pull-down includes the mirror of the second current amplifier, so B2 needs no
factor of its own in the model. A point takes about 5 s of ngspice and 1 s
of integration.

The model against the loadstep bench (1 nF, ``tests/test_excursion.py``):

.. list-table::
   :header-rows: 1

   * - Point
     - Undershoot, model / bench (mV)
     - Overshoot, model / bench (mV)
   * - tt, 27 C, 1.2 V
     - 204.9 / 211.4
     - 168.5 / 168.7
   * - fs, 125 C, 1.2 V
     - 320.8 / 318.6
     - 167.4 / 167.1
   * - fs, 125 C, 1.5 V
     - 282.7 / 283.2
     - 333.9 / 334.9

Over all 30 points of ``emmer size`` the model gives 105.2 to 320.8 mV of
undershoot and 154.5 to 333.9 mV of overshoot, where the spec run above gives
107.7 to 318.6 mV and 162.1 to 334.9 mV. The test holds the three points
within 25 % and within 5 %. Doubling or halving a figure fails both, and so
does a swapped edge, which the model signs negative as the bench does. With
the planted patch ``tests/faults/ca_class_a_cut.patch`` (no class-A cut-off)
the overshoot at fs, 125 C, 1.5 V falls by 9 %. The 5 % comparison catches
this and the 25 % comparison does not, which ``tests/misses`` lists.
R_CA of the surface run agrees with 1/gm of M26 from the tables at 100 mV of
VSD within 25 % at tt, 27 C. A tenth of I_CA raises the overshoot there from
333.9 to 349.1 mV, and without C_CA the path carries no charge.

What sets each edge shows in the charge that each path brings to the gate
within the 1 us edge (model, tt, 27 C, 1.2 V, 1 nF):

.. list-table::
   :header-rows: 1

   * - Edge
     - Pull-down
     - Current amplifier
     - Pull-up
   * - 1 to 10 mA (gate falls 295 mV)
     - 2.78 pC
     - 2.46 pC
     - 0.06 pC
   * - 10 to 1 mA (gate rises 181 mV)
     - 0.18 pC against
     - 0.13 pC
     - 2.05 pC

The rest of the gate's charge comes through C_SM from VOUT itself, which is
why VOUT must move by some hundreds of mV. On the rising load the error
amplifier's pull-down (about 6 uA at its peak) and the current amplifier
share the work. The current-amplifier path is slow, because M26 runs at only
about 5 uA/V with its cascode (R_CA 160 to 236 kohm, R_CA (C_CA + C_X) of
1.8 to 2.6 us against the 1 us edge). On the falling load the path can only
take away pull-down, and the error amplifier has cut its pull-down off
within the first 0.3 us, so the current amplifier gives almost nothing and
the pull-up M19 to M20 lifts the gate alone. Its peak is set by the shunts,
not by I_B (3.7 uA at tt, 27 C and 5.1 uA at fs, 125 C, 1.5 V, with I_B of
1 or 2 uA alike). At 1.2 V the overshoot then stops at about 170 mV, where
VIN - VOUT falls to about 30 mV and Mp's own triode cuts its current.

``emmer size`` holds undershoot and overshoot at 100 mV less a margin of
15 mV, at every corner, temperature and VIN into 1 nF, on the netlist of the
candidate that the compensation confirms. The margin covers the model's
error, at most 3.1 % on the committed design and up to 11 % on the variants
below, at the size of the limit. The search ranks its candidates before any
ngspice run, so the excursions do not enter the ranking. Both constraints
are named in the targets as out of reach, and the tool prints them as
UNMET with their figures.

The levers that the model shows were each run on a scratch copy of the
netlist, with the model and the loadstep bench at the three points above
(bench figures, undershoot / overshoot in mV, 1 nF; model figures within
3 % except where noted):

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt, 27 C, 1.2 V
     - fs, 125 C, 1.2 V
     - fs, 125 C, 1.5 V
     - What it costs
   * - Committed design
     - 211.4 / 168.7
     - 318.6 / 167.1
     - 283.2 / 334.9
     -
   * - 1. B2 = 2 (M19, M20 16 fingers, M21, M22 2 fingers, caps kept)
     - 127.8 / 161.9
     - 208.8 / 163.6
     - 175.4 / 248.2
     - no C_CA and C_SM within 50 pF (Search); model 4.5 % low on the overshoot at fs, 125 C, 1.5 V
   * - 2. IBIAS of 2 uA, so every bias current doubles
     - 182.0 / 167.6
     - 282.4 / 166.8
     - 245.6 / 324.9
     - iq 57.8 uA at tt, 27 C, 1.2 V and 85.4 uA at fs, 125 C, 1.5 V
   * - 3. Shunts M5 and M6 of 3/8 um (M32 3 x 3/8 um)
     - 150.4 / 165.5
     - 235.7 / 165.9
     - 206.0 / 265.1
     - follower_saturation -23.6 mV at ff, 125 C, 1.2 V; model 5 to 11 % low
   * - 4. M26 and M29 of 5/2 um fingers (R_CA 199 to 132 kohm at tt)
     - 173.3 / 168.8
     - 257.1 / 157.9
     - 217.4 / 329.5
     - model 7 to 10 % high, C_X not re-summed

No attempt brings either row near 100 mV, and every one that helps costs
another row. The model gives the size of the gap. Scaling both the pull-up
and the pull-down of the surface by eight brings the overshoot at fs,
125 C, 1.5 V to 85 mV but leaves 124 mV of undershoot and 144 mV of
overshoot at fs, 125 C, 1.2 V, and no lever of the current amplifier moves
the overshoot, for the reason above. A class-AB current of eight times the
present one needs either about eight times I_B in the error amplifier, which
attempt 2 shows is far outside the 50 uA of the iq row, or a class-AB range
of about 50, against the 1.7 to 6.6 that the shunts allow (Class-AB range).
Both rows therefore stay open with their best figures.

The figures of this section were taken on the capacitors before the exact model gained its two
terms (C_CA 10.95 pF, C_SM 24.34 pF). On the re-sized pair (11.81 and 21.19 pF) ``emmer size``
predicts at most 314.0 mV of undershoot and 332.4 mV of overshoot, and the whole signoff run on the
schematic gives 104.6 to 312.6 mV and 161.6 to 334.2 mV (both on the commit that added the terms).
The loadstep comparison of ``tests/test_excursion.py`` runs on the committed design.

Crossing run
~~~~~~~~~~~~

The crossing run repeats the loop, openloop and loadstep benches on a finer
grid than signoff, outside CI. You start it with ``make crossings``, which
calls ``emmer crossings --netlist ldo/ldo.spice --out build/crossings
--workers 4`` (set ``CROSSINGS_WORKERS`` for another count). It covers every
corner (tt, ss, ff, sf and fs of the kit's model library) at -40, 27 and
125 C and VIN of 1.2, 1.35 and 1.5 V. The loop and openloop benches run at
loads of 0, 0.03, 0.1, 0.3, 1, 3 and 10 mA, and every bench runs with C_L of
100, 220, 470 and 1000 pF. The load step is the one of the bench, 1 mA to
10 mA and back with 1 us edges.

The decks are derived from the committed benches by rewriting their foreach
lines and the value of cload, and the run stops with an error when one of
these lines is not found exactly once. Each corner, temperature and VIN gives
one deck a bench (135 in all), and each deck runs in its own folder under
``build/crossings/runs``. K_1 comes from the same open-loop fit that the k1
row uses. A point whose figure is missing, unreadable or whose fit fails is
listed as failed in the report, and the command then exits with an error.
An undershoot or overshoot that the bench signs negative (VOUT moved the
wrong way) is a failure too.

``build/crossings/report.txt`` gives the worst figures with the point where
each occurs, and ``points.csv`` (loop and openloop) and ``steps.csv``
(loadstep) hold every point. The report of the run on the committed netlist
is kept in ``doc/crossings.txt``. The run below was made on the commit that
added the pole at N16 and the feedforward to the exact model, on the re-sized
capacitors, and took 2.4 min on 8 workers, with no failed point:

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst
     - Corner, temperature, VIN
     - Load, C_L
   * - Least phase margin
     - 69.93 deg
     - fs, -40 C, 1.5 V
     - 0 mA, 1000 pF
   * - Least K_1
     - 1.235
     - sf, -40 C, 1.2 V
     - 0 mA, 470 pF
   * - Largest undershoot
     - 312.6 mV
     - fs, 125 C, 1.2 V
     - 1 to 10 mA, 1000 pF
   * - Largest overshoot
     - 348.6 mV
     - fs, 125 C, 1.5 V
     - 10 to 1 mA, 100 pF

The least phase margin lies on the grid of the phase_margin row. The least
K_1 does not. The points of this run at the loads, C_L and VIN of the k1 row
give 1.378 at least (sf, 125 C, no load, 1 nF), and at sf, -40 C, 1.2 V with
no load K_1 is 1.68 at 100 pF, 1.28 at 220 pF, 1.23 at 470 pF and 1.42 at
1 nF, so the least K_1 lies at a C_L between the two of the row. Both figures
still meet their rows (45 deg and 1). The sizing holds K_1 only at the 100 pF
and 1 nF of the row. Note that the run takes the kit's corners as the model
library gives them, with nominal MIM capacitance at ss and ff, where the
specification's corners take it high and low, so its ss and ff points differ
from signoff's (68.8 deg at ff, -40 C, 1.5 V, no load and 1 nF in signoff
against 71.6 deg here).

Both load-step peaks grow with temperature. The undershoot falls and the
overshoot rises with VIN, and C_L moves either peak by 15 mV at most at a
given corner, temperature and VIN. The largest undershoot is at 1 nF, as the
undershoot row takes it. The largest overshoot is at 100 pF, 14.4 mV above
the largest at 1 nF (334.2 mV). Both are far above the 100 mV of their rows.

Output error
~~~~~~~~~~~~

The offset bench prints VOUT - VREF at 1 mA in unity gain as error_mv, one
mismatch sample a run. signoff runs it over the 40 samples of the
output_error row at tt, and ``make mc SAMPLES=N`` (300 by default, seed
``MC_SEED=1``) runs it outside CI through ``signoff sim`` and writes
``build/mc/report.txt``.

The kit's mismatch model shifts the threshold of each device by
A_VT / sqrt(W L mult) times a normal sample, with A_VT = 5.456 mV um for
nfet_01v8_lvt and 10.89 mV um for pfet_01v8_lvt, and has no current-factor
term. ``src/emmer/mismatch.py`` predicts the output error from these
coefficients: it takes the sigma of each device, the ratio between a threshold
shift and the same step on the gate at the device's own bias, and the gain
from the device's gate to VOUT, found with a 1 mV step on each gate in a copy
of the netlist at tt, 27 C, 1.2 V and 1 mA. The gain holds the scaling of
design review R8 (a mirror device's share is its gm over that of M1, times the
mirror gain) and the current-amplifier term of R7. ``emmer size`` prints the
prediction. The largest contributors on the committed netlist (``python -m
emmer.mismatch ldo/ldo.spice``):

.. list-table::
   :header-rows: 1

   * - Device
     - W/L x mult (um)
     - Sigma VT (mV)
     - gm/ID (1/V)
     - Gain (mV/mV)
     - Sigma at VOUT (mV)
     - Share of variance
   * - M26
     - 1/2 x 4
     - 3.85
     - 11.7
     - 0.82
     - 2.76
     - 49 %
   * - M29
     - 1/2 x 16
     - 1.93
     - 11.8
     - -0.82
     - 1.38
     - 12 %
   * - M28
     - 5/8 x 2
     - 0.61
     - 20.7
     - 1.61
     - 0.97
     - 6 %
   * - M16, M22
     - 5/2 x 1
     - 1.73
     - 22.8
     - -0.47, 0.47
     - 0.81 each
     - 4 % each
   * - M1 to M4
     - 5/1 x 3
     - 1.41
     - 25.3
     - 0.49 to 0.51
     - 0.68 to 0.71 each
     - 3 % each

Every other device gives less than 0.8 mV. The prediction is a mean of
0.96 mV (the systematic error of the nominal netlist) and a sigma of 3.95 mV,
so abs(mean) + 3 sigma is 12.8 mV. The gains agree with dc runs within 5 %
(``tests/test_mismatch.py``).

A cascode that the netlist leaves out is left out of the prediction, and
every other counted device must be there, or the prediction stops and names
it. On study point T10, whose loads are plain diodes without M9 and M10, it
gives 10.9 mV (mean 1.81 mV, sigma 3.02 mV) against the 14.1 mV of the
study's 40 samples, about a quarter low. Its gains were not compared with dc
runs on T10, and the cause of the difference was not studied.

.. list-table:: Output error at tt, 1 mA, schematic
   :header-rows: 1

   * - Run
     - Samples
     - Mean (mV)
     - Sigma (mV)
     - abs(mean) + 3 sigma (mV)
   * - Prediction (``emmer size``)
     - 
     - 0.96
     - 3.95
     - 12.8
   * - ``signoff run signoff/ldo.toml --only spec`` (seeds 1 to 40)
     - 40
     - 1.61
     - 3.83
     - 13.1
   * - ``make mc`` (seed 1, ngspice seeds 10001 to 10300)
     - 300
     - 1.17
     - 4.25
     - 13.9
   * - First schematic (B1 = 16, I_CA = 0.25 uA), ``--only spec``
     - 40
     - 2.88
     - 9.34
     - 30.9
   * - First schematic, ``make mc``
     - 300
     - 2.06
     - 9.33
     - 30.0

The row is met on the schematic, with 1.9 mV of margin over 40 samples and
1.1 mV over 300. The first current amplifier still gives about 70 % of the
variance, as design review R7 foresaw, but with B1 = 4 its DC current B1 I_CA
is 2 uA instead of 4 uA, and M26 has four fingers instead of one, so the sigma
at the output fell from 9.3 to 3.8 mV. The search of ``emmer size`` scores
this figure from the tables and holds it at 13 mV (12.4 mV for the committed
candidate, Output error of the first current amplifier below). On
the first schematic three attempts at larger CA devices (``emmer size --dry``
on copies of the targets, not committed) did not close it:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - M26 of 1/8 um (four times the area)
     - No C_CA and C_SM hold the K targets within 50 pF: K_1 0.79 and K_E
       0.86 at best, because the gates of M26 and M29 at node CA (C_X) and
       the larger R_CA move the current amplifier's pole into the loop
   * - M26 of 1/4 um
     - No pair either: K_1 1.14 and K_E 1.25 at best, with 68 pF
   * - The NMOS bias unit (M28 and its mirrors) of 1/8 um
     - Holds the compensation, but the prediction stays at 29.3 mV

The trade is the one of R7 and R13: the area that the matching needs puts
capacitance at node CA and slows the fast path. At B = 16 the compensation
could not take it. At B = 4 a larger M26 fits, and the schematic item of the
row is closed. ``ldo:spec:output_error`` stays open until the regulator is
laid out and extracted.

Output error of the first current amplifier
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

A threshold shift in M26 or M29 changes the current that M29 delivers into
N16. M22 copies it onto GATE, and the loop cancels it with an error voltage of
that current over Gm1. Design review R13 gives the gain from the gate of M26
to VOUT as B (C_CA + C_X) / (Gm1 tau) with tau = R_CA (C_CA + C_X), which is
B / (Gm1 R_CA) at DC. A fast first current amplifier (small tau) therefore
costs output error.

``tests/test_outputerror.py`` compares this gain with the tool's other figures
on the committed design at tt, 27 C, VIN 1.2 V and 1 mA. The R13 gain is
computed from the table estimate of the small-signal elements
(``src/emmer/tablesignal.py``) with B = 4, R_CA = 179.0 kohm, C_X = 0.142 pF,
C_CA = 11.81 pF, tau = 2.139 us and Gm1 = 24.28 uA/V (the run of ``make test`` on
the commit that added the pole at N16 and the feedforward to the exact model). The dc run puts a 1 mV
source in series with the gate of M26 in a copy of the netlist. Raising the
gate by 1 mV raises VOUT, because M28 holds the current of M26, so CA falls,
M29 delivers more current into N16, and M22 pulls GATE down.

.. list-table:: Gain from M26 to VOUT, tt, 27 C, 1.2 V, 1 mA
   :header-rows: 1

   * - Figure
     - Gain (mV/mV)
   * - R13, B (C_CA + C_X) / (Gm1 tau) from the tables
     - 0.921
   * - dc run, 1 mV in series with the gate of M26
     - +0.840
   * - Predictor (``src/emmer/mismatch.py``), gain from the gate
     - 0.817
   * - Predictor, per volt of threshold (0.876 of a gate step)
     - 0.716
   * - Table estimate of the output error, per volt of threshold
     - 0.752

The gains are held to 15 %. M26 and M29 share one gain and carry about 60 %
of the variance, so a gain error e moves the output error by about 0.6 e,
and 15 % keeps that within the 10 % to which the table estimate is held
against the predictor. The R13 gain agrees with the dc run (1.10 times) and
with the predictor's gain from the gate (1.13 times). It is 1.22 times the
table estimate of the output error, because the B of R13 leaves out the
cascode degeneration of M29, 1 + gds29 / (gm30 + gmbs30), which the table
estimate holds, and its Gm1 has the give of X1 and X2 (4 %), which the table
estimate of the output error leaves out. It is 1.29 times the predictor's
figure per volt of threshold,
because in the kit's model a threshold shift moves the current of M26 by only
0.876 of the same step on the gate. Both cases are listed in
``tests/misses``.

The table estimate of the output error (``src/emmer/outputerror.py``), which
the search holds at tt, 27 C, looks up each mirror device at its own VDS
from the operating point of the tables (0.110 V for M26 and M29, not 0.2 V),
divides the gm of each mirror output by the degeneration of its cascode, and
counts the cascodes, of which M27 is the largest. It does not hold the
threshold-to-gate factor of the kit's model, which the tables cannot show,
so its PMOS terms are up to 1/0.86 pessimistic. You can print the
comparison with ``.venv/bin/pytest -s tests/test_outputerror.py``.

.. list-table:: Three sigma of VOUT - VREF, tt, 27 C, 1.2 V, 1 mA, committed netlist
   :header-rows: 1

   * - Figure
     - Total (mV)
     - M26 (mV)
     - M29 (mV)
     - M28 (mV)
     - M16, M22 (mV each)
   * - Table estimate, each device at VDS 0.2 V (before)
     - 14.95
     - 3.89
     - 1.94
     - 0.99
     - 0.78
   * - Table estimate
     - 12.38
     - 2.90
     - 1.45
     - 0.98
     - 0.77
   * - Predictor, ``python -m emmer.mismatch ldo/ldo.spice``
     - 11.86
     - 2.76
     - 1.38
     - 0.97
     - 0.81
   * - Offset bench, ``make mc`` (seed 1, 300 samples)
     - 12.75
     -
     -
     -
     -

The terms are one sigma at VOUT, and the totals are three sigma without the
mean. The predictor's mean is 0.96 mV, so its abs(mean) + 3 sigma is
12.8 mV, against 13.1 mV on the 40 samples of signoff and 13.9 mV on the 300
of ``make mc``. The table estimate gives M27 0.68 mV and M30 0.34 mV where the
predictor gives 0.50 and 0.23 mV. The tables put gds / gm of M26 and M29 at
0.37, between their rows at VDS 0.1 and 0.2 V, where ngspice has 0.25.

Quiescent current at fs and 125 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With no external load the whole current of Mp flows into M32, and the error
amplifier holds the gate where Mp passes what M32 sinks. At fs and 125 C the
fast PMOS devices run close to their own off-current. Mp (2040/1 um) passes
the 20 uA of the minimum load with its gate only about 10 mV below VIN, and
the pull-up M19 with M20 is in triode there. The PMOS load M17 (16 fingers of
10/1 um) carries I_D1 with a VSG of about 26 mV, so it can never saturate,
while its mirror M13 is held in saturation by its cascode and carries two to
three times I_D1 / 2. That excess pull-down must be balanced by the pull-up in
triode, which needs I_D2 above I_B, so VFB rises above VREF and M32, on
I_B + I_D2, sinks 35 to 45 uA instead of 20 uA. The gate then settles 35 to
45 mV below VIN.

``emmer size`` solves this no-load balance (design review R11) and prints
its quiescent budget by branch. The table sets it beside the branch currents
of one ngspice operating point of ``ldo/ldo.spice`` at no load (scratch deck,
not committed): Mp, the error amplifier with the second current amplifier (M7,
M8, M17, M18, M13 and M19), the first current amplifier (M26 and M29), and the
bias (IBIAS, M25, M11 and M33).

.. list-table:: Quiescent current at no load by branch (uA), sizing / ngspice
   :header-rows: 1

   * - Point
     - Mp into M32
     - Error amplifier
     - First current amplifier
     - Bias
     - Total
     - VOUT (V)
   * - fs, 125 C, 1.5 V
     - 37.8 / 43.2
     - 6.9 / 8.0
     - 2.5 / 2.6
     - 2.8 / 3.0
     - 49.9 / 56.8
     - 1.0364 / 1.0450
   * - tt, 27 C, 1.5 V
     - 21.9 / 24.0
     - 5.4 / 5.8
     - 2.5 / 2.5
     - 2.8 / 3.0
     - 32.5 / 35.2
     - 1.0000 / 1.0018
   * - tt, 27 C, 1.2 V
     - 20.7 / 21.1
     - 5.0 / 5.1
     - 2.5 / 2.4
     - 2.8 / 2.9
     - 31.0 / 31.5
     - 1.0000 / 1.0011

The prediction is about 7 uA low at fs, 125 C, 1.5 V, nearly all of it in
the Mp branch, because the model mirrors less excess pull-down onto the gate
than ngspice (0.90 against 1.16 uA through M16 and M22), so its VOUT and the
current of M32 settle lower. ``tests/test_balance.py`` holds the comparison,
and ``tests/misses`` lists the quiescent current and VOUT there. The gate's
distance below VIN agrees within 10 mV (35.4 against 43.9 mV). The levers were tried with the dc
bench at fs, 125 C on netlists that ``emmer size`` wrote for the committed
candidate with one change each (scratch runs, not committed). The headroom is
the sizing's input_pair_headroom at sf, -40 C, 1.2 V, whose least margin must
be positive.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Iq at 1.5 / 1.2 V (uA)
     - Gate below VIN, 1.5 V (mV)
     - Headroom margin (mV)
     - Output error predicted (mV)
   * - Committed: loads 16 x 10/1 um, M32 10 fingers
     - 56.8 / 50.1
     - 43.9
     - +8.5
     - 12.8
   * - Loads 8 x 10/1 um
     - 53.3 / 47.1
     - 39.9
     - -26.0
     - 13.1
   * - Loads 8 x 10/1 um, pair at gm/ID 20 (1 um fingers) for the headroom
     - 54.0 / 47.3
     - 41.5
     - +37.0
     - 17.7
   * - Loads 16 x 10/2 um
     - 51.2 / 45.4
     - 36.9
     - -38.1
     - 12.9
   * - M32 9 fingers (I_L,min 18 uA, below the 19 uA of minimum_load)
     - 54.6 / 47.8
     - 40.6
     - +8.5
     - 12.8
   * - Loads 8 x 10/1 um and M32 9 fingers
     - 51.2 / 44.9
     - 36.5
     - -26.0
     - 13.1
   * - Sources M7, M8, M25 and M11 at L = 4 um
     - 56.0 / 49.3
     - 43.1
     - +8.5
     - 12.6
   * - The same at L = 4 um with loads 16 x 10/2 um
     - 50.3 / 44.7
     - 35.9
     - -38.1
     - 12.6
   * - Sources at L = 8 um, loads 8 x 10/2 um
     - 49.3 / 43.3
     - 35.0
     - -72.0
     - 12.8

The loads are the lever that matters: fewer or longer fingers raise their VSG
at fs, 125 C and cut the excess of M13, but they raise it at sf, -40 C as well,
where M1 then loses its saturation at 1.2 V. A stronger-inversion pair gives
the headroom back and costs output error (design review R8), and still leaves
54.0 uA. Only the last attempt reaches 50 uA at 1.5 V (49.3 uA), with M1
72 mV short of its headroom margin at sf, -40 C, which the sizing refuses. At
1.2 V the committed design gives 50.1 uA and the attempts 43.3 to 49.3 uA.
The earlier design with the leakage replica reached 77.5 uA at the same
point. The row ``ldo:spec:iq/schematic`` stays open with the best figure of
the committed design, 56.8 uA, and the balance at fs, 125 C is listed out of
reach in the targets.

No-load balance at fs and 125 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At fs, 125 C, 1.5 V and no load the balance predicted VOUT 1.0364 V and 49.9 uA of quiescent
current, where an op of the committed netlist gives 1.0450 V and the dc bench 56.8 uA. Evaluated at
the op's own VOUT and I_D1, each relation of the balance was compared with the device currents of
the op. The gap of Mp and the sink agree within 1.2 %, and at the op's terminal voltages the tables
give the currents of M1, M2, M13 and M22 within 1 %. The pull-down did not: the model gave 0.930 uA through M22 where ngspice has 1.150 uA.

.. list-table:: Pull-down path at the op's I_D1 of 0.557 uA (fs, 125 C, 1.5 V, no load)
   :header-rows: 1

   * - Figure
     - ngspice op
     - Before
     - After
   * - DC error of the first current amplifier into N16 (M29 - M31)
     - 152 nA
     - 0
     - 138 nA
   * - VSD of M26 / M29
     - 128.5 / 156.4 mV
     - 141.8 / 141.8 mV
     - 125.7 / 151.7 mV
   * - VDS of M16 / M22
     - 187 / 198 mV
     - VGS / 200 mV
     - 161 / 171 mV
   * - I_13
     - 0.994 uA
     - 0.970 uA
     - 0.970 uA
   * - Pull-down through M22
     - 1.150 uA
     - 0.930 uA
     - 1.115 uA

Most of the difference is the DC error of the first current amplifier. M27 sits between the drain
and the gate of M26, so its VSD is VSG26 - VSD26, and at 125 C it runs in triode (75 mV against a
VDsat of 93 mV). That leaves M26 at less VSD than M29, whose cascode M30 drives the low node N16,
so M29 carries 4.3 times I_CA against the 4 times that M31 takes off. The old model put M26 and M29
at the same VSD, which cancels the error exactly. ``Point.ca_input`` now solves VSD26 with M27
carrying I_CA, and ``Point.ca_error`` solves VSD29 with M30 at its own VDS to N16. The rest is the
mirror M16 to M22, which the old model took with M16 at VDS = VGS and M22 at 200 mV. ``mirrored``
now places both at the VDS that M15 and M21 leave below VCN. At five points the new DC error
follows an op of the netlist within 15 nA (tt, 27 C: 13 against 22 nA, ss and sf at -40 C: 6 and -7 against
-3 and -4 nA, ff, 125 C: 86 against 90 nA, all at no load).

.. list-table:: No-load balance, 1.5 V, before and after (``pytest tests/test_balance.py``)
   :header-rows: 1

   * - Figure
     - fs, 125 C: op or dc bench
     - fs, 125 C: before
     - fs, 125 C: after
     - ff, 125 C: op
     - ff, 125 C: before
     - ff, 125 C: after
   * - VOUT
     - 1.0450 V
     - 1.0364 V
     - 1.0420 V
     - 1.0135 V
     - 1.0097 V
     - 1.0145 V
   * - Quiescent current
     - 56.8 uA
     - 49.9 uA
     - 54.0 uA
     -
     - 36.7 uA
     - 38.5 uA
   * - Gate below VIN
     - 43.9 mV
     - 35.4 mV
     - 41.4 mV
     -
     - 71.3 mV
     - 75.3 mV

The remaining 3.0 mV of VOUT come from errors that partly cancel. The followers carry the current
of M7 and M8 (1.163 and 1.134 uA, from channel-length modulation down the bias chain) where the
model takes I_B, VCP and VCN sit 6 mV high and 33 mV low, the tables give M6 in triode 38 mV more
VGS than ngspice, and M20 at 5 mV of VSD carries 45 % more in the tables. These live in the input
stack and the bias, outside the balance.

The change does not move what ``emmer size`` writes into ``ldo/devices.toml``. Rerunning the
search of the committed targets on the tables (``search.run`` with ``report.table_signal`` over the
160 candidates, as ``emmer size`` runs it ahead of its ngspice step) ranks the same eight
candidates first with the same scores, and 12 stay feasible. The no-load balance part of the
chosen candidate falls from +0.265 to +0.231 (ff, 125 C) and stays above its output-error part,
which sets the score at +0.048. What changes is the report of ``emmer size``: the
quiescent budget at fs, 125 C, 1.5 V rises from 49.9 to 54.0 uA (Mp into M32 37.8 to 41.5 uA,
error amplifier 6.9 to 7.2 uA), so the excused no-load balance at fs, 125 C is now printed as
unmet (quiescent current 54.0 uA against 50 uA).

M8 at 1 mA
~~~~~~~~~~

The operating-point table of ``emmer op`` predicted the headroom of M7 and M8 both at the balance of
the input stack, where M6 carries 2 I_B. At fs, 125 C, 1.2 V and 1 mA the output of the op sits
7.35 mV above VREF (VGS2 - VGS4), I_D2 is 1.34 uA, and M6 carries 2.42 uA, so D4 is 925 mV and M8
has 134 mV of VSD - VDsat against 186 mV predicted. ``operating.loaded_shift`` now solves the
balance of the sizing with the load added to the current of Mp, on both sides of VREF, and
``operating.shunt_margins`` predicts M4, M6 and M8 with M6 at I_B + I_D2 there. It needs the mended
pull-down: with the old one the loaded balance lies 0.75 mV below VREF.

.. list-table:: Devices on D4 at 1.2 V and 1 mA (``pytest tests/test_operating.py``)
   :header-rows: 1

   * - Device
     - Least VDS - VDsat, op (mV)
     - Where
     - Before (mV)
     - After (mV)
   * - M4
     - 167
     - sf, 125 C
     - 155
     - 164
   * - M6
     - 74
     - fs, 125 C
     - 116
     - 84
   * - M8
     - 134
     - fs, 125 C
     - 186
     - 146

The predicted shift at fs, 125 C is 8.47 mV against 7.35 mV in the op. The block of this table in
this document is written by ``emmer op`` and will show the new figures when it is next run.

Operating points
~~~~~~~~~~~~~~~~

``emmer op`` runs one operating point of ``ldo/ldo.spice`` at every corner and
temperature at VIN = 1.2 V and 1 mA, and writes the table below, which gives
each device's least VDS - VDsat and where it lies, with the margin that
``emmer size`` predicts for M1 to M8 at the same point. Where the two differ by
more than 50 mV, the table says so. The PMOS loads M9, M10, M17 and M18 and
the CA input M26 with M29 are in triode at fs and 125 C, where the VSG of a
wide lvt PMOS at 1 uA falls to a few tens of mV. The low-voltage cascodes
cannot hold there. The mirrors still work, with the errors that the sizing
models. The prediction for M8 assumes the balance I_D2 = I_B, while at fs and
125 C the output sits above VREF and I_D2 is larger, so M8 has 52 mV less
than predicted (``tests/misses``).

.. begin emmer op

.. list-table:: Least VDS - VDsat over every corner and temperature, VIN 1.2 V, 1 mA (``emmer op``)
   :header-rows: 1

   * - Device
     - Least VDS - VDsat (mV)
     - Where
     - Region there
     - emmer size (mV)
     - Note
   * - M1
     - 77
     - sf, -40 C
     - weak inversion
     - 69
     - 
   * - M2
     - 77
     - sf, -40 C
     - weak inversion
     - 69
     - 
   * - M3
     - 159
     - sf, 125 C
     - weak inversion
     - 155
     - 
   * - M4
     - 167
     - sf, 125 C
     - weak inversion
     - 164
     - 
   * - M5
     - 111
     - fs, 125 C
     - saturation
     - 116
     - 
   * - M6
     - 74
     - fs, 125 C
     - saturation
     - 84
     - 
   * - M7
     - 172
     - fs, 125 C
     - saturation
     - 186
     - 
   * - M8
     - 134
     - fs, 125 C
     - saturation
     - 146
     - 
   * - M9
     - -146
     - fs, 125 C
     - triode
     - 
     - 
   * - M10
     - -140
     - fs, 125 C
     - triode
     - 
     - 
   * - M11
     - 395
     - fs, -40 C
     - saturation
     - 
     - 
   * - M12
     - 357
     - sf, 125 C
     - saturation
     - 
     - 
   * - M13
     - 132
     - fs, 125 C
     - weak inversion
     - 
     - 
   * - M14
     - 465
     - fs, -40 C
     - weak inversion
     - 
     - 
   * - M15
     - 75
     - sf, 125 C
     - weak inversion
     - 
     - 
   * - M16
     - 83
     - fs, 125 C
     - saturation
     - 
     - 
   * - M17
     - -39
     - fs, 125 C
     - weak, triode
     - 
     - 
   * - M18
     - -33
     - fs, 125 C
     - weak, triode
     - 
     - 
   * - M19
     - 114
     - fs, 125 C
     - weak inversion
     - 
     - 
   * - M20
     - 56
     - fs, 125 C
     - weak inversion
     - 
     - 
   * - M21
     - 159
     - sf, -40 C
     - weak inversion
     - 
     - 
   * - M22
     - 88
     - fs, 125 C
     - saturation
     - 
     - 
   * - M23
     - 279
     - sf, 125 C
     - saturation
     - 
     - 
   * - M24
     - 361
     - sf, -40 C
     - saturation
     - 
     - 
   * - M25
     - 81
     - fs, 125 C
     - saturation
     - 
     - 
   * - M26
     - -35
     - fs, 125 C
     - triode
     - 
     - 
   * - M27
     - -15
     - fs, 125 C
     - triode
     - 
     - 
   * - M28
     - 127
     - ff, -40 C
     - saturation
     - 
     - 
   * - M29
     - -12
     - fs, 125 C
     - triode
     - 
     - 
   * - M30
     - 503
     - fs, 125 C
     - weak inversion
     - 
     - 
   * - M31
     - 124
     - ff, -40 C
     - saturation
     - 
     - 
   * - M32
     - 548
     - fs, 125 C
     - saturation
     - 
     - 
   * - M33
     - 64
     - fs, 125 C
     - saturation
     - 
     - 
   * - M34
     - 340
     - sf, -40 C
     - saturation
     - 
     - 
   * - M35
     - 209
     - sf, -40 C
     - weak inversion
     - 
     - 
   * - M36
     - 48
     - sf, 125 C
     - weak inversion
     - 
     - 

.. end emmer op

Compensation model
------------------

The tool sizes the compensation on the small-signal circuit of Fig. 2 of the
reference paper, with the regulator in unity gain and C_in neglected as in
Section III. The circuit has three nodes: the EA output (v1, with Gm1, R_o1
and C_o1), the output (vo, with Gm2, R_o2 and C_L) and the input of the
current amplifier (vc, with R_CA). C_FB joins v1 and vo, C_CA joins vo and vc,
and the current amplifier injects B times the current of R_CA into v1. The
tool adds C_X at node CA, the input capacitance of the current amplifier,
which is zero in the paper's model and which the later sizing uses for the
amplifier's input pole.

``src/emmer/derive.py`` solves the three node equations with sympy and writes
the coefficients of T(s) = -vout/vin into ``src/emmer/nodal.py``, which is
committed. Run ``make model`` after a change of the equations.
``tests/test_model.py`` fails while the committed module differs from a new
derivation, and it solves the node matrix directly at four frequencies as a
second check. ``model.py`` evaluates the coefficients with numpy on one
parameter record (``Params``), whose fields may be arrays.

The numerator factors exactly:

::

   T(s) = T(0) (1 + s R_CA (C_CA + C_X)) (1 - s C_FB / Gm2) / (1 + a1 s + a2 s^2 + a3 s^3)

so with C_X = 0 the two zeros and T(0) of equation (2) are exact, and only
a1, a2 and a3 are approximations. The exact a2 has six terms that equation
(2) leaves out:

::

   - B C_CA C_FB R_o1 R_o2 + C_CA C_FB R_o1 R_o2 + C_CA C_o1 R_o1 R_o2 + C_FB C_o1 R_o1 R_o2
   + C_CA C_FB R_CA (R_o1 + R_o2) + C_CA C_o1 R_CA R_o1

The first is the term of design review R3. It does not scale with C_L, so it
matters at 100 pF and fades at 1 nF. On the worked example below it is
-5124 pF^2 (times R_o1 R_o2) against 16266 pF^2 that equation (2) keeps at
100 pF, and against 162658 pF^2 at 1 nF. The exact a3 also keeps
C_CA C_FB C_o1 R_CA R_o1 R_o2, which is 20 % of a3 at 100 pF on the same
example. At the paper's own point (1 nF, Gm2,min) the exact a1, a2 and a3
lie within 0.3 %, 3.5 % and 2.0 % of equation (2) (``pytest -s
tests/test_model.py``).

``compensation.py`` holds the design equations of Section III:

.. list-table::
   :header-rows: 1

   * - Function
     - Equation
   * - ``p_dominant``, ``gbw1``, ``k1``
     - (4): -1/a1, a1/a2 and a2^2/(a1 a3)
   * - ``ke``
     - (8): a1^2/(a2 T(0))
   * - ``k1_min``, ``gm2_at_k1_min``
     - (10) and (11)
   * - ``c_fb``
     - (12), for 0 < K_IT < 4
   * - ``gm2_at_ke_min``
     - (13)
   * - ``c_ca``
     - (16)
   * - ``c_sm``
     - C_FB - C_gd, which must not be negative
   * - ``pure_miller``
     - C_FB with B C_CA = 0 for the same K_E, from (2) and (8) with the
       C_L R_o2 term of a1 dropped as in (16)
   * - ``phase_margin_from_k``, ``k_from_phase_margin``
     - Footnote 1 of Section III, tan^2(PM) = 2K/(sqrt(K^2 + 4) - K), whose
       inverse is K = sin(PM) tan(PM)
   * - ``least``
     - The least K_1 or K_E of the exact model over a Gm2 range and a set of
       C_L, and where it lies

K_1 and K_E always come from the coefficients of the denominator, by the
definitions (4) and (8). The footnote relation holds only for two poles and no
zeros, so the tool prints it for comparison and never turns a phase margin
into a K (design review R2). The phase margin of the exact T(s) is
``model.phase_margin``, the least over every unity-gain crossing.

``least`` moves R_o2 with Gm2 so that Gm2 R_o2 stays as in the parameter
record, since the gain of the pass device changes little with its current. It
evaluates 200 points spaced evenly in log Gm2, refines the least one between
its neighbours with a bounded scalar search, and reports whether the least
value lies at the low or the high end of the range.

Worked example
~~~~~~~~~~~~~~

``tests/cases/paper_example.toml`` holds the inputs of Section V: Gm1 =
140 uA/V, Gm2,min = 500 uA/V, C_o1 = 40 pF, C_gd = 5 pF, C_L = 1 nF,
B = 20, K_IT = 1 and K_ET = 1.2. The paper does not give R_o1, R_o2 or R_CA,
so the case chooses 20 Mohm (a cascoded EA output at about 3 uA a branch),
330 kohm (Mp and M32 at the 15 uA minimum load) and 20 kohm (1/gm of the
12/1 um input device of the first current amplifier near 1.5 uA), with
Gm2 up to 0.7 A/V (Mp at 50 mA) and C_L down to 100 pF. The closed forms do
not use them. The table below is the output of ``make paper``
(``emmer paper tests/cases/paper_example.toml``).

::

   Worked example of Section V, tests/cases/paper_example.toml

   Closed forms, equations (10) to (16)
     tool                                    printed     note
     C_CA = 6.20 pF                          6 pF        (16)
     C_FB = 41.3 pF                          -           (12)
     C_SM = 36.3 pF                          35 pF       C_FB - C_gd
     C_CA + C_SM = 42.5 pF                   -
     K_1,min = 1.00                          -           (10)
     C_FB pure Miller = 372 pF               250 pF      B C_CA = 0, same K_E
     C_FB pure Miller, no C_o1 = 336 pF      -           two poles

   Footnote 1, two poles and no zeros
     tool                                    printed     note
     PM at K = 1 = 51.8 deg                  52 deg
     PM at K = 2 = 65.5 deg                  65 deg
     PM at K = 1.2 = 55.5 deg                55 deg

   Exact model of Fig. 2 with the chosen R_o1, R_o2, R_CA
     tool                                    printed     note
     C_FB pure Miller, exact K_E = 379 pF    -           K_E = 1.2 at Gm2_min
     C_FB pure Miller, exact PM = 794 pF     -           PM = 54.6 deg at Gm2_min, as with C_CA
     least K_1 = 0.533                       -           Gm2 0.997 mS, C_L 100 pF
     least K_E = 1.21                        -           Gm2 0.5 mS, C_L 1000 pF, low end of Gm2
     PM at Gm2_min, C_L 100 pF = 87.4 deg    -           unity gain at 137 kHz
     PM at Gm2_min, C_L 1000 pF = 54.6 deg   55 deg      unity gain at 115 kHz
     K_1 at (11), C_L 100 pF = 0.562         -           Gm2 1.59 mS, (2) gives 1.00
     a2 left out, C_L 100 pF = -5124 pF^2    -           against 16266 pF^2 kept in (2)
     K_1 at (11), C_L 1000 pF = 0.953        -           Gm2 15.9 mS, (2) gives 1.00
     a2 left out, C_L 1000 pF = -5124 pF^2   -           against 162658 pF^2 kept in (2)

C_CA and C_SM lie 3.3 % and 3.8 % above the printed 6 pF and 35 pF, which
the paper rounded. ``tests/test_paper.py`` holds them within 5 % of a hand
recomputation with equations (12) and (16).

The pure-Miller capacitor is 372 pF against the printed 250 pF, 49 % more. No
assumption that was tried gives 250 pF. Dropping C_o1 gives 336 pF, the exact
K_E of 1.2 gives 379 pF, and C_SM = C_FB - C_gd would be 367 pF. Holding the
exact phase margin of the current-amplifier design (54.6 deg at Gm2,min and
1 nF) needs 794 pF, because the right-half-plane zero Gm2/C_FB lies close to
the crossing. Worked by hand from the same approximations, 250 pF would need
a K_E of 0.77 at 500 uA/V (46.6 deg by the footnote relation), or a Gm2,min
of 780 uA/V at K_E = 1.2.

On the exact model the worked example keeps K_E at 1.21 at its least point
(Gm2,min and 1 nF), as equation (15) predicts. K_1 does not hold. Equation
(10) gives K_1,min = K_IT = 1 at every load, while the exact minimum is 0.95
at 1 nF and 0.53 at 100 pF, near 1 mS. That is the collapse of design review
R3, and it appears with the paper's own values. The exact K_1 minimum depends
on R_CA, which the paper does not give, so the figure holds for the chosen
20 kohm only.

Check against ngspice
~~~~~~~~~~~~~~~~~~~~~

``emmer check-model`` builds the circuit of Fig. 2 from controlled sources
(``src/emmer/templates/fig2.spice.j2``): Gm1 and Gm2 as voltage-controlled
current sources, the current amplifier as R_CA with a 0 V source that senses
its current and a current-controlled source of gain B into the EA output, and
C_X at node CA when the case gives one. For each point of a Gm2 sweep it runs
two decks in ngspice 45:

* The open loop, with ``tf`` for T(0) and ``pz`` for the poles. a1, a2 and a3
  are formed from the three poles, and K_1 and K_E follow by equations (4) and
  (8). This arithmetic is written again in ``checkmodel.py`` and does not call
  the tool, so that a fault in the tool's K cannot cancel.
* The unity-gain loop, broken between VOUT (x) and the EA input (y) by a Tian
  probe: a 0 V source in series and a 0 A current source into x. The first AC
  run drives the voltage source and the second the current source. With v_x1
  the voltage at x in the first run and i_y2 the current from the probe into y
  in the second, Middlebrook's double-injection combination reduces to
  T = -(v_x1 + i_y2)/(v_x1 + i_y2 + 1). The phase margin is taken at the first
  and at the last falling 0 dB crossing, and the worse one is printed, because
  a peaked internal loop can cross 0 dB more than once. A loop with three or
  more falling crossings whose middle one is the worst is not caught on the
  ngspice side.

The tool's side is the exact model (``compensation.k1``, ``compensation.ke``
and ``model.phase_margin``, which takes the worst of every crossing). K_1 is
signed by a2 in both, so that a negative a2 cannot pass as a large K_1. The
check fails when a K differs by more than 5 % or a phase margin by more than
1 deg, when ngspice and the tool put the least K_1 of a sweep at different
ends, and when an ngspice result is missing or cannot be read.
``tests/test_checkmodel.py`` applies ``tests/faults/k1_doubled.patch`` (a
tool K_1 doubled) to a copy of the package and shows that the check then
fails with a 50 % difference.

Five cases run in CI through pytest. ``model_paper`` is the worked example with
the chosen resistances, ``model_sky130_gm1_60`` and ``model_sky130_gm1_150`` are
SKY130-like sets (Gm1 of 60 and 150 uA/V, Gm2 from 0.3 mS to 40 mS,
C_o1 = 20 pF, C_X = 0.5 pF, C_CA and C_FB by the closed forms for K_IT = 1.15
and K_ET = 1.3). ``model_below_k1_min`` and ``model_above_k1_min`` sweep the
worked example wholly below and wholly above the Gm2 of its K_1 minimum, and
both ngspice and the tool put the least K_1 at the high and at the low end.
In every case the K values agree to better than 2e-11 and the phase margins
to within 0.16 deg (``make check-model``). The table of the worked example, from
``emmer check-model tests/cases/model_paper.toml``:

::

   Fig. 2 on controlled sources against ngspice, tests/cases/model_paper.toml

        C_L       Gm2              K_1                          K_E                  PM (deg)
       (pF)      (mS)    ngspice    exact      (2)    ngspice    exact      (2)      Tian   exact
        100       0.5     0.5984   0.5984    1.372      12.66    12.66    9.128     87.38   87.38
        100    0.6851     0.5514   0.5514    1.187      15.43    15.43    11.49     89.32   89.32
        100    0.9387      0.533    0.533    1.071      18.38    18.38    14.16     90.72   90.72
        100     1.286     0.5413   0.5413    1.011      21.34    21.34    17.06     91.74   91.74
        100     1.762     0.5771   0.5771    1.003       24.2     24.2    20.05     92.49   92.49
        100     2.415      0.644    0.644    1.045      26.81    26.81    22.99     93.03   93.03
        100     3.309     0.7487   0.7487    1.141      29.11    29.11    25.75     93.42   93.42
        100     4.534     0.9016   0.9016    1.302      31.05    31.05    28.22     93.71   93.71
        100     6.213      1.118    1.118    1.543      32.64    32.64    30.35     93.92   93.92
        100     8.513       1.42     1.42    1.888      33.91    33.91    32.11     94.07   94.07
        100     11.66      1.837    1.837    2.371      34.89    34.89    33.53     94.19   94.19
        100     15.98      2.411    2.411    3.042      35.65    35.65    34.66     94.27   94.27
        100      21.9      3.199    3.199    3.968      36.22    36.22    35.52     94.33   94.33
        100     30.01      4.281    4.281     5.24      36.66    36.66    36.18     94.37   94.37
        100     41.12      5.765    5.765    6.986      36.98    36.98    36.68     94.40   94.40
        100     56.34      7.798    7.798    9.382      37.21    37.21    37.05     94.42   94.42
        100     77.19      10.59    10.59    12.67      37.39    37.39    37.33     94.44   94.44
        100     105.8       14.4     14.4    17.17      37.52    37.52    37.53     94.45   94.45
        100     144.9      19.64    19.64    23.33      37.61    37.61    37.68     94.46   94.46
        100     198.6      26.81    26.81    31.78      37.68    37.68    37.79     94.47   94.47
        100     272.1      36.64    36.64    43.36      37.73    37.73    37.88     94.47   94.47
        100     372.8       50.1     50.1    59.23      37.77    37.77    37.94     94.48   94.48
        100     510.9      68.55    68.55    80.98       37.8     37.8    37.98     94.48   94.48
        100       700      93.83    93.83    110.8      37.82    37.82    38.01     94.48   94.48
       1000       0.5      7.678    7.678    8.438      1.215    1.215    1.165     54.62   54.62
       1000    0.6851      5.738    5.738    6.299      1.644    1.644    1.578     62.30   62.30
       1000    0.9387      4.324    4.324     4.74      2.217    2.217    2.129     69.38   69.38
       1000     1.286      3.294    3.294    3.604      2.972    2.972    2.857     75.45   75.45
       1000     1.762      2.546    2.546    2.779      3.957    3.957    3.809     80.32   80.32
       1000     2.415      2.005    2.005    2.181       5.22     5.22    5.033     84.07   84.07
       1000     3.309      1.616    1.616    1.751      6.805    6.805    6.574     86.87   86.87
       1000     4.534      1.342    1.342    1.446      8.742    8.742    8.466     88.94   88.94
       1000     6.213      1.154    1.154    1.236      11.04    11.04    10.72     90.44   90.44
       1000     8.513      1.033    1.033      1.1      13.65    13.65     13.3     91.54   91.54
       1000     11.66     0.9688   0.9688    1.024       16.5     16.5    16.14     92.34   92.34
       1000     15.98     0.9535   0.9535        1      19.47    19.47    19.12     92.92   92.92
       1000      21.9     0.9859   0.9859    1.026      22.41    22.41    22.09     93.35   93.35
       1000     30.01      1.069    1.069    1.105      25.19    25.19    24.92     93.66   93.66
       1000     41.12      1.212    1.212    1.244      27.69    27.69    27.49     93.88   93.88
       1000     56.34      1.428    1.428    1.458      29.86    29.86    29.72     94.04   94.04
       1000     77.19       1.74     1.74    1.767      31.67    31.67     31.6     94.16   94.16
       1000     105.8      2.178    2.178    2.204      33.14    33.14    33.13     94.25   94.25
       1000     144.9      2.786    2.786     2.81       34.3     34.3    34.34     94.32   94.32
       1000     198.6      3.625    3.625    3.648      35.19    35.19    35.28     94.36   94.36
       1000     272.1      4.779    4.779    4.801      35.88    35.88       36     94.40   94.40
       1000     372.8      6.363    6.363    6.384       36.4     36.4    36.54     94.42   94.42
       1000     510.9      8.536    8.536    8.555      36.78    36.78    36.95     94.44   94.44
       1000       700      11.52    11.52    11.53      37.07    37.07    37.25     94.45   94.45

   least K_1 at C_L 100 pF: ngspice 0.533 at 0.9387 mS (inside), tool 0.5326 at 0.9961 mS (inside), equation (10) 1.00
   least K_1 at C_L 1000 pF: ngspice 0.9535 at 15.98 mS (inside), tool 0.9527 at 15.11 mS (inside), equation (10) 1.00

   check-model PASS (K within 5% of the exact model, PM within 1 deg)
   largest relative error: K_1 5.25e-12 (C_L 1000 pF, Gm2 30.01 mS), K_E 6.52e-12 (C_L 1000 pF, Gm2 1.286 mS); largest PM difference 0.000 deg (C_L 1000 pF, Gm2 1.286 mS)

The column (2) is equation (2) used in the definitions (4) and (8). At
100 pF it overstates K_1 by a factor of about 2 near the minimum, and ngspice
confirms the exact minimum of 0.533, against 1.00 from equation (10). The
SKY130-like set with Gm1 = 150 uA/V is worse. Its closed-form compensation
leaves K_1 at 0.043 at 100 pF and 0.3 mS, where the internal loop peaks above
0 dB and the phase margin is -36 deg in ngspice and -37.6 deg on the exact
model. The closed forms are therefore only a starting point for the SKY130
regulator, which must be sized on the exact model.

The exact model against the benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model of Fig. 2 has three nodes. On the regulator two more paths matter at the least points of
the k1 and phase_margin rows, and ``src/emmer/derive.py`` writes them into the nodal equations as
named terms, each off at zero, which leaves the paper's model for the worked example and for
``emmer check-model``:

.. list-table::
   :header-rows: 1

   * - Term
     - Path
   * - ``tau_16``, ``Gm1_16``
     - N16, the input of the second current amplifier (gates of M16 and M22). The first current
       amplifier's output and the I_D1 half of Gm1 (``Gm1_16``) pass it on their way to GATE, so its
       pole sits inside the internal loop. At B2 = 4 the gate of M22 makes it 2.4 times slower than
       at B2 = 1 (30 against 12 ns at sf, -40 C)
   * - ``G_F``, ``tau_F``
     - The minimum load M32. Its gate is D4, the gate of the shunt M6, which carries I_B + I_D2, so
       M32 copies a change of I_D2 onto the output, G_F = gm32 gm2 / gm6. The follower M4 and M6
       hold X2 in a loop through D4, which settles at gm4 gm6 / (C_D4 (gm2 + gm4)). On the committed
       netlist G_F is 58 to 90 % of Gm2 at no load, at most 18 % at 0.1 mA and 3 % from 1 mA up,
       so at light load the path adds a left-half-plane zero near the crossing

The feedforward adds zeros and its own pole but leaves the loop's poles, so ``model.exact`` takes
K from the loop's own denominator (``nodal.loop_denominator``) and ``model.transfer`` and
``model.phase_margin`` from the whole T(s). ``tests/test_model.py`` checks T(s) with every
combination of terms against a five-node matrix that has N16 and D4 as nodes of their own, and the
model with every term off against the K_1, K_E and phase margin it gave before the terms, to 1e-12.

The extraction was corrected at the same time. Three errors of the earlier mirror-ratio Gm1 showed
against an ac run with GATE and VOUT held by sources. The pair's drain conductance adds to the diode
at D1 and D2 (M1 runs at a VDS of 58 mV at sf, -40 C on point T10, where it cut the I_D1 half by a
quarter). X1 and X2 give way to the pair's current through the followers (3 to 8 %). At fs and
125 C the gate of Mp sits 41 mV below VIN, so the cascodes M9, M10 and M20 are in triode and the
diodes behind M9 and M10 conduct gm + gds. There the mirror ratios gave 42.6 uA/V against the 16.5
uA/V of the held run, and now 17.0 uA/V.

.. list-table:: Terms against a second simulation and a hand calculation, committed netlist at fs, -40 C, 1.5 V, no load (``tests/test_smallsignal.py``)
   :header-rows: 1

   * - Figure
     - Extraction
     - Check
   * - Gm1
     - 33.42 uA/V
     - 33.09 uA/V, ac run with GATE and VOUT held
   * - G_F
     - 355.1 uA/V
     - 348.5 uA/V, the same run (current of M32 into the held VOUT); 377.8 uA/V by gm32 gm2 / gm6
   * - Pole at D4
     - 1.91 MHz
     - 2.07 MHz, from the 25.8 deg lag of that current at 1 MHz
   * - Pole at N16
     - 18.44 MHz
     - 18.55 MHz by gm16 over the gates of M16 and M22 and the drains of M14, M15, M30 and M36
   * - R_CA and B
     - 193.7 kohm and 4.182
     - 193.8 kohm and 4.181, ac current into CA with GATE and VOUT held (run by hand, not in the tests)

``make agreement`` (``python -m emmer.agreement``) runs the loop and openloop benches through
``signoff sim`` on a scratch copy of the project, at the corners of the specification (so MIM high at
ss and low at ff), and compares the model at the same points, with the capacitors of each netlist at
the corner. K_1 of the model is read as the bench reads it, by the openloop bench's own fit over its
own sweep. The table below is that run on the committed netlist (C_CA 11.81 pF, C_SM 21.19 pF) and on
study point T10 (``tests/fixtures/point-t10.spice``), no load, with the figures of the model without
any term (paper), with each group alone and with both (all). ``tests/test_agreement.py`` holds every
point to 15 % on K_1 and 5 deg on the phase margin.

.. list-table:: K_1 and phase margin (deg) at no load, benches against the model (``make agreement``)
   :header-rows: 1

   * - Netlist, point, C_L
     - Bench
     - Paper
     - G_F
     - N16
     - All
   * - committed, sf, -40 C, 1.2 V, 100 pF
     - 1.681, 126.9
     - 2.540, 110.8
     - 1.664, 128.8
     - 2.470, 110.9
     - 1.629, 128.8
   * - committed, sf, -40 C, 1.2 V, 1 nF
     - 1.421, 92.5
     - 1.318, 78.6
     - 1.483, 93.5
     - 1.302, 78.3
     - 1.465, 93.3
   * - committed, ss, 125 C, 1.2 V, 100 pF
     - 1.939, 129.7
     - 3.298, 114.4
     - 1.856, 133.4
     - 3.219, 114.5
     - 1.828, 133.5
   * - committed, ss, 125 C, 1.2 V, 1 nF
     - 1.361, 94.6
     - 1.240, 80.1
     - 1.430, 93.4
     - 1.226, 79.7
     - 1.413, 93.0
   * - committed, fs, -40 C, 1.5 V, 100 pF
     - 3.606, 124.6
     - 3.409, 108.5
     - 3.518, 120.9
     - 3.340, 108.2
     - 3.459, 120.4
   * - committed, fs, -40 C, 1.5 V, 1 nF
     - 1.395, 69.9
     - 1.195, 51.4
     - 1.452, 71.2
     - 1.183, 50.9
     - 1.438, 70.8
   * - committed, ff, -40 C, 1.5 V, 100 pF
     - 2.945, 121.7
     - 2.927, 108.9
     - 2.962, 117.6
     - 2.862, 108.5
     - 2.909, 117.0
   * - committed, ff, -40 C, 1.5 V, 1 nF
     - 1.419, 68.8
     - 1.210, 51.3
     - 1.482, 70.2
     - 1.198, 50.8
     - 1.466, 69.8
   * - T10, sf, -40 C, 1.2 V, 100 pF
     - 1.060, 106.4
     - 2.002, 92.1
     - 1.039, 108.7
     - 1.814, 92.1
     - 0.980, 108.8
   * - T10, sf, -40 C, 1.2 V, 1 nF
     - 3.526, 68.7
     - 3.207, 60.1
     - 3.983, 73.7
     - 3.133, 59.9
     - 3.861, 73.6
   * - T10, ss, 125 C, 1.2 V, 100 pF
     - 1.395, 107.5
     - 2.322, 94.6
     - 1.308, 111.0
     - 2.145, 94.5
     - 1.257, 111.0
   * - T10, ss, 125 C, 1.2 V, 1 nF
     - 2.926, 66.5
     - 2.646, 56.2
     - 3.268, 68.6
     - 2.585, 55.7
     - 3.167, 68.2
   * - T10, fs, -40 C, 1.5 V, 100 pF
     - 1.536, 111.2
     - 2.296, 94.7
     - 1.460, 114.5
     - 2.122, 94.5
     - 1.402, 114.6
   * - T10, fs, -40 C, 1.5 V, 1 nF
     - 2.920, 62.4
     - 2.659, 50.8
     - 3.248, 64.7
     - 2.603, 50.3
     - 3.162, 64.2
   * - T10, ff, -40 C, 1.5 V, 100 pF
     - 1.543, 110.3
     - 2.215, 93.8
     - 1.485, 113.9
     - 2.034, 93.7
     - 1.418, 114.0
   * - T10, ff, -40 C, 1.5 V, 1 nF
     - 3.060, 59.5
     - 2.829, 48.6
     - 3.363, 62.1
     - 2.770, 48.0
     - 3.284, 61.6

All 16 points agree within the tolerance. The largest differences are 10 % on K_1 (T10, ss, 125 C,
100 pF) and 4.9 deg on the phase margin (T10, sf, -40 C, 1 nF). Without the terms the model is 9 to
19 deg low on the phase margin at every 1 nF point and up to 1.9 times high on K_1 at 100 pF, which
is the fault that the fourth design round found on the B2 = 4 points. The feedforward is what moves
the figures. The pole at N16 takes 1 to 6 % off K_1 and less than 0.6 deg off the phase margin. With G_F doubled or of the other sign the phase margin misses the bench by more than 5 deg
(84.7 and 23.0 deg against 74.6 deg at fs, -40 C, 1.5 V, 1 nF, on the netlist before the re-sizing,
``tests/test_agreement.py``).

K_1 at no load and 100 pF is sensitive to Gm1. The gain of T(s) stays near 1 from about 100 to 500 kHz there,
because the feedforward holds it up, so a few % of Gm1 move the unity-gain frequency and the fit band
with it. Before the give of X1 and X2 was counted (Gm1 5.5 % high at fs, -40 C, 1.5 V), two or three of
these points missed on the netlist before the re-sizing, by up to 22 % on K_1 and 9 deg on the
phase margin. The points where the feedforward dominates
are the ones where the openloop bench's K_1 means least. The figure of the row is still that fit, so
the sizing holds the fit.

The poles of the diodes D1 and D2 (about 5 MHz) were tried on a scratch copy of the model and left
out: they moved K_1 by up to 6 % and the phase margin by up to 3 deg, the wrong way at some points.
The loop of the follower that the bench drives also puts a pole of about 2 MHz into one half of
Gm1, which is not modelled. Away from the four
points, at fs and ff, 125 C and no load, the model now gives 107.2 deg against the bench's 108.4 deg
at fs, 125 C, 1.5 V and 1 nF (83.0 deg before the corrected Gm1), and K_E 1.96 against 2.07.

The re-sizing on the corrected model keeps B1 = 4, B2 = 1 and I_CA = 0.5 uA and moves the
capacitors from 10.95 and 24.34 pF to 11.81 and 21.19 pF (33.0 pF, 36.8 pF at the MIM high corner).
The phase margin of 55 deg no longer sets them, K_1 and K_E do: the least fitted K_1 is 1.414 (ss,
125 C, 1.2 V, no load, 1 nF) and K_E 1.372 (ff, -40 C, 1.5 V, no load, 1 nF).

Layout technology
-----------------

The cells are drawn by laygo2 on the project's own SKY130 technology in
``src/emmer/layout``. laygo2 holds the design database, the templates and the
grids. The GDS is written flat by ``emmer.layout.gds`` through ``klayout.db``,
because the GDS writer of laygo2 needs gdspy, and every port is labelled on its
metal in the top cell.

.. list-table::
   :header-rows: 1

   * - Module
     - Contents
   * - ``tech.py``
     - GDS layer map, the design rules in nm under the names of the kit's rule
       decks, and the cut sizes and enclosures
   * - ``grids.py``
     - The placement grid for MOS rows, the routing grids on li1 and met1 to
       met4 and their via templates
   * - ``templates.py``
     - Finger rows of nfet_01v8_lvt and pfet_01v8_lvt (any finger count and
       finger width, L from 0.35 um, with lvtn and the implants), n and p tap
       strips and closed rings, via stacks and the cap_mim_m3_1 plate
   * - ``straps.py``
     - Strap widths and cut counts from the current-density limits of the
       kit's technology LEF
   * - ``cells.py``
     - The generators of ``ldo_pass`` and ``ldo_cmim``, and the table of
       every cell's generator
   * - ``analog.py``
     - The generator of the four blocks of the analog core, with their
       device groups
   * - ``rules.py``
     - The layout rule script (Analog core layout)

The routing grids are uniform by default, with the tracks below. A via pad
on one track leaves the rule spacing to a wire on the next.

.. list-table::
   :header-rows: 1

   * - Grid
     - Vertical layer
     - Horizontal layer
     - Cut
     - Widths (nm)
     - Pitches (nm)
   * - li1
     - li1
     - met1
     - mcon
     - 170, 290
     - 460, 460
   * - met1
     - met2
     - met1
     - via
     - 290, 290
     - 520, 460
   * - met2
     - met2
     - met3
     - via2
     - 290, 400
     - 520, 800
   * - met3
     - met4
     - met3
     - via3
     - 400, 400
     - 800, 800

A cell generator can also build a grid with its own tracks, which the pass
device does for its straps.

``tests/test_rules.py`` compares every rule value in ``tech.py`` with the
kit's KLayout deck (``sky130A_mr.drc``) or with Magic's technology file, and
measures the geometry of a finger row against the rules that it uses
(poly extension, diffusion extension, contact to gate, contact spacing and
enclosure, well enclosure of the ring, met3 enclosure of the MIM plate).
``tests/test_grids.py`` checks wire widths, spacing between tracks and via
enclosures on every grid.

Only the pfet row and the n-tap ring are drawn in the signed-off cells. The
nfet row and the p-tap ring were run once through signoff's DRC and LVS as
probe cells (``doc/studies/template_probe.py``, four cells from 1 finger of
3 um to 6 fingers of 1 um, L from 0.35 um to 2 um), which found contacts too
close at the ring corners. That was fixed, and
``test_ring_corners_keep_cut_spacing`` holds the case. After the fix all four
probe cells were clean in DRC and LVS. To repeat the probe, run::

   .venv/bin/python doc/studies/template_probe.py /tmp/probe
   cd /tmp/probe && signoff run signoff/probe.toml --only drc,lvs

Pass device
-----------

``ldo_pass`` is Mp, pfet_01v8_lvt, W = 2280 um and L = 1 um as ``emmer size``
sets it, drawn as six rows of 38 fingers of 10 um. L = 1 um keeps the leakage at 125 C lower than at
0.35 um (design review R1). Its ports are VIN (source and n-well), VOUT
(drain) and GATE.

Pairs of rows are mirrored, so that two rows share each met1 source bus and
each met1 drain bus. An n-tap strip lies under every source bus, which keeps
every point of the p diffusion within the 15 um latch-up distance of a tap,
and a closed n-tap ring on VIN surrounds the array in its own n-well. The gate
fingers of each row are joined by a contacted poly bar, and the gate bars run
on li1 to a met1 gate strap at the left side of the array.

Four source and four drain straps on met2 cross all rows and take the current
of the met1 buses through via arrays. The source straps end on a met3 bus
above the ring and the drain straps on one below it, with a met4 bus over each
met3 bus. The ports VIN and VOUT are on these met4 buses, and GATE is on a
met1 to met4 stack on the gate strap. The straps and buses are routed on two
laygo2 grids whose tracks are the strap centres and the bus centres.

Straps
~~~~~~

Every strap and cut array is sized for 10 mA by the DC limits of the kit's
technology LEF (``sky130_fd_sc_hd__nom.tlef``), which are given at
Tj = 90 C. The limits are derated to 125 C with Black's equation (J. R. Black,
"Electromigration failure modes in aluminum metallization for semiconductor
devices", Proc. IEEE, vol. 57, no. 9, 1969): for the same lifetime,
J(T2) = J(T1) exp(Ea/(n k) (1/T2 - 1/T1)). With Ea = 0.9 eV, the upper end
for Al-Cu lines, and n = 2, the factor from 90 C to 125 C is 0.2825.

The current of each element assumes that the fingers share the load evenly
and that each bus is tapped by four straps. The generator fails when an
element is narrower, or has fewer cuts, than its current needs.

.. list-table:: Straps of ldo_pass at 10 mA and 125 C (``emmer layout ldo_pass``)
   :header-rows: 1

   * - Element
     - Current (mA)
     - Limit at 125 C
     - Needed
     - Drawn
   * - Contact column (mcon)
     - 0.088
     - 0.102 mA a cut
     - 1 cut
     - 27 cuts
   * - met1 bus, per strap
     - 0.833
     - 0.791 mA/um
     - 1.053 um
     - 1.06 um
   * - via, bus to strap
     - 0.833
     - 0.082 mA a cut
     - 11 cuts
     - 51 cuts or more
   * - met2 strap
     - 2.5
     - 0.791 mA/um
     - 3.16 um
     - 5.70 um
   * - via2, strap to met3 bus
     - 2.5
     - 0.136 mA a cut
     - 19 cuts
     - 182 cuts
   * - met3 and met4 bus
     - 10
     - 1.921 mA/um
     - 5.21 um
     - 5.21 um
   * - via3, met3 to met4 bus
     - 10
     - 0.136 mA a cut
     - 74 cuts
     - 1573 cuts

The gate strap carries only the charge of the gate, so it is drawn 0.8 um
wide and not sized for current.

Drive, wiring and capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below were measured on the earlier placeholder of 2400/1 um (six
rows of 40 fingers), before ``emmer size`` set Mp to 2280/1 um. The drive
scales with the width, so the sized device gives about 5 % less current at
the same gate voltage, which the dropout figures of the regulator above
include. They were made with ngspice 45 on the schematic netlist and on
the netlist that signoff extracts with wire resistance (``parasitics = "rc"``
for ``ldo_pass``). The schematic figures at tt come from
``doc/studies/pass_drive.spice`` run from ``doc/studies`` with
``ngspice -b pass_drive.spice`` (the deck reads the kit from ``$PDK_ROOT``,
so set it when you run the deck outside ``make``), and the other corners from copies of that
deck with the ``.lib`` section changed. For the extracted figures, run
``signoff extract signoff/ldo.toml ldo_pass`` and change the ``.include`` of
the deck to ``../../build/extracted/ldo_pass.spice``. That run takes about six
minutes and gave 18.86 mA at 200 mV and 97.2 mV at 10 mA at tt, 27 C. The
finger-node drops and the sf figures of the extracted netlist come from
scratch decks of the same kind, which are not committed.

.. list-table:: Gate at 0 V, VIN 1.2 V, schematic
   :header-rows: 1

   * - Corner
     - Current at VSD = 200 mV, -40 / 27 / 125 C (mA)
     - VSD at 10 mA, -40 / 27 / 125 C (mV)
   * - tt
     - 21.9 / 20.5 / 19.3
     - 79.7 / 88.1 / 96.3
   * - ss
     - 18.0 / 17.6 / 17.2
     - 96.0 / 102.4 / 108.2
   * - ff
     - 25.4 / 23.1 / 21.2
     - 69.6 / 78.5 / 87.7
   * - sf
     - 15.7 / 16.0 / 16.1
     - 110.0 / 112.7 / 115.3
   * - fs
     - 26.9 / 24.2 / 21.9
     - 66.3 / 75.5 / 85.1

The weakest point is sf (slow PMOS), which needs 115 mV at 125 C for 10 mA
on the schematic and 125 mV on the extracted netlist, against the 200 mV
dropout limit. These figures assume that the error amplifier pulls the gate
down to 0 V, which is not known yet.

The straps add 0.83 ohm in series (0.41 ohm on the source side and 0.41 ohm
on the drain side), or 8.3 mV at 10 mA, read from the finger nodes of the
extracted netlist at tt and sf. Each finger carries 41.3 uA to 42.5 uA of the
10 mA. Note that the extracted resistors have no temperature coefficient, so
the drop at 125 C is higher than these figures.

.. list-table:: Capacitance at GATE, VIN 1.2 V, VOUT 1.0 V, tt, 27 C, schematic
   :header-rows: 1

   * - Load
     - VSG (V)
     - C at GATE (pF)
     - C_gd (pF)
   * - 10 mA
     - 0.93
     - 15.0
     - 1.75
   * - 15 uA
     - 0.32
     - 5.0
     - 0.050

The extracted netlist adds the wiring of the gate strap: 15.5 pF at GATE and
2.44 pF of C_gd at 10 mA, and 5.45 pF and 0.23 pF at 15 uA (same run as
above).

At VIN = 1.2 V and 10 mA the pass device is in triode, so C_gd is far larger
than in saturation. Over the corners and temperatures it spans 0.57 pF
(sf, -40 C) to 4.6 pF (fs, 125 C), and C at GATE 14.0 pF to 16.6 pF. At
VIN = 1.5 V and 10 mA, C_gd is 0.074 pF. The first budgets of the plan
(C_o1 15 to 25 pF, C_gd 0.02 to 0.2 pF) therefore do not hold for this
device. The sizing tool must take C_o1 and C_gd from the device table at every
load, corner and input voltage, and take C_FB as C_SM plus the C_gd of the
point.

The off-current of the same device at 125 C is in the design review, section
"Leakage of Mp against the M32 sink".

Compensation capacitor
----------------------

``ldo_cmim`` is C_SM, one cap_mim_m3_1 plate of 114.06 um by 114.06 um with
the ports TOP (capm, through via3 to met4) and BOT (met3). The kit's model
gives C = 2.0 fF/um2 (W + 0.15 um)(L + 0.15 um) at the nominal corner, which
is 26.09 pF. Neither the KLayout deck nor Magic's rules limit the size of a
capm plate, so the capacitor is not split into units.

The top plate is reached by met4 strips 1.2 um wide on a 9 um pitch, joined
by a bar along one edge, instead of a full met4 plate. Magic counts met4 over
met3 as coupling between TOP and BOT beside the MIM device. On the 20 pF cell
that came first, the full plate gave 845 fF of it and the strips 283 fF.

``tests/test_cmim.py`` extracts the cell with ``signoff extract``, reads W
and L of the MIM device, and simulates the extracted netlist in ngspice at tt
(1 MHz AC, BOT and substrate grounded). At 114.06 um the device alone gives
26087.8 fF, equal to the hand calculation of 26019.4 fF of area, 68.4 fF of
perimeter and 0.045 fF of corners, and the whole netlist 26464.3 fF, which is
the device with 376.5 fF of wiring (``pytest -s tests/test_cmim.py``).

Analog core layout
------------------

The error amplifier, the B2 mirrors, the first current amplifier and the bias
are four blocks, each drawn by ``emmer.layout.analog.block`` from the device
table alone. Each block has a schematic of its own (``ldo/ldo_ea.spice`` and
so on), which ``emmer netlist`` writes from the same table and the same device
lines as ``ldo/ldo.spice``. The top netlist stays flat until the top cell is
laid out.

.. list-table:: Blocks of the analog core
   :header-rows: 1

   * - Cell
     - Devices
     - Ports
   * - ``ldo_ea``
     - M1 to M8
     - VIN VSS VREF VFB PB D1 D2 D4
   * - ``ldo_b2``
     - M9, M10, M13 to M22
     - VIN VSS VCP VCN D1 D2 N16 GATE
   * - ``ldo_b1``
     - M26 to M31, M35, M36
     - VIN VSS VCP VCN IBIAS CA N16
   * - ``ldo_bias``
     - M11, M12, M23 to M25, M32 to M34
     - VIN VSS IBIAS PB VCN VCP D4 VOUT

The devices of a block are placed in groups, listed in ``analog.GROUPS``. A
matched group shares one unit finger (model, W and L), and its fingers are
interleaved so that every device has its centroid at the centre of the group.
A group of one row is a pattern followed by its mirror image; a group of two
rows has the second row turned by 180 degrees. Where a device of a matched
group has an odd number of fingers, every unit of the group is drawn as two
fingers of half its width. Every row of a matched group ends in a dummy finger
at both sides, of the units' W and L, with its gate, source and drain on the
body rail.

.. list-table:: Matched groups
   :header-rows: 1

   * - Cell
     - Group
     - Devices
     - Rows
     - Finger W/L (um)
   * - ``ldo_ea``
     - pair
     - M1, M2, M3, M4 (cross-quad)
     - 2
     - 2.5/1
   * - ``ldo_ea``
     - shunts
     - M5, M6
     - 1
     - 0.5/8
   * - ``ldo_ea``
     - loads
     - M7, M8
     - 1
     - 5/2
   * - ``ldo_b2``
     - b2_mirror, b2_cascode
     - M16, M22 and M15, M21
     - 1 each
     - 2.5/2 and 2.5/1
   * - ``ldo_b2``
     - mirror_d1, cascode_d1
     - M17, M13 and M9, M14
     - 2 each
     - 10/1
   * - ``ldo_b2``
     - mirror_d2, cascode_d2
     - M18, M19 and M10, M20
     - 2 each
     - 10/1
   * - ``ldo_b1``
     - b1_sink, b1_sink_cascode
     - M28, M31 and M35, M36
     - 1 each
     - 5/8 and 5/1
   * - ``ldo_b1``
     - b1_cascode, b1_mirror
     - M27, M30 and M26, M29
     - 1 each
     - 5/1 and 1/2
   * - ``ldo_bias``
     - nbias
     - M23, M24
     - 1
     - 5/8

The other devices of ``ldo_bias`` (M11, M12, M25, M32 to M34) are single
rows with a dummy at each end, and are not in common centroid.

Every finger is an island of its own on the row's placement grid, at a pitch
of L + 0.9 um, with one implant drawn over the whole row. The gate is
contacted at the top of the finger. Gate, source and drain rise on met1
columns to met2 tracks in a channel above the row, one track a net with the
body rail nearest the fingers. Nets that leave the row, and every port, go on
met3 spines at the right of the block, and the ports are pinned on the
spines. A tap strip runs under every row and joins the ring at its left side.

The NMOS rows come first, then the PMOS rows in one n-well. An n-tap ring on
VIN surrounds the PMOS rows inside the n-well, and a p-tap ring on VSS
surrounds the whole block. The figures below are from ``signoff run
signoff/ldo.toml --only drc,lvs,pex`` on the committed table, where all six
laid-out cells were clean in DRC (KLayout deck and Magic), LVS and PEX.

.. list-table:: Size of the blocks (signoff run --only drc,lvs,pex)
   :header-rows: 1

   * - Cell
     - Rows
     - Fingers with dummies
     - Area (um2)
     - Wiring (fF)
   * - ``ldo_ea``
     - 4
     - 40
     - 2451.2
     - 313.2
   * - ``ldo_b2``
     - 10
     - 124
     - 5793.4
     - 1034.3
   * - ``ldo_b1``
     - 4
     - 58
     - 4608.1
     - 567.4
   * - ``ldo_bias``
     - 7
     - 37
     - 6468.8
     - 605.8

Note that the halved fingers (0.5 um for M5 and M6, 2.5 um for the pair and
for M15, M16, M21 and M22) can fall in other model bins than the fingers of
the schematic. LVS merges the parallel fingers and compares the summed width,
so the two netlists agree, but the extracted block is not expected to
simulate exactly like the schematic. No bench runs on the extracted blocks
yet.

Layout rule script
~~~~~~~~~~~~~~~~~~

``make layout-rules`` runs ``python -m emmer.layout.rules`` on the GDS of the
four blocks and of ``ldo_pass``. It prints one PASS or FAIL line a rule and
cell, and exits with 1 on any failure or on a GDS or cell that it cannot
read. CI runs it after the build.

.. list-table::
   :header-rows: 1

   * - Rule
     - Cells
     - Passes when
   * - label
     - blocks
     - every gate (poly over diffusion) holds exactly one unit label on
       text 83/44, the device name or DUMMY
   * - size
     - blocks
     - the summed W of each device is the table's W times its fingers, within
       1 nm a gate, every L is the table's, and a matched group has one W/L
   * - centroid
     - blocks
     - the centroids of every two devices of a matched group differ by less
       than one 5 nm grid step in x and in y
   * - dummies
     - blocks
     - the nearest gate beyond each end of every row of a matched group is a
       dummy of the units' W and L
   * - ring
     - blocks
     - a p-tap polygon with a hole holds every gate and is joined up to met4
       to the VSS port label only, and an n-tap ring inside the n-well holds
       every gate in the n-well and is joined to VIN only
   * - strap
     - ``ldo_pass``
     - every met2 strap is as wide as its share of 10 mA needs at 125 C, the
       share being 10 mA over the straps of its net, and the met3 and met4
       buses of VIN and VOUT are as wide as 10 mA needs

The rule script trusts the unit labels that the generator places: a finger
wired to the wrong net under a correct label is caught by LVS, not by the
script. The planted faults ``no_guard_ring``, ``pair_not_centroid``,
``no_dummies`` and ``narrow_pass_strap`` in ``tests/faults`` are each applied
by signoff to a copy, rebuilt, and must make the rule script fail.
