.. ------------------------------------------------------------------
.. failures.rst  Design failures met, with cause and fix
.. ------------------------------------------------------------------

==========================
JUNCO design failure log
==========================

Each note gives the figures of the ``signoff sim`` runs made when the
failure was met and when it was fixed; later changes move some of them, and
the README gives the present figures with their run.

1. Transconductor
=================

1.1 Degeneration resistor sized for the wrong sheet resistance
   The first degeneration halves came out at 2.25 kohm against 1 kohm.
   res_high_po is about 325 ohm/sq in the PDK model, while the 2 kohm/sq
   figure used for sizing belongs to res_xhigh_po. Every resistor of the
   project is now sized from simulated values at the corner.

1.2 Auxiliary tail starved at ss
   With the auxiliary pair at L = 1 um its pfets needed 1.2 to 1.3 V of VSG
   at ss, which left the auxiliary tail in triode with 3 to 7 uA instead of
   20 uA. The pair was moved to L = 0.15 um, where VSG is about 0.9 V.

1.3 CMFB amplifier unable to reach the load-gate level
   At ss the pfet loads need their gates near 0.37 V, below the source of
   the CMFB's nfet input pair with its gates at vcm, so the CMFB tail left
   saturation. The sensed output common mode and vcm are both scaled by
   matched res_high_po dividers of ratio 0.857 before the amplifier.

1.4 Filter noise dominated by the two tails
   The whole filter read 362 uVrms input-referred noise at tt against the
   200 uVrms limit. The two tails of each transconductor gave 85 % of the
   output noise power, 87 % of it flicker. A tail's current noise reaches
   the differential output with a gain of N/(N+1), and the tails had a gm
   close to the main devices'. The two tails were merged into one nfet at
   the midpoint of the degeneration resistor, where their noise is common
   mode, and the pfet loads moved to L = 1.5 um for a lower gm. The filter
   reads 158, 159 and 166 uVrms at tt, ss and ff.

1.5 Merged tail close to triode at ff
   The DC drop across each resistor half (0.20 V at ff) comes out of the
   merged tail's headroom, so at ff the tail sits 48 mV into triode with
   vcm at 1.20 V. The cells then carry a little less than four times the
   replica's current, and N reads 1.88, 1.91 and 1.81 at tt, ss and ff.
   A resistor R between the replica pair and its tail, matched copies on
   the replica's CMFB and auxiliary tail copies and a new V_ref trim put N
   at 2.00 at every corner, but at ff the start-up then rang at 25 MHz and
   settled in 3.98 us against 2 us, because the replica copied the triode
   tail faithfully and its loop became ten times weaker. A second attempt
   doubled the merged tail (W = 80 um) with its replica copies and gave the
   error amplifier's mirror capacitor 0.58 pF. N read 2.02, 2.01 and 2.03,
   but the tail stayed in triode at ff whatever its width (its drain sits
   at 0.06 to 0.10 V there), start-up at ff still took 3.55 us, and with N
   at 2.0 the auxiliary pair gave no gain at ff (-0.65 dB) at any width
   tried. Neither change was taken. N stays open until the tail gets its
   headroom, for instance through a lower VGS of the main pair.

1.6 Transconductance below budget
   With N = 2 held by the replica the cell gives Gm = 0.284 mS at tt, 14 %
   below the 0.33 mS budget, 7 % of it from the auxiliary pair. The
   terminations and the capacitor banks were scaled to the measured Gm
   instead of raising N, which would weaken the cancellation of condition
   3.16.

1.7 Main pair in weak inversion too nonlinear
   To give the merged tail its headroom the main pair was first widened to
   W = 400 um at L = 1 um (gm/ID near 21). Each resistor half then drops
   only 0.1 V, but the plain cell read -43.2 dBc at tt against -58.0 dBc
   before (``signoff sim signoff/junco.toml cell_im3 --corner tt --samples
   0``), and with the taps unchanged N read 2.15 to 2.23, mostly from the
   replica pair's compression under V_ref. W = 100 um at L = 1 um read
   -50.4 dBc plain. The pair is
   now W = 180 um at L = 1.5 um (W/L = 120, gm/ID near 18), which reads
   -48.7 dBc plain and -69.7 dBc with the auxiliary pair at tt.

1.8 Replica latched with vtail at the rail
   Two resistor halves were put between the replica pair and its tail, and
   two more in the auxiliary reference branch, so that the replica tails
   see the main tail's VDS. At ff with vcm at 1.14 V the loop then locked
   with vtail at 1.66 V: the replica current was bounded by the new
   resistors while the replica CMFB tail MCMT kept growing with vtail, so
   the CMFB lifted the replica outputs to 1.37 V, the error amplifier's
   input pair left saturation and V_R settled at 83 mV against a 42 mV tap.
   ``signoff sim signoff/junco.toml replica_loop --corner ff --at
   vcm=1.14`` failed (its loop gain started at 180 deg), while the startup
   bench still reported a settled tail, because it measures settling, not
   the level. A resistor in the drain of MCMT (RCMT, now 16 kohm for an
   eighth of the replica tail current) bounds MCMT in the same proportion.
   With 5 kohm the loop still latched at ff after the tail line was pulled
   to the rail for 400 ns in a transient deck (not kept); with RCMT in
   proportion it recovered at tt, ss, ff, sf and fs, at the crossings with
   the passives at the opposite extreme, and at both vcm limits.

1.9 Error amplifier output range sets a floor on vtail
   A tail of W/L = 160 lowered vtail to 0.70 V at ff, below the level at
   which the error amplifier's cascode and input pair stay saturated. V_R
   then settled 16 % above its tap at ff and N read 2.13, 2.14 and 2.32 at
   tt, ss and ff (``signoff sim signoff/junco.toml replica_loop --corner
   tt,ss,ff``). The tail is W/L = 72 (vtail 0.79 V at ff), its loop gain is
   set by a 0.2 pF capacitor on vtail in each cell (C5), and RCASC is
   21 kohm so that the cascode and the input pair share what is left. The
   gain error at ff is now 7 % and is taken out by the taps together with
   the compression, which goes the other way.

1.10 N re-centred
   With the new pair the taps at 0.947 of V_ref gave N = 2.01 to 2.08 over
   tt, ss and ff and vcm 1.14 to 1.26 V, and 2.01 to 2.11 once the replica
   CMFB tail was enlarged (1.13). The taps are now at 0.901 (RTRIMP and
   RTRIMN at L = 3.3 um) and N reads 1.948 to 2.046 over tt, ss, ff, sf
   and fs and both vcm limits (``signoff sim signoff/junco.toml
   replica_loop --corner tt,ss,ff,sf,fs --at vcm=1.14,1.26``). The highest
   value is at ff with vcm at 1.26 V, where the error amplifier has the
   least output range.

1.11 Cancellation under mismatch follows N
   The first 20-sample run of cell_im3 after the resize (tails at
   L = 0.18 um, auxiliary current 3/32 of the main tail) read 0.8 dB in its
   lowest sample. The samples with the least auxiliary gain are those whose
   N is 8 to 10 % high (gm of 2.14 to 2.20 mS against 1.95 mS), since the
   cancelling term goes as N to the fourth power. The short tail copies
   were replaced by L = 0.5 um ones, and the auxiliary current was set to
   centre the null on the mismatch spread of N rather than on the nominal
   cell. With MAUXT at 0.156, 0.17 and 0.19 of the main tail the lowest of
   20 samples read 8.3, 9.9 and 6.0 dB, in runs of a copy of the cell_im3
   deck that also prints the DUT's operating point. After the changes of
   1.10 and 1.13, ``signoff sim signoff/junco.toml cell_im3 --corner tt
   --samples 20`` reads 9.7 dB with MAUXT at 0.172 and 10.8 dB at 0.179,
   the value kept. The spread of N itself is 4.8 % (1 sigma) at tt
   (``signoff sim signoff/junco.toml replica_loop --corner tt --samples
   20``). With MAUXT at 1/8 of the main tail the replica's vaux loads MFFP
   and MFFN carried only a quarter of the replica current, and in 2 of 20
   samples at ss (same copy of the deck) the replica CMFB ran out of range,
   the replica outputs fell to 0.72 V and the auxiliary gain read -13 dB.
   MAUXT is now 0.179 of the main tail, and the CMFB range itself is
   treated in 1.13.

1.12 Auxiliary tail near triode at ss
   The higher source level of the new pair took the auxiliary tail M7 and
   its replica copy MAUXI to between -0.04 and -0.09 V of VDS - VDSAT with
   ss devices, low R and C and vcm at 1.26 V (headroom bench). The
   auxiliary pair is now W = 40 um at L = 0.15 um, in weak inversion, which
   lowers its VSG by about 80 mV, and the smallest margin at that crossing
   is 0.060 V.

1.13 Replica CMFB out of range at ss under mismatch
   The replica loads MLOADP and MLOADN can carry at most 4.8 times the
   replica CMFB tail MCMT, and with the new pair they carry about two
   thirds of the replica current. In 1 of 20 samples at ss the CMFB ran
   out of range from enable, the replica outputs settled at 0.78 V against
   vcm at 1.20 V and the G_M1*R loop read 36.7 deg of phase margin
   (``signoff sim signoff/junco.toml replica_loop --corner ss --samples
   20``, and a transient copy of that deck from enable). MCMT is now 1/8 of
   the replica tail instead of 1/10 (W = 1.125 um, RCMT 16 kohm), and the
   replica outputs stay between 1.13 and 1.20 V in the same 20 samples.

