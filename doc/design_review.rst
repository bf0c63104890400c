Design review
=============

The regulator is a capacitor-free 10 mA LDO on SKY130 (1.2 V to 1.5 V in,
1.0 V out) built from nfet_01v8_lvt and pfet_01v8_lvt devices, with the
circuit of Section IV of "A 50-mA 1-nF Low-Voltage Low-Dropout Voltage
Regulator for SoC Applications" (Giustolisi, Palumbo and Spitale, ETRI
Journal, 2010), cited below as the reference paper. The first review of the
plan, made before design work, found the faults R1 to R7 below, the second
round after the first layout found R8 and R9, and the third round, on the
change to the reference paper's operating point (a fixed minimum load, B1 and
B2 from a search, the no-load balance and the class-AB range), found R10 to
R13. The table gives the test or run that covers each.

So far the repository, CI, the laygo2 technology, the tool's small-signal
model and design equations with their check against ngspice, the DC sizing of
the whole regulator (``emmer size``), its compensation on the exact model, its
schematic and the dc, loop, openloop and caps benches are built, with the pass
device (2280/1 um) and C_SM laid out. The time-domain and mismatch benches and
the layout of the rest are not, so for some
findings the covering test is not written yet. It is named in the table by
its signoff row or sizing constraint, and a later issue fills it in.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 32 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Mp of 1200/0.35 um with its gate at VIN leaks 51 uA (tt) to 500 uA
       (fs) at 125 C and 1.5 V, against a 15 uA sink, so VOUT rises and iq
       fails at no load.
     - High
     - Sizing checks the off-current of Mp at fs and ff, 125 C and 1.5 V
       with the gate at the highest EA output, and picks L from leakage
       against drive. The leakage enters the current budget and C_o1. The EA
       output must reach VIN, and the M32 sink absorbs the leakage.
     - The constraints ``mp_drive``, ``mp_off_current``,
       ``ea_output_high`` and ``quiescent_current`` of ``emmer size`` at every
       corner, temperature and input voltage, each with a case just past its
       limit in ``tests/test_sizing.py``, and the signoff row iq on the
       schematic. The iq row misses at fs and 125 C (78.0 uA), where Mp
       leaks 21 to 24 uA, and stays open with its attempts in doc/design.rst.
       Not written yet: the startup row and the no-load crossing run
       (emmer:corners:crossings).
   * - R2
     - K = sin(PM) tan(PM) gives K_1 = -2.0 at 10 mA and 1 nF, where
       a2^2/(a1 a3) is 2.1, because the loops have zeros.
     - High
     - K_1 and K_E are taken from the poles, by equations (4) and (8) of the
       reference paper. The controlled-source model gets them from the
       pole-zero analysis of ngspice and the openloop bench from a fit of
       T(s). Phase margin is compared only with phase margin, and the locked
       k1 row was rewritten before it landed.
     - On the model: ``emmer check-model`` takes K_1 and K_E from the poles
       of ngspice's pole-zero analysis and compares phase margin only with
       phase margin (``tests/test_checkmodel.py``, every case).
       ``test_footnote_relation_disagrees_with_poles`` shows a point where
       the footnote relation gives 21.8 from the phase margin against a K_E of
       12.7 from the poles. On the regulator: the openloop bench fits T(s)
       and prints k1 and ke from the poles (``tests/test_openloop.py``), and
       ``tests/test_stability.py``
       (``test_footnote_relation_disagrees_on_the_regulator``) shows, at
       tt, 27 C, 10 mA and 1 nF, K_E of 4.95 from the poles against 573 from
       the phase margin of 99 deg. The signoff row k1 is met on the schematic
       at every point (least 1.361 on the present design, 1.154 on the first
       schematic).
   * - R3
     - The exact K_1 minimum is 0.46 at 100 pF, and the small C_gd of Mp
       with a 20 to 40 MHz current-amplifier pole gives 0.92 to 0.99, against
       K_IT = 1.
     - High
     - The tool sizes on the exact nodal model over 100 pF to 1 nF, every
       Gm2 and every corner, with the input poles of the current amplifiers,
       to K_1 of at least 1.15 and K_E of at least 1.3. Gm1 is free below
       about 0.4 Gm2,min so that C_CA + C_SM fits 50 pF at the MIM high
       corner. The closed forms remain the starting point.
     - On the model: ``tests/test_model.py``
       (``test_a2_term_left_out_at_100pF``, which shows the term at 100 pF on
       the worked example, and ``test_a2_is_equation_2_and_the_terms_left_out``)
       and ``tests/test_compensation.py``
       (``test_exact_k1_minimum_collapses_at_100pF``, exact K_1 minimum of
       0.53 at 100 pF against 1.00 by equation (10)). On ngspice:
       ``tests/test_checkmodel.py`` (``test_k1_minimum_collapses_at_100pF``
       and ``test_sweep_ends``). On the regulator: ``emmer size`` sizes C_CA
       and C_SM on the exact model with C_X and the regulator's own
       parameters at every point to K_1 of 1.15 and K_E of 1.3, as the openloop
       bench's fit reads them from the model, with the pole at N16 and the
       feedforward of M32 (least 1.414 and 1.372 on the present design). On the first schematic (B = 16)
       ``tests/test_stability.py`` (``test_k1_collapse_at_100pF_and_the_sizing``)
       showed the closed forms leaving the exact K_1 at 100 pF at 1.010
       against 1.156 by equation (10). On the present design (B1 = 4, B2 = 1)
       the exact K_1 at 100 pF lies above equation (10), so that case is now
       a listed miss. C_CA + C_SM is 36.8 pF at the MIM high corner. The
       signoff rows k1, phase_margin and ccomp are met on the schematic; on
       the extracted netlist they wait for the layout.
   * - R4
     - At 125 C the drain-source voltage of M3 (VGS3 + VGS5 - VREF) is 7 to
       40 mV against a VDsat of about 75 mV, so I_D1 grows to 3 to 7 uA and
       Iq to 60 to 120 uA.
     - High
     - Follower saturation, input-pair headroom and M7 headroom are named
       constraints checked at every corner and temperature. M5 and M6 are
       long and narrow, M32 has their L, and the current budget uses I_D1 at
       each corner.
     - The constraints ``follower_saturation``, ``input_pair_headroom`` and
       ``source_headroom`` of ``emmer size``, with the body effect of M1 to
       M4, each with a case just past its limit in ``tests/test_sizing.py``.
       ``emmer op`` and ``tests/test_operating.py`` compare the predicted
       margins of M1 to M8 with ngspice at every corner (within 40 mV). The
       least VDS3 - VDsat3 is 162 mV (sf, 125 C).
   * - R5
     - With M32 on M5 (I_B + I_D1), the sink falls from 19 to 11 uA when
       VFB rises by 100 mV, so the class-AB help works backwards.
     - Medium
     - M32 mirrors M6 (I_B + I_D2). The input polarities are fixed with M1
       and M4 on VREF and M2 and M3 on VFB.
     - ``tests/test_sink.py``: the M32 current rises from 8.4 to 13.4 uA as
       VFB - VREF goes from -20 to +20 mV, and a copy patched with
       ``tests/faults/m32_on_m5.patch`` (M32 on the gate of M5) fails the same
       test. Not written yet: the signoff row overshoot.
   * - R6
     - Sweeping load and capacitor with ``at`` made about 700 bench runs and
       560 more for the faults, so model loading alone took about 84 CPU
       minutes (42 minutes on 2 cores) against a 60-minute CI budget.
     - High
     - The benches step through loads and capacitors inside one run, and
       ``at`` keeps only temperature and input voltage. Monte Carlo runs 40
       samples at tt in CI and more behind ``make mc``. This gives about 210
       main runs and 85 for the faults.
     - The stage times that ``.ci/run`` prints, recorded in doc/ci.rst. The
       bench stages are not built yet, so their share of the budget is still
       the estimate of about 50 CPU minutes.
   * - R7
     - The DC current of the first current amplifier (B1 I_CA, about
       7.5 uA) with a 12 % mirror error refers to the input as about 70 mV
       at 3 sigma, against 15 mV.
     - Medium
     - The tool predicts abs(mean) + 3 sigma from every contributor before
       it writes the device table. The first current amplifier runs in
       strong inversion with large current sources off node CA, and the
       capacitance at node CA is bounded.
     - ``emmer size`` prints the predicted output error with every
       contributor (``src/emmer/mismatch.py``), and
       ``tests/test_offset.py`` holds it within a factor of 1.5 of the
       40-sample Monte Carlo (12.8 mV against 13.1 mV on the present design,
       29.3 mV against 30.9 mV on the first schematic). On the first
       schematic the first current amplifier gave 94 % of the variance and
       the row missed at 30.9 mV. With B1 I_CA of 2 uA and four fingers of
       M26 it gives about 70 %, and output_error/schematic is met at 13.1 mV.
       The prediction is printed and scored by the search, not yet held as a
       constraint. Not written yet: the fault pair_half_width.
   * - R8
     - A 1/4 um input pair has a gm/ID of about 8 /V against about 25 /V for
       20/1 um, so a 1 mV shift in a PMOS mirror device moves the input by
       1.07 mV instead of 0.36 mV, and four 10/1 um mirror devices alone give
       22 mV at 3 sigma.
     - High
     - M1 to M4 stay in weak inversion, and the small Gm1 comes from the
       bias current and B2. The output-error prediction scales every mirror
       term by its gm/ID against that of M1.
     - ``emmer size`` sizes M1 to M4 from gm/ID = 24 at tt and 27 C (3
       fingers of 5/1 um at 1 uA). ``tests/test_mismatch.py`` checks the
       scaled mirror terms against dc runs with a 1 mV source in the gate of
       M19, M13, M1 and others (within 5 %, limit 20 %); the mirrors and the
       pair give 6 % of the variance.
   * - R9
     - At sf and -40 C a 1/4 um M1 has a VDS of 161 mV against a VDsat of
       168 mV, and the lower X1 leaves M5 at 249 to 313 mV against a VDsat of
       297 to 398 mV at ss, ff and fs. M32 works at VOUT and sinks 17 to
       21 uA.
     - High
     - Wide and long loads keep M1 in weak inversion. Shunt saturation is a
       named constraint, the input-pair constraint also asks for 4 kT/q, and
       M32 is budgeted at its own VDS.
     - ``tests/test_sizing.py`` (``test_quarter_micron_pair_fails``): a
       1/4 um pair makes ``emmer size`` fail on shunt_saturation, naming the
       corner. ``tests/test_operating.py``
       (``test_stack_saturated_where_the_review_asked``) shows M1, M5 and M6
       in saturation at sf, -40 C and at ss, ff and fs, 125 C, at 1.2 V. The
       quiescent current takes M32 at VOUT from the tables.

   * - R10
     - A 1.83 mm Mp sized at VIN 1.2 V and VOUT 1.0 V carries 9.63 mA at the
       dropout row's own point (VIN 1.19 V, VOUT 0.99 V) at sf, -40 C, and
       9.23 mA with the 8.3 mV strap drop of the extracted pass cell.
     - High
     - Mp is sized at VIN 1.19 V and VOUT 0.99 V with the 0.83 ohm of the
       straps and a drive margin of 1.05, at the weakest corner and
       temperature, with the gate at the lowest voltage that the pull-down
       reaches there (ea_output_low).
     - ``tests/test_sizing.py``: Mp at the row's own point with the straps
       comes out wider than at 1.2 V and 1.0 V. The dc bench prints
       gate_low_mv, which ``tests/test_balance.py`` compares with the
       prediction at sf, -40 C, and the dropout/schematic row of signoff.
   * - R11
     - At fs, 125 C, 1.5 V the gate must sit within 20 mV of VIN for Gm2,min,
       which puts the pull-up in triode, raises I_D2 and with it M32, so the
       quiescent budget, VOUT and Gm2,min cannot be met one at a time.
     - High
     - ``emmer size`` solves the no-load balance at fs and ff, 125 C, 1.5 V as
       one operating point (Mp from the combined-model tables at the gap, the
       pull-up in triode, M32 on I_B + I_D2) and holds the quiescent current,
       VOUT and Mp's gm against sink.gm_over_current times I_L,min there as
       the constraint no_load_balance. The leakage replica is gone.
     - ``tests/test_sizing.py`` (each part just past its limit) and
       ``tests/test_balance.py`` (the balance against the dc bench at fs,
       125 C, 1.5 V). The balance at fs, 125 C is excused in the targets
       because the quiescent current there is out of reach; the iq/schematic
       row of signoff carries it.
   * - R12
     - The gate swing of Mp from 1 mA to 10 mA is 304 mV (sf, -40 C) to 586 mV
       (fs, 125 C), and an ea_drive bench with the gate at its no-load voltage
       misstates the amplifier's drive there.
     - Medium
     - The ea_drive bench holds the gate at its 1 mA and 10 mA voltages at
       every corner and VIN and prints the quiescent and peak currents and
       class_ab_ratio.
     - ``tests/test_ea_drive.py`` (the pull-up against B2 / 2 I_D2 exp(V_D /
       n U_T) at tt, 27 C) and the stretch row class_ab_ratio. The excursion
       model that uses these currents is not built yet.
   * - R13
     - The 11 mV output-error estimate for B1 = 5 and B2 = 4 scaled the first
       schematic, whose fast path took 1.8 us. At tau = 0.3 us the gain from
       M26 to VOUT is about 2.6, and M26 with M29 give about 13 mV.
     - Medium
     - The search scores each candidate's output error at its own I_CA, B1,
       B2 and device sizes from the tables, and the chosen one is predicted
       again on its ngspice operating point.
     - Partly. The output_error/schematic row is met (13.1 mV over 40
       samples, 13.9 mV over 300 in ``make mc``, against 12.8 mV predicted).
       The trade against the speed of the fast path needs the excursion
       model, and the output-error prediction is printed and scored, not held
       (pending row emmer:tool:sizing).

