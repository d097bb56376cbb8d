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
                                      vss          secondary 2 x 0.5 nH, centre tap at vdd_tank
                                                   sec_n ── 30 ohm ── follower N ── out_n

   gain ── lna_core (both modes)          ibias (100 uA) ── lna_core, whose bias also sets both sinks

Input stage and core. circuits/lna_input.sp (C_in, Lg, the gate resistor and Ls) and circuits/lna_core.sp are the single-ended cells, unchanged, and so is the vdd decap (circuits/lna_decap.sp). Both top levels instantiate them, so the match, the gain steering and the core's current are the single-ended ones (3.5 mA in M1 at tt).

Balun. circuits/balun.sp is a lumped transformer written from the coil model's elements. The primary is the 1.0 nH tank coil between tank and vdd_tank. The secondary is two 0.5 nH halves, each with its own loss for a Q of 8, whose centre tap is vdd_tank, so the follower gates sit at the tank's DC level with no extra bias. Each half couples to the primary with k 0.75 and the halves to each other with 0.8, so the whole secondary is 1.8 nH, the primary couples to it with 0.79, and the secondary swings about 1.06 times the tank voltage. These k values are an assumption for an interleaved winding until the drawn transformer is solved. The secondary carries the coil rule's 15 fF per nH of its whole inductance, 27 fF, lumped across sec_p and sec_n, because in an interleaved winding the neighbouring turns belong to opposite halves. The 30 fF of inter-winding capacitance is lumped half at each pair of facing ends (tank to sec_p, vdd_tank to sec_n). C_tune (three 25.05 um units) and the tank's 20 ohm feed and 40 pF decap sit in circuits/lna_diff_load.sp, and C_tune centres the primary near 2.44 GHz at tt with the secondary, the followers' gates and the wiring in place.

The first balun had 1.0 nH halves, a step-up of 1.5 and 23.9 dB of high gain at tt, against the 11 dB floor. Its followers cut off 6 dB below the single-ended LNA's compression point, so the halves were cut to 0.5 nH and the sinks widened (see Compression below).

Followers. Each output has the single-ended follower cell with a 70 um sink (17.5 times the bias diode), about 2.1 mA at tt. Each gate is fed through 30 ohm of poly, because the followers see the secondary's leakage inductance and, into their capacitive loads, would otherwise ring near 11 GHz (D1 in doc/design_review.rst).

Budget at tt, from the transient and the operating point:

====================  ===========  ========
Branch                Current      Power
====================  ===========  ========
M1 and cascodes       3.5 mA       6.3 mW
Two followers         2 x 2.1 mA   7.4 mW
Bias                  0.4 mA       0.7 mW
Total                              14.4 mW
====================  ===========  ========

Benches. Every bench drives rf_in from 50 ohm and loads each output with 500 ohm ∥ 300 fF to ground. Gain is the differential voltage across the two mixer loads over half the source EMF. The ac bench also prints the balance that the mixer sees (``out_imbalance_db``, the ratio of out_p to out_n, and ``out_phase_error_deg``, the departure from 180 degrees), the common-mode share of the outputs (``out_common_db``), and the tank's centre, 3 dB bandwidth and droop across 2.40 to 2.48 GHz. A second copy of the LNA in the same deck has its halves coupled to the primary at 0.78 and 0.72 (an ``alter`` of Kp and Kn in that instance), and its balance is printed as ``out_imbalance_skew_db``, the magnitude of out_p over out_n in dB, against a stretch row of 1 dB. K and abs(delta) come from a 3-port at 50 ohm (the input and each output), converted to the differential two-port renormalised to 50 ohm. The common mode of the output pair comes from the same 3-port, converted to the input to common-mode two-port at 50 ohm (``k_min_cm_hg`` and ``delta_max_cm_hg``). The locked rows read 0.1 to 10 GHz, and the sweep runs on to 14 GHz for ``k_min_wide_hg``. The transient kicks the follower gates with 30 fC at 0.5 ns and prints the largest line from 9 to 14 GHz left in the reading window against the tone (``ringing_db``), beside the power and the margins of M1 and both sinks. The noise post sums every extracted finger into its block.

