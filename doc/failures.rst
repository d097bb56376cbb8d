Design failures
===============

Each failure below was met while the first cut was brought up at the typical corner. The figures come from ``signoff sim signoff/lna.toml BENCH`` runs on the schematic.

Coil model garbled when defined twice
-------------------------------------

The first coil subcircuit computed its parallel C, self-resonance and series R in ``.param`` lines. Both lna.sp and lna_load.sp include coil.sp, and signoff adds its own copy of lna_load's subcircuits, so the coil is defined more than once in a run. ngspice then replaced the parameters by ``$`` and stopped with a formula error. The values are now written inline in the element lines, which ngspice accepts however often the subcircuit is defined.

Gate capacitance short by the overlaps
--------------------------------------

The sizing script first took M1's gate capacitance from the model's ``cgg``. BSIM4 leaves the overlap capacitances out of it, which are about 40 % of the total for a 5 um finger at L 0.15. The width that met the resonance came out near 750 um, and a hand-built 600 um netlist resonated at 2.0 GHz instead of 2.44 GHz. The script now adds ``cgso``, ``cgdo`` and ``cgbo`` and checks the sum against the gate admittance of an AC run at every bias point.

Mirror ratio off the grid
-------------------------

With a free finger count the script picked 82 fingers, which no whole number of reference fingers divides by 35, so a 100 uA reference would have set 4.1 mA. M1 now takes a whole multiple of 35 fingers (70 of 5 um, with a 2-finger slice), and each candidate width is taken at the bias point whose current density gives the 3.5 mA that the mirror sets.

Tank tuned to 3.1 GHz
---------------------

The first tank had a 1.8 pF C_tune and peaked at 3.07 GHz, because the drains of A and B, the follower gate and the coil's own capacitance add less than expected. C_tune was resized by the ratio of the frequencies squared, and then again when Ld went from 1.2 nH to 1.0 nH. That brought the high gain from 21.9 dB to 20.4 dB at tt, which leaves the follower more room before it compresses.

Gain step of 9.9 to 10.4 dB
---------------------------

The first steering cell gave a step of 10.4 dB at tt, and 9.9 dB once the cascodes went to L 0.25. The gates of B and C sat on 0.5 pF decaps behind their drivers, while A's gate sits on vcas. The tank swung B's gate through Cgd, and node x swung both gates through Cgs, so B and C carried less than three times A's current and the low-gain share grew. Each group now has 4 pF of gate decap, over 20 times its Cgs, and the step reads 11.2 dB. At L 0.15 the same cell reads 10.45 dB, because the four units' output resistance loads the tank harder in high gain than A alone does in low gain, so the cascodes stay at L 0.25.

Supply turned the step by 0.3 to 0.5 dB
---------------------------------------

With group C draining into vdd, the step on the bond-wire supply differed from the step on an ideal supply by 0.32 dB at tt and 0.47 dB at ss_hot. The current that C dumps crossed the 2 ohm damping resistor of the vdd decap in phase with the signal, and the tank, which is referred to vdd, passed that ripple on to the follower. C now drains into a local node decoupled to vss, so the dumped current closes on chip. The first dump node was fed through 200 ohm, and its 0.5 V drop left C's units with less drain voltage than A, which pulled the step down by another 0.3 dB. It is now fed through 20 ohm and decoupled by 40 pF. The difference between the two supplies is now 0.06 dB or less at every corner.

vcas droop after a toggle
-------------------------

The vcas decap was meant to be 90 pF but was drawn as five 67 um squares, which is 45 pF. Each steering edge charges about 4.2 pF to vcas, so vcas drooped by 113 mV, node x followed it and M1 kept only 56 mV above its saturation voltage at ss_hot. The rail also refilled slowly, because its source impedance was the 4 kohm of R_vx plus the diode, so the high gain read 0.5 dB low 60 ns after the second toggle. The decap is now five 95 um squares (90 pF), the vcas generator runs at 300 uA over 1.67 kohm, node x sits near 0.5 V, and the transient reads each gain 150 ns after its toggle. The droop is now 60 to 64 mV, and M1 keeps at least 186 mV of margin.

Drivers broke before they made
------------------------------

The first drivers had a 20 um pull-up and a 4 um by 0.5 um pull-down, meant to turn a group on fast and off slowly. The pull-up's gate drive is only vcas, so a group took about 7 ns to come on, while the pull-down cut the other group's current within 2 ns because the pull-down's gate sees the whole gain-pin swing. Node x dipped by 160 mV at ss_cold while A carried most of M1's current alone. The pull-up is now 80 um and the pull-down 1 um by 0.5 um (1.5 um long for C, whose pull-down gate sees the whole pin swing), so the new group is on in about 2 ns and the old one fades over tens of ns. The dip is now about 50 mV, which is the vcas droop.

