Differential version
====================

The differential version gives the mixer a balanced pair of inputs. One input stage and the drawn core, exactly as in the single-ended LNA, drive a transformer balun whose primary is the tank coil, and each side of its centre-tapped secondary drives a source follower into one mixer input. The balun's loss and imbalance then count after the core's gain. Its rows are the locked ones in signoff/lna_diff.limits.toml, judged by signoff/lna_diff.toml.

Design
------

.. code-block:: text

   rf_in ── C_in ── Lg ── R_gate ── lna_core ── tank ──┬── primary 1.0 nH ── vdd_tank
                                       │               ├── C_tune ────────── vdd_tank
                                       │               └── lna_trim ──────── vdd_tank  (trim0..2)
                                       Ls
                                       │           sec_p ── 30 ohm ── follower P ── out_p
                                      vss          secondary 2 x 0.4 nH, centre tap at vdd_tank
                                                   sec_n ── 30 ohm ── follower N ── out_n

   gain ── lna_core (both modes)          ibias (100 uA) ── lna_core, whose bias also sets both sinks

Input stage and core. circuits/lna_input.sp (C_in, Lg, the gate resistor and Ls) and circuits/lna_core.sp are the single-ended cells, unchanged, and so is the vdd decap (circuits/lna_decap.sp). Both top levels instantiate them, so the match, the gain steering and the core's current are the single-ended ones (3.5 mA in M1 at tt).

Balun. circuits/balun.sp is a lumped transformer written from the coil model's elements. The primary is the 1.0 nH tank coil between tank and vdd_tank. The secondary is two 0.4 nH halves, each with its own loss for a Q of 8, whose centre tap is vdd_tank, so the follower gates sit at the tank's DC level with no extra bias. Each half couples to the primary with k 0.75 and the halves to each other with 0.8, so the whole secondary is 1.44 nH, the primary couples to it with 0.79, and the secondary swings about 0.95 times the tank voltage. These k values are an assumption for an interleaved winding until the drawn transformer is solved. The secondary carries the coil rule's 15 fF per nH of its whole inductance, 21.6 fF, lumped across sec_p and sec_n, because in an interleaved winding the neighbouring turns belong to opposite halves. The 30 fF of inter-winding capacitance is lumped half at each pair of facing ends (tank to sec_p, vdd_tank to sec_n).

Tank and trim. circuits/lna_diff_load.sp holds C_tune (three 21.1 um units, 2.67 pF), the single-ended trim bank (circuits/lna_trim.sp, three binary-weighted bits of switched MIM pairs on pins trim0 to trim2), and the tank's 20 ohm feed and 40 pF decap. Every differential testbench first calibrates the code in its own deck, keeping the code with the largest differential high gain of a one-point ac run at 2.44 GHz, as the single-ended ones do (doc/datasheet.rst, Tank trim). C_tune is set so that the tank's centre lies within 25 MHz of 2.44 GHz at every corner at its code: 4 at tt, 2 at ss_hot and ss_cold, and 7, the top code, at ff_cold (T9 in doc/design_review.rst).

The first balun had 1.0 nH halves, a step-up of 1.5 and 23.9 dB of high gain at tt, against the 11 dB floor. Its followers cut off 6 dB below the single-ended LNA's compression point, so the halves were cut to 0.5 nH and the sinks widened, and once the trim centred the slow corners, to 0.4 nH (see Compression below).

Followers. Each output has the single-ended follower cell with a 70 um sink (17.5 times the bias diode), 2.03 mA at tt and 1.65 mA at ss_cold at the operating point. Each gate is fed through 30 ohm of poly, because the followers see the secondary's leakage inductance and, into their capacitive loads, would otherwise ring near 11 GHz (D1 in doc/design_review.rst).

Budget at tt, from the transient and the operating point:

