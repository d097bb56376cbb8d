Design review
=============

The plan was reviewed before any circuit existed, by reviewers who worked concrete cases by hand against the requirements and the plan alone. The table keeps each finding with its failing case, its severity, the fix that went into the design and the test or run that covers it. A covering run named here is one that exists and runs in ``make check``, unless the row says otherwise. The figures quoted in the first three sections come from ``signoff run signoff/lna.toml`` on the schematic, with estimated wire loads and an ideal ground, over the four locked corners. Those of the last two sections come from the same run with the package in the testbench and the core extracted from its layout.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Low gain at ff_cold on the 1 nH bond wire. With C_tune returned to vss the tank multiplies vdd ripple, and group C pulls three quarters of the signal current out of that node, so the step reads 15 to 16 dB.
     - serious
     - C_tune and Ld both return to vdd, and the vdd decap is 60 pF, damped to a Q of 1.6. Group C drains into a local node fed through 20 ohm and decoupled by 40 pF to vss, so its current never crosses the damping resistor (see the review of the steering change below).
     - ``ac`` prints ``step_db`` on the bond wire beside ``step_ideal_supply_db`` and their difference at every corner (0.06 dB or less), and the 16-sample row ``gain_step_mismatch``.
   * - R2
     - Ls with a 5.5 GHz self-resonance turns capacitive above 5 GHz, so Re(Zin) goes negative and K cannot stay above 1 up to 10 GHz.
     - serious
     - The coil model's parallel C is 15 fF per nH, so Ls (0.475 nH) resonates near 86 GHz and Lg (7.43 nH) near 5.5 GHz.
     - ``sparam`` prints ``s11_peak_hg``, ``s11_peak_lg``, ``rin_min_hg_ohm`` and ``rin_min_lg_ohm`` over 0.1 to 10 GHz at every corner (greatest abs(S11) 0.997, least Re(Zin) 28 ohm).
   * - R3
     - A gain toggle at ss_cold drains vcas, node x falls toward M1's triode edge, and a break-before-make edge leaves A alone with 3.5 mA.
     - moderate
     - The drivers in lna_steer are make-before-break both ways (an 80 um pull-up, a 1 um by 0.5 um pull-down). vcas carries 90 pF, over 20 times the 4.2 pF of one edge, and its generator runs at 300 uA. The replica cascode's gate is filtered from vcas.
     - ``tran`` toggles both ways and prints ``vcas_droop_mv``, ``x_margin_mv`` and ``settle_ns`` at every corner, and gives each toggle 150 ns before the next.
   * - R4
     - A tank impedance taken from the load block alone misses 4 % of the tank's capacitance and reads about 1.4 dB high, which spends the model's 0.5 dB.
     - moderate
     - Each block run of the model carries its real neighbours. Gm and k come from the whole packaged LNA with the tank held to its own supply node, Z_tank from a current injected there with the input terminated, and A_f from the same injection run with the mixer load in place.
     - ``model`` at every corner, ``gain_error_hg_db`` and ``gain_error_lg_db``: 0.035 to 0.135 dB and 0.123 to 0.241 dB (``signoff run signoff/lna.toml``, against the whole LNA with the extracted core).
   * - R5
     - At ss_hot the tank detunes and the post-tank noise grows, and a follower sink at M1's current density pushes the NF to 4.53 dB.
     - moderate
     - The sink runs at L 0.5 with about 0.3 V of overdrive and a filtered gate, R_B is about 29 kohm, and the budget counts post-tank noise at each corner's own gain.
     - ``noise`` prints each device's share of F − 1 into its log at every corner. The README sets the ss_hot shares against the budget (1.07 against 1.53).
   * - R6
     - A follower with its body at vss loses 3.8 dB into the mixer load.
     - moderate
     - The follower is 300 um wide, and C_out is 15 pF.
     - ``model`` prints ``a_f_db`` and ``a_f_lg_db`` at every corner under ``signoff run`` (−1.56 to −2.06 dB). ``follower`` prints the same figure in the source-driven LNA (−1.6 to −2.1 dB, from ``signoff sim signoff/lna.toml follower``). No row uses it, so it runs under ``make``, not under ``signoff run``.
   * - R7
     - Lg's effective series resistance is R/a², not R, so S11 at ff_cold's band edge has 2.5 dB of margin, not 11 dB.
     - minor
     - The sizing script uses the coil model's effective L and R at 2.44 GHz.
     - ``sparam`` at ff_cold (−15.8 dB high gain, −17.1 dB low gain).
   * - R8
     - Steering acts after M1, so in low gain M1 sees the same swing as in high gain and the low-gain IIP3 stays near the high-gain figure.
     - minor
     - No fix inside the architecture. The stretch row is printed unmet with its best figure if so.
     - ``model`` at every corner. The low-gain IIP3 of the model reads −2.1 dBm at ff_cold, where it sits near the high-gain −2.9 dBm as predicted, and 2.3 dBm at ss_hot, so the stretch row is met.
   * - R9
     - In tclsh 8.6 a NaN compares false both ways, so a worst-case picker written with ``<`` skips a broken run.
     - minor
     - measure/rf.tcl rejects every value that is not a finite double, and checks that each sweep covers its band.
     - tcltest cases in tests/rf.test with NaN at the first and last point, inf, uncovered bands and cut or missing files.

Review of the steering change
-----------------------------

Bringing up the first cut changed the steering cell, so the change went through the same kind of review: one reviewer, given only the requirements and the plan with the change written into it, worked its cases by hand. The change as reviewed drained group C into a local node fed through 200 ohm and decoupled by 10 pF, gave groups B and C 4 pF of gate decap each, raised the vcas decap to 90 pF and moved the unit cascodes to L 0.25. The table keeps the findings and what became of them. The fixes in its fourth column were reviewed again in the next round.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Low gain at ss_cold with res_high_po high. The dump resistor drops 0.5 to 0.6 V, so C's units have less drain voltage than A, A takes more than its width share, and the step shrinks by 0.7 to 2 dB and follows the resistor corner.
     - serious
     - The dump node is fed through 20 ohm of 48 ohm/sq poly and decoupled by 40 pF, so the drop is about 50 mV. The schematic step on an ideal supply rose from 11.3 to 11.55 dB at tt.
     - ``ac`` prints ``step_db`` at every corner, including ss_cold and ss_hot with the resistors high.
   * - S2
     - Every edge, worst at ss_cold. The pull-up's gate drive is only vcas, so a group takes 5 to 10 ns to turn on, while the pull-down cuts the other group within 2 ns. The drivers break before they make, and node x dips by 100 to 160 mV.
     - moderate
     - The pull-up is now 80 um and the pull-down 1 um by 0.5 um (1.5 um long for C, see T1). A group turns on in about 2 ns and the other group's gate takes over 10 ns to fall the 0.2 V that cuts its current. The pull-up n-wells sit on vcas. The dip at ss_cold fell from 160 mV to about 50 mV.
     - ``tran`` prints ``x_margin_mv`` over both edges at every corner (at least 317 mV).
   * - S3
     - Any edge. Each edge takes about 60 mV from vcas, and with 4 kohm in the vcas generator the rail recovers over about 0.5 us, so a gain read soon after an edge is 0.3 to 0.5 dB low.
     - minor
     - The vcas generator runs at 300 uA over 1.67 kohm, and the transient gives each toggle 150 ns before the next.
     - ``tran`` prints ``settle_ns``, and its first and last high-gain readings agree within 0.03 dB.
   * - S4
     - Low gain, every corner. At L 0.25 the 4 pF gate decap is only 12 to 16 times a group's Cgs, and the remaining gate ripple costs 0.4 to 0.5 dB of step because A's gate sits on the stiff vcas.
     - minor
     - A's gate is fed by an always-on pfet, a third of a group's pull-up, with a third of a group's gate decap, so all three groups see the same ripple. The step rose to 11.8 to 12.2 dB over the corners.
     - ``ac`` ``step_db`` and the 16-sample row ``gain_step_mismatch``.

