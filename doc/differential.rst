Differential version
====================

The differential version gives the mixer a balanced pair of inputs. One input stage and the drawn core, exactly as in the single-ended LNA, drive a transformer balun whose primary is the tank coil, and each side of its centre-tapped secondary drives a source follower into one mixer input. The balun's loss and imbalance then count after the core's gain. Its rows are the locked ones in signoff/lna_diff.limits.toml, judged by signoff/lna_diff.toml.

Design
------

.. code-block:: text

   rf_in ── C_in ── Lg ── R_gate ── lna_core ── tank ──┬── primary 1.0 nH ── vdd_tank
                                       │               └── C_tune ────────── vdd_tank
                                       Ls
                                       │           sec_p ── 30 ohm ── follower P ── out_p
                                      vss          secondary 2 x 1.0 nH, centre tap at vdd_tank
                                                   sec_n ── 30 ohm ── follower N ── out_n

   gain ── lna_core (both modes)          ibias (100 uA) ── lna_core, whose bias also sets both sinks

Input stage and core. circuits/lna_input.sp (C_in, Lg, the gate resistor and Ls) and circuits/lna_core.sp are the single-ended cells, unchanged, and so is the vdd decap (circuits/lna_decap.sp). Both top levels instantiate them, so the match, the gain steering and the core's current are the single-ended ones (3.5 mA in M1 at tt).

Balun. circuits/balun.sp is a lumped transformer written from the coil model's elements. The primary is the 1.0 nH tank coil between tank and vdd_tank. The secondary is two 1.0 nH halves, each with its own loss for a Q of 8, whose centre tap is vdd_tank, so the follower gates sit at the tank's DC level with no extra bias. Each half couples to the primary with k 0.75 and the halves to each other with 0.8, so the primary couples to the whole secondary with 0.79 and the secondary swings about 1.5 times the tank voltage. These k values are an assumption for an interleaved winding until the drawn transformer is solved. The 30 fF of inter-winding capacitance is lumped half at each pair of facing ends (tank to sec_p, vdd_tank to sec_n). It unbalances the outputs by less than 0.01 dB, because the tightly coupled halves short the common mode that it injects. C_tune (three 25 um units) and the tank's 20 ohm feed and 40 pF decap are those of the single-ended tank (circuits/lna_diff_load.sp), and they tune the primary with the secondary, the followers' gates and the wiring in place.

Followers. Each output has the single-ended follower cell with a 50 um sink, about 1.5 mA at tt, so the two together draw what the single-ended follower does. Each gate is fed through 30 ohm of poly, because the followers see the secondary's leakage inductance and, into their capacitive loads, would otherwise ring near 11 GHz (D1 in doc/design_review.rst).

Budget at tt, from the transient and the operating point:

====================  ===========  ========
Branch                Current      Power
====================  ===========  ========
M1 and cascodes       3.5 mA       6.3 mW
Two followers         2 x 1.5 mA   5.4 mW
Bias                  0.4 mA       0.7 mW
Total                              12.4 mW
====================  ===========  ========

Benches. Every bench drives rf_in from 50 ohm and loads each output with 500 ohm ∥ 300 fF to ground. Gain is the differential voltage across the two mixer loads over half the source EMF. The ac bench also prints the balance that the mixer sees (``out_imbalance_db``, the ratio of out_p to out_n, and ``out_phase_error_deg``, the departure from 180 degrees), the common-mode share of the outputs (``out_common_db``), and the tank's centre, 3 dB bandwidth and droop across 2.40 to 2.48 GHz. K and abs(delta) come from a 3-port at 50 ohm (the input and each output), converted to the differential two-port renormalised to 50 ohm. The common mode of the output pair comes from the same 3-port, converted to the input to common-mode two-port at 50 ohm (``k_min_cm_hg`` and ``delta_max_cm_hg``). The locked rows read 0.1 to 10 GHz, and the sweep runs on to 14 GHz for ``k_min_wide_hg``. The transient kicks the follower gates with 30 fC at 0.5 ns and prints the largest line from 9 to 14 GHz left in the reading window against the tone (``ringing_db``), beside the power and the margins of M1 and both sinks. The noise post sums every extracted finger into its block.

Results
-------