Step short of 12 dB by the gate ripple
--------------------------------------

With 4 pF on the gates of B and C the step read 11.55 dB at tt, still 0.5 dB short of the width ratio. A's gate sat on the stiff vcas while the groups' gates still rippled a little, so A kept a larger share in low gain. A's gate now has its own always-on pfet and decap, each a third of a group's, so every unit sees the same ripple. The step now reads 11.8 to 12.2 dB over the corners.

Operating point lost at the slow corners
----------------------------------------

The first pin pull-down was a 0.42 um by 20 um nfet. With it, ngspice found no operating point at ss_hot or ss_cold (gmin and source stepping both failed), while tt and ff_cold ran. At 8 um long the same device converges at every corner, and it still draws at most 13 uA.

Degeneration that changed with the mode
---------------------------------------

The package model gave each ground pin its own 0.3 nH downbond, and the first try followed the plan. Ls was cut to 0.144 nH so that the input's downbond made up the rest, the vdd decap moved to vss_out, and group C's dump node stayed decoupled to vss. In high gain the drain current then left through vdd, the vdd decap, vss_out, the board and the vss downbond, but in low gain the dumped current closed on chip. The downbond was part of Ls in one mode and not the other, so S11 at tt read −18.7 dB in high gain and −11.2 dB in low gain, and the step fell to 10.9 dB against 11.9 dB on an ideal supply (``signoff sim signoff/lna.toml ac`` and ``sparam`` at tt, schematic).

Dump current through the supply network
---------------------------------------

The second try returned the dump decap to vdd, so that both modes' drain current crossed the supply network and the downbond stayed part of Ls. Rollett K then fell to 0.97 in high gain and 0.69 in low gain at ss_hot, near 10 GHz, where abs(S12) rose to −19.5 dB. The step on the bond wire also moved by up to 0.8 dB against the ideal supply (11.06 dB at ff_cold, 12.10 dB at ss_hot), because vdd ripple of the whole drain current reached the follower in both modes alike. The tank now returns to its own node, vdd_tank, fed through 20 ohm from vdd and decoupled by 40 pF to vss, the same as the dump node. Both modes' drain current closes on chip through such a node into vss and Ls, and the two feeds leak alike. The downbond then carries the gate current only, so it sits in Lg's loop, and the sizing script subtracts it from Lg. The step against the ideal supply is now within 0.17 dB at every corner, K is at least 2.2, and S11 is −18.3 dB or better.

The ground bond costs 0.6 dB of step
------------------------------------

Even with both modes closing on chip, the step at tt reads 11.25 dB against 11.90 dB with the ground bonds set to zero (``signoff sim signoff/lna.toml ac --corner tt --at lbond_gnd=0``). The gate current crosses the vss downbond, and the drop it makes moves the whole chip against the board, where the mixer load returns. That drop is the same in both modes, so it weighs four times as much against the low-gain tank voltage. No fix is made, because the step stays inside 10 to 14 dB at every corner and over mismatch.

Input resonance at 2.33 GHz
---------------------------

With the downbond in the gate loop and C_in at six 30 um units, Lg from the sizing script (7.27 nH) put the S11 minimum at 2.325 GHz. The script had left out the Miller share of M1's gate-drain overlap through node x, whose voltage gain from the gate is about 1.1. It now adds 40 fF, fitted to the testbench, to the capacitance that resonates with Lg (but not to gm Ls/Cgs). Lg is 6.84 nH and the S11 minimum sits near 2.40 GHz at tt. The tank, which peaked at 2.40 GHz once the tank node had its own supply, was brought to 2.45 GHz by C_tune units of 25 um.

Input and gain moved by the extracted core
------------------------------------------

The first run on the extracted core read S11 as −10.5 dB at ff_cold, with the input resonance at 2.25 GHz, and 1.3 dB less high gain. The drawn core adds 85 fF of wiring to the gate, 99 fF to M1's source and 183 fF to node x, where the schematic had estimated 30, 20 and 30 fF. The sizing script now takes the extracted gate wiring and 30 fF more to the pad, which gives Ls 0.526 nH and Lg 5.99 nH. S11 is now −19.9 dB or better at every corner. The gain lost on node x was not bought back, because the high gain still reads 15.5 dB at ss_hot.