2. Capacitor bank
=================

2.1 Hold device with its gate at vdd loaded the off plates
   A long nfet from each inner plate to vss with its gate at vdd loaded
   every off plate with about 5 uS and 30 to 50 fF. At code 0 that is
   11.7 uS per node (3.5 % of Gm), changing with the code, and the extra
   plate capacitance made the steps non-binary, so the largest filter step
   read 5.5 % at tt. For a gate at vdd the product of that loss and that
   capacitance is set by W squared, so no length removes both. The hold is
   now a diode-connected nfet (W = 0.42 um, L = 4 um), which clamps an off
   plate within a threshold of vss and adds no measurable loss.

2.2 Long nfet without a model at ss
   nfet_01v8 at L = 20 um stops at ss and -20 C with "Pclm is not
   positive". No device of the project is longer than 16 um.

2.3 Cutoff low on the extracted cell
   With the extracted junco_ota in the filter the cutoff bench chose
   code 0 at ss and read 9.22 MHz (-7.8 %), and tt needed code 4, because
   the extraction loads each node with more than the estimated wires did.
   About 45 % of a node's capacitance at code 0 is now the cells' own (the
   main pair's gates and the loads' drains), so a bank change moves the
   cutoff by about half as much. The three bank units were scaled by the
   same factor in two steps, to sides of 11.05, 15.40 and 11.07 um, which
   puts the extremes of the bank at -2.0 % (ss, code 0) and +1.9 % (ff,
   code 15). The largest step reads 3.45, 3.48 and 3.35 % at tt, ss and ff
   (``signoff sim signoff/junco.toml cutoff --corner tt,ss,ff -j 3``).

2.4 Cutoff spread at the temperature crossings
   The cutoff bench chooses the code at each corner, so a crossing is a
   wider process and temperature spread for the bank to cover. On the
   extracted cell code 0 reads 9.29 MHz at ss and 85 C and 15.97 MHz at
   ff, -20 C and 1.62 V, a ratio of 1.72. The replica holds G_M1*R, so Gm
   follows 1/R, and res_high_po rises by about 3.3 % from -20 C to 85 C
   (7.1), which with the MIM's own spread makes the slow corner slowest hot
   and the fast corner fastest cold. Both crossings within 5 % need a bank
   span of 1.72 x 0.95/1.05 = 1.56 with both ends exactly at the limit. A
   4-bit binary bank spans 1 + 15 u/C0, where u/C0 is set by the first
   step, so the span is 1.56 only with the first step at about 3.75 % and
   no margin at either end. The widened bank of attempt 3 in section 6
   reached -5.3 % and +3.9 % with the step at ss at 4.02 %. Both
   crossings stay as rows of the project's own in signoff/junco.toml,
   marked out of reach with their attempts, at -7.1 % and +6.7 % at
   commit 4727f82 and 6.76 % low and 7.34 % high at commit ed64cdd
   (``signoff sim signoff/junco.toml cutoff --corner ss --at temp=85``
   and ``--corner ff --at temp=-20 --at vdd=1.62``). The bank is 4-bit by
   the specification, so only a smaller spread would close the gap, for
   example a Gm reference whose temperature coefficient cancels the
   resistor's. That analysis took the steps of a bank as equal at every
   corner and left the passives crossings out, and section 2.5 meets both
   crossings.

2.5 Banks short of the passives crossings
   The banks stepped by 3.0 to 3.3 % and spanned 1.45 to 1.49, so at ss
   transistors with low R and C even code 15 read 10.60 MHz (6.0 % high)
   and at ff transistors with high R and C code 0 read 9.43 MHz (5.7 %
   low), every cell extracted. The crossings runs that showed them were
   outside CI and no row held them, and the design review record kept
   4.51 and 4.05 % from before the banks were re-centred. The step of a
   bank is largest at the high-capacitor corners, because the MIM part of
   a node follows the capacitor corner and the cells' device capacitance
   does not, so the span that the fast, low-capacitor corners need costs
   about 7 % more step at the slow ones. Two variants gave each crossing's
   sensitivities, one with every unit side 6 % larger and one with a fixed
   unit less in each bank. The banks now have unit sides of 11.49, 16.02
   and 11.51 um and 6, 7 and 4 fixed units, with the largest step 3.77 %
   at ss, 85 C and 1.98 V. The passives crossings read 3.09 and 2.47 %
   and the temperature crossings 4.57 to 4.74 % at both supplies, which
   the replica follower of section 3.24 helped by raising Gm at ss and
   85 C by 3 % (``signoff sim`` of the cutoff testbench at each crossing
   on commit 022c30d, every cell extracted). After the replica trim of
   section 3.24 the unit sides were re-centred to 11.44, 15.95 and
   11.46 um, and the sign-off runs of signoff/junco.toml and
   signoff/junco_crossings.toml on commit e0faa7d read 3.12 and 2.49 % at
   the passives crossings, 4.72 to 4.84 % at the temperature crossings and
   a largest step of 3.75 % (ff transistors with high R and C). The
   temperature rows hold with less than 0.3 % to spare, because the 4 %
   step at the high-capacitor corners bounds the span that the fast
   corners get.

3. Bias and replica
===================

3.1 ibias switch without gate drive
   A switch at the ibias pin had no gate drive near 0.8 V at ss and left
   the reference 0.34 V of compliance. The path is now opened at the
   source of the input diode.

3.2 Replica N too high and slow at ff
   The first replica set N to 2.14 at tt and 2.56 at ff and settled in
   2.82 us at ff. Its pair, tail and load did not copy the main cell, the
   CMFB tail copy did not track the tail fingers, and the error OTA locked
   2 to 10 mV off. The replica now copies the main device, its auxiliary
   injection and its resistor unit at quarter scale, the error OTA is
   cascoded, and the remaining systematic error (compression under the
   50 mV drive, output resistance across 2R) is taken out by comparing
   against a tap at 0.947 of V_ref. N reads within 0.5 % of 2.0 at tt, ss
   and ff in a main cell.

3.3 Replica CMFB latched with a fixed tail
   With the replica CMFB tail on vbn a fast rise of vtail pulled both
   replica outputs to vss and the loop latched with vtail at the rail. The
   CMFB tail now follows the replica tail.

3.4 Replica follower loops oscillated
   The followers on the pfet diodes oscillated near 17 MHz and the replica
   never locked until each got a 1 pF MIM capacitor.

3.5 G_M1*R loop margin at ss
   The loop read 42.5 deg at ss with a 1 pF capacitor in the error OTA's
   mirror path. A series RC on tailo fixed ss but pulled the ff crossover
   below 1 MHz, and an error OTA bias from the tail opened a fast second
   loop. Shrinking that capacitor to 0.2 pF and doubling the follower bias
   gave 59.5 deg at ss.

3.6 Replica CMFB loop with the wrong sign at ss
   Measured in place with the G_M1*R loop closed, the replica's CMFB loop
   gain started at -177 deg at ss. A second loop sits inside it: the output
   common mode reaches tailo through the error OTA's common-mode gain (-1.0
   V/V at ss, +2.0 V/V at ff) and returns through the replica tail. Half of
   the replica load now comes straight from the tail current through pfets
   on vaux, so a tail change no longer moves the output common mode. The
   loop now starts within 1 deg of 0 at every corner.

3.7 Error amplifier's mirror loop with little margin
   The error OTA's mirror diode is driven through a follower, which closes
   a local loop. Broken at the follower's gate, that loop read 7.6, 16.7
   and 2.6 deg at tt, ss and ff with the 0.2 pF mirror capacitor, and a
   variant of the replica rang at 25 MHz after enable. The capacitor is now
   1 pF, the loop is brought out of the replica (emirror, efollow) and
   measured in place by the replica_loop bench with a row of its own: 55.9,
   49.6 and 57.1 deg, while the G_M1*R loop keeps 68.6, 51.7 and 84.6 deg.

3.8 Auxiliary mirror squeezed at ss
   The auxiliary diode needs about 1.4 V of VSG at ss, which left vaux at
   0.23 V and the mirror finger with 0.2 V of VDS, so the auxiliary current
   ratio moved by -10 % and +6 % across corners. A follower, a cascode at
   the main tail's source level and two matched fingers bring the spread
   to -5.7 % and +2.8 %.