The compression bench (benches/diff_compression.sp) drives one 2.44 GHz tone in high gain that climbs in a staircase: −36 dBm as the small-signal reference, then −24 to −12 dBm in 2 dB steps and −11 dBm. Each step adds a sine that starts on a whole period, so the EMF stays one tone. Each level is held 20 periods and read over its last 8 (the first, from the operating point, 30 and 8). The fundamental of v(out_p) − v(out_n) and of the secondary comes from a DFT of the run resampled at 50 points a period. The deck interpolates the input 1 dB compression point ``p1db_dbm`` (power available from the 50 ohm source) between the levels around it, and prints no figure if the levels do not bracket it, so the row then fails. It also prints the secondary's own compression at that point (``sec_compression_db``) and the least drain current of either follower over the reading (``follower_least_ma``, and ``follower_least_small_ma`` at the reference), from one finger copied outside the LNA whose nodes follow a drawn finger's. −10 dBm is not run, because the pad diodes stop the transient there (``esd_large_tone`` in signoff/pending). In a copy of the deck that held −16 dBm for another 80 periods, the gain moved by 0.003 dB after the first reading at tt, so each step has settled. A corner takes about a minute.

Results
-------

The figures below come from ``signoff sim signoff/lna_diff.toml BENCH --corner CORNER --samples 0``, one bench and one corner at a time, after the changes to the balun and the followers. The core and both followers are extracted from their layouts (capacitance only), and the input stage, balun, tank, decap and protection are schematics. The whole ``signoff run`` was not repeated after the change, so the gain step over 16 mismatch samples was last read on the balun with 1.0 nH halves (11.98 to 12.28 dB at tt, README).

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
     - 20.4 dB
     - 16.2 dB
     - 17.6 dB
     - 18.9 dB
   * - High-gain gain (AC)
     - at least 11 dB
     - 20.4 dB
     - 16.2 dB
     - 17.7 dB
     - 18.9 dB
   * - Gain step
     - 10 to 14 dB
     - 12.10 dB
     - 12.03 dB
     - 12.05 dB
     - 12.05 dB
   * - High-gain NF
     - at most 4.5 dB
     - 2.94 dB
     - 4.10 dB
     - 2.76 dB
     - 2.30 dB
   * - S11 over 2.40 to 2.48 GHz, high gain
     - at most −7 dB
     - −22.4 dB
     - −26.2 dB
     - −26.9 dB
     - −19.3 dB
   * - S11 over 2.40 to 2.48 GHz, low gain
     - at most −7 dB
     - −21.5 dB
     - −23.0 dB
     - −23.4 dB
     - −19.8 dB
   * - Least Rollett K, high gain
     - at least 1
     - 120
     - 182
     - 160
     - 78.3
   * - Least Rollett K, low gain
     - at least 1
     - 754
     - 1105
     - 1031
     - 516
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
   * - Input 1 dB compression point (stretch)
     - −16 dBm or better
     - −15.5 dBm
     - −13.6 dBm
     - −15.5 dBm
     - −12.1 dBm
   * - Balance with skewed coupling (stretch)
     - at most 1 dB
     - 0.68 dB
     - 0.99 dB
     - 0.96 dB
     - 0.29 dB

The stretch noise figure of 3.5 dB at tt is met at 2.94 dB. The noise figure at ss_hot keeps 0.40 dB to its row.

The same runs print figures that no row judges:

==========================  ========  ========  ========  ========
Figure                      tt        ss_hot    ss_cold   ff_cold
==========================  ========  ========  ========  ========
out_imbalance_db            0.01      0.32      0.29      −0.38
out_phase_error_deg         −1.9      −0.4      −0.7      −3.0
out_common_db               −41.6     −40.5     −40.9     −35.4
centre_ghz                  2.44      2.31      2.31      2.58
band_droop_db               0.46      1.35      1.34      1.15
k_min_wide_hg               120       182       160       78.3
k_min_cm_hg                 1.23      1.18      1.19      1.29
ringing_db                  −104      −108      −108      −106
x_margin_mv                 432       403       378       493
sink_margin_p_mv            621       392       450       872
sec_compression_db          0.12      0.27      0.34      0.31
follower_least_small_ma     1.73      1.58      1.45      2.25
follower_least_ma           0.07      0.16      0.11      0.04
==========================  ========  ========  ========  ========