Steering fault blind to the drawn core
--------------------------------------

The planted steering fault swapped the drivers' inputs in circuits/lna_steer.sp alone. Once the core was simulated from its layout, the patched schematic no longer matched the drawing and the run stopped at the operating point, which is no catch. The patch now swaps the drivers in the schematic and in layout/lna_core.tcl alike, and its fault entry redraws the core, so LVS still matches and function_typical fails (7.4 dB at tt).

Differential version
--------------------

The first differential version put an LC lattice balun in front of two halves of the single-ended LNA. The figures of its three attempts come from ``signoff sim signoff/lna_diff.toml noise`` and ``tran`` runs on the extracted core with the schematic balun, load, follower and splitter. Its high-gain noise figure at ss_hot stayed above the specification's 4.5 dB after all three, and the balun was then moved behind the gain.

Follower sink of short fingers
------------------------------

The first cut followed the plan. Each core ran at 80 uA, Lg and Ls kept their single-ended values, and each follower sank through 20 um made of the same 20 fingers as the single-ended sink, each 1 um wide. The high-gain noise figure read 4.18 dB at tt and 5.98 dB at ss_hot, with 13.2 mW at tt. The two followers and their sinks took 1.02 of F − 1 at ss_hot against 0.23 at tt, because the short fingers lose most of their current at the slow corner. The sink now keeps 5 um fingers, and its width moves in steps of 10 um.

Follower at 30 um
-----------------

With a 30 um sink of six 5 um fingers the noise figure read 4.04 dB at tt and 5.58 dB at ss_hot, with 14.3 mW at tt. The first record of this attempt left out the cores' extracted fingers, which the noise post then printed one by one. Summed by block (the same run repeated with the block post on the lattice version), F − 1 at ss_hot is 2.61: the two cores' fingers 0.88 (M1 0.47, cascodes 0.37, bias 0.03), the followers and sinks 0.66, the two input networks 0.63, the lattice 0.23 and the two tanks 0.21. The 4.5 dB row allows 1.82.

Current moved from the cores to the followers
---------------------------------------------

With 75 uA into each core and a 40 um sink the noise figure read 5.59 dB at ss_hot with 14.4 mW at tt. The followers gained what the cores lost, so the figure did not move. The three attempts had all moved current between the cores and the followers, while the breakdown shows the lattice and the halves' smaller currents behind every share. One half alone on the single-ended bench reads 4.44 dB at ss_hot, so the lattice's 0.83 dB of loss and 0.31 dB of mistuned drive are what broke the row.

Balun moved behind the gain
---------------------------

One input stage and the drawn core, as in the single-ended LNA, now drive a transformer balun whose primary is the tank coil, and each side of its centre-tapped secondary drives a follower. The balun's loss now counts after the core's gain. In the first cut of this form the high-gain noise figure read 3.69 dB at ss_hot and 2.71 dB at tt, with 12.4 mW at tt (``signoff run signoff/lna_diff.toml``, extracted core). At ss_hot F − 1 is 1.34: the input network 0.43, M1 0.31, the cascodes 0.21, the followers 0.20, the tank and balun 0.15 and the core bias 0.03.

Follower pair ringing near 11 GHz
---------------------------------

The review of the moved balun found that the first cut oscillated differentially at 11 to 12 GHz with the mixer loads. Each follower gate was fed through the secondary's leakage inductance, and a follower into a capacitive load has a negative input resistance, so the pair's output went negative above 10.5 GHz. The locked K row stops at 10 GHz and passed by only 0.4 GHz. With the follower gates tied straight to the secondary, K over 0.1 to 14 GHz read −541 at ss_cold, and after a 30 fC kick at ff_cold the outputs carried a line 9.8 dB above the −40 dBm tone (``signoff sim signoff/lna_diff.toml sparam`` and ``tran``, extracted core). Each gate now has 30 ohm of poly in series, which damps it. The sparam testbench runs to 14 GHz and the transient prints the ringing left after the kick.

Transient testbench run time
----------------------------

The tran testbench reads the whole LNA's gains, power and toggle hazards from three runs in one deck. Two runs of 20 ns at a 6 ps step start from the operating point, one in high gain and one in low gain, and give ``gain_hg_first_db``, ``gain_lg_db`` and ``power_hg_mw`` from the last 24 tone periods. The third run toggles to low gain at 25 ns and back at 175 ns at a 16 ps step, and gives ``settle_ns``, ``vcas_droop_mv`` and ``x_margin_mv`` over both toggles, and ``gain_hg_return_db``, the high gain before the end less the one before the first toggle. ``gain_hg_db`` is ``gain_hg_first_db`` plus ``gain_hg_return_db``, so the locked rows still read the high gain after both toggles. At tt the whole testbench takes about 47 s, and ``make`` (ac, noise, sparam, tran and follower at tt) took 52.7 s at a load average of 0.6.