Leakage of Mp against the M32 sink
----------------------------------

With no external load, the whole current of Mp flows into M32, which sinks
5 (I_B + I_D2), or 10 I_B at balance. When Mp leaks more than that, VOUT must
rise until I_D2 is large enough. The second review of the plan (issue 6) put
this rise at 49 to 94 mV for an Mp that leaks 30 to 45 uA with its gate at VIN
(ff or fs, 125 C, VIN 1.5 V), so VOUT would settle at 1.05 to 1.09 V against
the 1.05 V limit of the startup row. The sizing flow compares the leakage
with the sink current but does not check this rise, and a larger static M32
would spend the 50 uA budget at every corner.

Measurement
~~~~~~~~~~~

The deck doc/studies/mp_leakage.spice holds the placeholder pass device
(sky130_fd_pr__pfet_01v8_lvt, W = 10 um, L = 1 um, m = 240) with its drain
at 1.0 V and its source and body at 1.5 V, and sweeps its gate from VIN down
to VIN - 0.2 V at 27 C and 125 C. It also sweeps one input device of the
class-AB pair (nfet_01v8_lvt, W = 16 um, L = 1 um, source at 0.65 V, drain
at 1.05 V) at 125 C. It was run with ngspice 45 in batch mode, one thread and
one corner a run, from the repository root:

