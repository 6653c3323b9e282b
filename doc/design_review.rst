.. ------------------------------------------------------------------
.. design_review.rst  Design review record of the JUNCO plan
.. ------------------------------------------------------------------

=============================
JUNCO design review record
=============================

1. Findings of the plan review
==============================

The plan was reviewed before design, from the specification and the plan
alone, and fixed for every finding. The table below keeps each finding in
the project's terms with the run that covers it. A run marked "CI" is part
of every ``signoff run``; a recorded run is made by ``make records`` and its
figure is quoted with the run. CI figures are from ``signoff run signoff/junco.toml`` on a clean clone of commit a3ba9de, and recorded figures from ``make records`` on the same commit.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 28 35

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - DR1
     - Two CMFB amplifiers drive each of nodes 1 and 2. Breaking one loop
       while its partner stays closed reads about 0 dB with no crossover,
       and an offset between the two moves a cell's load current to its
       partner.
     - high
     - The CMFB output and the load gates are separate ports of junco_ota
       (cmo, cmg). The two cells of a node share one cmo net and one cmg
       net, joined at the top level, so each node has one loop.
     - cmfb_loop (CI, every corner) breaks each node's loop and the
       replica's between cmo and cmg at codes 0 and 15 and prints the
       worst. Run: worst margin 62.0, 65.1 and 58.5 deg at tt, ss and ff. Every node loop reads 58 deg or more at both codes. Recorded 20-sample mismatch run of the whole filter at tt, ss and ff (cmfb_levels): every CMFB net lies between 0.325 V (ss) and 0.90 V (ff), at least 0.3 V from either rail.
   * - DR2
     - The bank switches had no DC level and no gate drive, so code 6
       acted as code 0 and a wake left the midpoints 1 V off.
     - high
     - Inner plates are switched to vss by nfet switches driven by the
       code bits, and a weak diode-connected nfet holds each off plate
       near vss.
     - Recorded, tt: from enable at code 15 the transient rejection reads 36.70 dB against 36.64 dB from AC, and from a 1 us supply ramp 36.70 dB, within 0.06 dB. Recorded at ff, 1.62 V and -20 C: the transients read 28.9 dB from enable and from the ramp, but the AC operating point at code 15 did not converge there (ngspice fell back to a transient operating point), so no AC figure stands beside them. The cutoff bench at that crossing converges at every code and chooses code 15 at +2.9 %.
   * - DR3
     - A quarter-scale replica locks at G_M1*R = 4/n, not 1/n.
     - high
     - Lock condition G_M1*R = 1/(s*n) with s = 1/4 and n = 2, the 2R load
       built from the degeneration resistor's own unit.
     - replica_loop (CI, every corner) prints n_main, G_M1*R of one main
       cell from its operating-point gm and a copy of its resistor.
       Run: 1.88, 1.91 and 1.81 at tt, ss and ff, outside the 4 % band. The replica was trimmed against the cell with two tails, and the merged tail of the present cell sees 0.18 to 0.20 V less VDS than the replica tail, which takes it near triode at ff. The auxiliary pair was sized at this N, so the rows hold, but the band is open. Two attempts at re-centring N broke start-up at ff and are kept in the failure log.
   * - DR4
     - N off by 10 % leaves almost none of the cancellation, since the
       cancelling term goes as N to the fourth power.
     - high
     - The replica copies the main device, its auxiliary injection and
       its resistor unit, and the error OTA compares against a trimmed
       tap of V_ref (about 50 mV).
     - n_main as for DR3, and aux_im3_gain_mismatch (CI, 20 samples).
       Run: lowest of the 20 samples 6.14 dB at tt, met with little margin. The run with N stepped by 4 % and cell_im3 at sf and
       fs are not run yet. The replica pair has 12.5 um2 of gate, not the
       100 um2 the offset budget asks for.
   * - DR5
     - The plain cell's IM3 was overstated by 12 dB, so the auxiliary pair
       could make a cell worse.
     - high
     - The cell is designed for -57 to -60 dBc plain and 12 dB better with
       the auxiliary pair at tt.
     - cell_im3 (CI) prints im3_off_dbc and im3_on_dbc. Run: -58.0 dBc plain and -78.3 dBc with the pair at tt. Recorded at tt at half amplitude: -70.3 dBc plain, 12.4 dB lower, as the square law expects.
   * - DR6
     - A 4.00 % first step at tt reads 4.07 % at ss, and the crossings need
       a span of 1.73.
     - high
     - One MIM unit per bank, unit 3.9 % of the code-0 capacitance, tt code
       near 6.
     - cutoff (CI, every corner) prints step_max_pct. Run: 3.83, 3.87 and 3.77 % at tt, ss and ff. Recorded crossing ss at 85 C: code 0 reads -9.4 %, the expected miss of a bank that spans 1.6, and larger than the -5.6 % estimate. The
       crossing runs are not run yet.
   * - DR7
     - The power-down bench could not measure its row (an ideal source
       drives the pin to breakdown, a pfet switch hides leakage).
     - high
     - The bench models the reference as one pfet_01v8 on a supply of its
       own and adds its drain current to the vdd current. The IP opens
       the ibias path at its input diode.
     - powerdown (CI, ff) prints idd_ua and voids the figure when the
       ibias pin leaves the rails. Run: 0.26 uA at ff, ibias pin at vdd. Recorded at ff with a 4 uA resistor (vdd/4 uA) planted across the supply: 4.26 uA, the resistor's 4.0 uA plus the IP's 0.26 uA.
   * - DR8
     - Peak timing resolves only half a period of the 1 MHz tone.
     - medium
     - The wake measurement takes the envelope sqrt(v^2 + (v'/w)^2) of the
       offset-free output and interpolates its last exit from the 1 %
       band.
     - tests/measure.test (CI) feeds a tone whose envelope settles at
       2.503 us at four phases and one that ramps into the band at 1.6 us;
       all read within 0.02 us, and a missing or garbled input fails.
   * - DR9
     - The drawn cell had no locked limits.
     - medium
     - A limits file of kind analog for junco_ota is locked with the layout.
     - Not run yet: junco_ota is not drawn.

2. Cases from the second review
===============================

Three further cases came from a second reading of the plan. Each is entered
below with its outcome.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - Id
     - Case
     - Fix
     - Test or run, and result
   * - R1
     - The switched units load the common mode, up to 10 pF per side at
       node 2 at code 15, while the CMFB loops were compensated for a
       small node capacitance.
     - The loops are compensated for codes 0 and 15.
     - cmfb_loop runs both codes at every corner and prints the worst.
       Run: worst 58.5 deg (ff), both codes at every corner.
   * - R2
     - The CMFB amplifier output and the load gates met inside junco_ota
       (and the error OTA and the replica tail inside junco_replica), so a
       probe could not break the loop.
     - cmo and cmg are separate ports of junco_ota, tailo and tail and
       rcmo and rcmg separate ports of junco_replica. junco_core brings
       them out and junco joins them by net name.
     - cmfb_loop and replica_loop inject at those points. Run: the loops read as negative feedback from 1 kHz at every corner after the replica fix in section 3.
   * - R3
     - vcm had no tolerance and its nominal value sat 30 mV above the
       level at which the tails fail at ss.
     - vcm is specified at 1.20 V +/- 5 % and every block is designed for
       that window.
     - Recorded at ss with vcm at 1.14 and 1.26 V: im3 -68.8 and -75.4 dBc, cell gain 18.5 and 16.0 dB. The ports table of the README states the tolerance.

3. Changes since the review
===========================

The changes below were made during design and have not had an independent
review of their own yet.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Change
     - Reason and effect
   * - One tail at the degeneration midpoint instead of two tails at the
       sources
     - The two tails gave 85 % of the filter's output noise (362 uVrms
       input-referred at tt). At the midpoint their noise is common mode,
       and the filter reads 151 to 161 uVrms. The drop across each resistor
       half now comes out of the tail's headroom, which puts the tail near
       triode at ff and costs about 2 dB of filter IM3 at tt.
   * - vcm at 1.20 V +/- 5 % instead of 1.10 V
     - Centres vcm in the headroom window at ss (second-review case R3).
   * - Filter nodes rest at vcm in power-down
     - Pulling them to vss pumped the off capacitor plates at every wake
       and left a gain creep of up to 3 % for microseconds. Wake-up now
       reads 0.60 to 0.83 us. vcm must stay up in power-down.
   * - Terminations and banks scaled to the measured Gm (0.267 mS at tt)
     - The cell gives less Gm than the 0.33 mS budget at N = 2. The
       terminations are 4.0 kohm differential and the banks were resized
       from AC runs of the whole filter.
   * - Half of the replica load taken from the tail current
     - Removes a second loop through the tail that turned the replica's
       CMFB loop gain negative at DC at ss.
   * - The replica error amplifier's mirror loop brought out and
       compensated with 1 pF
     - With 0.2 pF that local loop had 3 to 17 deg of margin. It is now
       measured in place with a row of its own (49.6 deg or more) and costs
       the G_M1*R loop about 10 deg at ss (51.7 deg).
   * - Bank holds diode-connected instead of gate at vdd
     - The gate-at-vdd hold loaded the off plates with 5 uS and made the
       steps non-binary.

4. Review of the first cut
==========================

The first cut was reviewed against its netlists and waveforms. Each finding
below has its failing case and the run that now covers it. Unless a figure
names another run, it comes from ``signoff run signoff/junco.toml`` on a
clone of commit ed64cdd, with junco_ota extracted, and every bench marked CI
is part of each sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 28 35

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Test or run, and result
   * - F1
     - With enable low the IP drew 23.9 uA from vcm (12.6 uA enabled),
       because the CMFB dividers of every cell ran from vcm or the held
       outputs to vss, and the power-down figure counted vdd and ibias only.
     - high
     - The sense and reference dividers of each cell are opened at their
       bottom by nfet switches on en. The power-down figure sums vdd, ibias
       and vcm and prints each part.
     - powerdown (CI, ff): 0.318 uA in all, of which 0.003 uA from vcm.
       power (CI, tt) prints the vcm load enabled, 12.6 uA. A 4 uA leak
       planted across the supply reads 4.318 uA (``signoff sim
       signoff/junco.toml powerdown --corner ff --at plant=4u``, as in
       make records, same commit).
   * - F2
     - Two of 100 samples at tt gave less than 6 dB of auxiliary gain, and
       the locked 20 samples held at 6.14 dB by the order of the seeds.
     - high
     - Auxiliary pair at W = 40 um, L = 0.15 um in four units, main pair at
       W/L = 120, and a replica at twice the main cell that holds N within
       1.1 % (1 sigma) under mismatch (failure log 3.12 to 3.20).
     - aux_im3_gain_mismatch (CI, 20 samples, extracted): lowest 11.3 dB at
       tt; 11.8 dB on the schematic (``signoff sim signoff/junco.toml
       cell_im3 --corner tt --samples 20 --schematic``, same commit).
       aux_im3_gain (CI, extracted): 14.9, 11.2 and 17.6 dB at tt, ss and
       ff. make mismatch (schematic, 100 samples, replica of commit
       0d90238): lowest 11.46 and 11.95 dB, median 16.20 and 16.03 dB at tt
       and ff.
   * - F3
     - The merged tail was in triode at ff and N read 1.81 (1.72 with vcm
       at 1.14 V), where cell_im3 fell to 9.7 dB.
     - high
     - Main pair at W/L = 120 for a lower VGS, tail W = 36 um, L = 0.5 um,
       replica tails at the main tail's VDS. A bench prints the smallest
       VDS - VDSAT of every tail, and N is a row at every corner and at ff
       with vcm at 1.14 and 1.26 V.
     - tail_headroom (CI): 0.109 V or more (ff). replica_n (CI): 1.972,
       2.001 and 2.032 at ss, tt and ff. replica_n_vcm at ff reads 2.017
       with vcm at 1.14 V and 2.081 with vcm at 1.26 V against 2.08; it is
       on the pending list after three attempts (failure log 3.20, 3.21).
   * - F4
     - The phase margin read 180 deg minus the wrapped phase, so a loop
       crossing unity at -225 deg read 45 deg.
     - medium
     - Phase unwrapped from 1 Hz, margin from its magnitude at unity, gain
       margin at every odd multiple of 180 deg and the count of
       encirclements. C3 and C4 moved to cmg. A closed-loop common-mode
       step bench with rows of the project's own.
     - tests/measure.test (CI) fails the -225 deg case. cmfb_phase_margin
       (CI) 58.5 deg or more. cm_step_overshoot (CI, codes 0 and 15)
       12.6 % or less and cm_step_settling 313 ns or less.
   * - F5
     - The follower loop of the auxiliary mirror on vaux had no bench and
       rang at 85 MHz with a damping near 0.27.
     - medium
     - The loop is brought out as auxd and auxf, compensated with a series
       RC of 1 pF and measured in place.
     - follower_loop_margin (CI, at least 45 deg): 59.4 deg or more (ss).
   * - F6
     - Start-up settled each segment to its own last sample, so a bias
       latched at a wrong level read fast.
     - medium
     - Each segment's final level is compared with a 20 us run from the
       enabled operating point and with the other segment, within 1 %.
     - tests/measure.test (CI) fails a flat wrong level. bias_startup (CI)
       1.41 to 1.82 us, met, but the twice-scale replica took it from
       under 0.9 us.
   * - F7
     - The cutoff at ss and 85 C read -9.4 % at code 0.
     - medium
     - Three attempts (failure log 2.4) left it out of reach. The banks
       were later re-proportioned to the largest step that 4 % allows
       (failure log 2.5).
     - crossing_cutoff_ss_hot and crossing_cutoff_ff_cold (CI, at 1.62
       and 1.98 V): 4.84 % below (code 0) and 4.81 % above (code 15)
       10 MHz (section 5).
   * - F8
     - The replica pair had 12.5 um2 of gate per device against the
       100 um2 of the offset budget.
     - low
     - The replica pair is two main devices per side (540 um2 each).
     - replica_n_mismatch (CI, 20 samples, 3 sigma): 1.937 to 2.068.

5. Corner crossings
===================

make crossings runs each block's shortest bench on the extracted cells at
ss and 85 C at 1.62 and 1.98 V, ff at -20 C and 1.62 V, ff at 85 C and
1.62 V, ss transistors with low resistors and capacitors, ff transistors
with high resistors and capacitors, and cell_im3 and headroom also at sf
and fs. The table below gives the worst figure of each row from that run
on commit 161bb2d.

.. list-table::
   :header-rows: 1
   :widths: 35 20 45

   * - Row
     - Limit
     - Worst figure
   * - crossing_cutoff_error
     - at most 5 %
     - 4.84 % (ss, 85 C, 1.62 V, code 0), 4.81 % (ff, -20 C, 1.62 V,
       code 15) and 4.72 % (ss, 85 C, 1.98 V); 3.12 % (ss transistors,
       low R and C) and 2.49 % (ff transistors, high R and C)
   * - crossing_tuning_step
     - at most 4 %
     - 3.75 % (ff transistors, high R and C)
   * - crossing_aux_im3_gain
     - at least 6 dB
     - 10.3 dB (ff, 85 C, 1.62 V); 13.8 dB at ss, 85 C, 1.98 V; 21.0 and
       20.4 dB at sf and fs
   * - crossing_replica_phase_margin
     - at least 45 deg
     - 60.5 deg (ss transistors, low R and C)
   * - crossing_cmfb_phase_margin
     - at least 45 deg
     - 56.0 deg (ss, 85 C, 1.98 V)
   * - crossing_bias_startup
     - at most 2 us
     - 1.75 us (ss, 85 C, 1.62 V)
   * - crossing_replica_n
     - 1.92 to 2.08
     - 2.073 (ff transistors, high R and C), 0.007 inside the limit, and
       1.962 (ff, 85 C, 1.62 V)
   * - crossing_tail_headroom
     - at least 0.05 V
     - 0.107 V (ff, 85 C, 1.62 V)
   * - crossing_aux_sense_headroom
     - at least 0.05 V
     - 0.169 V (ss, 85 C, 1.98 V)

The cutoff rows at the temperature crossings are rows of signoff/junco.toml
and those at the passives crossings rows of signoff/junco_crossings.toml,
so every sign-off run holds them.

6. Review of the model and the drawn cells
==========================================

The Verilog-A model, the layouts of the replica, the bias and the banks,
and the split of the bank into three drawn cells were reviewed in the same
way. Each finding has its failing case and the run that covers it. CI
figures are from the sign-off run of commit e0faa7d named in the
datasheet, section 4.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 28 35

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Test or run, and result
   * - M1
     - A static model of the cell misses the filter's IM3 at ss by 3.8 dB,
       because the five cells share one tail line that carries their
       even-order products
     - high
     - Tail pin in the model, with its gate capacitance, charge and effect
       on gm1 taken from one cell; the model filter keeps the real replica
       and bias (failure log, section 8.2)
     - model_agreement (CI), 0.74, 0.60 and 0.64 dB at tt, ss and ff
       with the charge terms of M9 and the output terms of X3; it read
       4.67 dB at tt after the replica trim of commit 4bb5e0a, before the
       charge terms
   * - M2
     - The agreement depends on the fit range: 3.48 dB at tt over 0.3 V
     - medium
     - The fit spans the input cell's two-tone peak, and the sweep fits
       each amplitude over its own swing
     - model_agreement (CI); ``make sweep`` on commit 161bb2d, model and
       transistors within 0.7 dB at 100, 200 and 300 mVpp at every corner
   * - M3
     - The model's out-of-band blocker IM3 is 9.8 dB better than the
       transistors at tt
     - medium
     - The charge terms of M9 give the model's nonlinearity its
       frequency dependence; the datasheet quotes the transistor run
       beside the model's figures
     - ``make blocker`` on commit 161bb2d, -70.1 dBc on the model against
       -69.6 dBc on the transistors at tt
   * - M4
     - One schematic with three sets of sizes could draw a bank that does
       not match its own netlist
     - medium
     - tools/capbank.tcl writes each bank's netlist from one table, and
       the layout script reads the same netlist
     - lvs of junco_capbank1 to 3 (CI); the bank fault still moves
       tuning_step through the extraction's port order (CI)
   * - M5
     - Drawn banks add plate and wire capacitance, and the cutoff at ss
       read 7.86 % low
     - high
     - Contacts, tracks and spines re-drawn, then every unit side scaled
       by 0.981 with all cells extracted (failure log, section 7.15)
     - cutoff_error and tuning_step (CI)
   * - M6
     - The replica drawn with wide devices would shift N against the main
       cell's narrow fingers at the corners
     - high
     - Replica pair and tail drawn with the main cell's finger widths
     - replica_n, replica_n_vcm and replica_n_mismatch (CI); crossings
       above
   * - M7
     - The G_M1*R loop reads -217 deg at ff with vcm at 1.26 V
     - low
     - A second unity crossing at 12.3 MHz with the feedback in phase;
       the Nyquist count is zero and the transients settle (failure log,
       section 3.22)
     - ``signoff sim signoff/junco.toml startup wake --corner ff --at
       vcm=1.26``, 1.62 and 1.59 us
   * - M8
     - A circuit fault must move a figure of the model
     - medium
     - The auxiliary tail drawn at half width in both views, so LVS passes
     - fault aux_tail_halved (CI), aux_im3_gain 5.3 to 5.6 dB (sign-off
       run of commit e0faa7d)
   * - M9
     - After the replica trim the model misses the transistors by 4.67 dB
       at tt: the input cell's product at 4 MHz is twice its product at
       0.4 MHz, because its transcapacitance and input capacitance change
       with the steering where the odd terms cancel
     - high
     - Charges of the output and input currents fitted from AC runs at DC
       inputs (failure log, section 8.5); with the output terms of X3
       both products agree side by side within 0.93 dB
     - model_agreement (CI); ``make sweep`` on commit 161bb2d
   * - M10
     - Each charge term as its own ddt() in OpenVAF's cell puts even-order
       products into the model filter and moves its IM3 by 5 dB
     - high
     - Each charge summed and entered through one ddt(), checked against a
       copy of the cell in SPICE behavioural sources (failure log, section
       8.6)
     - Scratch runs at tt, not kept; model_agreement (CI)

7. Faults found at the crossings after sign-off
===============================================

The table gives the faults that runs at the crossings found after the
sign-off of the drawn cells, with the rows that now hold them.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 28 35

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - X1
     - MAUXD in triode at ss, 85 C, 1.98 V: auxiliary gain 5.7 dB
       settled
     - medium
     - MAUXF widened to 16/1; cell_im3 starts enabled
     - crossing_aux_im3_gain_ss_hot (CI), 13.8 dB; aux_sense_headroom
       (CI), 0.169 V there
   * - X2
     - Banks spanned 1.45: 6.0 % at ss with low R and C, 5.7 % at ff
       with high R and C
     - medium
     - Switched units 12 % larger, one fixed unit less per bank
     - junco_crossings rows (CI), 3.12 and 2.49 %
   * - X3
     - Filter IM3 read in the wake-up tail; in steady state the model
       missed by 4.56 dB at ff
     - high
     - im3 starts enabled; model output terms from output sweeps
     - model_agreement (CI), 0.74, 0.60 and 0.64 dB