The step is set by the trapezoidal rule, which plays a tone of period T as if its frequency were higher by (2 pi h/T)²/12. At tt the tone sits near the peak of the resonances, but at ss and ff it sits on their slope, and the gains move by about 0.0014 dB per ps². Against a 6 ps run, 16 ps read ss_hot and ss_cold 0.3 dB low and ff_cold 0.27 dB high, at 7 ps ss_hot still read 0.047 dB low, and 6 ps (68 points a period) keeps every gain within 0.03 dB of a 4 ps run. Gear integration of order 4 at 16 ps damped the tanks and lost 1 dB. The absolute gains therefore come only from the 6 ps runs. The toggle run reads each figure against itself, so its offset largely cancels. Against a 6 ps run with the same toggles, droop moved by 0.04 mV at most and margin by 0.13 mV, and the return by 0.0014 dB. ``settle_ns`` moved by one to five tone periods (0.4 ns at tt, 2.0 ns at ss_cold), because the gain crosses its 0.1 dB band slowly and a few thousandths of a dB move the crossing by a period. A coarser toggle step does not pay, because each step then needs more Newton iterations: 325 ns took 31 to 35 s at 16 ps, 35 to 39 s at 18 ps and 33 to 39 s at 20 ps, and one 20 ps run wrote the same time twice after a toggle, which the post script rejects.

Each toggle keeps its 150 ns. The gain after a toggle still creeps up by about 0.01 dB every 10 ns at the end of that time, from the slow recovery of vcas, and ``settle_ns`` is read against the last 10 periods before the next toggle. At tt, ending the segment 30 ns earlier read ``settle_ns`` as 55.3 ns instead of 71.3 ns, so a shorter segment would change the figure rather than measure it faster. The up toggle comes 150 ns after the down toggle, while vcas is still recovering, which is the harder case. Splitting the testbench in two decks run side by side at 6 ps (high gain with the down toggle, low gain with the up toggle, 175 ns each) took 39 s and 41 s of ngspice at tt, but an up toggle from a settled low gain read ``settle_ns`` 59.0 ns instead of 71.3 ns and the margin 390.7 mV instead of 372.8 mV, so it was not kept. The operating point needs no start-up. The gain read over the last 24 periods before 20 ns is within 0.0002 dB of the one before 25 ns, which was within 0.002 dB of the one before 100 ns in the 4 ps run.

``gain_lg_db`` is now read at the operating point rather than 150 ns after the down toggle, so it reads 0.02 to 0.05 dB higher than before. Right after a toggle ngspice takes steps of a few attoseconds, so the testbench writes its times with 17 digits, and the post script stops when a run does not end where its readings assume or a steady run leaves its gain level.

The figures below come from ``signoff sim signoff/lna.toml tran --corner C --samples 0``, extracted core with the other blocks from their schematics, at the three settings: 4 ps with toggles at 100 and 250 ns to 400 ns, 6 ps with toggles at 25 and 175 ns to 325 ns, and the present one. The time is that of the whole command, about 6 s of which is layout and extraction. Other work shared the machine, at load averages of 0.9 to 2.2 during the present runs.

=======  ========  ==========  ============  ==========  ===========  ===========  ==========  ===========  ========
Corner   Setting   Gain first  Gain low      Gain high   Power (mW)   settle (ns)  Droop (mV)  Margin (mV)  Time (s)
=======  ========  ==========  ============  ==========  ===========  ===========  ==========  ===========  ========
tt       4 ps      18.979      7.4171        18.956      12.349       71.311       67.864      372.81       161
tt       6 ps      18.979      7.4207        18.958      12.348       71.311       67.862      372.81       77
tt       present   18.978      7.4636        18.957      12.347       70.902       67.826      372.94       55
ss_hot   4 ps      15.506      3.9541        15.481      10.463       65.984       66.122      346.35       165
ss_hot   6 ps      15.478      3.9253        15.454      10.462       65.984       66.119      346.34       81
ss_hot   present   15.478      3.9626        15.455      10.462       67.213       66.087      346.40       50
ss_cold  4 ps      16.746      5.1894        16.709      10.107       57.377       64.928      314.29       165
ss_cold  6 ps      16.718      5.1611        16.683      10.106       57.377       64.924      314.29       75
ss_cold  present   16.718      5.2085        16.683      10.106       59.426       64.887      314.35       59
ff_cold  4 ps      17.806      5.9825        17.822      15.198       92.623       70.060      439.60       162
ff_cold  6 ps      17.828      6.0087        17.848      15.196       92.623       70.065      439.58       75
ff_cold  present   17.828      6.0288        17.849      15.195       91.803       70.095      439.62       54
=======  ========  ==========  ============  ==========  ===========  ===========  ==========  ===========  ========