3.9 Auxiliary mirror's follower loop rang at 90 MHz
   The follower MAUXF drives the gates of MAUXD and of every auxiliary
   tail from a 10 uA bias, so its pole sits near 30 MHz, while MAUXD with
   0.2 pF on auxd alone crossed near 85 MHz. The loop is now brought out
   of the replica as auxd (driver) and auxf (follower gate), joined in
   junco, and broken there by the replica_loop testbench, which prints
   follower_pm_deg. Before the fix it read 31.8, 30.0 and 44.6 deg at
   88, 82 and 91 MHz (tt, ss, ff). A 1 uA, 10 ns current pulse into vaux
   rang at 92 MHz at tt and 85 MHz at ss, and each peak fell to 0.17 (tt)
   and 0.18 (ss) of the one a cycle before. A larger capacitor alone
   needed about 2 pF for 64 deg at tt, and a second bias unit for the
   follower costs 10 uA. The capacitor is now 1 pF (CAUXD) behind a
   2.4 kohm resistor (RAUXD), whose zero sits under the crossover, and the
   loop reads 78.9,
   83.8 and 80.8 deg at 39, 36 and 39 MHz, at no extra current. The same
   pulse now leaves one overshoot of 1.7 % (tt), none above 0.005 mV (ss)
   and 3.5 % (ff) of the first peak. The loop figures come from
   ``signoff sim signoff/junco.toml replica_loop --corner tt,ss,ff -j 2``.
   The pulse was a plain ngspice transient of that run's replica_loop deck
   with the current source added between vss and vaux, all loops closed.
   That transient is not kept as a testbench.

3.10 Replica and mirror loop margins with little room at ss
   The G_M1*R loop read 68.6, 51.7 and 84.6 deg and the error amplifier's
   mirror loop 55.9, 49.6 and 57.1 deg at tt, ss and ff. Two poles limited
   the G_M1*R loop at ss. The replica CMFB capacitors (5 pF each) on outp
   and outn formed a differential pole near 13 MHz with the 2R load, and
   the 1 pF mirror capacitor slowed the mirror to 5.4 MHz. The CMFB
   capacitors now sit on the 2R midpoint, which carries the common mode
   only. The replica CMFB loop reads 62.9, 66.5 and 69.2 deg against
   64.2, 67.4 and 64.7 deg before. The mirror capacitor is 0.8 pF behind
   12 kohm (REM), which adds a zero to the mirror loop. gm(MEMD) times REM
   stays below 0.75, because near 1 the mirror loop crosses again at 47 to
   81 MHz (3 deg was seen with 38 kohm and 0.5 pF). The error amplifier
   inputs moved from W/L = 12.5/8 to 25/4 with the same 100 um2 of gate,
   which raises the loop crossover from 2.2, 3.4 and 1.0 MHz to 3.0,
   4.4 and 1.5 MHz. The
   G_M1*R loop now reads 75.3, 69.2 and 87.4 deg and the mirror loop 73.0,
   74.8 and 68.7 deg. The start-up bench reads 0.55, 0.63 and 0.98 us
   against 0.61, 0.75 and 1.27 us before, and the wake bench 0.60, 0.65
   and 0.67 us. N of a main cell moved from 1.881, 1.911 and 1.805 to
   1.876, 1.913 and 1.798. At the crossings the G_M1*R loop reads 77.1 deg
   (ss, 85 C) and 77.7 deg (ff, -20 C, 1.62 V), the mirror loop 76.9 and
   68.5 deg, the follower loop 88.9 and 76.2 deg, and start-up 0.65 and
   0.59 us.
   The loops were also run with a testbench-only 2 pF on the tail line,
   three times the gate capacitance of every tail on it, 100 fF on each
   replica output and 200 fF on the replica source, as wider tails and a
   larger replica pair would add. The G_M1*R loop then reads 85.1, 81.0
   and 90.6 deg, the mirror loop 79.9, 85.2 and 73.7 deg and the follower
   loop 77.8, 83.1 and 77.9 deg. Start-up slows to 0.95, 0.90 and 1.47 us,
   because the tail line sets the loop's dominant pole, and the crossover
   at ff falls to 0.5 MHz.
   The loop figures come from ``signoff sim signoff/junco.toml
   replica_loop cmfb_loop --corner tt,ss,ff -j 2``, the crossings from the
   same command with ``--corner ss --at temp=85`` and ``--corner ff --at
   vdd=1.62 --at temp=-20``, the start-up figures from the startup bench
   with the auxd and auxf ports joined, and the loaded case from plain
   ngspice runs of those decks with the capacitors added.

3.11 Mismatch row moved by the order of the random draws
   After the changes of 3.9 and 3.10, aux_im3_gain_mismatch read 4.91 dB
   as its lowest of 20 samples at tt, against 6.14 dB before. The spread
   of N is unchanged: over 20 samples of the replica_loop testbench at tt
   (run with a configuration that adds a 20-sample row on n_main) sigma
   reads 0.0658 against 0.0653. Every added device shifts the mismatch
   draws of all devices after it. The circuit before the changes, with two
   resistors tied to vss added where REM and RAUXD now sit, reads 5.01 dB,
   so the row holds or misses by the draw order and not by the design. The
   row has little margin at any draw while the replica pair has 12.5 um2
   of gate against the 100 um2 of the offset budget. Command: ``signoff sim
   signoff/junco.toml cell_im3 --corner tt -j 2``.

3.12 Spread of N under mismatch
   The quarter-scale replica held N at 1.954 at tt, but over the 20 fixed
   seeds N ran from 1.829 to 2.068 with sigma 0.070 (3.6 %), so mean
   +/- 3 sigma missed the 1.92 to 2.08 band (``signoff sim
   signoff/junco.toml replica_loop --corner tt --schematic --samples 20
   -j 2``). The spread was broken down by operating points of a copy of
   that testbench's N circuit (one main cell on its own replica and bias),
   in which each transistor's threshold and each resistor's body and head
   were moved by one sigma of the PDK's mismatch model in turn. The sum of
   squares reads 3.42 % against 3.6 % from the samples. The table below
   lists the largest terms (1 sigma of N).

   .. list-table::
      :header-rows: 1
      :widths: 40 15 45

      * - Devices
        - Share (%)
        - Mechanism
      * - MTAIL
        - 1.40
        - current ratio of the replica tail to the main tail M3
      * - META, METB
        - 1.39
        - gain ratio of the error amplifier's two pairs times V_R
      * - MLOADP/N, MFFP/N
        - 1.78
        - load current difference over (I1 - I2)
      * - MEA, MEB
        - 1.35
        - input offset over V_R (47 mV)
      * - MR1, MR2
        - 0.94
        - replica pair offset over V_ref
      * - MEMD, MEMO
        - 0.96
        - mirror offset over V_R
      * - M3 of the main cell
        - 0.68
        - the main tail's own threshold
      * - testbench copy of R
        - 0.51
        - the four segments that stand for the cell's resistor
      * - R1, R2 of the main cell
        - 0.31
        - the cell's own halves

   The last three terms do not depend on the replica and add to 0.92 %.
   Mean +/- 3 sigma stays within 4 % only if sigma is below 1.33 % with N
   centred, so the replica's own share must stay near 0.8 %. The tail and
   pair terms fall as 1/sqrt(s), which asks for s = 2 (MTAIL 0.46 %, pair
   0.39 %); the others need a different load and error amplifier (3.13 and
   3.14).

3.13 Lock equation at s = 2
   The replica pair is two main devices per side on two main tails, and
   RSRC (four main halves in parallel, R/8) gives MTAIL the main tail's
   VDS. With V_R = (I1 - I2) R_half and the loop holding V_R = V_tap,
   c s gm V_ref R_half = V_tap, where c = gm_eff/gm is the pair's
   compression under V_ref. With G_M1 = gm/2 this gives
   N = G_M1 R = (V_tap/V_ref) R / (2 c s R_half). R_half = R/4 puts V_R at
   87 mV against 48 mV in the quarter-scale design, which nearly halves
   every offset referred to it, and N = (V_tap/V_ref)/c. c is 0.93 at V_ref = 46 mV,
   so V_tap/V_ref = 1.86: the error amplifier's taps now sit outside
   V_ref on the same 10 uA ladder (RXP/RXN). A V_ref of 56 mV lowered sigma
   only from 1.24 to 1.22 % and widened N over the corners from 2.7 to
   3.9 % through the compression, so V_ref stays at 46 mV.

3.14 Load mismatch and the single feed
   Both load devices now feed one node, from which R_half runs to outp and
   to outn, so a mismatch of the load devices is common mode. The common-
   mode current crosses R_half instead, and on the outn side it is 1.76
   times (I1 - I2), so each half is 32 main halves (8 branches of 4 in
   series): the halves give 0.23 % against 1.78 % for the loads before.
   RSP and RSN (47 k) sense the output common mode for the CMFB.

3.15 Gain ratio of the error amplifier's pairs
   One pair compares outp with outn and the other cmpp with cmpn, so a
   tail current ratio of 1 % moves N by about 0.85 %. Regrouping the
   pairs (outp with cmpp, outn with cmpn on one tail each) removed that
   term entirely, but such a stage has no differential drive once the
   output common mode leaves the taps' common mode, and the operating point
   then found latched states with vtail at 1.3 V at tt. The pairs
   keep their grouping, and each tail is two W = 48, L = 16 devices in
   series at 10 uA (0.16 %). The inputs are W = 100, L = 8 (0.27 %) and the
   mirror W = 48, L = 8 with 10 kohm of source degeneration (0.40 %). A
   mirror of W = 64, L = 16 read 0.35 %, but its 17 pF of gate put the
   mirror loop at -18 deg (``signoff sim signoff/junco.toml replica_loop
   --corner tt,ss,ff --schematic --samples 0 -j 2``).