====================  ===========  ========
Branch                Current      Power
====================  ===========  ========
M1 and cascodes       3.5 mA       6.3 mW
Two followers         2 x 2.1 mA   7.4 mW
Bias                  0.4 mA       0.7 mW
Total                              14.4 mW
====================  ===========  ========

Benches. Every bench drives rf_in from 50 ohm and loads each output with 500 ohm ∥ 300 fF to ground. Gain is the differential voltage across the two mixer loads over half the source EMF. The ac bench also prints the balance that the mixer sees (``out_imbalance_db``, the ratio of out_p to out_n, and ``out_phase_error_deg``, the departure from 180 degrees), the common-mode share of the outputs (``out_common_db``), the high gain at 2.40 and 2.48 GHz (``gain_2400_db``, ``gain_2480_db``) and their tilt with the gain at 2.44 GHz (``tilt_db``, largest less smallest), the tank's centre and 3 dB bandwidth at the calibrated code, and the code itself (``trim_code``). The noise bench prints the NF at 2.40 and 2.48 GHz beside that at 2.44 GHz. A second copy of the LNA in the same deck has its halves coupled to the primary at 0.78 and 0.72 (an ``alter`` of Kp and Kn in that instance), calibrates its own code first, and its balance is printed as ``out_imbalance_skew_db``, the magnitude of out_p over out_n in dB, against a stretch row of 1 dB. K and abs(delta) come from a 3-port at 50 ohm (the input and each output), converted to the differential two-port renormalised to 50 ohm. The common mode of the output pair comes from the same 3-port, converted to the input to common-mode two-port at 50 ohm (``k_min_cm_hg`` and ``delta_max_cm_hg``). The locked rows read 0.1 to 10 GHz, and the sweep runs on to 14 GHz for ``k_min_wide_hg``. The transient kicks the follower gates with 30 fC at 0.5 ns and prints the largest line from 9 to 14 GHz left in the reading window against the tone (``ringing_db``), beside the power and the margins of M1 and both sinks. The noise post sums every extracted finger into its block.

The compression bench (benches/diff_compression.sp) drives one 2.44 GHz tone in high gain that climbs in a staircase: −36 dBm as the small-signal reference, then −24 to −12 dBm in 2 dB steps and −11 dBm. Each step adds a sine that starts on a whole period, so the EMF stays one tone. Each level is held 20 periods and read over its last 8 (the first, from the operating point, 30 and 8). The fundamental of v(out_p) − v(out_n) and of the secondary comes from a DFT of the run resampled at 50 points a period. The deck interpolates the input 1 dB compression point ``p1db_dbm`` (power available from the 50 ohm source) between the levels around it, and prints no figure if the levels do not bracket it, so the row then fails. It also prints the secondary's own compression at that point (``sec_compression_db``) and the least drain current of either follower over the reading (``follower_least_ma``, and ``follower_least_small_ma`` at the reference), from one finger copied outside the LNA whose nodes follow a drawn finger's. −10 dBm is not run, because the pad diodes stop the transient there (``esd_large_tone`` in signoff/pending). In a copy of the deck that held −16 dBm for another 80 periods, the gain moved by 0.003 dB after the first reading at tt, so each step has settled. A corner takes about a minute.

Results
-------