The gains are in dB. ``gain_hg_return_db`` read −0.022, −0.023, −0.035 and +0.021 dB at tt, ss_hot, ss_cold and ff_cold.

Follower gate strapped at both ends
-----------------------------------

The first drawing of the follower fed its gate at both rows of poly heads, with a second metal 2 strap tied to the first by metal 3 bars, as M1's gate is. The extracted tank then carried about 25 fF more than with the heads of one end alone, and the tank already sits on the low side of its band at ss_hot. The gate is now fed at the top heads only. The 60 fingers of 5 um are then fed from one end, which leaves about 9 ohm of poly in series with the gate, and that loads the tank far less than 25 fF detunes it.

Resistor implant lost on a second GDS write
-------------------------------------------

layout/lna_follower.tcl draws two cells, lna_follower and lna_diff_follower. When both were written from one Magic session, the second GDS came out without the resistor implant layer (86/20) of the sink's filter resistor, and LVS no longer found the resistor. The script now writes each cell's GDS before it draws the next one.

Leakage of the clamp's trigger inverter
---------------------------------------

The first trigger inverter of the rail clamp had its pfet at L 0.15. At ff and 85 C that pfet leaks about 44 nA per um while its gate sits at vdd, so the protection block drew 1.27 uA settled at 1.98 V, against the 100 nA that the protection may take from the off-state budget (``signoff sim signoff/lna.toml ramp``, ff_cold at 85 C, schematic block). At L 0.25 the same width leaks under 1 pA per um, and the block draws 4.1 nA there.

Diode series resistance of zero
-------------------------------

The kit's pw2nd and pd2nw models carry a series resistance near 1e-11 ohm. In the first esd testbench that node of 1e11 S stopped every transient at the first edge of the zap, so the testbench set the models' rs to zero. Such a diode has no ohmic part at all and reads 1.0 V at 1.3 A, where the kit's own ESD diodes add 1.11 ohm. The protection's review showed that M1's gate then reads about 1.8 V low at ss and 85 C (P2 in doc/design_review.rst). The esd testbenches now set each diode's rs to 1.11 ohm times its area, since the model divides rs by the area, and a DC sweep reads 1.110 ohm at 1 A.

The same node stalled the whole LNA's transient. With the protection in place, ``signoff sim signoff/lna.toml tran`` stopped at the up toggle (175 ns) at ss_hot and ff_cold with a timestep of 2e-23 s at rf_in. The diodes in circuits/lna_esd.sp now take rs_int=0, as the kit's own ESD diodes do, and the transient runs at every corner with figures within 0.0001 dB and 0.01 mV at tt of the run that still had the default rs and finished there.

Protection detuned the input
----------------------------

The pad (a 35 fF estimate) and the four diodes add 119.5 fF at rf_in at tt (105.7 fF at ff_cold, 133.4 fF at ss_hot), in shunt ahead of C_in and Lg. At the old Lg of 5.99 nH, S11 at ff_cold read −19.9 dB in high gain and −17.3 dB in low gain. The sizing script now measures that capacitance with an AC run of circuits/lna_esd.sp and lengthens Lg by the reactance that makes the port's admittance real again, about C times 50 ohm squared, so Lg is 6.19 nH. The figures below come from ``signoff sim signoff/lna.toml noise --corner ss_hot`` and ``sparam --corner ff_cold`` with the extracted core. The first line has the schematic follower and no protection, and the other two the drawn follower and the protection.

=============================  ==============  ===============  ===============
Input                          NF at ss_hot    S11 at ff_cold,  S11 at ff_cold,
                               (dB)            high gain (dB)   low gain (dB)
=============================  ==============  ===============  ===============
No protection, Lg 5.99 nH      3.560           −21.9            −19.9
Protection, Lg 5.99 nH         3.64            −22.0            −17.7
Protection, Lg 6.19 nH         3.664           −20.1            −21.4
=============================  ==============  ===============  ===============