The figures below come from one ``signoff run signoff/lna_diff.toml``, in which the core is extracted from its layout (capacitance only) and the input stage, balun, tank, followers and decap are schematics. The run ends SIGNOFF PASS. It was made before the followers were drawn and the protection was added. The latest run, with the core and both followers (lna_diff_follower) extracted and lna_esd at rf_in, also ends SIGNOFF PASS and reads 18.1 dB of high gain and 3.96 dB of NF at ss_hot, 2.86 dB of NF at tt, S11 of −19.1 dB or better, K of at least 37.3 and a balance within 0.26 dB and 1.8 degrees (the README and the datasheet give its rows).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Transient high-gain gain
     - at least 11 dB
     - 23.9 dB
     - 18.8 dB
     - 20.3 dB
     - 22.9 dB
   * - High-gain gain (AC)
     - at least 11 dB
     - 23.9 dB
     - 18.8 dB
     - 20.3 dB
     - 22.9 dB
   * - Gain step
     - 10 to 14 dB
     - 12.12 dB
     - 12.02 dB
     - 12.04 dB
     - 12.06 dB
   * - High-gain NF
     - at most 4.5 dB
     - 2.78 dB
     - 3.84 dB
     - 2.58 dB
     - 2.13 dB
   * - S11 over 2.40 to 2.48 GHz, high gain
     - at most −7 dB
     - −22.0 dB
     - −25.4 dB
     - −26.0 dB
     - −18.4 dB
   * - S11 over 2.40 to 2.48 GHz, low gain
     - at most −7 dB
     - −20.8 dB
     - −22.5 dB
     - −22.9 dB
     - −18.8 dB
   * - Least Rollett K, high gain
     - at least 1
     - 60.5
     - 91.9
     - 80.5
     - 37.9
   * - Least Rollett K, low gain
     - at least 1
     - 385
     - 565
     - 524
     - 252
   * - Greatest abs(delta), high gain
     - at most 1
     - 0.854
     - 0.801
     - 0.820
     - 0.910
   * - Greatest abs(delta), low gain
     - at most 1
     - 0.854
     - 0.802
     - 0.821
     - 0.909
   * - High-gain power
     - at most 15 mW
     - 12.4 mW
     -
     -
     -

The gain step over 16 mismatch samples at tt reads 11.99 to 12.20 dB. The stretch noise figure of 3.5 dB at tt is met at 2.78 dB. The noise figure at ss_hot keeps 0.66 dB to its row and 0.36 dB to the 4.2 dB that leaves 0.3 dB of margin.

The same run prints figures that no row judges:

==========================  ========  ========  ========  ========
Figure                      tt        ss_hot    ss_cold   ff_cold
==========================  ========  ========  ========  ========
out_imbalance_db            0.03      0.24      0.23      −0.25
out_phase_error_deg         −1.2      −0.1      −0.3      −2.0
out_common_db               −45.8     −43.1     −43.5     −39.1
centre_ghz                  2.42      2.30      2.30      2.56
band_droop_db               0.65      1.39      1.38      1.26
k_min_wide_hg               60.5      91.9      80.5      37.9
k_min_cm_hg                 4.07      3.68      3.71      3.66
ringing_db                  −104      −108      −107      −107
x_margin_mv                 437       407       380       497
sink_margin_p_mv            626       404       459       873
==========================  ========  ========  ========  ========

The balance stays inside the aim of 1 dB and 10 degrees at every corner. The tank follows the MIM corner (2.30 GHz with the capacitors high, 2.56 GHz with them low), which is where the high gain loses most across the band.

At ss_hot the noise post gives F − 1 of 1.42 by block: the input network 0.43, M1 0.31, the followers with their gate resistors 0.28, the cascodes 0.21, the tank and balun 0.15, the core bias 0.03 and the supply and package 0.01. The input stage and core are the single-ended ones and take 0.99, so everything after the core adds 0.43.

The crossing runs (doc/crossings.rst) repeat the ac, sparam and noise testbenches at the MIM's low and high crossings and at ff, 1.62 V, 85 C, and every row holds there. The high-gain noise figure reads at most 3.44 dB (ff, 1.62 V, 85 C), the outputs stay within 0.23 dB and 1.8 degrees of balance, and K is at least 41.6 over 0.1 to 14 GHz. With the MIM low the tank centres at 2.55 GHz, and with it high at 2.31 GHz.