3.16 Error amplifier output range at ff with vcm at 1.26 V
   tailo sits at vtail (0.79 V) while the inputs sit at vcm + 45 mV, so
   the cascode and the input pair share about 0.16 V at ff with vcm at
   1.26 V, against 0.22 V of VDS,sat. N read 2.099 there against 2.013 at
   tt. Cascodes of W = 40 (VDS,sat 0.07 V) and ecasc 40 mV lower bring it
   to 2.047 (``signoff sim signoff/junco.toml replica_loop --corner
   tt,ff --schematic --samples 0 -j 2`` and operating points of the copy
   in 3.12). A level shift by a resistor between the amplifier and tailo
   needs its current from the amplifier's output (10 uA over gm of 121 uS,
   83 mV of offset), and a folded stage doubles the mirror-type offset, so
   neither was taken.

3.17 Replica common mode collapsed at high vtail
   With the feed-forward share on its own tail copy behind a bounding
   resistor, the loads could not follow the replica above vtail = 0.9 V at
   ss: the output common mode fell to 0.43 V and the operating point
   latched with vtail at 1.15 to 1.50 V (a DC sweep of vtail with the loop
   open). The feed-forward share now comes from vaux as before, about
   half of the pair current (MFF), and the same sweep holds the output
   common mode between 1.09 and 1.26 V for vtail from 0.7 to 1.8 V at tt,
   ss and ff.
   The replica CMFB then crossed at 9.5 MHz with 26 deg, because its load
   is 26 times MCMD. Its capacitors are now 2 x 20 pF on the feed node and
   MCM1/MCM2 are W = 8: 62.1 to 84.5 deg at 2.4 to 3.7 MHz (``signoff
   sim signoff/junco.toml cmfb_loop --corner tt,ss,ff --schematic
   --samples 0 -j 2``).

3.18 Mirror path above the loop's crossover
   The G_M1*R loop crosses at 1.3 to 2.4 MHz, but the mirror half of the
   error amplifier's signal came back in phase near 11 MHz at ff and lifted
   the loop gain to +0.5 dB at -360 deg, which reads -215 deg of margin. Doubling the
   mirror follower's bias (MEMS four units, MEMF W = 40) moves that path
   up: the loop reads 67.0, 66.7 and 77.8 deg at tt, ss and ff with at
   least 17.4 dB of gain margin, and the mirror loop 58.2 deg or more
   (``signoff sim signoff/junco.toml replica_loop --corner tt,ss,ff
   --schematic --samples 0 -j 2``).

3.19 Error amplifier collapsed after enable
   At enable tailo starts at 0 V, below the input pair's sources, so the
   pair's common source follows it down, and at ss the 13.6 uA tails also
   left the degenerated mirror without headroom: the replica stayed off
   after a disable and re-enable at ss (startup bench, -99.9 % from the
   long run). The tails are back at 10 uA, the replica outputs rest at vcm
   in power-down (MPUP, MPUN), MSINK holds the feed node while the tail is
   off, and MKICK lifts tailo while the output common mode sits more than
   a threshold above it (its leakage in operation is 15 nA at ff with vcm
   at 1.26 V). Start-up reads 1.49, 1.80 and 1.37 us and wake 1.55, 1.75
   and 1.52 us at tt, ss and ff, against 0.55 to 0.98 us and 0.60 to
   0.67 us for the quarter-scale replica: the bias chain takes 0.6 us at
   ss and the larger mirror gate 0.4 us more (``signoff sim
   signoff/junco.toml startup wake --corner tt,ss,ff --schematic
   --samples 0 -j 2``).

3.20 Attempts on the N spread
   Three full runs of the rows were made on the schematic, each after one
   design step. The table below gives their figures, and the extracted
   figures of attempt 3 follow it.

   .. list-table::
      :header-rows: 1
      :widths: 12 48 40

      * - Attempt
        - Design
        - Figures (schematic)
      * - 1
        - s = 2, single feed, mirror W = 48 with degeneration, stacked
          tails
        - N 1.984 to 2.039 over tt, ss, ff and both vcm limits; G_M1*R
          loop -214.6 deg at ff (3.18); the 20-sample run not made
      * - 2
        - mirror follower doubled, stronger start-up path, taps lowered
          by 0.38 %
        - loops 58.0 deg or more; N 1.977 to 2.036 over tt, ss, ff, sf,
          fs and both vcm limits; 20 samples: mean 1.981, sigma 0.0232,
          band 1.911 to 2.050 (missed by 0.009)
      * - 3
        - taps raised by 0.45 %
        - N 1.985 to 2.044; 20 samples: mean 1.989, sigma 0.0233, band
          1.9195 to 2.0591 (missed by 0.0005)

   The rows come from ``signoff sim signoff/junco.toml replica_loop
   cmfb_loop startup headroom wake cell_im3 cutoff power --corner tt,ss,ff
   --schematic --samples 0 -j 2`` and ``signoff sim signoff/junco.toml
   replica_loop --corner tt --schematic --samples 20 -j 2``, sf and fs from
   the same bench with a configuration that adds those corners. The mean
   of the 20 samples sits 0.45 % below the nominal N in both runs. The
   design ends at attempt 3. On the extracted cell attempt 3 reads mean
   +/- 3 sigma 1.934 to 2.072 over the 20 samples (mean 2.003, sigma
   0.023), which meets the band, and N 2.009, 1.979 and 2.040 at tt, ss
   and ff, 2.026 and 2.087 at ff with vcm at 1.14 and 1.26 V (``signoff sim
   signoff/junco.toml replica_loop --corner tt --samples 20 -j 2`` and the
   same with ``--corner tt,ss,ff --samples 0``).

3.21 N of the extracted cell at the corners
   On the extracted cell N moves by +0.5, -2.2 and +2.1 % at tt, ss and ff
   against the schematic, and reads 2.097 at sf and 1.926 at fs (2.120 at
   sf with vcm at 1.26 V) against 2.000 to 2.030 on the schematic. The
   extraction writes every finger of M1, M2 and M3 as a device of its own,
   and the PDK scales its corner shift of the threshold with the width of
   the instance, by 0.035 * 7/w + 0.965: 1.074 for a 2.25 um finger of M3
   against 0.968 for MTAIL (W = 72 um in 32 fingers). The main tail
   therefore moves further than its replica at every corner but tt. The
   quarter-scale replica had the same difference (MTAIL W = 9 um in 4
   fingers). A copy of the replica netlist with MTAIL, MR1 and MR2 written
   as single-finger devices reads 2.037, 2.007 and 2.048 at sf, fs and ff
   with vcm at 1.26 V on the extracted cell. The replica was not changed
   after the three attempts of 3.20, so N at ff with vcm at 1.26 V and at
   sf stays outside 4 % on the extracted cell (``signoff sim`` of the
   replica_loop bench with a configuration that adds sf and fs).
   With the replica drawn, its tail and pair are extracted finger by
   finger like the main cell's, and N reads 1.992, 2.019 and 1.990 at tt,
   ss and ff, 1.976 and 2.039 at ff with vcm at 1.14 and 1.26 V, 1.999 at
   sf and 1.992 at fs (``signoff sim`` of the replica_loop bench on commit
   4324533, and the crossing records), which meets 4 % everywhere.
3.22 Second crossing of the G_M1*R loop at the upper vcm limit
   At ff with vcm at 1.26 V the replica_loop bench reads -217 deg, on the
   schematic as well as extracted. The loop gain falls through -180 deg at
   2.85 MHz with 20.9 dB of gain margin, its phase then passes -360 deg and
   a resonance of the error amplifier's mirror path (3.18) lifts it above
   0 dB again at 12.3 MHz with the phase at -397 deg, where the feedback is
   in phase. The margin reads negative because it is taken at the last
   unity crossing of the unwrapped phase. The Nyquist count is zero, and
   the wake and start-up at that condition settle in 1.59 and 1.62 us
   (``signoff sim signoff/junco.toml startup wake --corner ff --at
   vcm=1.26``), so the loop is stable there. No row judges the margin away
   from the nominal vcm.

3.23 Replica trim in the wrong direction
   With every cell drawn the 20-sample band of N read 1.916 to 2.063 at tt
   (sign-off run of commit 5efb78f), with N at 1.992, so the taps were to
   be moved to raise N by 0.5 %. The V_ref legs RXP and RXN were shortened
   from 33.68 to 33.31 um, which lowered N instead, to 1.982, and the band
   to 1.907 to 2.054 (sign-off run of commit 17c1476). They were then
   lengthened to 34.10 um, and N reads 2.002 at tt with the band at 1.926
   to 2.074 (``signoff sim signoff/junco.toml replica_loop --corner tt`` on
   commit 4bb5e0a). At the crossing of ff transistors with high R and C, N
   then read 2.088. With the follower of section 3.24 it reads 2.071
   (``signoff sim benches/records/crossings.toml replica_loop``).