The worst S11 over the corners is now −19.7 dB (ss_cold, high gain). The longer Lg costs 0.02 dB of NF at ss_hot through its own loss, and the diodes and the drawn follower together about 0.08 dB.

Transient slowed by the drawn follower
--------------------------------------

The drawn follower is extracted as 88 fingers (the follower, its sink and their dummies), where the schematic had two devices, and the core already brings 292. Each Newton iteration of the transient then costs about 60 % more: 100 ns of the toggle run took 20.9 s with the extracted follower against 12.8 s with the schematic one, at the same 15,800 iterations. The tran testbench went from about 47 s to about 70 s at tt, and ``make`` now prints the typical table in 83 s, against an aim of 60 s (listed in signoff/pending). A reltol of 2e-3 in the toggle run saves about a fifth of it, with settling, droop, margin and the returned gain within one period, 0.05 mV and 0.003 dB of the default at every corner. Shorter runs at 6 ps were tried and read the tank's ring-up (0.6 dB low at tt at 10.5 ns), and device bypass stopped the toggle run at ss_hot.

Power-down
----------

The power-down mode was brought up on the schematic with ``signoff sim`` runs of benches/powerdown.sp, then on the extracted core and follower. The figures below say which.

R_B's switch starved at the slow corner
---------------------------------------

The first switch in series with R_B was a plain nfet of 2 um. It carries no current, but it sits at M1's gate voltage with its body at vss, so its threshold rises with the body effect. At ss_cold its gate drive was 0.78 V against a threshold of 0.93 V, and it conducted 6.7 uS (150 kohm, an operating point of the schematic). After en rose, M1's gate then charged through it rather than through R_B, and 10 us later M1's current still read 1.8 % low, so the testbench found no wake-up time at ss_cold. A DC run of candidate switches at 0.83 V gave, for 2 um, 107 kohm for the plain nfet and 13 kohm for the low-threshold nfet (nfet_01v8_lvt) at ss_cold, and 2.3 and 1.2 kohm at tt. The switch is now a low-threshold nfet of 10 um, about 2.6 kohm at ss_cold beside R_B's 29 kohm, and the wake-up at ss_cold reads 2.67 us on the extracted core.

M1's gate pull-down on a long gate track
----------------------------------------

The first drawing put the gate pull-down in the row of bias devices, right of the core, and the gate's metal 2 track ran out to it. The extracted gate net grew from 84.8 to 108.9 fF, and the high gain at tt fell from 18.732 to 18.582 dB (``signoff sim signoff/lna.toml ac``). The pull-down now stands in its own ring left of the core, under the span that the gate track already had, and the gate net carries 87.0 fF. The high gain at tt reads 18.726 dB.

A probe on a net inside lna_bias
--------------------------------

The first testbench probed pb, the pfet mirror's gate, as ``xlna.xdut.xcore.xbias.pb``. In the extracted core that net is called ``xbias_pb``, so the probe's control node was a new node with nothing else on it, and the operating point failed. The testbench now probes only nets of lna_core's own level (vcas, x) and of the follower, and the copies of the mirror's pfets take vdd on their gates, which is where the pull-up holds pb while the LNA is off.

Tone bursts skipped by the step control
---------------------------------------

The testbench runs 71 us with steps of up to 20 ns, and its two -40 dBm bursts first got one or two points each. The tone is too small for ngspice's step control to notice, and a 1 V tone on a spare RC that starts in the middle of a 10 ns step was missed as well (three points in 20 ns in a deck of its own). A zero-valued PWL with two corners 10 ps apart at the start of each pacer tone cuts the step there, and the step control then holds the steps near 13 ps for a tone at four times 2.44 GHz, which gives 30 points a period.

Off current read as the followers' recharge
-------------------------------------------

With en low each follower's source climbs toward its gate through the follower's own subthreshold current and charges C_out, and that current falls about as 1/t. On the extracted LNA at tt the supply current averaged 77, 25, 13 and 10 nA over 6 to 11, 21 to 26, 41 to 46 and 56 to 61 us after en fell. ``off_current_ua`` is read from 50 to 60 us after en falls, so it is mostly this tail and overstates the leakage. The operating point with en low (benches/float.sp, ``signoff sim benches/wake.toml float``) reads 0.79 nA at tt and 10.0 nA at ff and 85 C on the extracted core.

Wake-up checked with a tone
---------------------------

