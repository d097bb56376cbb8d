# mudlark-gain

mudlark-gain is a single-ended 2.44 GHz low-noise amplifier with two gain modes for the Bluetooth Low Energy receiver of a wearable patch. It is built on SKY130 with 1.8 V devices. An inductively degenerated cascode stage, sized by gm/ID, drives an LC tank, and a source follower drives the passive mixer. The gain pin selects high gain or a low gain 12 dB lower.

The gain step is made by steering the signal current at the cascode node x between equal unit cascodes. Group A (one unit) always feeds the tank, group B (three units) joins it in high gain, and group C (three units) takes B's place in low gain and dumps its share into a locally decoupled node. Node x and the tank see the same seven units in both modes, so the input match and the tank tuning hold still when the mode changes, and the step is set by a width ratio. Every unit's gate sits behind the same network (a pull-up from vcas and a decap, a third of a group's for A), so the ripple that node x and the tank put on the gates costs every unit alike.

The tank and the dump node each hang on their own supply node, fed through 20 ohm from vdd and decoupled by 40 pF to vss. The drain current of either mode therefore closes on chip, through such a node, vss and Ls, and never crosses the package. The input stage's ground downbond carries the gate current only, so it sits in series with Lg. The follower's sink and the vdd decap return to a second ground pin, vss_out, so the output current never crosses the input stage's ground either.

```
 vdd pin ─┬─ 60 pF decap, damped by 2 ohm ── vss_out
          │
          ├─ 20 ohm ── vdd_tank ── Ld ∥ C_tune (MIM) ───┐ tank
          │              40 pF                          │
          │               vss   ┌───────────────────────┴─┐
          ├─ 20 ohm ── dump ────┤ C (3)   A (1)   B (3)   │ ◄── gain, drivers on vcas
          │            40 pF    └────────────┬────────────┘
          │             vss                  x
          │  rf_in ─ C_in ─ Lg ─ R_gate ─ gate ─ M1 ─ Ls ─ vss
          │                                │
          │                         R_B (res_high_po) ◄─ bias ◄─ ibias
          │
          └── follower (gate on tank, sink on vss_out) ── C_out ── rf_out   (500 ohm ∥ 300 fF in the testbench)
```

The core (the bias mirror, M1, the seven cascode units and the steering drivers, with their decaps) is drawn in Magic from the kit's device generators by layout/lna_core.tcl. M1 and its mirror slice share one row with dummies at both ends. The cascode units are split into pieces of two fingers and interleaved in one row, mirrored about its centre so that the centroids of A, B and C coincide, again with dummies. The pfets whose n-well sits at vcas have their own well, and guard rings surround both rows. The core measures 533.6 by 213.6 um (114,000 um², mostly its 81 MIM units) and carries 7.73 pF of extracted wiring capacitance, most of it on the decap nets.

![Drawn core](doc/lna_core_layout.png)

The follower is drawn by layout/lna_follower.tcl, which shares its drawing helpers with the core script (layout/draw.tcl). The follower (60 fingers of 5 um) and its sink (20 fingers of 5 um at L 0.5) sit in one row, each in its own guard ring with dummies at both ends. Their source bars drop in metal 3 straight onto the bottom plates of C_out, nine 30 um MIM units in three rows of three whose plates share one metal 3 plane, and the top plates are joined in metal 4 down to the out bus. The tank reaches the gate strap from the left in metal 2, and the gate is fed at the top heads only, because a second strap with metal 3 bars added about 25 fF to the tank. The sink's filter capacitor and resistor stand in a fourth column. The same script draws lna_diff_follower, the differential version's follower, with half the sink. Each cell measures 135.0 by 110.6 um (14,935 um²) and carries 1.14 pF (lna_follower) and 1.12 pF (lna_diff_follower) of extracted wiring capacitance, 0.75 pF of it from the out plates to the fs plane, in parallel with C_out. `signoff run signoff/lna_follower.toml` ends SIGNOFF PASS in 41 s: zero DRC errors in both decks and an LVS match for both followers and the core, which is listed there so that the ac testbench extracts it as signoff/lna.toml does (a second DRC and LVS of the core, about 35 s). follower_gain_hg reads 18.92 dB at tt and 15.07 dB at ss_hot, the worst corner. The coils, C_in, the tank and the vdd decap stay schematics, and the top-level run on the tank keeps its 40 fF estimate.

![Drawn follower](doc/lna_follower_layout.png)

## Results

The figures below come from `signoff run signoff/lna.toml`, in which the core is extracted from its layout (capacitance only) and placed back between the lumped coils, the schematic load and follower, and the package. signoff labels these rows "schematic" because the load and follower are not drawn. The tt column is the typical corner (1.8 V, 27 C), and the last column is the worst of the four corners that the locked limits name (tt, ss_hot, ss_cold and ff_cold). The model rows come from the real-number model, whose parameters come from block runs of the same netlist at the same corner. The run ends SIGNOFF PASS. `signoff run signoff/lna_core.toml` ends SIGNOFF PASS: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match (109 devices, 8 ports), core_step of 11.51 to 11.80 dB over the corners, and the layout fault caught.

| Row | Limit | tt | Worst corner |
|---|---|---|---|
| High-gain gain (AC) | at least 11 dB | 19.0 dB | 15.5 dB (ss_hot) |
| Transient high-gain gain of a −40 dBm tone | at least 11 dB | 19.0 dB | 15.5 dB (ss_hot) |
| Gain step | 10 to 14 dB | 11.52 dB | 11.51 dB (ss_cold), highest 11.80 dB (ff_cold) |
| Gain step, 16 mismatch samples of one die at tt | 10 to 14 dB | 11.39 to 11.60 dB | |
| High-gain NF | at most 4.5 dB | 2.73 dB | 3.56 dB (ss_hot) |
| S11 over 2.40 to 2.48 GHz, high gain | at most −7 dB | −22.6 dB | −21.9 dB (ff_cold) |
| S11 over 2.40 to 2.48 GHz, low gain | at most −7 dB | −22.9 dB | −19.9 dB (ff_cold) |
| Least Rollett K, 0.1 to 10 GHz, both modes | above 1 | 3.69 | 2.35 (ff_cold) |
| Greatest abs(delta), 0.1 to 10 GHz, both modes | below 1 | 0.840 | 0.900 (ff_cold) |
| High-gain power | at most 15 mW | 12.3 mW | |
| High-gain IIP3 (model) | at least −15 dBm | −1.7 dBm | −4.0 dBm (ss_cold) |
| Low-gain IIP3 (model, stretch) | at least −10 dBm | 2.2 dBm | −2.1 dBm (ff_cold) |
| Model gain error, high gain | at most 0.5 dB | 0.06 dB | 0.13 dB (ss_hot) |
| Model gain error, low gain | at most 0.5 dB | 0.21 dB | 0.24 dB (ss_hot) |

This table was made before the follower was drawn, and the whole run has not been repeated with the extracted follower. Single testbench runs with it (`signoff sim signoff/lna.toml BENCH --corner CORNER --samples 0`) moved the figures as follows against the schematic follower with its 30 fF output wire estimate: at tt, high gain 18.98 to 18.92 dB, step 11.52 to 11.38 dB, follower gain −1.85 to −1.95 dB, high-gain NF 2.73 to 2.74 dB, S11 −22.6 to −21.6 dB (high gain) and −22.9 to −23.6 dB (low gain), least K 3.69 to 3.82; at ss_hot, high gain 15.53 to 15.07 dB and step 11.52 to 11.45 dB. The model's high-gain IIP3 fell from −1.7 to −4.6 dBm at tt and from −4.0 to −6.2 dBm at ss_cold. The extra tank capacitance of the drawn gate wiring (about 31 fF) costs more where the tank is already detuned. The follower source carries about 0.21 pF of wiring to the supplies (0.15 pF of it the metal 3 plane of C_out over the substrate), so the follower's current swings further at a given output, and it compresses sooner.

The same run prints figures that no row judges. At tt the low-gain NF is 7.6 dB. The step on the package differs from the step with the vdd bond set to zero by 0.14 dB at most, and with every bond set to zero the step reads 12.04 to 12.10 dB, so the ground downbonds take 0.2 to 0.6 dB of it (doc/failures.rst). After each gain toggle the tone settles to 0.1 dB within 93 ns (ff_cold), vcas droops by 70 mV at most, and M1 keeps at least 314 mV above its saturation voltage (ss_cold). The crossing runs (`make crossings`, outside CI) are recorded in doc/crossings.rst, together with a run of every locked corner with both ground downbonds at 0.5 nH (K at least 1.71, step 11.19 to 11.61 dB). No row is missed at any crossing.

The datasheet (doc/datasheet.rst) gathers these figures with the pins, the operating conditions and the curves.

### Model and linearity

model/lna.sv is a real-number SystemVerilog model of both modes: y = a1·x + a3·x³ with an input-referred noise source, where x is the source's available voltage and y the voltage across the mixer load. The command testbench `model` (benches/model.tcl) takes its parameters at each corner from block runs of the netlist that signoff simulates. a1 is the product of Gm (the core into the tank, held at AC to its own supply node), the steering share k, Z_tank (driven between that node and the tank, with the core, follower, mixer load and package attached) and the follower's gain. a3 is fitted with rf::fit_cubic to a single-tone compression sweep of the whole LNA, and the noise factor comes from .noise. The model then runs in Icarus, and its IIP3 is read from its own two-tone run at 2.40 GHz. At tt, Gm is 89.8 mS, k 0.251, Z_tank 121 ohm and the follower −1.81 dB.

The extracted two-tone run at tt (`make two-tone`, doc/two_tone.rst) reads −3.2 dBm in high gain and 1.6 dBm in low gain. The model reads 1.5 dB higher in high gain, because a real cubic fitted to one tone's compression leaves out the part of the third-order term in quadrature with the gain. Under the planted follower fault (its sink at L 5 instead of 0.5), the fault run of `signoff run signoff/lna.toml` reads the model's high-gain IIP3 at −17.7 dBm at tt and below −15 dBm at three of the four corners.

### Differential version

The differential version keeps the single-ended input stage and drawn core and puts a transformer balun at the tank. The tank coil is its primary, and a centre-tapped secondary drives two followers, one for each mixer input (doc/differential.rst). `signoff run signoff/lna_diff.toml` ends SIGNOFF PASS on the extracted core. The outputs stay within 0.25 dB and 2.0 degrees of balance at every corner. The table below was made with schematic followers, and the whole run has not been repeated since lna_diff_follower was drawn. Single testbench runs with both followers extracted read, against the schematic followers: at tt, high gain 23.94 dB (23.87), step 12.13 dB (12.12) and the sinks' least margin 630 mV; at ss_hot, high gain 18.16 dB (18.81) and high-gain NF 3.87 dB (3.84).

| Row | Limit | tt | Worst corner |
|---|---|---|---|
| High-gain gain (AC) | at least 11 dB | 23.9 dB | 18.8 dB (ss_hot) |
| Gain step | 10 to 14 dB | 12.12 dB | 12.02 dB (ss_hot) |
| Gain step, 16 mismatch samples at tt | 10 to 14 dB | 11.99 to 12.20 dB | |
| High-gain NF | at most 4.5 dB | 2.78 dB | 3.84 dB (ss_hot) |
| S11 over 2.40 to 2.48 GHz, both modes | at most −7 dB | −20.8 dB | −18.4 dB (ff_cold) |
| Least Rollett K, differential port, both modes | at least 1 | 60.5 | 37.9 (ff_cold) |
| Greatest abs(delta), differential port, both modes | at most 1 | 0.854 | 0.910 (ff_cold) |
| High-gain power | at most 15 mW | 12.4 mW | |

### Noise budget at ss_hot

The noise testbench prints each device's share of F − 1 at 2.44 GHz, summing the extracted core's fingers by their nets. Here the run above is set against the plan's budget at ss_hot (1.62 V, 85 C, passives high), where the extracted core reads 3.56 dB.

| Contributor | Budget | Extracted core, ss_hot |
|---|---|---|
| Lg series loss | 0.41 | 0.32 |
| Ls, C_in and downbond loss | 0.04 | 0.02 |
| M1 channel and induced gate noise | 0.60 | 0.31 |
| M1 gate resistance (3.3 ohm of poly at tt) | 0.05 | 0.09 |
| R_B | 0.03 | 0.01 |
| Cascodes, tank loss, follower and its sink | 0.30 | 0.49 |
| Tank, dump and vdd feed resistors | | 0.03 |
| Wiring after extraction | 0.10 | in the lines above |
| Total | 1.53 | 1.27 |

The cascodes take 0.21 of that, more than planned, because the extracted node x carries 183 fF. The kit's nfet model has no gate resistance and the extraction is capacitance only, so M1's gate resistance is an explicit poly resistor at the top level, computed in circuits/lna_input.sp from the drawn fingers, contacts and straps.

## Pins

| Pin | Function |
|---|---|
| rf_in | 50 ohm RF input, DC blocked by C_in |
| rf_out | to the passive-mixer input, DC blocked by C_out |
| gain | high (vdd) selects high gain, low selects low gain |
| ibias | 100 uA reference current into the pin |
| vdd | 1.62 to 1.98 V supply |
| vss | ground of the input stage, the bias and the core; Ls returns here |
| vss_out | ground of the follower's sink and the vdd decap |

## Design files

| Path | Contents |
|---|---|
| circuits/ | one hand-written subcircuit a file: coil, lna_bias, lna_gm, lna_steer, lna_core, lna_input, lna_load, lna_follower, lna_decap, lna, and for the differential version balun, lna_diff_load, lna_diff_follower and lna_diff |
| model/ | the real-number model (lna.sv), its two-tone and noise testbench (lna_tb.sv) and the Icarus runner (run.tcl) |
| layout/lna_core.tcl, layout/lna_follower.tcl | Magic scripts that draw lna_core, lna_follower and lna_diff_follower from the kit's device generators, with the helpers they share in layout/draw.tcl (`make layout`, written to build/layout/) |
| layout/plot.py | pictures of the drawn core and follower, doc/lna_core_layout.png and doc/lna_follower_layout.png (`make layout-plot`) |
| crossings/ | configuration and script of the crossing runs outside CI (`make crossings`, written to doc/crossings.rst) |
| records/ | configuration and scripts of the extracted two-tone record and the datasheet curves, outside CI (`make two-tone` and `make plots`) |
| sizing/size_input.tcl | gm/ID sweep of nfet_01v8 and the choice of M1, Ls and Lg (writes doc/sizing.rst and sizing/choice.tcl) |
| benches/ | ngspice testbenches (ac, noise, sparam, tran, follower), the model's command testbench (model.tcl), the differential testbenches (diff_*), their fixtures and Tcl post scripts |
| measure/rf.tcl | noise figure, Rollett K and delta, band worst cases, tone amplitude and settling, cubic fit for IIP3, two-tone intercept of the model's output |
| measure/mixed.tcl | mixed-mode conversion of a 3-port to its differential and common-mode two-ports, and their renormalisation |
| tests/ | tcltest cases of the measurement package and of the netlists against the sizing choice, inputs in tests/cases/, the planted steering, follower and layout faults in tests/faults/ |
| signoff/ | the sign-off configurations (the whole LNA, the differential version, and the drawn core and followers of kind analog), the locked limits and the list of open items |
| doc/ | the datasheet, the design review table, the design failures met so far, the differential version, the generated sizing, crossing and two-tone pages, and the curves and pictures of the drawn core and follower |

## Running it

The project needs `signoff`, the sign-off tool that judges every row, together with ngspice, tclsh, Icarus Verilog, Magic, Netgen, KLayout and the SKY130 PDK under `$PDK_ROOT`. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list (signoff/pending), which also holds the parts not yet built, and `make check` prints it.

On a fresh machine, two commands do everything:

```
bash .ci/install && make     # installs what is missing, draws the core, then runs the whole LNA at tt
make check                   # draws the core, runs the tcltest suite and signoff run on every configuration
```

`make sizing` reruns the gm/ID sizing and rewrites doc/sizing.rst. While designing, one testbench at one corner is run with `signoff sim signoff/lna.toml BENCH --corner tt`.