3.24 Auxiliary mirror's sensing device in triode
   MAUXD sets vaux for every auxiliary tail, and its drain sits one MAUXF
   gate-source voltage above vaux, so its margin is the pfet threshold
   less that voltage. With MAUXF at W/L = 1/1 on 10 uA the margin read
   -0.113 V at ss, 85 C and 1.98 V and -0.067 V at ff (headroom, every
   cell extracted), so MAUXD ran in triode there. MAUXI, its twin, then
   carried more than MAUXD, each cell's auxiliary tail carried 0.095 of
   the main tail against 0.080 at tt (operating points on the schematic),
   and the auxiliary pair over-cancelled: the cell's gain read 5.71 dB at
   ss, 85 C and 1.98 V. MAUXF is now W/L = 16/1 in four fingers, near its
   threshold. The margin reads 0.166 V at that crossing and at least
   0.19 V at the corners, the tail ratio stays within 0.071 to 0.082 over
   the corners and crossings, and the gain reads 16.9 dB at the crossing
   and 9.4 dB at the lowest crossing (ff, 85 C, 1.62 V), with the follower
   loop at 65.6 deg or more (``signoff sim signoff/junco.toml headroom
   replica_loop cell_im3`` at tt, ss and ff and ``signoff sim
   benches/records/crossings.toml``). The headroom testbench prints the
   margin, and rows at the corners and at that crossing hold it.
   With MAUXD saturated the tail ratio at tt fell from 0.080 to 0.077,
   and the filter's IM3 at tt, whose input cell sits near its
   cancellation null at 200 mVpp per tone, moved from -72.6 to -67.9 dBc
   while the model read -80.1 dBc, 12.2 dB apart (sign-off run of commit
   022c30d). MAUXT was widened from 6.45 to 6.69 um, which brings the
   ratio at tt back to 0.080, the filter to -72.9 dBc and the model to
   0.70 dB (``signoff sim signoff/junco.toml model im3 cell_im3 --corner
   tt``).

3.25 N under mismatch moved by the order of the random draws
   After the follower change of section 3.24, replica_n_mismatch read
   1.906 to 2.110 over its 20 samples at tt, against 1.926 to 2.074
   before, with one sample at 2.102 that had read 2.004. MAUXF's four
   fingers are four devices of the extracted netlist, which shifts the
   draws of every device after them, as in section 3.11. On the
   schematic, where the change adds no device, the old and new replicas
   read the same band, 1.938 to 2.058 (``signoff sim signoff/junco.toml
   replica_loop --schematic --corner tt --samples 20`` on each). Over 60
   extracted samples the band reads 1.923 to 2.088 (sigma 1.4 %), so the
   spread of N takes a little more than the 4 % that the row allows, and
   the 20-sample row passes or misses by the draw. The row is listed; the
   spread's largest terms are in section 3.12.

4. Wake-up
==========

4.1 Gain creeping for microseconds after enable
   The wake bench read 1.43 us at tt and 2.27 us at ss, against 2 us. The
   tone's amplitude came within 3 % in 0.5 us and then crept by 1.4 % (tt)
   and 3 % (ss) over several microseconds. In power-down the cells pulled
   their outputs to vss, so at enable every node rose by 1.2 V and pumped
   the inner plates of the off capacitor units up through their MIMs. The
   diode-connected holds then discharged them in subthreshold, and their
   falling conductance changed the node loss for microseconds. The outputs
   now rest at vcm in power-down through pfets gated by en, and the wake
   reads 0.59, 0.62 and 0.58 us at tt, ss and ff.

5. Benches and measurements
===========================

5.1 Wake measurement late by up to 44 ns
   The envelope's final value and offset were averaged over one sample more
   than a period, which biased the offset and moved the band. The averages
   now take an exact number of periods. A changing amplitude also leaves a
   ripple at twice the tone frequency in the raw envelope, worth 1/(2w) of
   timing error, so the envelope is averaged over half a period.

5.2 Noise plot name
   ``setplot noise2`` failed in the noise bench, because ngspice numbers
   its plots across every analysis of a run. The bench reads the current
   plot instead.

5.3 Common-mode loop phase past +180 deg
   With their compensation capacitors from the outputs to the CMFB output,
   the node loops' broken loop gain rises in phase from 0 deg before it
   falls to unity, and its phase there reads beyond +180 deg. The margin
   is taken as the distance from the nearest odd multiple of 180 deg.

5.4 Transients started from the enabled operating point
   ngspice takes a source's dc value, not its waveform at time 0, for the
   operating point of a transient. The enable source carried dc = vdd for
   the AC code search, so the function, im3 and wake transients started
   enabled. Each bench now sets the enable source's dc value to 0 before
   its transient, so the run starts from a settled power-down.

5.5 Floating output node in the cell testbench
   The shared fixture put the ADC load on voutp and voutn, which the cell
   testbench leaves unconnected, so its operating point was singular and
   ngspice fell back to a transient operating point. The ADC load now sits
   in its own include, used by the filter testbenches only.

5.6 Cell IM3 window before the bias had settled
   The cell testbench took its window from 1.1 to 3.6 us after an enable
   at 50 ns, while the replica loop was still settling, which put a floor
   near -64 to -69 dBc under the IM3 with the auxiliary pair on. The run
   now ends at 4.6 us and the window starts at 2.1 us.

5.7 N from the AC drain current
   N was first taken as R times the drain current over the gate-source
   voltage of an AC run, which read 1.40 at tt. The source moves with the
   signal and adds a body term to the drain current, so that ratio is not
   gm. The bench now reads gm at the operating point and a copy of the
   degeneration halves, and prints 1.96 at tt.

5.8 Loop name test in the CMFB testbench
   ``if $loop = r`` reads r as a vector in ngspice, so the replica's loop
   was probed on nets that do not exist. The bench now takes the names
   from lists indexed by the loop number.

5.9 Loop margin read modulo 360 deg
   The margin was read as 180 deg minus the wrapped phase at unity, which
   passes an unstable loop: T = 57.5/(1 + s/p)^3 reaches unity at -225 deg
   and read +45 deg. The same reading passed the node CMFB loops of 5.3.
   With the Miller capacitors C3 and C4 from the outputs to cmo, the loop
   broken between cmo and cmg kept a local positive loop through the CMFB
   amplifier, C3, C4 and the output node, so its T had a pole in the right
   half plane. Its phase rose through +180 deg with ``|T|`` 28 to 36 dB above
   one, and the nodes read 62.0 to 80.5 deg at tt, or -62.0 to -80.5 deg
   with the phase unwrapped. The phase is now unwrapped from the first
   point, the margin is 180 deg minus its magnitude at unity, and the gain
   margin at every odd multiple of 180 deg and the count of encirclements of
   -1 are printed. This replaces the reading of 5.3. C3 and C4 now go from
   the outputs to cmg. In the closed filter cmo and cmg are one net, so the
   circuit is unchanged, while the broken loop keeps only the local loop
   through the load pfets, which is negative feedback. The sweep starts at
   1 Hz, where every loop reads within 0.1 deg of 0. The worst node loop is
   node 3 at code 15 with 53.5, 54.3 and 54.8 deg at tt, ss and ff, no loop
   passes 180 deg above unity, and the smallest gain margin is 16.9 dB
   (``signoff sim signoff/junco.toml cmfb_loop --corner tt,ss,ff -j 2``).

5.10 Start-up settled against its own last sample
   Each start-up segment settled against its own last sample, so a bias
   that latched at a wrong level read as fast. The testbench now adds a
   separate 20 us run from the enabled operating point. The final level of
   each segment (the average of its last 0.5 us) must lie within 1 % of that
   run's last microsecond and of the other segment, and the settling time is
   taken against the long run. The three levels agree within 0.0001 % at
   tt, ss and ff (45.14, 32.10 and 71.26 uA), and start-up reads 0.61, 0.75
   and 1.27 us (``signoff sim signoff/junco.toml startup --corner tt,ss,ff
   -j 2``).

5.11 Kick overshoot read inside the kick
   The first reading of the common-mode kick took the overshoot past the
   baseline after the largest excursion, which lies inside the 20 ns kick.
   The node loops settle within the kick (crossover near 7 MHz, with a fast
   local path through C3, C4 and the load pfets), so the end of the kick is
   a step of its own that pulls the level through the baseline, and
   well-damped loops read 62 to 66 % at tt. The overshoot is now taken on
   the return from the dip that the end of the kick leaves, which for a
   second-order loop is its step overshoot. The kicks read 0.5 to 15.0 % at
   tt (``signoff sim signoff/junco.toml cm_step --corner tt -j 2``).

5.12 Device probes missing in the extracted cell
   The first sign-off run with the extracted junco_ota voided replica_n
   and tail_headroom at every corner, because the extraction numbers each
   finger as a device of its own and names none of them as the schematic
   does (@m.xcell.xm2 and @m.xf.xcore.xgm_in.xm3 do not exist there). The
   replica_loop bench now reads G_M1 from the terminals of XM2. The drain
   current in the hold source is gm*vg - (gm + gmb + gds)*vs with the drain
   and bulk at AC ground, and a differential and a common-mode run at 1 Hz
   give two such equations for gm. On the schematic it reads 1.9595 mS at
   tt and 2.2533 mS at ff against 1.9629 and 2.2579 mS from the device's
   own gm, 0.2 % lower because of the device's source resistance. The
   headroom bench places copies of the main and auxiliary tails beside the
   filter, sets them to the voltages of each cell's tail nets from a first
   operating point and reads VDS - VDSAT from the copies. On the schematic
   the copies give the same margins as the devices to five digits
   (0.19847 and 0.14258 V for the main tails at tt and ff), and on the
   extraction 0.19755 and 0.13779 V. The replica and the bias stay
   schematic, so their devices are still read by name.