The tank follows the MIM corner (2.31 GHz with the capacitors high, 2.58 GHz with them low), which is where the high gain loses most across the band.

Balance. With equal coupling the outputs are not balanced to within 0.01 dB, as this page once said. The inter-winding capacitance injects a common mode that the halves do not cancel once the tank is off its centre, so the imbalance grows at the slow and fast corners. The review read 0.24 dB at ss_hot on the balun with 1.0 nH halves, and the ac bench now reads 0.32 dB there and −0.38 dB at ff_cold. With the halves coupled at 0.78 and 0.72 the balance reads 0.68 dB at tt and 0.99 dB at ss_hot, where the tank sits 130 MHz low, so that corner meets the 1 dB aim by 0.01 dB. Interleaved windings with crossovers are the layout that keeps the skew that small.

Common mode. ``k_min_cm_hg`` reads 1.2 to 1.3, and it read 1.25 at tt and 1.35 at ff_cold on the balun with 1.0 nH halves just before this change. The 4.07 at tt and 3.66 at ff_cold in earlier versions of this page came from the run made before the followers were drawn and the protection was added. The least K lies at the top of the sweep (14.1 GHz), where the ground bonds couple the input and the outputs' common mode almost reciprocally. With 0.5 nH ground bonds at ff_cold (``signoff sim crossings/lna_diff.toml sparam --corner ff_cold --samples 0 -j 1 --at lbond_gnd=0.5n``) it reads 1.145 in high gain and 1.146 in low gain, against 1.29 with 0.3 nH, with |S21| and |S12| of that two-port near 0.35 at 14.1 GHz. crossings/run.tcl now runs that case at the four locked corners, but ``make crossings`` has not been run since.

Compression
-----------

On the balun with 1.0 nH halves the compression bench read an input 1 dB compression point of −21.7 dBm at tt and −20.0 dBm at ss_cold. The secondary itself was compressed by only 0.14 dB at that point at tt (0.27 dB at ss_cold), so the rest of the 1 dB came after the balun. The followers limit: the least drain current of either follower fell from 1.06 mA at −36 dBm to 0.08 mA at the 1 dB point at tt (0.94 to 0.09 mA at ss_cold). On the down-swing each follower must carry the mixer load's current and the charge of about 0.2 pF on its own source node (the bottom plates of C_out and the wiring in the extraction) from a sink of about 1.5 mA, and it cuts off there. The review read −19.6 dBm at tt from transients of its own, while this bench reads −21.7 dBm against its −36 dBm reference.

A follower's swing into the mixer load is set by its sink current, so the input compression point rises by the gain taken out ahead of the followers and by the sink current added. A lower step-up also raises the followers' share of the noise, and the power row caps the sinks, so both were spent (doc/failures.rst). The halves went from 1.0 to 0.5 nH, which takes the step-up from 1.5 to about 1.06, and each sink went from 50 to 70 um, which costs 2.0 mW at tt. The compression point now reads −15.5 dBm at tt and ss_cold, −13.6 dBm at ss_hot and −12.1 dBm at ff_cold, so every corner meets the −16 dBm aim, tt and ss_cold by 0.5 dB. The secondary compresses 0.12 to 0.34 dB at those points, and the least follower current falls to 0.04 to 0.16 mA, so the followers still limit. At ss_hot the high gain keeps 5.2 dB over its floor, and the followers' share of F − 1 went from 0.31 to 0.39.

The bench took 67, 64, 57 and 62 s at tt, ss_hot, ss_cold and ff_cold (the whole ``signoff sim`` command, with layout extraction, on a machine shared with other runs).

Noise
-----

At ss_hot the noise post gives F − 1 of 1.57 by block: the input network 0.44, the followers with their gate resistors 0.39, M1 0.33, the cascodes 0.22, the tank and balun 0.15, the core bias 0.04 and the supply and package 0.01. The input stage and core are the single-ended ones and take 1.02, so everything after the core adds 0.55.

Crossings
---------

The crossing runs (doc/crossings.rst) were made on the balun with 1.0 nH halves and 50 um sinks, and have not been repeated since. They ran the ac, sparam and noise testbenches at the MIM's low and high crossings and at ff, 1.62 V, 85 C, and every row held there.
