Differential version
====================

The differential version puts two halves of the single-ended LNA behind a lumped balun, so that the mixer gets a
balanced signal. It reuses the drawn core, the tank and the follower. Its rows are the locked ones in
signoff/lna_diff.limits.toml, judged by signoff/lna_diff.toml.

Design
------

.. code-block:: text

                        ┌── L_bal ──┬── in_p ── half P (lna, 80 uA) ── out_p ── mixer input P
   rf_in (50 ohm) ──────┤           C_bal
                        └── C_bal ──┼── in_n ── half N (lna, 80 uA) ── out_n ── mixer input N
                          gnd ─ L_bal┘
        gain ────────── both halves
        ibias (100 uA) ─ bias_split ── 80 uA to each half's core

Balun. An LC lattice (circuits/balun.sp) turns the 50 ohm source into a balanced 100 ohm source, so each half sees
50 ohm to the virtual ground, as the single-ended input does. Each arm has a reactance of sqrt(50 x 100) = 70.7 ohm
at 2.44 GHz: a coil of 4.61 nH effective (4.30 nH nominal in the coil model, Q 8, self-resonant at 9.5 GHz) and a
0.92 pF cap_mim_m3_1. The two coils and two capacitors cross, so the two outputs sit at +90 and −90 degrees. With
Q 8 coils the lattice loses about 0.72 dB, whatever the load ratio, and that loss adds straight to the noise figure.

Halves. Each half is the lna cell: C_in, Lg, R_gate and Ls around the drawn lna_core, the tank (lna_load) and the
follower (lna_follower), with its own damped vdd decap. Two single-ended halves would draw 25 mW against a 15 mW
limit, and halving the reference alone costs too much noise (V1 and V3 in doc/design_review.rst). Each half's core
runs at 80 uA, which leaves M1 near 2.8 mA and node x near its single-ended voltage, and the saved current comes out
of the follower instead. The differential output swings twice as far for the same gain, so each follower sinks
through a 30 um sink instead of 100 um. The lna cell takes Lg, Ls, the sink width and the C_tune unit as parameters
whose defaults are the single-ended values, so the halves need no second copy of any block, and the drawn core is
unchanged. Lg, Ls and C_tune kept their single-ended values, because S11 stays at −16 dB or better at every corner
with the balun in front and the tank still peaks in band. A new bias block (circuits/bias_split.sp, an nfet mirror
into a pfet mirror, every unit at L 1 um and its own instance) takes the 100 uA reference at the ibias pin and feeds
80 uA into each core's ibias.

Package. The differential die has one vdd pin (1 nH, 0.5 ohm) and one pin each for vss and vss_out (0.3 nH,
0.1 ohm), shared by both halves. The output current of the two halves cancels in vss_out, but the single-ended
source returns its whole current through the balun's grounded arms and vss.

Budgets at typical. Power: two halves near 3.8 mA each and the reference and splitter near 0.2 mA, about 14 mW
against 15 mW. Gain: the balun loses 0.72 dB (V2), so high gain should sit near 17 dB at typical and 13 dB at ss_hot.
Noise was the row at risk, and it is missed at ss_hot (see the results). At 85 C the balun alone adds 0.87 dB, so
4.5 dB leaves each half 3.6 dB, which is what the single-ended LNA reaches at ss_hot on its whole 12.3 mW. Within
15 mW for two halves the followers and their sinks, Lg and the balun take F − 1 to about 2.6.

Benches. Every bench drives rf_in from a 50 ohm source and loads each output with 500 ohm ∥ 300 fF to ground. Gain is
the differential voltage across the two mixer loads over half the source EMF, in AC and in the transient, which
also prints the power and M1's margin at node x. K and abs(delta) come from a 3-port at 50 ohm (the input and each
output), converted to a two-port whose second port is the differential pair and renormalised to 50 ohm, because
abs(delta) depends on the reference (V5). The 3-port is read from AC runs of driven copies (a 2 V EMF behind 50 ohm
at one port, the others terminated, so that S(i, j) = V(i) and S(j, j) = V(j) − 1), because .sp over the five ports
of these copies ran for more than 15 minutes. The common-mode stability of the two halves is printed beside them,
from a second two-port of the pair without the balun, with both half inputs tied to one port and both outputs to
another, each at 25 ohm.
The step under mismatch uses 16 samples, in which the two halves draw independently. The balun's loss and its
amplitude and phase imbalance are printed by the ac testbench.

Results
-------

The figures below come from one ``signoff run signoff/lna_diff.toml``, in which the core is extracted from its layout (capacitance only) and the balun, splitter, load and follower are schematics. The run took 78 s of wall time and ends SIGNOFF FAIL, because the high-gain noise figure at ss_hot misses the specification's 4.5 dB. The three attempts on that row are recorded in doc/failures.rst. As built, each core runs at 80 uA, each follower sink is 30 um wide, and Lg, Ls and C_tune keep their single-ended values.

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
     - 19.3 dB
     - 14.5 dB
     - 16.4 dB
     - 18.1 dB
   * - High-gain gain (AC)
     - at least 11 dB
     - 19.3 dB
     - 14.6 dB
     - 16.4 dB
     - 18.1 dB
   * - Gain step
     - 10 to 14 dB
     - 12.10 dB
     - 12.04 dB
     - 12.05 dB
     - 11.99 dB
   * - High-gain NF
     - at most 4.5 dB
     - 4.04 dB
     - 5.58 dB (missed)
     - 3.93 dB
     - 3.09 dB
   * - S11 over 2.40 to 2.48 GHz, high gain
     - at most −7 dB
     - −19.5 dB
     - −24.3 dB
     - −26.1 dB
     - −16.1 dB
   * - S11 over 2.40 to 2.48 GHz, low gain
     - at most −7 dB
     - −19.7 dB
     - −22.8 dB
     - −24.2 dB
     - −16.9 dB
   * - Least Rollett K, high gain
     - above 1
     - 141
     - 216
     - 196
     - 93.0
   * - Least Rollett K, low gain
     - above 1
     - 925
     - 1330
     - 1296
     - 654
   * - Greatest abs(delta), high gain
     - below 1
     - 0.797
     - 0.753
     - 0.760
     - 0.863
   * - Greatest abs(delta), low gain
     - below 1
     - 0.797
     - 0.753
     - 0.760
     - 0.863
   * - High-gain power
     - at most 15 mW
     - 14.3 mW
     -
     -
     -

The gain step over 16 mismatch samples at tt reads 12.04 to 12.16 dB. The stretch noise figure of 3.5 dB at tt is missed at 4.04 dB.

The same run prints figures that no row judges. The common mode of the two halves, with both inputs on one 25 ohm port and both outputs on another, has a least K of 4.41 at tt and 2.86 at ff_cold and a greatest abs(delta) of 0.764 (ff_cold). The balun loses 0.72 dB at tt and 0.73 dB at the other corners into 50 ohm a side. At the halves' inputs the two sides differ by 1.8 dB at tt, 3.1 dB at ss_hot, 3.0 dB at ss_cold and 0.6 dB at ff_cold, and their phase difference is 13 to 14 degrees short of 180. M1 keeps at least 311 mV over its saturation voltage (ss_cold), and the whole circuit draws 17.3 mW at ff_cold.
