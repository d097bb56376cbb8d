Design review
=============

The plan was reviewed before any circuit existed, by reviewers who worked concrete cases by hand against the requirements and the plan alone. The table keeps each finding with its failing case, its severity, the fix that went into the design and the test or run that covers it. A covering run named here is one that exists and runs in ``make check``, unless the row says otherwise.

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
     - C_tune and Ld both return to vdd, and the vdd decap is 60 pF, damped to a Q of 1.6. Group C drains into a local node decoupled to vss, so its current never crosses the damping resistor (see the second review below).
     - ``ac`` prints ``step_db`` on the bond wire beside ``step_ideal_supply_db`` and their difference at every corner (0.02 dB or less), and the 16-sample row ``gain_step_mismatch``.
   * - R2
     - Ls with a 5.5 GHz self-resonance turns capacitive above 5 GHz, so Re(Zin) goes negative and K cannot stay above 1 up to 10 GHz.
     - serious
     - The coil model's parallel C is 15 fF per nH, so Ls (0.475 nH) resonates near 86 GHz and Lg (7.43 nH) near 5.5 GHz.
     - ``sparam`` prints ``s11_peak_hg``, ``s11_peak_lg``, ``rin_min_hg_ohm`` and ``rin_min_lg_ohm`` over 0.1 to 10 GHz at every corner (peak 0.997, least 28 ohm).
   * - R3
     - A gain toggle at ss_cold drains vcas, node x falls toward M1's triode edge, and a break-before-make edge leaves A alone with 3.5 mA.
     - moderate
     - The drivers in lna_steer are make-before-break both ways (strong pull-up, weak long pull-down). vcas carries 90 pF, over 20 times the 4.2 pF of one edge, and its generator runs at 300 uA. The replica cascode's gate is filtered from vcas.
     - ``tran`` toggles both ways and prints ``vcas_droop_mv``, ``x_margin_mv`` and ``settle_ns`` at every corner, and reads each gain 150 ns after its toggle.
   * - R4
     - A tank impedance taken from the load block alone misses 4 % of the tank's capacitance and reads about 1.4 dB high, which spends the model's 0.5 dB.
     - moderate
     - Each block run of the model will carry its real neighbours.
     - Not covered yet: the model bench does not exist, and ``model_gain_hg`` and ``model_gain_lg`` stand in signoff/pending.
   * - R5
     - At ss_hot the tank detunes and the post-tank noise grows, and a follower sink at M1's current density pushes the NF to 4.53 dB.
     - moderate
     - The sink runs at L 0.5 with about 0.3 V of overdrive and a filtered gate, R_B is about 29 kohm, and the budget counts post-tank noise at each corner's own gain.
     - ``noise`` prints each device's share of F − 1 into its log at every corner. The README sets the ss_hot shares against the budget (1.07 against 1.53).
   * - R6
     - A follower with its body at vss loses 3.8 dB into the mixer load.
     - moderate
     - The follower is 300 um wide, and C_out is 15 pF.
     - ``follower`` prints ``a_f_db`` in place in the whole LNA (−1.6 to −2.1 dB over the corners). No row uses it, so it runs under ``make``, not under ``signoff run``.
   * - R7
     - Lg's effective series resistance is R/a², not R, so S11 at ff_cold's band edge has 2.5 dB of margin, not 11 dB.
     - minor
     - The sizing script uses the coil model's effective L and R at 2.44 GHz.
     - ``sparam`` at ff_cold (−16.9 dB high gain, −18.2 dB low gain).
   * - R8
     - Steering acts after M1, so in low gain M1 sees the same swing as in high gain and the low-gain IIP3 stays near the high-gain figure.
     - minor
     - No fix inside the architecture. The stretch row is printed unmet with its best figure if so.
     - Not covered yet: ``model.iip3_lg_dbm`` waits for the model.
   * - R9
     - In tclsh 8.6 a NaN compares false both ways, so a worst-case picker written with ``<`` skips a broken run.
     - minor
     - measure/rf.tcl rejects every value that is not a finite double, and checks that each sweep covers its band.
     - tcltest cases in tests/rf.test with NaN at the first and last point, inf, uncovered bands and cut or missing files.