5.13 Out-of-reach rows with text in place of records
   The two crossing rows first named their three attempts as text in
   out_of_reach, and the sign-off run stopped with a configuration error
   there, because the key lists the files that record each attempt. Each
   attempt now has its own record in doc/attempts, with the state, the
   change, the runs and the figures.

5.14 Cell IM3 read before the cell settled with its tones
   The cell testbench started from power-down and read 2.1 to 4.6 us
   after enable, but with its tones on the cell kept drifting for over
   10 us. Windows starting 2.1, 4.6, 7.1 and 9.6 us after the run began
   read 17.1, 23.6, 21.1 and 20.3 dB at ff and 10.2, 7.0, 6.4 and 6.2 dB
   at ss, 85 C and 1.98 V, against 18.9 and 5.7 dB from the enabled
   operating point, where windows from 0.5 to 3.0 us agree within
   0.01 dB. Without the tones the bias lines reach the operating point
   within 4.6 us. The testbench now starts from the enabled operating
   point and reads 0.5 to 3.0 us (scratch copies of the cell_im3 deck on
   commit f0ca422, every cell extracted, not kept).

5.15 Filter IM3 read in the wake-up tail
   The filter's im3 testbench started from power-down and read the last
   2.5 us of a 4.6 us run from enable at 100 ns, before the filter had
   settled. On commit 90be8de at ff, code 15, windows moved 0.25 and
   0.5 us earlier read -75.7 and -67.6 dBc against -81.6 dBc, and the
   model bench missed its 3 dB row there (3.62 dB), comparing two unsettled
   figures. From the enabled operating point, 2.5 us windows starting at
   0.5 to 5.6 us of an 8.1 us run agree within 0.05 dB at tt, ss and ff
   (-74.8, -71.5 and -84.7 dBc; a scratch copy of the deck, not kept). The
   testbench now starts there and reads 0.5 to 3.0 us; the wake testbench
   covers the start from power-down.

6. Attempts at missed rows
==========================

Each row that missed in a whole run of the sign-off configuration is listed
below with the attempts made on it, in order. The figures are from
``signoff sim`` or ``signoff run`` of the state named.

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Row
     - First figure
     - Attempts
   * - noise
     - 362 uVrms at tt, two tails per cell
     - 1: tails W = 80 um, L = 2 um for flicker, 238 uVrms at tt.
       2: one tail at the resistor midpoint and loads at L = 1.5 um,
       158, 159 and 166 uVrms at tt, ss and ff (met).
   * - wake
     - 2.27 us at ss
     - 1: outputs rest at vcm in power-down, 0.59, 0.62 and 0.58 us (met).
   * - replica_phase_margin
     - 42.5 deg at ss
     - 1: series RC on tailo, ff crossover below 1 MHz, dropped.
       2: error OTA bias from the tail, second loop at 34 deg, dropped.
       3: smaller mirror-path capacitor and stronger follower, 59.5 deg
       at ss (met).
   * - cmfb_phase_margin
     - no figure at ss (replica loop at -177 deg)
     - 1: half of the replica load from the tail current, every loop
       starts near 0 deg, worst 55 deg or more (met).
   * - aux_im3_gain
     - 4.9 dB at ff
     - 1: auxiliary pair resized with the merged tail and a settled
       window, 20.4, 23.1 and 11.3 dB at tt, ss and ff (met).
   * - replica_n, replica_n_vcm, replica_n_mismatch (N within 4 %)
     - 1.88, 1.91 and 1.81 at tt, ss and ff
     - 1: resistor R under the replica tail and a new trim, N at 2.00 but
       start-up at ff 3.98 us, not taken. 2: merged tail W = 80 um with its
       copies and a larger mirror capacitor, N at 2.02 but start-up at ff
       3.55 us and no auxiliary gain at ff, not taken. 3: main pair at
       W/L = 120, replica tails at the main tail's VDS through copies of the
       resistor halves, taps at 0.923, N = 1.997 to 2.042 over tt, ss, ff
       and vcm 1.14 to 1.26 V (met at the corners; the 3-sigma mismatch
       band is not met, see 1.11). 4 to 6: replica at twice the main cell
       with a single-feed load, a larger error amplifier and taps outside
       V_ref (3.12 to 3.20); on the extracted cell mean +/- 3 sigma 1.934 to
       2.072 at tt (met) and N 1.979 to 2.040 at tt, ss and ff (met), but
       2.087 at ff with vcm at 1.26 V and 2.097 at sf (missed, 3.21).
   * - cutoff_error
     - 9.5 % at ss after the transconductor changed
     - 1: terminations and bank units rescaled to the new Gm, 3.3 % at
       ss (met).
   * - cutoff_error
     - 7.8 % at ss with the extracted cell
     - 1: bank units scaled down in two steps (2.3), 2.0 % at ss and 1.9 %
       at ff (met).
   * - crossing_cutoff_ss_hot and crossing_cutoff_ff_cold
     - -9.4 % at ss and 85 C (code 0) on the schematic
     - 1: transconductor at W/L = 120 with N re-centred, -7.1 % at ss and
       85 C, +3.2 % at ff, -20 C and 1.62 V (code 15), on the schematic.
       2: banks re-centred on the extracted cell (2.3), -7.1 % and +6.7 %.
       3: banks widened to nfix 6, 7 and 4 with 5.6 % larger units,
       -5.3 % and +3.9 %, but the largest step at ss reads 4.02 %, so it
       was not taken. Out of reach (2.4); with the twice-scale replica
       the sign-off run of commit ed64cdd reads 6.76 % low and 7.34 %
       high. Each attempt has a record, "Cutoff at the temperature
       crossings: attempt 1" to "attempt 3". With every cell drawn and
       the banks re-centred (7.15), the sign-off run of commit 17c1476
       reads 7.52 % low and 7.45 % high, and after the replica trim of
       commit 4bb5e0a the sign-off run of commit 434526f reads 7.38 % low
       and 7.63 % high.

   * - model_agreement
     - 5.6 dB at tt, model -71.1 dBc against -65.5 dBc
     - 1: gm7 added to the fit over 0.3 V, 2.47, 3.78 and 1.37 dB at
       tt, ss and ff (8.1). 2: tail line of the five cells in the model,
       with quasi-static input and transcapacitance terms, 11.3 dB at tt
       (8.2, 8.3). 3: those terms dropped and the fit over the input
       cell's 0.2 V, 2.43, 1.76 and 1.19 dB (met, 8.4). With every cell
       drawn, 2.01, 1.02 and 2.64 dB (commit 17c1476); after the replica
       trim of commit 4bb5e0a, 4.67 dB at tt. 4: charges of the output
       and input currents fitted from AC runs at DC inputs, each entered
       through one ddt() (8.5, 8.6), 1.52, 0.96 and 1.19 dB (met, commit
       dec476b and the sign-off run of commit 434526f).

7. Layout
=========

7.1 Degeneration halves split into series segments
   The common centroid of R1 and R2 (dummy, R1, R2, R2, R1, dummy) needs
   each half as two devices, R1A with R1B and R2A with R2B. Each
   res_high_po segment carries its own head resistance of about 115 ohm at
   W = 2.85 um, so two segments of half the length (L = 3.76 um) would
   read about 14 % high. The segments are L = 3.12 um. A plain ngspice
   operating point of the pair reads 979.6 ohm at tt against 979.2 ohm for
   the single L = 7.52 um device, and 975.2 and 1007.3 ohm at -20 C and
   85 C against 966.7 and 1009.5 ohm, because the head and the body have
   different temperature coefficients. The replica's load units RL1 to
   RL4 are still single L = 7.52 um devices, so they differ from the
   cell's halves by up to 0.9 % over temperature. On the schematic the
   split moves aux_im3_gain from 21.9, 23.1 and 12.9 dB to 23.0, 23.6 and
   12.6 dB at tt, ss and ff, and the lowest of the 20 mismatch samples at
   tt from 5.01 to 5.10 dB (``signoff sim signoff/junco.toml cell_im3
   --corner tt,ss,ff -j 2`` after the split, and the same bench on the
   netlist before it).

7.2 Snake resistors extracted short
   Magic extracts a serpentine res_high_po_0p35 shorter than its segments
   add up to. Four segments of l = 20 um read 76.23 um, and two, six and
   eight segments read 4.03, 3.51 and 3.25 um short, which is
   4.29 - 0.13*nx um. The layout script stretches each segment by that
   amount, and the divider units (six segments of 33.92 um) extract at
   200.01 um against the schematic's 200 um.

7.3 Wells of adjacent pfet rows
   The first drawing left 0.6 um between the pfet rows of the vdd well,
   which gave four n-well spacing errors (nwell.2a, 1.27 um) in Magic's
   DRC of the layout run. Rows of one well now abut, so their wells merge.
   The auxiliary pair's xa well stays 1.5 um from the vdd well.