.. code-block:: sh

   for corner in tt ff fs; do
       sed "s/sky130.lib.spice tt$/sky130.lib.spice $corner/" \
           doc/studies/mp_leakage.spice | ngspice -b
   done

Off-current of the placeholder Mp into VOUT (uA, VIN 1.5 V, drain 1.0 V):

.. list-table::
   :header-rows: 1

   * - Corner
     - Gate at VIN, 27 C
     - Gate at VIN - 0.1 V, 27 C
     - Gate at VIN, 125 C
     - Gate at VIN - 0.1 V, 125 C
   * - tt
     - 0.0065
     - 0.095
     - 1.75
     - 11.1
   * - ff
     - 0.071
     - 0.93
     - 8.96
     - 48.2
   * - fs
     - 0.36
     - 3.94
     - 25.4
     - 121

Note that fs is fast PMOS in this kit, which is why it leaks most. The input
device shows a subthreshold slope n VT of 42.5 mV at 10 nA, 48.8 mV at 1 uA
and 54.7 mV at 5 uA at 125 C, the same to within 0.2 mV in the three corners.

Analysis
~~~~~~~~

M4 carries I_B and shares node X2 with M2, so in weak inversion equation (17)
of the reference paper (Section IV.1) becomes I_D2 = I_B exp(V_D / n VT),
with V_D = VFB - VREF. The sink must take the leakage, so
I_D2 = I_leak / 5 - I_B and V_D = n VT ln(I_D2 / I_B). With VFB tied to VOUT,
VOUT = 1.0 V + V_D. The hand figures use n VT = 42.5 mV, the deep
subthreshold slope, which is a lower bound for an input device of any width.
The deck also reads V_D directly as the VGS difference of its input device at
I_B and at I_D2, which includes moderate inversion. Where the leakage is below
10 I_B, the static sink takes it and VOUT stays at VREF.