The figures below come from ``signoff run signoff/lna_diff.toml`` with the 0.4 nH halves and the trim in place. The core and both followers are extracted from their layouts (capacitance only), and the input stage, balun, tank, trim, decap and protection are schematics. Every testbench calibrates its own code at each corner. The run ends SIGNOFF OPEN: every locked row is met at every corner, and the one stretch row that misses, the compression point at ss_cold (in bold), is listed in signoff/pending after three recorded attempts. The gain step over 16 mismatch samples at tt reads 11.98 to 12.27 dB.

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
     - 18.7 dB
     - 17.7 dB
     - 19.2 dB
     - 19.9 dB
   * - High-gain gain (AC)
     - at least 11 dB
     - 18.7 dB
     - 17.7 dB
     - 19.2 dB
     - 20.0 dB
   * - Gain step
     - 10 to 14 dB
     - 12.12 dB
     - 12.07 dB
     - 12.09 dB
     - 12.14 dB
   * - High-gain NF
     - at most 4.5 dB
     - 3.03 dB
     - 3.88 dB
     - 2.62 dB
     - 2.29 dB
   * - S11 over 2.40 to 2.48 GHz, high gain
     - at most −7 dB
     - −21.8 dB
     - −24.2 dB
     - −26.0 dB
     - −20.7 dB
   * - S11 over 2.40 to 2.48 GHz, low gain
     - at most −7 dB
     - −21.5 dB
     - −22.7 dB
     - −23.2 dB
     - −20.1 dB
   * - Least Rollett K, high gain
     - at least 1
     - 126
     - 162
     - 138
     - 99.5
   * - Least Rollett K, low gain
     - at least 1
     - 694
     - 862
     - 762
     - 563
   * - Greatest abs(delta), high gain
     - at most 1
     - 0.871
     - 0.822
     - 0.841
     - 0.921
   * - Greatest abs(delta), low gain
     - at most 1
     - 0.871
     - 0.823
     - 0.841
     - 0.921
   * - High-gain power
     - at most 15 mW
     - 14.4 mW
     -
     -
     -
   * - Band tilt, 2.40 to 2.48 GHz (stretch)
     - at most 1 dB
     - 0.54 dB
     - 0.41 dB
     - 0.38 dB
     - 0.48 dB
   * - Worst NF of 2.40, 2.44, 2.48 GHz (stretch)
     - at most 4.0 dB
     - 3.09 dB
     - 3.98 dB
     - 2.68 dB
     - 2.33 dB
   * - Tank centre (stretch)
     - 2.415 to 2.465 GHz
     - 2.448 GHz
     - 2.426 GHz
     - 2.428 GHz
     - 2.444 GHz
   * - Input 1 dB compression point (stretch)
     - −16 dBm or better
     - −13.8 dBm
     - −14.8 dBm
     - **−16.55 dBm**
     - −13.6 dBm
   * - Balance with skewed coupling (stretch)
     - at most 1 dB
     - 0.35 dB
     - 0.47 dB
     - 0.43 dB
     - 0.26 dB

The stretch noise figure of 3.5 dB at tt is met at 3.03 dB. The noise figure at ss_hot keeps 0.62 dB to its row at 2.44 GHz and 0.02 dB to the band aim at 2.48 GHz.

The same run prints figures that no row judges:

==========================  ========  ========  ========  ========
Figure                      tt        ss_hot    ss_cold   ff_cold
==========================  ========  ========  ========  ========
trim_code                   4         2         2         7
gain_2400_db                18.15     17.46     18.90     19.47
gain_2480_db                18.63     17.28     18.79     19.83
out_imbalance_db            −0.33     −0.21     −0.25     −0.41
out_phase_error_deg         −1.9      −1.4      −1.5      −2.2
out_common_db               −37.9     −41.3     −40.3     −36.3
k_min_cm_hg                 1.23      1.18      1.19      1.29
ringing_db                  −104      −104      −104      −104
x_margin_mv                 432       403       377       493
sink_margin_p_mv            625       390       448       870
sec_compression_db          0.15      0.19      0.23      0.45
follower_least_ma           0.05      0.14      0.08      0.08
==========================  ========  ========  ========  ========

Before the trim, the tank followed the MIM corner (2.31 GHz with the capacitors high, 2.58 GHz with them low), and the high gain at ss_hot read 16.2 dB with 4.10 dB of NF. Calibrated, every corner centres within 17 MHz of 2.44 GHz and tilts by 0.54 dB at most.