7.4 Spines with one connection
   Ports with a single connection (vtail, vaux, vbn and others) got a
   metal3 spine no longer than its via2 pad, 0.16 um2 against the
   0.24 um2 minimum area (met3.6, 15 errors in the same DRC). Every spine
   is now at least 1 um long.

7.5 Estimated wire loads in the schematic
   The lvs check of ``signoff run signoff/junco_ota.toml --only
   drc,lvs,pex`` failed because the schematic holds its estimated wire
   loads (C_wire_outp and five more), which are ideal capacitors. They are
   now removed from the schematic, since the extraction carries the
   cell's own wiring, and only the wires between cells stay in
   junco_core as estimates. The extraction gives
   far more capacitance than the estimates. The total extracted
   capacitance, coupling included, is 77 fF on sa (6 fF estimated), 82 fF
   on sb, 15 fF on mid (4 fF), 180 fF on outp (15 fF), 184 fF on outn and
   285 fF on cmg (10 fF). Of the 77 fF on sa, 32 fF couples to sb through
   the parallel tracks and spines. Of the cmg figure, 77 and 78 fF couple
   to outp and outn over C3 and C4. Magic counts the metal4 over the
   metal3 bottom plate of a MIM capacitor on top of the device itself: a
   lone 27 x 27 um cap_mim_m3_1 extracts with 64.3 fF in parallel with
   its 1.5 pF, although the capm plate lies between the two metals. The
   Miller capacitors of the extracted cell are therefore about 4 % larger
   than drawn.

7.6 Extracted cell too slow for the filter testbenches
   Magic extracts every finger as a transistor of its own. With the main
   pair in 12 units of three 5 um fingers, the loads in 12 units of two
   5 um fingers and every dummy drawn as a whole unit, the cell extracted
   to 216 devices, 195 of them transistors and 24 of them shorted dummies,
   against 38 devices in the schematic. A whole-filter transient on five
   extracted cells then took 3.3 to 5.9 minutes (function testbench at tt),
   and a sign-off run holds many such runs within its 30-minute CI aim.
   The main pair is now drawn as
   12 units of one 15 um finger (nf = 12) and the loads as 12 units of one
   10 um finger (nf = 12). M13 and M14 have two units of two 6 um fingers
   (nf = 4), M15 and M16 two units of one 8 um finger (nf = 2), and every
   transistor dummy is a single finger of its row's width. One finger a
   unit for M13 and M14 would save four more transistors for 6 um of row
   height, and was not taken. The common-centroid order of the units is
   unchanged. The schematic carries the same nf, and its ad, as, pd and ps
   count the diffusions of the separate units. The cell now extracts to
   124 devices, 103 of them transistors and 12 of them shorted dummies, and
   measures 108.7 x 181.7 um (19750 um2) against 139.1 x 144.9 um
   (20160 um2). The filter's matrix shrinks from 5691 to 3391 equations.

   The table below compares the extracted cell before and after the change
   at tt. The machine was shared with other jobs, so each wall time is
   given for a pair of runs started together, with the range over all runs
   in parentheses.

   ======================================  ===================  ===================
   Figure                                  Before               After
   ======================================  ===================  ===================
   cell_im3 im3_on_dbc                     -65.10               -65.12
   cell_im3 im3_off_dbc                    -47.79               -47.75
   cell_im3 gain_db                        17.30                17.37
   cell_im3 wall time (s)                  213 (185 to 333)     125 (120 to 153)
   function alias_rejection_db             30.24                30.24
   function gain_1mhz_db                   -5.92                -5.87
   function code                           6                    6
   function wall time (s)                  243 (199 to 352)     145 (145 to 215)
   replica_loop n_main                     1.963                1.979
   ======================================  ===================  ===================

   The figures come from ``signoff sim signoff/junco.toml cell_im3 --corner
   tt --samples 0 -j 2``, ``signoff sim signoff/junco.toml function
   --corner tt --samples 0 -j 1`` and ``signoff sim signoff/junco.toml
   replica_loop --corner tt --samples 0 -j 2``. The fixed-seed decks give
   the same figures on every run, so each change is one of the layout. The
   wider main-pair fingers raise gm of a main device from 1.969 to
   1.985 mS, which moves N and the filter gain by under 1 %.

7.7 Wider tail fingers moved N
   M3 was first drawn as two units of three 6 um fingers (nf = 6). The
   replica's tail copy MTAIL has 2.25 um fingers, and at L = 0.5 um a
   wider finger carries more current at the same gate voltage (3.2 % more
   at VGS = 0.8 V and VDS = 0.3 V at tt, in a plain ngspice operating
   point of single devices). The main cells then read N = 2.213 against
   1.963 and missed the replica_n row (1.92 to 2.08). The auxiliary gain of
   cell_im3 fell from 17.3 to 10.4 dB (-60.8 dBc with the auxiliary pair,
   -50.4 dBc without), and the filter's gain at 1 MHz rose from -5.92 to
   -5.60 dB, which moved its code from 6 to 7. M3 keeps its 16 fingers of
   2.25 um, and with them the figures are those of 7.6. The commands are
   those of 7.6.

7.8 Main-pair row beyond the latch-up distance
   With 15 um fingers the diffusion at the top of the upper main-pair row
   lay about 16 um above its substrate tap, and Magic's rules reported 28
   LU.2 errors (N-diffusion more than 15 um from a P-tap) in ``signoff run
   signoff/junco_ota.toml --only drc,lvs,pex``. A row whose devices reach
   more than 14 um above its tap now gets a second tap above its gate
   tracks, unless the row above is in the same well and its own tap covers
   the rest. The lower pair row is covered by the tap of the upper one, so
   only the upper pair row has two taps.

7.9 Circuit fault inside the drawn cell
   The planted fault that uncrosses the auxiliary pair patched the
   schematic of junco_ota, which the whole-filter benches no longer
   simulate once the cell is extracted, so the fault could no longer move
   aux_im3_gain in signoff/junco.toml (and its context no longer applied
   after the resize). That patch now belongs to the configuration of the
   drawn cell, where the layout no longer matches the patched schematic.
   The circuit fault of the whole filter is a slip in the capacitor bank,
   which stays schematic: the first and last code pins trade places in its
   port list, and the largest step reads 27.3 % at tt against 4 %
   (``signoff sim signoff/junco.toml cutoff --corner tt`` on the patched
   copy).

7.10 Drawn-cell configuration with undrawn neighbours
   The first sign-off run of signoff/junco_ota.toml passed DRC, LVS and
   extraction but failed both auxiliary-gain rows: its cell_im3 bench
   biases the cell from junco_replica and junco_bias and loads it with
   junco_capbank, and in a configuration of kind analog a row whose bench
   holds cells with no layout is judged on the schematic. The figures
   were those of the extracted junco_ota, the same as in
   signoff/junco.toml (11.2 dB at ss, 11.3 dB lowest of the 20 samples).
   No ideal source may stand between the IP's blocks, so the bench keeps
   its real neighbours, and both rows stay on the pending list until
   those three cells are drawn.
7.11 Multi-finger switches with gate contacts on both ends
   The first drawings of junco_bias's MSWS (W = 20, L = 0.15, nf = 2), of
   the replica's MAUXS (nf = 2, L = 0.15) and of the banks' switches shorted
   their gates to a rail or split their gate fingers in extraction. Below
   L = 0.26 um the PDK's generator puts the gate contacts of alternate
   fingers at the bottom whatever the contact settings, and the straps and
   down-wires ran into them. MSWS and MAUXS are now two one-finger units of
   the same total width (LVS merges them), and each bank switch has both
   rows of gate pads strapped on metal1 and joined beside the device, with
   its sources and drains leaving on metal2.

7.12 MIM capacitors larger than the generator draws
   The replica's two 100 um x 100 um capacitors exceed the generator's
   30 um side, so each is a 4 x 4 array of 25 um units, which LVS compares
   by total area. The generator joins array units along columns only, and
   its metal4 joints stood 0.6 um out of the array where a route touched
   them, which shorted the feed node to vss. Columns are now joined by
   metal3 fill under the bottom plates and a metal4 bar under the array.

7.13 Latch-up distance of narrow rows
   A row of the replica's 15 um fingers took its substrate tap from the
   next row, which was narrower, and 23 LU.2 errors followed. A row that
   shares the tap of its neighbour now gets that tap extended to its own
   width. The bias cell's nfet row has a second tap for the same reason.

7.14 Metal spacing in the bank switch row
   A one-finger switch has its two diffusion strips 0.44 um apart, and the
   first bank layout had 78 met1.2 and 32 met2.2 errors in Magic's rules
   per bank. The vias on tall strips are now staggered by 0.25 um, the
   metal2 down-wires are 0.2 um wide and the gate link sits 0.55 um out.