Review of the steering cell as built
------------------------------------

A third reviewer, again with only the requirements and the plan with the change written in, worked through the steering cell as it stood after the fixes above, with small decks of its own on the kit's models. It found nothing serious. It checked the dump node, start-up from supply ramps of 50 ns to 10 us with the pin high, low or following the supply, the gate ripple, the headroom at ss_cold and the power, and found them sound.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The low-to-high edge at fast nfet and slow pfet, −20 C, 1.98 V (a skew that none of the four corners covers). C's pull-down sees the whole pin swing, B's pull-up is weak, so C drops out before B is on and A carries twice its share for about 2 ns.
     - moderate
     - C's pull-down is now 1 um by 1.5 um, which the reviewer's decks showed holds A at 1.01 mA or less in every case.
     - ``tran`` ``x_margin_mv`` at the four corners, and the transient at fs and sf, −20 C, in ``make crossings`` (doc/crossings.rst).
   * - T2
     - Every corner. Ld of 1.0 nH at Q 8 gives at most 125 ohm, about 122 ohm loaded, not the plan's 150 ohm, so the gain sits about 1.8 dB under the plan's budget.
     - moderate
     - No change. The gain was set near 20 dB at tt on purpose, and the high gain still reads 16.8 dB at ss_hot against the 11 dB floor.
     - ``ac`` ``gain_hg_db`` and ``tran`` ``gain_hg_db`` at every corner.
   * - T3
     - ss_cold at 1.62 V with res_high_po high. vcas sits near 1.5 V, and the L 0.5 pfet copy that feeds it runs out of headroom and drops toward triode.
     - minor
     - The pfet mirror runs at 1.25 uA/um (80 um for 100 uA, 240 um for the vcas copy), which lowers its saturation voltage. M1's least margin at ss_cold rose from 300 mV to 317 mV.
     - ``tran`` ``x_margin_mv`` at ss_cold.
   * - T4
     - Every edge. vcas refills with a time constant near 200 ns, so it takes about 1 us to settle to 1 %.
     - minor
     - No change. The transient gives each toggle 150 ns, and the high gain read before the end agrees with the one before the first toggle within 0.04 dB.
     - ``tran`` ``settle_ns`` and ``gain_hg_return_db``.
   * - T5
     - A floating gain pin rests near 0.7 to 0.9 V, where both groups are on and the gain is about 5 dB under high gain.
     - minor
     - A 0.42 um by 8 um nfet pulls the pin low (13 uA at most, 13 mV across the testbench's 1 kohm), so a floating pin selects low gain.
     - Not covered by a testbench yet. One supply-ramp run at tt outside CI, with the pin left open, came up in low gain (gb at 0 V, gc at vcas).

Review of the first circuit
---------------------------

The whole LNA as first built was reviewed against its netlists, testbenches and runs. The findings below changed the testbench, the pins, the capacitors and the core, and the core was then drawn. The figures in the last column come from ``signoff run signoff/lna.toml`` with the extracted core and the package model, and from ``signoff run signoff/lna_core.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - The testbench ground was ideal. With a 0.3 nH ground bond on the one ground pin, K in high gain fell from 149 to 1.83 at tt and to 1.29 at ff_cold, and with 1 nH below 1.
     - high
     - The fixture gives vss and vss_out their own 0.3 nH, 0.1 ohm downbonds. The follower's sink and the vdd decap return to vss_out. Counting the input's downbond as part of Ls made the degeneration change with the mode, so the tank and the dump node each got a 20 ohm fed, 40 pF decoupled supply node and the downbond joined Lg's loop instead (doc/failures.rst). Lg, Ls, C_in and C_tune were re-centred on the extracted core.
     - ``sparam`` and ``ac`` at every corner (K at least 2.34, S11 −19.9 dB or better). ``make crossings`` runs sparam and ac at the four corners with 0.5 nH ground bonds (K at least 1.71, step 11.19 to 11.61 dB, doc/crossings.rst).
   * - R11
     - The kit's MIM generator clamps a side to 30 um, so the 95 um vcas decap would be drawn as a tenth of its value and the vcas droop at ss_cold would rise to 331 mV.
     - high
     - Every cap_mim_m3_1 in circuits/ is a unit of at most 30 um, repeated as separate instances: 50 units for vcas, 22 for the dump node, three 26 um units for each of B and C and one for A, and the same at the top level.
     - LVS of the core in ``signoff run signoff/lna_core.toml`` (109 devices match). ``tran`` ``vcas_droop_mv`` at ss_cold (65 mV).
   * - R12
     - The kit's nfet has no gate resistance and the extraction is capacitance only, so M1's gate resistance was missing from the NF.
     - medium
     - circuits/lna_input.sp carries 3.3 ohm of the kit's poly between Lg and the core, computed in its comment from the drawn fingers, contacts and straps.
     - ``noise`` prints its share at every corner (0.09 of F − 1 at ss_hot, where NF reads 3.56 dB).
   * - R13
     - The ac testbench read high gain and low gain from two copies, each with its own mismatch, so the mismatch row measured the spread between two dies.
     - medium
     - One copy is read in both modes, with the gain level altered between two runs, and the ideal-supply comparison sets the same copy's vdd bond to zero.
     - ``gain_step_mismatch`` over 16 samples (11.39 to 11.60 dB).
   * - R14
     - A gradient across the row of seven cascode units shifts the 1:3:3 split by an amount that depends on the placement.
     - medium
     - The units are drawn as 42 pieces of two fingers in one row, mirrored about its centre so that the centroids of A, B and C coincide, all in one orientation, with dummies at both ends. M1 and its mirror slice share one row with dummies, the vcas pfets have their own n-well, and guard rings surround both rows.
     - ``core_step`` in signoff/lna_core.toml (11.51 to 11.80 dB) and ``gain_step_mismatch`` on the extracted core.
   * - R15
     - After each toggle vcas droops and recovers with a time constant near 100 ns, so the gain creeps the last 0.3 dB over about 70 ns.
     - moderate
     - None required now.
     - ``tran`` prints ``settle_ns`` at every corner (93 ns at most, at ff_cold).
   * - R30
     - Found later: ``settle_ns`` is settling to the gain 150 ns after a toggle, vcas still refilling, not, as the datasheet claimed, to the settled gain.
     - moderate
     - The documents name the figure.
     - Nothing reads settling to the settled gain.

Review of the package change
----------------------------

The changes above (the tank's own supply node, the downbond in Lg's loop, the fitted input tuning, the gate resistor and the capacitor units) changed the architecture, so one reviewer who had no part in them, given only the requirements and the plan with the changes written in, reviewed them with small decks of its own on the kit's models. It found nothing high.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The model's block runs, tt, high gain. Gm taken with the tank held to the board ground is 87 mS, but 102 mS with it held to vss or vdd_tank, and the tank impedance differs the same way (144 ohm against 120 ohm). Read literally, the plan's Gm and Z_tank runs use different grounds, and a1 comes out 1.5 dB from the whole LNA's gain.
     - moderate
     - The model's block runs take Gm, k, Z_tank and A_f with the package in place and one reference, the tank held to vdd_tank and driven between vdd_tank and the tank. At tt, Gm is 89.8 mS, Z_tank 121 ohm and A_f −1.81 dB, and their product lands 0.06 dB from the whole LNA's AC gain.
     - ``model`` at every corner (``gain_error_hg_db``, ``gain_error_lg_db``).
   * - U2
     - tt, step. Setting the vdd bond to zero moves the step by 0.07 dB, but the ground bonds take 0.4 dB of it (0.7 dB at 0.5 nH), because the gate current's drop on the vss downbond weighs four times as much in low gain. The ideal-supply comparison cannot see that.
     - minor
     - The ac testbench also prints ``step_no_bonds_db``, with every bond set to zero (12.04 to 12.10 dB against 11.51 to 11.80 dB on the package), and the crossing runs record the step with 0.5 nH ground bonds. The step keeps over 1.3 dB to its lower limit.
     - ``ac`` at every corner, and doc/crossings.rst.
   * - U3
     - ss_hot, noise. A fixed 3.3 ohm gate resistor does not follow the poly corner or the temperature, and the tank and dump feeds and the vdd damping resistor add noise that the budget leaves out.
     - minor
     - The gate resistor is the kit's res_generic_po, so it follows the corner and temperature (0.09 of F − 1 at ss_hot). The README's budget table gains a line for the feed resistors (0.03).
     - ``noise`` shares at ss_hot against the README's budget table.

Review of the differential version
----------------------------------

The first differential version, with a lattice balun in front of two halves, was an architecture change, so its plan went to one reviewer who had no part in it, with only the requirements, the locked limits of the differential version and the plan. The reviewer worked the numbers on schematic halves and a balun of the coil model in decks of its own, at nominal resistor and capacitor corners. That version was replaced after the review of the built LNA (R16 below), so the rows are kept as history. Their covering runs were those of the lattice version and are gone with it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - nf_hg, ss_hot. Halving each half's reference halves M1's current (gm 45.2 to 26.7 mS at tt), and M1's noise and everything after it grow with it. A re-matched half reads 3.64 dB at tt and 4.50 dB at ss_hot against 2.59 and 3.20 dB for the single-ended LNA in the same deck, and the whole differential circuit 4.57 dB at tt and 5.51 dB at ss_hot, so near 5.9 dB once extracted.
     - major
     - Each core runs at 80 uA (M1 near 2.8 mA), and the current comes out of the followers, which sink about 0.5 mA each. A half with M1 at 2.7 mA and a 0.78 mA follower read 2.99 dB at tt and 3.71 dB at ss_hot in the reviewer's deck, so the row stays at risk. It is closed on the whole circuit at ss_hot or kept open with its figure after three recorded attempts.
     - The lattice version missed the row at ss_hot (5.58 dB) after three attempts recorded in doc/failures.rst. The version with the balun at the tank meets it (R16).
   * - V2
     - Every corner, nf_hg and gain_hg. The lattice balun with Q 8 coils loses 0.72 dB, not 0.35 dB, and adds 0.87 dB of noise figure at 85 C. The series coil's 8.8 ohm takes about 21 % of its arm's power. The loss hardly moves with the load ratio (0.76, 0.72 and 0.76 dB at 50, 100 and 200 ohm a side), and a MIM corner of ±11.5 % brings up to ±1.3 dB of imbalance.
     - moderate
     - The budgets carried 0.72 dB of loss, and the ac testbench printed the lattice's loss and imbalance. The lattice is gone (R16), and the ac testbench now prints the balance at the outputs (R17).
     - None now, the lattice is gone.
   * - V3
     - power_hg, tt. At a 50 uA reference the follower still draws 1.91 mA, not 1.25 mA, because node x and the reference drain fall with the reference while the follower's mirror copies 37 to 42 % high. The pair draws 14.4 mW before the splitter.
     - moderate
     - The follower's current is set by its own sink width, and the transient prints the power. The splitter went with the lattice version.
     - ``tran`` of signoff/lna_diff.toml at tt (``power_hg``).
   * - V4
     - M1's margin at node x, ss_cold. With the reference halved, node x sits at 0.29 V and M1 keeps 217 mV over its saturation voltage, about 150 mV after a gain toggle's vcas droop.
     - minor
     - The lattice version ran its cores at 80 uA. The present version has one core at the full reference, and the transient prints ``x_margin_mv``.
     - ``tran`` of signoff/lna_diff.toml at every corner.
   * - V5
     - delta_hg and delta_lg, ff_cold, and the function rows. abs(delta) depends on the port reference. At 0.1 GHz it is 0.838 on the raw mixed-mode port (100 ohm) and 0.900 at 50 ohm, so leaving out the renormalisation reads 0.06 low on the row with the least margin. A transient post script that reads one output column reads 6 dB low.
     - minor
     - The mixed-mode conversion and the renormalisation to 50 ohm are measurement code with tcltest cases (a hand-computed 3-port and its copy with P and N swapped), and the transient reads v(out_p) − v(out_n).
     - ``sparam`` and ``tran`` of signoff/lna_diff.toml, and the tcltest cases.

Review of the built LNA
-----------------------

The single-ended LNA, drawn and meeting every row, and the lattice version were reviewed against their netlists, testbenches and runs. Two reviewers found R16 to R19 independently. The figures in the last column come from ``signoff run signoff/lna_diff.toml`` on the extracted core, after the change that R16 asks for.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - nf_hg of the lattice version at ss_hot, 5.58 dB, and the reason that the open list gave for it. One half alone on the single-ended bench at the halves' current reads 4.44 dB at ss_hot, and the lattice's Q 8 coils in front of M1 cost 0.83 dB of loss and 0.31 dB of mistuned drive. No split of current between cores and followers pays that within 15 mW.
     - high
     - The balun moves behind the gain. One input stage and the drawn core, as in the single-ended LNA, drive a transformer balun whose primary is the tank coil, and the centre-tapped secondary drives two followers (doc/differential.rst). lna.sp is split so that both top levels share the input stage and the vdd decap.
     - ``noise`` of signoff/lna_diff.toml at every corner, with shares by block: 3.84 dB at ss_hot, 2.78 dB at tt.
   * - R17
     - Balance. The lattice left 1.8 dB and 13.6 degrees of imbalance at the halves' inputs at tt and 3.1 dB at ss_hot, and no figure was printed at the outputs.
     - moderate
     - The transformer is tuned by C_tune with the followers' gates in place, and the ac testbench prints ``out_imbalance_db``, ``out_phase_error_deg`` and the common-mode share at the outputs.
     - ``ac`` of signoff/lna_diff.toml at every corner (at most 0.25 dB and 2.0 degrees), and at the MIM crossings in doc/crossings.rst.
   * - R18
     - model_gain_hg and model_gain_lg cannot catch a wrong Gm, Z_tank or A_f, because all three come from copies of the whole LNA, and the model's IIP3 reads 1.5 dB above the extracted two-tone run at tt.
     - moderate
     - Each factor comes from its own block run. The core run drives the input stage, the core and the protection from the 50 ohm source with the tank held to vdd_tank, and gives Gm, k and the core's drain admittance. The follower run drives lna_follower alone into the mixer load and gives A_f and its gate admittance. The tank run loads lna_load with both admittances as lumped elements and gives Z_tank. The whole LNA is simulated separately and compared. The follower stays on the held tank in the core run, because its return currents bounce the package grounds into M1's drain current (0.85 mS against 0.07 mS of drain conductance without it). The cubic takes a quadrature term fitted from the phase of the single-tone sweep (rf::fit_cubic_complex, with a fifth-order term that keeps the cubic at its small-signal value), and model/lna.sv applies it through a 90 degree shift at the carrier.
     - ``model`` of signoff/lna.toml at every corner (gain_error_hg_db and gain_error_lg_db against 0.5 dB, now a test of the breakdown), and ``make two-tone`` (doc/two_tone.rst): at tt the model reads −6.37 dBm in high gain against −6.18 dBm on transistors, and 0.48 dBm in low gain against 0.81 dBm.
   * - R19
     - ESD. No pin has a diode or a rail clamp, so rf_in reaches M1's gate oxide through C_in and Lg alone. This blocks tape-out.
     - moderate
     - circuits/lna_esd.sp puts a pw2nd and a pd2nw at rf_in, back-to-back diodes between vss and vss_out and an RC-triggered rail clamp of 3000 um between vdd and vss, in both top levels. rf_out, gain and ibias stay on chip and get none. The sizing script measures the 119.5 fF that the pad and diodes add at rf_in and re-centres Lg (5.99 to 6.19 nH). The protection's own review is below (P1 to P6).
     - ``esd`` and ``esd_out`` of signoff/lna.toml at every corner (2 kV HBM into rf_in both ways and into vdd, returning through vss or vss_out), ``ramp`` (10 us and 100 ns power-up, leakage at ff, 1.98 V and 85 C), each with a goal, and ``noise`` at ss_hot and ``sparam`` at ff_cold (NF 3.56 to 3.66 dB, S11 −21.9 and −19.9 dB to −20.1 and −21.4 dB).
   * - R20
     - The noise post merged extracted fingers only under xdut.xcore, so the lattice version's run printed about 230 fingers one by one, and the recorded budget left out 0.84 of F − 1 in them. The differential page also named a verdict that the run did not print.
     - minor
     - benches/noise_post.tcl merges the fingers under any instance path and prints the shares by block (input network, M1, cascodes, core bias, tank and balun, followers, supply and package). doc/failures.rst restates the lattice version's budget from the whole breakdown, and the pages quote the verdicts that the runs print.
     - ``noise`` of signoff/lna_diff.toml at ss_hot prints the blocks (F − 1 1.42, of which the input network 0.43 and M1 0.31).

Review of the balun at the tank
-------------------------------

The move of R16 is an architecture change, so its plan went to one reviewer who had no part in it, with only the requirements, the locked limits of the differential version and the plan (the windings, k, the inter-winding capacitance, the followers and the budget). The reviewer built the balun and the top level from the plan in decks of its own, on the schematic core, at the four corners and at the MIM crossed against the process, and checked balance, tuning, the response over the band, the followers' headroom at ss_cold, stability and power. Balance held within 0.48 dB and 4.8 degrees, the coupling matrix is positive definite, removing the 30 fF of inter-winding capacitance moved gain and balance by less than 0.01 dB, the secondary resonates near 8 GHz, far from the band, and at ss_cold the sinks keep 0.47 V above their saturation voltage. The first-cut figures that the plan quoted were taken before the review, and the build below carries the fixes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The followers are fed through the secondary's leakage inductance into capacitive loads, so the pair turns negative above 10.5 GHz and oscillates at 11 to 12 GHz with the mixer loads at every corner. K fell below 1 from 10.4 GHz at ss_cold, so the locked row passed by 0.4 GHz, and with k of 0.65 and 0.70 it failed inside 10 GHz.
     - high
     - 30 ohm of the kit's poly in series with each follower gate. It costs 0.2 dB of gain and 0.15 dB of noise figure at ss_hot.
     - ``sparam`` prints ``k_min_wide_hg`` and ``delta_max_wide_hg`` over 0.1 to 14 GHz (K at least 37.9, ff_cold), and ``tran`` prints ``ringing_db`` after a 30 fC kick across the gates (−104 dB or less against the tone). Without the resistors the same testbenches read K −541 at ss_cold and ringing +9.8 dB at ff_cold.
   * - D2
     - The tank moves with the MIM corner, to 2.30 GHz with the capacitors high and 2.56 GHz with them low, so high gain droops by up to 1.4 dB across 2.40 to 2.48 GHz and the detuning costs 0.33 dB of noise figure at ss_hot.
     - minor
     - Counted inside the noise margin at first. A flatter band needs a lower tank Q, which costs gain and noise. R21 found the same case serious, and the tank trim replaced this answer.
     - ``ac`` prints ``centre_ghz``, ``bandwidth_ghz`` and ``tilt_db`` (which replaced ``band_droop_db``, R21) at every corner, and at the MIM crossings.
   * - D3
     - The plan's noise split added up to 1.26 of F − 1, not 1.34. Ls, the feeds, the bias, the decap's damping and the secondary make up the rest.
     - minor
     - The noise post prints every block, and doc/differential.rst quotes the block sums.
     - ``noise`` shares by block.
   * - D4
     - The k values have no source. With k of 0.65 and 0.70 the voltage ratio falls from 1.55 to 1.35 (0.7 dB of gain) and the ringing of D1 moves inside 10 GHz.
     - minor
     - circuits/balun.sp states k as an assumption for an interleaved winding, to be replaced by a solve of the drawn transformer.
     - No testbench sweeps k. One run with k of 0.65 and 0.70 in a scratch copy of circuits/balun.sp (``signoff sim signoff/lna_diff.toml sparam`` at ss_cold and ff_cold, ``tran`` at ff_cold, ``ac`` at ss_cold, extracted core) read K of at least 51.5 over 0.1 to 14 GHz, ringing at −107 dB and high gain at ss_cold of 19.6 dB against 20.3 dB.
   * - D5
     - The plan did not state the winding sense or which ends face each other. Reversed, the tank moves by 20 MHz and the tilt changes sign, while the balance stays.
     - minor
     - circuits/balun.sp gives the dot convention and the facing ends.
     - Read in the netlist. No testbench covers it.

Review of the protection
------------------------

The protection block is an addition to the architecture, so its plan (the sizes of the first cut and its planned testbenches) went to one reviewer who had no part in it, with only the requirements and the plan. The reviewer built the block and the unpowered LNA in decks of its own and zapped them at tt and at ss and 85 C, swept the clamp's supply ramps at ff and −20 C, and drove the pad diodes with a 0 dBm tone. The figures in the last column come from ``signoff run signoff/lna.toml`` on the extracted core and follower with the revised block.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A positive zap into rf_in. M1's gate follows rf_in to about 95 % through C_in, and R_B holds it there for about 300 ns. With 1.1 ohm in each diode at ss and 85 C, the gate reached 5.2 V against its source, near the short-pulse breakdown of the 1.8 V oxide, and nothing bounded it.
     - serious
     - The clamp grows from 1500 um to 3000 um (three devices), which takes the rail from 2.8 V to about 1.8 V at 1.33 A, and the gate-oxide peak has a goal of 6 V (75 % of an estimated 8 V short-pulse breakdown). The pad diodes keep their size, so the input sees no more capacitance, and no diode is placed at the gate.
     - ``esd`` and ``esd_out``, ``gate_oxide_peak_v`` at every corner against 6 V.
   * - P2
     - The kit's plain diode models have no ohmic part (1e-11 ohm), while the kit's ESD diodes carry 1.11 ohm, so a testbench on the plain models reads the gate about 1.8 V low and would pass where the circuit fails. The first cut's goal subtracted 1.5 V for it instead.
     - serious
     - The esd testbenches put 1.11 ohm in series with every diode (the model's rs, which it divides by the area, set to 1.11 times the area), with no credit for the larger ground pair. The oxide goal is set from the oxide alone.
     - ``esd`` and ``esd_out`` at every corner.
   * - P3
     - A transient that stops part way still printed its peaks. A bare pw2nd with both area and perimeter also stopped a 0 dBm tone at 0.1 V forward.
     - moderate
     - Every figure of the esd testbenches rests on a measure at the run's last point, so a short run voids them. The 0 dBm case is open: with the protection, the largest tone of the compression record (1 dBm) does not run, and the cause is the pw2nd's edge term in the kit's model.
     - ``esd`` and ``esd_out``. The large tone stands in signoff/pending (``esd_large_tone``).
   * - P4
     - No zap returned through vss_out. A zap from rf_in to vss_out also crosses the ground pair, about 1 V more.
     - moderate
     - A second testbench, esd_out, zaps rf_in both ways with vss_out as the return, and its rail figure takes the larger of vdd to vss and vdd to vss_out. The ground pair has 310 um of edge, so it runs at 4.3 mA/um.
     - ``esd_out`` at every corner, with its own rows and goals on the same bounds.
   * - P5
     - The 1500 um clamp as one device lies outside the model's 1010 um width bin and loads only because signoff runs ngspice with ngbehavior=hsa.
     - minor
     - The clamp is three devices of 1000 um.
     - Every testbench that loads lna_esd.
   * - P6
     - A 100 ns power-up at ff and −20 C turns the clamp fully on (0.8 A), though it does not latch.
     - minor
     - The datasheet states the least power-up time (3 us keeps the clamp under 20 uA at every corner), and the ramp testbench adds a 100 ns power-up with a latch check.
     - ``ramp`` prints ``fast_peak_ma`` and ``fast_after_ua`` (the clamp 5 us after the ramp) at every corner, with a 1 uA goal on the latter.

Review of the power-down mode
-----------------------------

The power-down mode is an addition to the architecture, so its plan (the devices of the first cut, the testbench and the planted fault) went to one reviewer who had no part in it, with only the requirements and the plan. The reviewer worked the switches, the wake-up and the off-state currents by hand and in decks of its own on the kit's models. The figures in the last column come from ``signoff sim`` runs of the named testbenches on the extracted core and follower, one corner at a time, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - A series nfet between the ibias pin and the mirror has almost no gate drive, because the pin sits at Mref's Vgs (0.76 V at tt, 0.83 V at ss_cold): 27 mV of drop at tt, and at ss and −20 C it passes at most 36 uA. An ideal reference hides this by pushing the pin to 5.5 V.
     - serious
     - No switch at the pin. Each mirror leg opens in its drain instead of under Mref's source, as the review proposed: XMsr (20 um) between the replica cascode and Mref's drain, and XMsn (10 um) between pb and Mn1's drain. Their drop (6.6 mV across XMsr at tt) lands in Vds, where it moves the current far less than in Vgs, Mref keeps the source that M1 has, and Mref stays in M1's drawn row as it was. Their sources sit near 0.45 to 0.7 V, which leaves 1.16 V of gate drive at ss_cold (84 ohm for XMsr). R_B's own switch met the same problem at the gate's 0.83 V and is a low-threshold nfet (doc/failures.rst). The power-down testbenches' reference cannot pull the pin above vdd − 0.25 V, and they print the pin's voltage and headroom with en high.
     - ``powerdown``: ``ibias_on_v`` 0.776 V at tt with 1.02 V of headroom, 0.833 V with 0.784 V at ss_cold, so the limited reference gives its whole 100 uA, and ``m1_on_ma`` is 3.32 to 3.40 mA over the corners, as with the ideal source. ``ac`` and ``noise`` at tt and ss_hot, before and after: high gain 14.931 to 14.934 dB and NF 3.664 to 3.664 dB at ss_hot.
   * - W2
     - The gate's wake-up estimate of 1.2 us is about half the real figure, near 2.0 us at tt and 2.6 us at ss_cold with high R and C.
     - moderate
     - The wake-up is measured, not estimated.
     - ``powerdown``: ``wake_us`` 1.99 us at tt, 2.62 at ss_hot, 2.67 at ss_cold, 1.49 at ff_cold, against a 5 us goal. lna_diff reads 2.03, 2.65, 2.71 and 1.53 us.
   * - W3
     - Until vcasq rises, the reference has no path, the ibias node runs up and drags M1's gate up through R_B, and with a slow filter M1's current could overshoot to tens of mA and sag the tank supply.
     - moderate
     - vcasq's filter stays near 23 ns. The ibias node does run up to the reference's limit for some 20 ns (1.53 V at tt), but M1's gate, behind R_B and 11 pF, does not follow it.
     - ``powerdown`` at every corner: M1's gate peaks at its settled value (0.7758 V at tt), M1's current peaks at its settled 3.365 mA, and vdd_tank never falls below its settled value. The ibias node peaks at 1.36 V at ss and 1.69 V at ff_cold.
   * - W4
     - Shortly after en falls, the average mostly measures each follower recharging C_out through its own subthreshold current (0.57 uA at 1 us, 11 nA at 50 us), and lna_diff has two followers.
     - moderate
     - The off state is held 50 us before a 10 us reading window, with steps of up to 20 ns, and the supply, the gain drive and the en drive are separate sources, each counted once.
     - ``powerdown``: ``off_current_ua`` 0.0104 uA at tt and 0.0196 uA at ff_cold and 85 C (0.020 and 0.029 uA for lna_diff). The tail reads 77, 25, 13 and 10 nA at 6, 21, 41 and 56 us, so the figure is the followers' recharge rather than leakage (doc/failures.rst).
   * - W5
     - A stretch row gates nothing, so a planted keeper fault must be aimed at something that gates. The keeper left on vdd draws about 7.1 uA at tt.
     - moderate
     - signoff lets a planted fault fail a check, and goals are no such check, so the off current at tt is a binding row of the project's own (at most 1 uA), and the fault ``keeper_left_on_vdd`` (tests/faults/keeper_on_vdd.patch) is aimed at that row. The wake-up rows keep a stretch row and a goal each.
     - ``signoff run signoff/lna.toml --only faults``: the fault reads 7.05 uA at tt and is caught by powerdown_off_current.
   * - W6
     - Once the tank trim lands, every testbench calibrates its own code, and windows taken once at tt would go stale.
     - moderate
     - The power-down testbenches and the window decks calibrate the code in their own deck like the others, with an ac magnitude on their burst sources, and ``make wake-windows`` was run again at the calibrated code on the extracted core and followers at tt. The windows written into benches/powerdown.sp and benches/diff_powerdown.sp are those of that run.
     - ``make wake-windows`` at tt: M1's current 3.03 % down and 1.86 % up single-ended (2.23 and 2.31 % differential), vcas 244 and 213 mV (280 and 210 mV), x 7.42 and 6.34 mV (7.42 and 6.33 mV), vdd_tank 209 mV down and the search's 400 mV bound up (232 mV and the bound). ``powerdown`` in ``signoff run``: ``wake_us`` 1.45 to 2.59 us single-ended and 1.54 to 2.73 us differential, each at its calibrated code.
   * - W7
     - The method is not self-checking: the settled values, the follower, low gain and a direct check of the gain.
     - moderate
     - The settled values are the operating point of the same run with en high. The sink current is watched through a copy of one of its fingers. Each window costs 0.1 dB of high gain, so the five together stay within 0.5 dB. Low gain is not run: it takes its gain from the same bias through a width ratio, so the same settling covers it. A -40 dBm burst 5 us after en rises is compared with one at the end at every corner, and a transient with the tone throughout the wake-up is a make target (``make wake-tone``). Each testbench takes 34 to 46 s a corner, so the five runs of each configuration (four corners and ff_cold at 85 C) add about 3.2 minutes to CI for lna and 3.6 minutes for lna_diff, and the keeper fault's run at tt about 40 s more.
     - ``powerdown``: ``gain_error_at_5us_db`` at most 0.003 dB at every corner in both versions, against a 0.5 dB goal. The tone run at tt came within 0.5 dB 1.48 us after en rose, against ``wake_us`` of 1.99 us (doc/failures.rst).
   * - W8
     - A floating en half-biases the enable inverter and leaves the LNA half on.
     - minor
     - A weak pull-down on en (0.42/8, gate on vdd, about 7 uA while en is high). With en low, every gate on the gain pin runs from vcas, which is held at vss.
     - ``signoff sim benches/wake.toml float`` (outside CI): with en open, en settles at 0 V and the LNA draws 0.79 nA at tt and 10.0 nA at ff_cold and 85 C; with en low and the gain pin open, the same.
   * - W9
     - An L 0.15 pfet with the whole supply across it while off leaks 33 nA/um at ff, 85 C and 1.98 V, enough to put the hot figure in the uA range.
     - minor
     - No L 0.15 pfet holds the supply while off: the inverter's pfet and the pb pull-up are on, and the steering pfets sit on vcas at vss. The mirror's copies are at L 0.5 and the clamp trigger's pfet at L 0.25. The hot print names them.
     - ``powerdown`` at ff_cold and 85 C: clamp 7.80 nA, trigger pfet 0.044 nA, mirror pfets 0.0007 nA, of 19.6 nA in all.
   * - W10
     - The model's enable: a pulse on en shorter than the wake-up could switch the output on, an unknown en has no defined output, and a missing wake-up time could silently read as zero.
     - minor
     - model/lna.sv times the wake-up from the last rise of en, gives a NaN output while en is unknown, and stops at start-up unless WAKE_NS is given and not negative. The model testbench takes WAKE_NS from the corner's own run of the power-down testbench.
     - tests/model.test: ``model-wake-1`` to ``model-wake-8`` (zero output while en is low and for WAKE_NS after it rises, a 1.5 ns pulse against a 2 ns wake-up, an unknown en, a missing and a negative WAKE_NS). ``model`` prints ``model_wake_us`` at every corner.
   * - W11
     - lna_diff needs its own windows and twice the follower recharge, and the drawn core needs DRC, LVS and the extracted reruns of every locked row in both versions.
     - minor
     - lna_diff has its own testbench and windows (benches/diff_powerdown.sp, benches/diff_powerdown_windows.sp) and watches both sinks. The core is redrawn with the new devices.
     - ``signoff run signoff/lna_core.toml`` (SIGNOFF PASS, 119 devices and 9 ports matched). The clean copy of ``signoff run signoff/lna.toml --only faults`` met all 17 binding rows at every corner and over the 16 mismatch samples. ``ac``, ``noise``, ``sparam`` and ``tran`` of both versions at tt and at their worst corners, before and after: single-ended high gain 18.732 to 18.726 dB at tt and 14.931 to 14.934 dB at ss_hot, NF 3.664 dB at ss_hot both times, worst S11 −19.715 to −19.729 dB, least K 2.204 to 2.208 (ff_cold), power 12.347 to 12.341 mW, M1's margin at ss_cold 314.6 to 312.2 mV. Differential high gain 18.078 to 18.072 dB and NF 3.957 to 3.958 dB at ss_hot, S11 at ff_cold −19.13 to −19.27 dB, power 12.366 to 12.360 mW.

Review of the differential version behind the gain
--------------------------------------------------

The differential version, meeting every locked row on the extracted core, was reviewed against its netlists, testbenches and runs by one reviewer who had no part in it, and the band-edge figures were rerun on the single-ended LNA too. R21 holds for both versions. The fixes are the tank trim, the band edges printed by every ac and noise testbench, and the repairs of the transformer model and of the differential compression.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - The tank is fixed while the MIM moves about 11 % either way, so at ss_hot and ff_cold the band lies on one skirt of the tank. At ss_hot the single-ended LNA read 16.6, 15.5 and 14.3 dB at 2.40, 2.44 and 2.48 GHz, and the differential version 20.2, 18.8 and 17.4 dB with 4.04 dB of NF at 2.48 GHz. ``band_droop_db`` read 1.39 dB where the tilt was 2.8 dB, and no NF was read off 2.44 GHz.
     - serious
     - A 3-bit switched-MIM trim (circuits/lna_trim.sp) beside a smaller C_tune in both tanks, with the code set by a calibration that every testbench repeats in its own deck. ``ac`` and ``diff_ac`` print the gain at 2.40 and 2.48 GHz, ``tilt_db`` and ``centre_ghz``, and the noise testbenches print ``nf_2400_db`` and ``nf_2480_db``. ``band_droop_db`` is gone.
     - ``ac`` and ``noise`` of both configurations at every corner, against the project's own rows ``band_tilt`` (1 dB) and ``band_nf_*`` (3.6 dB single-ended, 4.0 dB differential), and ``make crossings`` at the MIM's crossings. In ``signoff run`` the single-ended tilt reads at most 0.58 dB and the worst NF of the three channels 3.57 dB (ss_hot, 2.48 GHz), and the high gain at ss_hot 17.6 dB. The differential tilt reads at most 0.54 dB and the worst NF 3.98 dB (ss_hot, 2.48 GHz).
   * - R22
     - Each 1 nH half of the secondary carried 15 fF, so the whole secondary saw 7.5 fF where the coil rule gives about 54 fF, and the balance rested on exactly equal coupling of the halves. The documents quoted an imbalance below 0.01 dB where the run read 0.24 dB at ss_hot.
     - moderate
     - The secondary carries the coil rule's capacitance for its whole inductance, the inter-winding capacitance stays, and ``diff_ac`` runs a second copy whose halves couple to the primary at 0.78 and 0.72.
     - ``ac`` of signoff/lna_diff.toml prints ``out_imbalance_skew_db`` at every corner against the project's row (1 dB), and doc/differential.rst quotes the imbalance that the runs read. In ``signoff run``, with the 0.4 nH halves and the trim, the imbalance reads 0.21 to 0.41 dB with equal coupling and at most 0.47 dB (ss_hot) with the skew.
   * - R23
     - The differential version's input 1 dB compression point read −19.6 dBm at tt and −21.3 dBm at ss_cold, 6 dB below the single-ended LNA, because the secondary's step-up spends swing that the 1.5 mA followers do not have. No row covered it.
     - moderate
     - The surplus gain pays for swing, within 15 mW (doc/differential.rst names the device that limits first).
     - ``compression`` of signoff/lna_diff.toml prints ``p1db_dbm`` at every corner against the project's row (−16 dBm or better). In ``signoff run`` it reads −13.8 dBm at tt, −14.8 at ss_hot, −16.55 at ss_cold and −13.6 at ff_cold. ss_cold misses after three recorded attempts (doc/failures.rst) and is listed in signoff/pending.
   * - R24
     - With 0.5 nH ground bonds at ff_cold, the differential output pair's common-mode K fell from 3.66 to 2.08. Nothing failed.
     - minor
     - None needed.
     - The 0.5 nH ground-bond run of ``make crossings`` covers the differential version and prints its common-mode K: 1.10 to 1.15 at the four locked corners (1.18 to 1.29 with 0.3 nH in ``signoff run``), every row met (doc/crossings.rst).

Review of the tank-trim plan
----------------------------

The trim plan was reviewed before the build by one reviewer who had no part in it, who worked it by hand and with small decks of a single switch and of one bit on the kit's models. The plan carries the fixes below, and the rows name the runs that cover them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R25
     - A 40 um switch at L 0.15 reads 26.7 ohm at ss, 1.62 V and 85 C, so the least significant bit's Q is 16 there. The hot corner is the worst for on-resistance, not the cold one.
     - serious
     - Switches sized for a Q of 30 at ss_hot. The cost of the bits that are on at the calibrated code is budgeted at 0.5 dB of high gain at tt.
     - ``trim_bit`` of signoff/lna.toml prints each bit's Q at every corner against the binding row ``trim_q`` (at least 30), and ``ac`` at tt against the fixed tank's gain. In ``signoff run`` the least on Q reads 32.7 at ss_hot (44.2 at tt), and the high gain at tt 18.29 dB against 18.7 dB on the fixed tank.
   * - R26
     - With the switch gate on the pin's 1 kohm, the gate capacitance closes a loss path, the bit's Q falls from 20 to 13 and an off bit loads the tank with 10.5 kohm. The noise testbench and the model would then count the testbench's resistor.
     - serious
     - 45 kohm of res_high_po in each switch gate inside lna_trim, so the gate floats at RF.
     - ``trim_bit``, which drives each pin through 1 kohm as the fixtures do: the least on Q reads 32.7 (ss_hot) and the least off Q 33.6 (ff_cold).
   * - R27
     - At the input's 1 dB compression point the tank swings about 0.7 V peak, so at ff_cold and 1.98 V an off switch sees about 2.6 V from gate to drain.
     - moderate
     - The peak gate-to-channel voltage of the switches is printed from a single tone at the compression point. Above 1.98 V the off nodes would be held near 1.2 V.
     - ``trim_swing`` at every corner, a single tone at the input's 1 dB compression point, against the ``trim_oxide`` goal (1.98 V): 1.62 V at ff_cold with the off nodes at 0.6 of vdd (T4). An on switch reads 2.02 V there, its gate at the supply over a grounded channel.
   * - R28
     - tt at the middle code leaves ff_cold 18 to 25 MHz high, and the step grows at the MIM's high corner, so the residual is about ±24 MHz.
     - minor
     - tt near code 3, the residual quoted.
     - ``ac`` prints ``trim_code`` and ``centre_ghz`` at every corner and ``make crossings`` at the MIM's crossings. In ``signoff run`` the single-ended codes read 3, 1, 1 and 6 (tt, ss_hot, ss_cold, ff_cold) with centres 2.437 to 2.456 GHz, and the differential 4, 2, 2 and 7 with 2.426 to 2.448 GHz. At the crossings the centres lie within 23 MHz (doc/crossings.rst).
   * - R29
     - A one-point ac run gives scalars, so ``meas ... at=`` fails and indexing fails. The transient testbench's source had no ac magnitude, and the low-gain copies sit on a low gain pin.
     - minor
     - The calibration reads the scalar with ``let``, every RF source carries an ac magnitude, and a low-gain copy takes the code of its deck's high-gain copy.
     - Every calibrating testbench prints ``trim_code``.

Review of the trim as built
---------------------------

The trim as first built departed from the plan in its step (14 um units, about 0.19 pF against 0.15 pF), its switches (one 120 um device repeated per unit of weight rather than one wide device) and its C_tune, so one reviewer who had no part in it tried to break the departure first, with only the requirements, the plan and the netlists, and decks of its own on the kit's models. The reviewer worked on the first commit of the trim, before the other testbenches calibrated, so T1 to T3 were already being built when they were found. The figures in the last column come from ``signoff sim`` runs of the named testbenches on the extracted core and follower, one corner at a time, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The model testbench placed lna_load with its old three pins, so it stopped before it simulated and the model rows were not measured.
     - high
     - The core run ties the trim pins to vss, because with the tank held the code does not enter. The tank run calibrates to the code of the largest tank impedance, and the whole and sweep runs to the largest gain. Each code is printed.
     - ``model`` at every corner prints ``trim_code``, ``whole_trim_code`` and ``sweep_trim_code``.
   * - T2
     - The differential tank kept the single-ended C_tune and did not calibrate, so at ss_hot it sat out of the trim's reach and tilted by 2.66 dB at code 3.
     - high
     - The differential tank gets its own C_tune, and every differential testbench calibrates.
     - ``ac`` of signoff/lna_diff.toml at every corner prints ``trim_code``, ``centre_ghz`` and ``tilt_db``.
   * - T3
     - Only ac calibrated, so noise, sparam, tran, powerdown and the model read at code 3: at ss_hot the NF read 3.63 dB against 3.52 dB calibrated, and the gain 15.62 dB against 17.66 dB.
     - high
     - Every testbench of both versions calibrates in its own deck, with an ac magnitude on every RF source, and the low-gain copies take their deck's high-gain code.
     - Every calibrating testbench prints ``trim_code``.
   * - T4
     - With the off nodes at vdd, an off switch's gate saw 2.31 V at ff_cold and 1.98 V near the input's 1 dB compression point (−15.5 dBm), and 2.48 V at −12 dBm.
     - moderate
     - The off nodes sit at mid, 0.6 of vdd, from a 450 kohm divider that en opens in power-down.
     - ``trim_swing`` at every corner against the ``trim_oxide`` goal (1.98 V).
   * - T5
     - Q 31.7 at ss_hot left 0.45 ohm of margin per switch path, and the kit's MIM is an ideal capacitor with no plate resistance. The same 120 um read Q 37.3 as 24 one-finger devices and 22.4 as one 96-finger device, because the body network does not scale with the fingers, so the real Q rests on the substrate taps.
     - moderate
     - Each bit carries an estimate of its wiring and plate resistance in series (0.5 ohm for bit 0, halved for each heavier bit), and the switches grow to 140 um.
     - ``trim_bit`` at every corner against the binding row ``trim_q``.
   * - T6
     - The residual is near ±35 MHz, not ±24 MHz: the peak sat 34 MHz from 2.44 GHz at ff_cold_rc_high, while the gain at 2.44 GHz stayed within 0.17 dB of the peak.
     - minor
     - The residual is quoted as the runs read it. No circuit change.
     - ``make crossings`` prints ``trim_code`` and ``centre_ghz`` at the crossings (doc/crossings.rst). On the trim as built, ``centre_ghz`` (the geometric mean of the 3 dB points) reads 2.430 to 2.463 GHz single-ended and 2.426 to 2.454 GHz differential there.
   * - T7
     - A trim pin left open near mid-rail draws 44 uA per bit at ff, 1.98 V and 85 C, and with a pin high each inverter's pfet leaked 53 nA in power-down, most of the hot off current.
     - minor
     - The inverters' pfets are at L 0.5. The pins are driven at all times by the receiver's register, which the datasheet states. A pull-down on each pin would draw current whenever its bit is set, so none is added.
     - ``powerdown`` at ff_cold and 85 C (the hot off-current row).
   * - T8
     - trim_bit was in no configuration, and the trim's comments still gave the first sizes.
     - minor
     - ``trim_bit`` is a testbench of signoff/lna.toml with two binding rows, and the comments follow the sizes.
     - ``trim_bit`` at every corner.
   * - T9
     - Found while the differential tank was centred, not by the reviewer. The differential tank calibrates to code 7, the top code, at ff_cold (centre 2.444 GHz), so a die faster than the ff_cold corner has no code left. The single-ended tank keeps one code at each end (1 at ss_hot, 6 at ff_cold).
     - minor
     - None yet. C_tune (2.67 pF) is set so that every corner centres within 25 MHz. With the 0.5 nH halves, C_tune at 2.76 pF still left ff_cold on code 7 (centre 2.422 GHz) and moved ss_hot to code 1, so a larger C_tune alone does not give ff_cold a spare code. A fourth bit, or larger units in the differential tank, would. It is recorded here and in doc/failures.rst.
     - ``ac`` of signoff/lna_diff.toml prints ``trim_code`` and ``centre_ghz`` at every corner, and ``make crossings`` at ff_cold_rc_high.