``wake_us`` is read from five bias quantities, each against the move that costs 0.1 dB of high gain, rather than from the gain itself. It was checked once against a transient with a -40 dBm tone at 2.44 GHz throughout the wake-up (``make wake-tone``, benches/wake_tone.sp), which starts from the operating point with en low and raises en at 50 ns. On the extracted core and follower at tt, the tone's amplitude at rf_out came within 0.5 dB of its value at the end of the run 1.48 us after en rose, and within 0.1 dB after 2.03 us, where ``signoff sim signoff/lna.toml powerdown`` reads ``wake_us`` as 1.99 us. The testbench's figure therefore errs on the late side, by about 0.5 us against the 0.5 dB that the goal names. The tone run took 24 minutes.

Differential compression
------------------------

The review found the differential version's followers cutting off 6 dB below the single-ended LNA's compression point (R23). The figures below come from ``signoff sim signoff/lna_diff.toml BENCH --corner CORNER --samples 0`` with the core and followers extracted, one bench and one corner at a time. Before any change the compression bench read −21.7 dBm at tt and −20.0 dBm at ss_cold, and the noise figure at ss_hot was 3.96 dB, of which the followers took 0.31 of F − 1. With the secondary's capacitance raised to the coil rule and C_tune re-centred (24.4 um units), the high gain at tt read 24.8 dB. The first two attempts lumped that capacitance from each end to the centre tap, which reads the same in the differential mode as the present form.

Secondary halves of 0.5 nH
--------------------------

The halves went from 1.0 to 0.5 nH with 54 fF from each end to the tap, and C_tune to 25.1 um units (centre 2.433 GHz at tt). The high gain at tt fell to 20.2 dB, and the compression point read −17.9 dBm at tt, −15.6 dBm at ss_hot, −17.6 dBm at ss_cold and −14.9 dBm at ff_cold. The noise figure at ss_hot rose to 4.25 dB, with the followers' share from 0.31 to 0.48. The secondary compressed 0.10 dB at the 1 dB point at tt, so the followers still set it.

Secondary halves of 0.4 nH
--------------------------

With 0.4 nH halves and C_tune at 25.3 um (centre 2.427 GHz), the high gain at tt read 18.9 dB and the compression point −16.9 dBm at tt and −16.4 dBm at ss_cold. The noise figure at ss_hot read 4.50 dB, with the followers' share at 0.63, which leaves nothing to the 4.5 dB row. A lower step-up alone cannot reach −16 dBm within the noise row, so the sinks had to grow as well.

Wider sinks
-----------

Back at 0.5 nH halves, each follower's sink went from 50 to 70 um (14 fingers of 5 um at L 0.5), drawn by layout/lna_follower.tcl in the same outline (``signoff run signoff/lna_follower.toml --only drc,lvs`` passes). The compression point read −15.5 dBm at tt, −13.5 dBm at ss_hot, −15.4 dBm at ss_cold and −12.3 dBm at ff_cold, with 14.40 mW at tt against the 15 mW row. The larger sink current also lowers the followers' noise, so the noise figure at ss_hot fell to 4.12 dB (followers 0.40). This is the design that was kept. At ff_cold the 1 dB point then lay just under the bench's top level of −12 dBm (1.05 dB there), and −10 dBm stops at the pad diodes, so the bench now ends at −11 dBm.

Skewed balance at ss_hot
------------------------

With C_tune at 25.1 um the skewed copy of the ac bench read 1.002 dB at ss_hot, where the tank centres near 2.31 GHz. At 25.05 um (centre 2.439 GHz at tt, 2.313 GHz at ss_hot) it reads 0.991 dB, and at 25.0 um (2.444 GHz at tt) 0.982 dB. C_tune stays at 25.05 um so that tt stays inside 2.42 to 2.44 GHz, and the margin at ss_hot is 0.01 dB until the tank trim re-centres that corner.

Tank trim
---------

The figures below come from ``signoff sim signoff/lna.toml BENCH --corner CORNER --samples 0`` and its differential counterpart, with the core and followers extracted, one bench and one corner at a time, each run calibrating its own code.

Trim units of 13 um
-------------------

With 13 um units on each side of a switch, near the plan's step, ff_cold calibrated to code 7, the top code, and its tank still centred at 2.453 GHz, 13 MHz high, with no code left for a faster die. The units grew to 14 um, where the single-ended LNA picks code 3 at tt, 1 at ss_hot and 6 at ff_cold.

One wide switch
---------------

The review of the trim as built (T5 in doc/design_review.rst) found that 120 um of switch read a Q of 37.3 as 24 one-finger devices and 22.4 as one 96-finger device on the kit's models, because the body network does not scale with the fingers. Each bit therefore repeats one switch per unit of weight, and each switch grew to 140 um in 28 fingers, with an estimate of the wiring and plate resistance in series, so that the least Q at ss_hot stays above 30.