7.15 Extracted banks lowered the cutoff
   With the banks drawn, the cutoff at ss read 7.86 % low (code 0,
   9.21 MHz), because the off units' bottom plates follow the nodes and
   carry their own plate and wire capacitance. Magic also counted the full
   metal4 contact over the metal3 plate (108 fF from p to n in bank 1), and
   tracks 0.3 um apart coupled the p and n inner nets. A 2 um contact
   strip under the column strap, tracks 0.8 um apart, p and n tracks kept
   apart, holds tied on the spot and the spines in a channel between the
   array halves brought ss to 4.72 % (banks and junco_ota extracted). With
   the replica drawn too, ss read 4.13 % and ff 0.01 %, so the unit sides
   were scaled by 0.981 (10.84, 15.11 and 10.86 um), which reads 0.45, 2.30
   and 2.50 % at tt, ss and ff with steps of 3.25 % at most (``signoff sim
   signoff/junco.toml cutoff --corner tt,ss,ff``, every cell extracted).

7.16 Zero-unit devices of the bank netlist
   Banks 1 and 2 have no units to vss, and the schematic writes that pair
   with m = 0, which signoff refuses and the layout has nothing to draw
   for. The bank generator leaves devices with no units out.

7.17 Replica common-mode loop slower when extracted
   The replica's own CMFB loop reads 53.4, 52.0 and 78.8 deg at tt, ss
   and ff extracted, against 63.9, 61.6 and 83.7 deg on the schematic.
   Removing the extracted capacitance of one net at a time in a copy of the
   cmfb_loop deck spread the loss over many nets (sense, cmdrain, cmtail,
   cmtaild, tail, vbn), 1 to 3 deg each, and moving the divider and V_ref
   rows next to the CMFB rows recovered 1.6 deg. The loop keeps 7 deg above
   the specification's 45 deg.

8. Behavioural model
====================

8.1 Cubic fit blind to the cancellation residue
   The first Verilog-A cell took gm1, gm3 and gm5 from a fit over 0.3 V and
   read -71.1 dBc at tt against -65.5 dBc on the transistors. The auxiliary
   pair leaves gm3 and gm5 of opposite sign and similar weight, so the
   filter's IM3 swung by 4 dB with the fit range (0.1 to 0.3 V). A seventh
   order term holds the shape, and the model then read 2.47, 3.78 and
   1.37 dB from the transistors at tt, ss and ff (``signoff sim
   signoff/junco.toml model --corner tt,ss,ff``, commit 3c57cb4 with gm7).

8.2 Tail line shared by the five cells
   At ss the model stayed 3.8 dB better than the transistors. The
   candidates were ruled out in turn on the ss corner. The output
   conductance has a cubic part of 0.3 uA/V3 against 4 uA/V, and gm does
   not move with the output at 0.1 V. One cell with its outputs held reads
   -60.4 dBc at 4 MHz and -60.9 dBc at 0.4 MHz against -60.6 dBc from its
   fit, so the cell alone is quasi-static, while the transistor filter
   reads -64.0 dBc at 1.0 and 1.1 MHz and -56.3 dBc at 4.0 and 4.4 MHz.
   Holding vaux by a source left -56.3 dBc. A 20 pF capacitor on the tail
   line in a longer run gave -60.9 dBc, within 0.4 dB of the model. The
   even-order swing of each cell's tail node couples through its tail
   device into the line that all five cells share, and the line modulates
   every tail. The model now has a tail pin with the gate capacitance, the
   charge drawn as qtail vid^2 and the change of gm1 with the line, all
   from runs of one cell, and the model filter keeps the real replica and
   bias. Decoupling the line in the circuit was tried with 10 pF at the
   top level, which delayed the wake to 2.04 us at ss and read -47.7 dBc in
   the im3 bench's window, so it was not taken.

8.3 Quasi-static capacitance terms
   The input capacitance and the transcapacitance both change with the
   pair's steering (746 fF at zero, 981 and 656 fF at -0.2 and 0.2 V on one
   pin at ss). Cubic charge terms fitted from AC runs at DC points moved
   the model filter at tt from -68.9 to -76.7 dBc, 11.3 dB from the
   transistors. One cell alone changes by only 0.45 dB between 0.4 and
   4 MHz, so terms worth 7 dB in the filter do not describe the cell, and
   they were dropped.

8.4 Fit range
   With the tail line in the model, a fit over 0.3 V read 3.48 dB at tt. The
   fit now spans the input cell's two-tone peak of 0.2 V, over which the
   agreement reads 2.43, 1.76 and 1.19 dB at tt, ss and ff (``signoff sim``
   of the model bench, commit 39ea12e, junco_ota and junco_bias extracted).
   The fit at 0.25 V reads 2.71 dB at tt, so the margin depends on this
   choice.


8.5 Charge of the output current
   The replica trim of commit 4bb5e0a moved the agreement at tt to
   4.67 dB (model -67.9 dBc, transistors -72.6 dBc). Terms in the output
   voltage were tried first: a fit of one cell's current against vid and
   vod together, with every odd term up to seventh order and vod up to its
   cube, moved the model filter by 0.2 dB, so the output does not carry the
   miss. One extracted cell at tt with its outputs held then showed it.
   With two tones of 0.1 V peak each, the input cell's swing, its product
   at 2 f1 - f2 reads -80.3 dBc with the tones at 0.40 and 0.44 MHz, as the
   DC fit predicts (-80.4 dBc), but -74.6 dBc with the tones at 4.0 and
   4.4 MHz. At 0.05 V per tone both read -68.8 dBc. The extra product
   lies at right angles to the static one and grows with its frequency
   (3.8 and 5.2 nA at 3.6 and 4.8 MHz), so it is a charge: the
   transcapacitance reads -88.5 fF at zero input and -115 fF at 0.2 V, and
   the differential input capacitance 368 and 392 fF. Where the odd terms
   cancel near 0.2 V, this charge is the larger part of the input cell's
   product. The model now takes the transcapacitance and its odd charge
   terms, and the input's charge beyond cin, from AC runs at 17 DC inputs
   over the fit range (measure::charge_fit). One model cell with them reads
   -74.7 and -72.7 dBc at 3.6 and 4.8 MHz against -74.6 and -72.8 dBc on
   the transistors (scratch decks at tt, not kept), and the agreement reads
   1.52, 0.96 and 1.19 dB at tt, ss and ff (``signoff sim
   signoff/junco.toml model --corner tt``, and ss and ff, commit dec476b).
   At tt the two filters' larger products fall on opposite sides: the
   transistors read -72.6 and -76.7 dBc at 3.6 and 4.8 MHz, the model -78.6
   and -74.1 dBc. The row compares the larger of the two, so at tt it
   agrees by that figure; side by side the model is 6.0 and 2.6 dB off. At
   ss and ff the larger product falls on the same side in both. The
   transistor filter carries 89 uV of common mode at node 1 at f1 + f2,
   which the model, with no even-order output and a common-mode hold that
   does not fall with frequency, does not make; that path was not modelled.
   Section 8.3 had tried charge terms before the tail line was in the
   model. Those terms were not kept, so whether they met the fault of
   section 8.6 was not checked.

8.6 One ddt() a charge term in OpenVAF's cell
   The first build of section 8.5 wrote each charge term as its own ddt()
   contribution. With every charge parameter at zero, that model filter
   read -62.7 dBc against -67.9 dBc for the cell without the terms, with
   0.25 mV of difference-frequency product at the output of a model that
   has no even term. Summing each charge first and entering it through one
   ddt() reads -67.9 dBc, and so does a copy of the cell written with SPICE
   behavioural sources, which reads -74.45 dBc with the charges against
   -74.08 dBc for the Verilog-A cell (scratch runs at tt on commit
   8eb4efd's fitted parameters, not kept). A cell with its outputs held
   reads the same in both forms, so only the filter shows the fault. The
   model sums each charge before ddt().

8.7 Transistor sweep read before the filter settled
   ``make sweep`` on commit 434526f runs the transistor filter at 100, 200
   and 300 mVpp per tone beside the model, and read -78.6 dBc at 100 mVpp
   and tt against the model's -68.0 dBc. The transistor window is the last
   2.5 us of a 4.6 us run from enable at 100 ns, and at tt and 100 mVpp the
   filter has not settled by then, so that figure shows no miss of the
   model. Since failure 5.15 the transistors are read in steady state,
   and ``make sweep`` on commit 161bb2d reads -68.4 dBc there against the
   model's -68.3 dBc.

8.8 Output swing missing from the model
   With the filter's IM3 read in steady state, the model read -80.1 dBc at
   ff against the transistors' -84.7 dBc, 4.56 dB apart (``signoff sim
   signoff/junco.toml model`` on commit 90be8de with the im3 testbench of
   failure 5.15 in place). There the cell's own terms nearly cancel at
   200 mVpp, so small terms decide the figure. Holding the tail line, the auxiliary bias
   line or the nodes' common mode with ideal sources moved the transistor
   figure by at most 0.3 dB, and replacing one cell at a time by the model
   moved it by 0.3 to 2.0 dB for each cell (scratch runs, not kept). The
   model held its outputs at vcm in the fit, so it missed how the output
   current changes with the output swing: DC sweeps of the output at DC
   inputs give an output conductance that rises with the pair's steering
   (-1.48 uA/V3 in vid^2 vod at ff) and an odd term of its own. The fit now
   takes these output terms from such sweeps, and the model reads 0.74,
   0.60 and 0.64 dB from the transistors at tt, ss and ff (sign-off run of
   commit e0faa7d), with both products within 0.93 dB side by side.