.. list-table:: No external load, 125 C, VIN 1.5 V
   :header-rows: 1

   * - Corner, gate
     - Leakage (uA)
     - I_B (uA)
     - I_D2 (uA)
     - I_D2 / I_B
     - V_D by hand (mV)
     - V_D from deck (mV)
     - VOUT (V)
   * - tt and ff, VIN
     - 1.75, 8.96
     - 1 and 1.5
     - static sink
     -
     - 0
     - 0
     - 1.000
   * - fs, VIN
     - 25.4
     - 1
     - 4.08
     - 4.08
     - 60
     - 71
     - 1.060 to 1.071
   * - fs, VIN
     - 25.4
     - 1.5
     - 3.58
     - 2.38
     - 37
     - 45
     - 1.037 to 1.045
   * - tt, VIN - 0.1 V
     - 11.1
     - 1
     - 1.22
     - 1.22
     - 8
     - 10
     - 1.008 to 1.010
   * - ff, VIN - 0.1 V
     - 48.2
     - 1
     - 8.64
     - 8.64
     - 92
     - 113
     - 1.092 to 1.113
   * - ff, VIN - 0.1 V
     - 48.2
     - 1.5
     - 8.14
     - 5.43
     - 72
     - 90
     - 1.072 to 1.090
   * - fs, VIN - 0.1 V
     - 121
     - 1
     - 23.2
     - 23.2
     - 134
     - 178
     - 1.134 to 1.178
   * - fs, VIN - 0.1 V
     - 121
     - 1.5
     - 22.7
     - 15.1
     - 116
     - 157
     - 1.116 to 1.157