Balance. With equal coupling the outputs are not balanced to within 0.01 dB, as this page once said. The inter-winding capacitance injects a common mode that the halves do not cancel, so the imbalance reads 0.21 to 0.41 dB over the corners (the review read 0.24 dB at ss_hot on the balun with 1.0 nH halves). With the halves coupled at 0.78 and 0.72 the balance reads 0.26 to 0.47 dB, so the 1 dB aim holds with 0.53 dB to spare. On the untrimmed tank it read 0.99 dB at ss_hot, where the tank sat 130 MHz low. Interleaved windings with crossovers are the layout that keeps the skew that small.

Common mode. ``k_min_cm_hg`` reads 1.18 to 1.29. The 4.07 at tt and 3.66 at ff_cold in earlier versions of this page came from the run made before the followers were drawn and the protection was added. The least K lies at the top of the sweep (14.1 GHz), where the ground bonds couple the input and the outputs' common mode almost reciprocally. ``make crossings`` runs the sparam testbench with 0.5 nH ground bonds at the four locked corners (doc/crossings.rst, "Differential ground bonds of 0.5 nH").

Compression
-----------

On the balun with 1.0 nH halves the compression bench read an input 1 dB compression point of −21.7 dBm at tt and −20.0 dBm at ss_cold. The secondary itself was compressed by only 0.14 dB at that point at tt (0.27 dB at ss_cold), so the rest of the 1 dB came after the balun. The followers limit: the least drain current of either follower fell from 1.06 mA at −36 dBm to 0.08 mA at the 1 dB point at tt (0.94 to 0.09 mA at ss_cold). On the down-swing each follower must carry the mixer load's current and the charge of about 0.2 pF on its own source node (the bottom plates of C_out and the wiring in the extraction) from its sink, and it cuts off there. The review read −19.6 dBm at tt from transients of its own, while this bench reads −21.7 dBm against its −36 dBm reference.

A follower's swing into the mixer load is set by its sink current, so the input compression point rises by the gain taken out ahead of the followers and by the sink current added. A lower step-up also raises the followers' share of the noise, and the power row caps the sinks, so both were spent (doc/failures.rst). The halves went from 1.0 to 0.5 nH, and each sink from 50 to 70 um, which costs 2.0 mW at tt. The trim then raised the gain at the slow corners by 2 to 4 dB, and ss_cold read −17.6 dBm, so the halves went on to 0.4 nH. The compression point now reads −13.8 dBm at tt, −14.8 dBm at ss_hot, −16.55 dBm at ss_cold and −13.6 dBm at ff_cold. The secondary compresses 0.15 to 0.45 dB at those points, and the least follower current falls to 0.05 to 0.14 mA, so the followers still limit. ss_cold is the worst because its sinks carry 1.65 mA against 2.03 mA at tt: each sink mirrors a diode held at its own Vgs, while its own drain follows the follower source. Wider sinks reached −15.98 dBm at ss_cold but left 0.09 mW to the 15 mW row, so ss_cold stays in signoff/pending at −16.55 dBm, and a sink whose current does not follow its drain is the next step.

The bench takes about a minute a corner.

Noise
-----

At ss_hot (``signoff run signoff/lna_diff.toml``) the noise post gives F − 1 of 1.44 by block: the input network 0.44, M1 0.33, the followers with their gate resistors and sinks 0.28, the cascodes 0.22, the tank, balun and trim 0.14, the core bias 0.04 and the supply, package and protection 0.01. The input stage and core are the single-ended ones and take 1.01, so everything after the core adds 0.42. On the untrimmed tank with 0.5 nH halves, F − 1 was 1.57 with the followers at 0.39. Of the trim, only bit 1's two switches, on at code 2, reach the printed list, at 0.0013 each.

Crossings
---------

``make crossings`` runs the ac, sparam and noise testbenches of this version at the MIM's low and high crossings and at ff, 1.62 V, 85 C, each calibrating its own code, and the sparam testbench with 0.5 nH ground bonds at the four locked corners (doc/crossings.rst).