Off nodes at vdd
----------------

With the switch nodes of an off bit held at vdd, an off switch's gate saw 2.31 V from the channel at ff_cold and 2.48 V at −12 dBm, above the 1.98 V that the supply itself may reach (T4). The off nodes now sit at 0.6 of vdd, from a 450 kohm divider that en opens in power-down, and the inverters' pfets draw from that node.

Trim's cost in gain
-------------------

The on switches and the units' series loss take about 0.4 dB of high gain at tt against the fixed tank (18.7 dB before the trim, 18.29 dB at code 3), inside the plan's 0.5 dB budget. In return the high gain at ss_hot rises from 14.9 to 17.6 dB and its NF falls from 3.66 to 3.52 dB.

Differential C_tune
-------------------

With the single-ended C_tune (2.76 pF), the differential tank calibrated to code 4 at tt with its centre at 2.423 GHz, and ff_cold to code 7 at 2.422 GHz. At 2.61 pF, tt still chose code 4 and its centre rose to 2.466 GHz with a tilt of 1.03 dB, because the calibration keeps the code with the largest gain at 2.44 GHz rather than the tank's centre, and the input match tilts the gain. At 2.69 pF (21.0 um units) the centres read 2.423 to 2.445 GHz and the tilt at most 0.52 dB at the four corners, with codes 4 at tt, 2 at ss_hot and ss_cold and 7 at ff_cold. That C_tune held until the halves went to 0.4 nH (below), after which 2.67 pF (21.1 um units) centres the four corners at 2.426 to 2.448 GHz with the same codes. ff_cold sits on the top code in both, so a die faster than ff_cold has no code left in the differential version (doc/design_review.rst, T9).

Differential compression with the trim
--------------------------------------

Once the trim centred every corner, the differential version's gain at the slow corners rose by 2 to 4 dB, and with it the signal at the followers. On the 0.5 nH halves with C_tune at 2.69 pF, ``signoff run signoff/lna_diff.toml`` read the input 1 dB compression point as −15.0 dBm at tt, −15.8 dBm at ss_hot, −17.6 dBm at ss_cold and −14.6 dBm at ff_cold, so ss_cold missed the −16 dBm aim. The followers still limit there: the least follower current falls to 0.07 mA at the 1 dB point, and the secondary compresses by 0.20 dB. ss_cold is the worst because its sinks carry the least current. With a small tone the follower carries 1.38 mA at ss_cold against 1.74 mA at tt, and at the operating point each sink draws 1.65 mA at ss_cold against 2.03 mA at tt, 0.94 and 1.16 of the 17.5 times 100 uA that the width ratio sets. The sink at L 0.5 mirrors a diode held at its own Vgs while the sink's drain sits at the follower's source, so the mirror follows that node. Against tt, ss_cold loses about 2.0 dB of swing to the sink current and 0.4 dB to its higher gain. Three attempts followed, each read with ``signoff sim signoff/lna_diff.toml BENCH --corner CORNER --samples 0`` on the extracted core and followers.

Sinks of 75 um
--------------

Each sink went from 14 to 15 fingers of 5 um (75 um), drawn by layout/lna_follower.tcl. ss_cold read −17.15 dBm, 0.43 dB better, and the power at tt 14.91 mW against the 15 mW locked row. The noise figure at ss_hot read 3.86 dB at 2.48 GHz. Not kept, because it leaves 0.09 mW to a locked row.

Halves of 0.4 nH
----------------

The secondary halves went from 0.5 to 0.4 nH (a step-up from about 1.06 to 0.95, with 21.6 fF across the secondary) and C_tune to 2.67 pF (21.1 um units). ss_cold read −16.55 dBm, 1.0 dB better, with the high gain 1.2 dB lower at tt (18.69 dB). The noise figure at ss_hot rose to 3.98 dB at 2.48 GHz, 0.02 dB inside the 4.0 dB aim, and the power did not move. This is the design that was kept.

Both together
-------------

With 0.4 nH halves and 75 um sinks, ss_cold read −15.98 dBm, which meets the aim by 0.02 dB, at 14.91 mW at tt. Not kept, for the power margin above. The ss_cold row therefore stays in signoff/pending at −16.55 dBm. The next step, not tried, is a sink whose current does not follow its drain, for example a replica of the follower's source in the diode's drain, which would give ss_cold the 2 mA that tt has without more power at tt.