At tt with the gate 0.1 V below VIN and I_B = 1.5 uA the static sink still
takes the leakage. The case's own arithmetic (49 to 72 mV at 1.5 uA, 72 to
94 mV at 1 uA, with n VT = 45 mV) follows from the same expression.

The case holds for the placeholder Mp at fs. With the gate at VIN, VOUT
reaches 1.06 to 1.07 V at I_B = 1 uA, past the 1.05 V limit, and 1.037 to
1.045 V at I_B = 1.5 uA, which leaves 5 to 13 mV for offset and for the
growth of I_D1 of R4. At ff the placeholder leaks 9.0 uA, below the static
sink, so VOUT does not rise, although at I_B = 1 uA the margin is only 1 uA.
The placeholder leaks less than the 30 to 45 uA of the case, so the case's
1.05 to 1.09 V is reached only at I_B = 1 uA. If the EA output stops 0.1 V
short of VIN, VOUT passes 1.05 V at ff and fs for both bias currents.

The hand figures take M32 as exactly 5 times M6 and M4 as carrying exactly
I_B, and leave out the offset of the error amplifier. The drain of Mp is held
at 1.0 V rather than at the raised VOUT. With the vout source of the same deck
set to 1.07 V, fs at 125 C gives 24.7 uA, 2.5 % less, which does not change
the result. The corners ss and sf, -40 C, VIN 1.2 V and the regulator itself
were not simulated, because the regulator is not built.

Status
~~~~~~

Built. ``emmer size`` carries VOUT at no external load as the named
constraint ``vout_noload`` (at most 1.04 V, with 10 mV of margin for its
model) at every corner, temperature and input voltage, and the regulator has
the leakage sink of the plan: the replica MR1 of Mp held off, mirrored by MR2
and MR3 into VOUT at 1.5 times the leakage of Mp. On the schematic VOUT at no
load is at most 1.035 V (fs, 125 C, 1.5 V, dc bench), and the sizing predicts
1.020 V there (``tests/test_sizing.py``, ``test_vout_at_no_load_against_dc``,
which tests/misses lists because the prediction is 43 % low on the rise).
The scale of the sink is the choice between this figure and the quiescent
current at fs and 125 C, which stays open (doc/design.rst, Quiescent current
at fs and 125 C).

Gate-drain capacitance of Mp in dropout
---------------------------------------

The plan budgets C_gd of Mp at 0.02 to 0.2 pF, so that C_SM is almost all of
C_FB. That holds only in saturation. At VIN = 1.2 V and 10 mA the placeholder
Mp (2400/1 um) sits in triode with VSD = 200 mV, and its C_gd on the schematic
is 1.75 pF at tt and 27 C, 0.57 pF at sf and -40 C, and 4.6 pF at fs and
125 C. The extracted netlist adds the wiring and gives 2.44 pF at tt. At
VIN = 1.5 V the schematic gives 0.074 pF. Mp also loads the EA output with
13.4 pF (tt, VIN 1.5 V) to 16.6 pF (fs, 125 C, VIN 1.2 V) at 10 mA and about
5 pF at 15 uA, so C_o1 varies about 3 to 1 with the load and sits at the low
end of, or below, the 15 to 25 pF of the first budgets. The figures and the decks that made them are in doc/design.rst,
section "Drive, wiring and capacitance".

The sizing tool must therefore take C_o1 and C_gd of Mp at every load, corner
and input voltage, with C_FB = C_SM + C_gd, when it searches the least K_1 and
K_E (R3). This is not built yet and is carried by the pending row
emmer:tool:sizing.
