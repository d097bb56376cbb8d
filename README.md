# mudlark-gain

mudlark-gain is a single-ended 2.44 GHz low-noise amplifier with two gain modes for the Bluetooth Low Energy receiver of a wearable patch. It is built on SKY130 with 1.8 V devices. An inductively degenerated cascode stage, sized by gm/ID, drives an LC tank, and a source follower drives the passive mixer. The gain pin selects high gain or a low gain 12 dB lower.

The gain step is made by steering the signal current at the cascode node x between equal unit cascodes. Group A (one unit) always feeds the tank, group B (three units) joins it in high gain, and group C (three units) takes B's place in low gain and dumps its share into a locally decoupled node. Node x and the tank see the same seven units in both modes, so the input match and the tank tuning hold still when the mode changes, and the step is set by a width ratio. Every unit's gate sits behind the same network (a pull-up from vcas and a decap, a third of a group's for A), so the ripple that node x and the tank put on the gates costs every unit alike.

The tank and the dump node each hang on their own supply node, fed through 20 ohm from vdd and decoupled by 40 pF to vss. The drain current of either mode therefore closes on chip, through such a node, vss and Ls, and never crosses the package. The input stage's ground downbond carries the gate current only, so it sits in series with Lg. The follower's sink and the vdd decap return to a second ground pin, vss_out, so the output current never crosses the input stage's ground either.

The pins that reach a pad are protected by lna_esd: a pw2nd diode to vss and a pd2nw diode to vdd at rf_in, back-to-back diodes between vss and vss_out, and an RC-triggered rail clamp (3000 um of nfet, driven through an inverter from 270 kohm and 3.7 pF) between vdd and vss. The pad and the diodes add 119.5 fF at rf_in at tt, which the sizing script measures and counts in the input match by lengthening Lg to 6.19 nH.

The tank carries a 3-bit trim (lna_trim): three binary-weighted bits, each a pair of MIM units in series with nfet switches between them, set by the pins trim0 to trim2. The MIM moves about 11 % either way over the corners, which would put the whole band on one skirt of the fixed tank. The receiver calibrates the code once, keeping the code with the largest high gain of a 2.44 GHz tone, and every testbench does the same in its own deck before it measures, so every corner, mismatch sample and crossing runs at its own code. An off bit's switch nodes are held at 0.6 of vdd by a divider that en opens, so an off switch's oxide never sees more than the supply.

The en pin turns the LNA off for the receiver's idle time, and the receiver's bias generator turns the 100 uA reference off with it. With en low, lna_bias opens both legs of the reference mirror in their drains and R_B's end at the ibias node, so the ibias pin has no path. It pulls M1's gate and vcas to vss, which turns every cascode off because vcas also supplies their drivers, pulls vbias_f to vss, so the follower's sink turns off through its filter, and pulls the pfet mirror's gate to vdd. The gain pin's weak pull-down is gated by en, and a weak pull-down on en turns the LNA off when en is left open. Every one of these switches is a kit transistor in the drawn core. On again, the bias settles within about 2 to 2.7 us, set mostly by M1's gate charging through R_B into C_in.

```
 vdd pin ─┬─ 60 pF decap, damped by 2 ohm ── vss_out
          │
          ├─ 20 ohm ── vdd_tank ── Ld ∥ C_tune ∥ trim ──┐ tank ◄── trim0..2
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

The core (the bias mirror, M1, the seven cascode units and the steering drivers, with their decaps) is drawn in Magic from the kit's device generators by layout/lna_core.tcl. M1 and its mirror slice share one row with dummies at both ends. The cascode units are split into pieces of two fingers and interleaved in one row, mirrored about its centre so that the centroids of A, B and C coincide, again with dummies. The pfets whose n-well sits at vcas have their own well, and guard rings surround both rows. The core measures 533.6 by 218.6 um (116,700 um², mostly its 81 MIM units) and carries 7.92 pF of extracted wiring capacitance, most of it on the decap nets. M1's gate pull-down for the power-down mode stands left of the core, under the span that the gate track already has, because a gate track run out to the bias row added 24 fF to the gate and cost 0.15 dB of gain.

![Drawn core](doc/lna_core_layout.png)

The follower is drawn by layout/lna_follower.tcl, which shares its drawing helpers with the core script (layout/draw.tcl). The follower (60 fingers of 5 um) and its sink (20 fingers of 5 um at L 0.5) sit in one row, each in its own guard ring with dummies at both ends. Their source bars drop in metal 3 straight onto the bottom plates of C_out, nine 30 um MIM units in three rows of three whose plates share one metal 3 plane, and the top plates are joined in metal 4 down to the out bus. The tank reaches the gate strap from the left in metal 2, and the gate is fed at the top heads only, because a second strap with metal 3 bars added about 25 fF to the tank. The sink's filter capacitor and resistor stand in a fourth column. The same script draws lna_diff_follower, the differential version's follower, with a 70 um sink. Each cell measures 135.0 by 110.6 um (14,935 um²) and carries 1.14 pF (lna_follower) and 1.12 pF (lna_diff_follower) of extracted wiring capacitance, 0.75 pF of it from the out plates to the fs plane, in parallel with C_out. `signoff run signoff/lna_follower.toml` ends SIGNOFF PASS: zero DRC errors in both decks and an LVS match for both followers and the core, which is listed there so that the ac testbench extracts it as signoff/lna.toml does (a second DRC and LVS of the core, about 35 s). follower_gain_hg reads 18.29 dB at tt and 17.61 dB at ss_hot, the worst corner, each at its calibrated code. The coils, C_in, the tank, the vdd decap and the protection stay schematics, and the top-level run on the tank keeps its 40 fF estimate.

![Drawn follower](doc/lna_follower_layout.png)

## Results

The figures below come from `signoff run signoff/lna.toml`, in which the core and the follower are extracted from their layouts (capacitance only) and placed back between the lumped coils, the schematic input network, tank, decap and protection, and the package. signoff labels these rows "schematic" because those blocks are not drawn. The tt column is the typical corner (1.8 V, 27 C), and the last column is the worst of the four corners that the locked limits name (tt, ss_hot, ss_cold and ff_cold). The model rows come from the real-number model, whose parameters come from block runs of the same netlist at the same corner. The run ends SIGNOFF PASS. `signoff run signoff/lna_core.toml` ends SIGNOFF PASS: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match (119 devices, 9 ports), core_step of 11.43 to 11.56 dB over the corners, and the layout fault caught.

| Row | Limit | tt | Worst corner |
|---|---|---|---|
| High-gain gain (AC) | at least 11 dB | 18.3 dB | 17.6 dB (ss_hot) |
| Transient high-gain gain of a −40 dBm tone | at least 11 dB | 18.3 dB | 17.6 dB (ss_hot) |
| Gain step | 10 to 14 dB | 11.37 dB | 11.25 dB (ss_cold), highest 11.39 dB (ff_cold) |
| Gain step, 16 mismatch samples of one die at tt | 10 to 14 dB | 11.24 to 11.52 dB | |
| High-gain NF | at most 4.5 dB | 2.82 dB | 3.52 dB (ss_hot) |
| S11 over 2.40 to 2.48 GHz, high gain | at most −7 dB | −18.8 dB | −17.2 dB (ss_cold) |
| S11 over 2.40 to 2.48 GHz, low gain | at most −7 dB | −24.6 dB | −22.8 dB (ff_cold) |
| Least Rollett K, 0.1 to 10 GHz, both modes | above 1 | 2.52 | 2.33 (ss_cold) |
| Greatest abs(delta), 0.1 to 10 GHz, both modes | below 1 | 0.829 | 0.893 (ff_cold) |
| High-gain power | at most 15 mW | 12.3 mW | |
| High-gain IIP3 (model) | at least −15 dBm | −5.9 dBm | −8.7 dBm (ss_cold) |
| Low-gain IIP3 (model, stretch) | at least −10 dBm | 0.7 dBm | −2.5 dBm (ff_cold) |
| Model gain error, high gain | at most 0.5 dB | 0.07 dB | 0.10 dB (ss_hot) |
| Model gain error, low gain | at most 0.5 dB | 0.25 dB | 0.31 dB (ss_hot) |
| Band tilt, 2.40 to 2.48 GHz (project aim) | at most 1 dB | 0.58 dB | 0.58 dB (tt) |
| Worst NF of 2.40, 2.44 and 2.48 GHz (project aim) | at most 3.6 dB | 2.85 dB | 3.57 dB (ss_hot, 2.48 GHz) |
| Tank centre at the calibrated code (project aim) | 2.415 to 2.465 GHz | 2.456 GHz | 2.437 to 2.456 GHz |
| Least Q of an on trim bit | at least 30 | 44.2 | 32.7 (ss_hot) |
| Least trim step | at least 0.15 pF | 0.182 pF | 0.159 pF (ff_cold) |

The calibration picks code 3 at tt, 1 at ss_hot and ss_cold and 6 at ff_cold. Before the trim, the fixed tank gave 18.7 dB at tt but 14.9 dB at ss_hot, with the band tilted by up to 2.8 dB; the trim costs 0.4 dB at tt and gives ss_hot 2.7 dB back. At the MIM's crossings (`make crossings`, doc/crossings.rst) every centre lies within 23 MHz of 2.44 GHz. doc/datasheet.rst (Tank trim) gives the band-edge gain and NF at each corner and the plot of ss_hot's gain before and after calibration.

The same run prints figures that no row judges. At tt the low-gain NF is 7.7 dB. The step on the package differs from the step with the vdd bond set to zero by 0.23 dB at most, and with every bond set to zero the step reads 12.06 to 12.09 dB, so the ground downbonds take 0.7 to 0.8 dB of it (doc/failures.rst). After each gain toggle the tone comes within 0.1 dB of its gain 150 ns after the toggle by 91 ns (ff_cold). vcas is still refilling then, so that is not the settled gain. vcas droops by 70 mV at most at a toggle, and M1 keeps at least 312 mV above its saturation voltage (ss_cold). Compared with the run before the follower was drawn and the protection added, the high gain is 0.3 dB lower at tt and 0.6 dB lower at ss_hot, because the drawn follower's gate wiring adds about 31 fF to the tank, and the model's IIP3 was 2 to 3 dB lower, because the follower source carries about 0.2 pF of wiring and the follower compresses sooner. The model's quadrature term then took it about 2 dB lower again (see below). The crossing runs (`make crossings`, outside CI) in doc/crossings.rst were made again with the drawn follower, the protection and the trim, and miss no locked row.

The protection has rows of its own in signoff/lna.toml, each a stretch row with a goal that gates (doc/datasheet.rst gives the bounds' reasons). In the same run, a 2 kV HBM-like zap into the unpowered LNA puts at most 4.02 V across M1's gate oxide (bound 6 V), 1.13 V across C_in and 4.12 V from vdd to a ground pin, and 1.29 A through a diode, with the kit's 1.11 ohm of ESD diode resistance in series with every diode. The clamp draws at most 0.13 uA on a 10 us power-up, and the block leaks 8.0 nA at ff, 1.98 V and 85 C.

The power-down mode has rows of its own in signoff/lna.toml and signoff/lna_diff.toml. With en low for 50 us, the LNA draws 0.010 uA at tt from the supply, the gain pin held high and the en pin together (a binding row of the project's own, at most 1 uA), and 0.020 uA at ff, 1.98 V and 85 C. Most of that is each follower still charging C_out through its own subthreshold current, and the DC leakage alone is 0.79 nA at tt. After en rises, M1's current, vcas, node x, vdd_tank and the follower's sink current are all inside windows that each move the high gain by at most 0.1 dB within 1.92 us at tt and 2.59 us at ss_cold, the slowest corner (goal 5 us), each at its corner's calibrated code, with the windows found again at tt's code (`make wake-windows`). A −40 dBm burst 5 us after en rises reads within 0.003 dB of one at the end of the run at every corner. The differential version reads 0.020 uA and 1.54 to 2.73 us. A transient with the tone throughout the wake-up at tt (`make wake-tone`, run before the trim) came within 0.5 dB of its settled gain 1.48 us after en rose, so the bias windows are the stricter reading (doc/failures.rst).

The datasheet (doc/datasheet.rst) gathers these figures with the pins, the operating conditions and the curves.

### Model and linearity

model/lna.sv is a real-number SystemVerilog model of both modes: y = a1·x + a3·x³ + b3·Q{x³} with an input-referred noise source, where x is the source's available voltage, y the voltage across the mixer load and Q a 90 degree shift at 2.44 GHz (a central difference over two samples, scaled to unity at the carrier). The b3 term is the part of the third-order response in quadrature with the gain, the AM-PM that a real cubic leaves out. The en input holds the output at zero while it is low and for the wake-up time after it rises, timed from the last rise. The command testbench `model` (benches/model.tcl) takes its parameters at each corner from runs of the cells that signoff simulates, and each factor of a1 = Gm·k·Z_tank·A_f comes from its own block run. The core run drives the input stage, the core and the protection on the package from the 50 ohm source with the tank held to vdd_tank at AC, and gives Gm, the steering share k and, with the held port driven instead, the core's drain admittance. The follower and the mixer load stay on the tank in that run, because their return currents bounce the package grounds and M1 turns the bounce into drain current, about 0.8 mS of drain conductance in high gain. The follower run drives lna_follower alone, with the vdd decap on its pins, at the tank's DC voltage and the core run's vbias_f, and gives A_f and the gate admittance. The tank run loads lna_load with both admittances, as a conductance beside a capacitance, and injects 1 A from vdd_tank for Z_tank. A whole run of the LNA gives the gain that the model is judged against and the noise factor from .noise. a3 and b3 come from rf::fit_cubic_complex, which fits the gain of a single-tone compression sweep of the whole LNA as a complex number, with a fifth-order term that keeps the cubic at its small-signal value. The wake-up time comes from the corner's own run of the power-down testbench. The model then runs in Icarus, and its IIP3 is read from its own two-tone run at 2.40 GHz.

In `signoff run signoff/lna.toml` at tt on the extracted core and follower, at the calibrated code 3, Gm is 89.5 mS, k 0.251, Z_tank 114 ohm (120 ohm in low gain) and the follower −1.94 dB. The core's drain admittance is 0.84 mS beside 194 fF and the follower's gate −0.57 mS beside 208 fF. The model's gain reads 0.07 dB below the whole run in high gain and 0.25 dB in low gain (0.10 and 0.31 dB at ss_hot, the worst corner), mostly because the product leaves out the tank riding on vdd_tank, which M1's own current moves through the vss downbond. The output phase turns by −0.61 degrees over the sweep in high gain at tt. With only the in-phase part the model would read −3.2 dBm, and with the quadrature term it reads −5.9 dBm.

The extracted two-tone run at tt (`make two-tone`, doc/two_tone.rst), made before the trim, read −6.18 dBm in high gain and 0.81 dBm in low gain, and the model beside it then −6.37 and 0.48 dBm, within 0.2 and 0.33 dB. Under the planted follower fault (its sink at L 5 instead of 0.5), the fault run of `signoff run signoff/lna.toml` fails iip3_hg.

### Differential version

The differential version keeps the single-ended input stage, protection, drawn core and tank trim and puts a transformer balun at the tank. The tank coil is its primary, and a centre-tapped secondary of two 0.4 nH halves drives two drawn followers (lna_diff_follower, the single-ended follower with a 70 um sink), one for each mixer input (doc/differential.rst). The halves and the sinks were set for the followers' swing, against an input 1 dB compression point of −16 dBm or better. The figures below come from `signoff run signoff/lna_diff.toml` with the core and both followers extracted, each testbench at its own calibrated code (4 at tt, 2 at ss_hot and ss_cold, 7 at ff_cold). Every locked row is met at every corner. The run ends SIGNOFF OPEN, because the compression point at ss_cold misses the project's aim by 0.55 dB after three recorded attempts (signoff/pending, doc/failures.rst). The outputs stay within 0.41 dB and 2.2 degrees of balance at every corner.

| Row | Limit | tt | Worst corner |
|---|---|---|---|
| High-gain gain (AC) | at least 11 dB | 18.7 dB | 17.7 dB (ss_hot) |
| Gain step | 10 to 14 dB | 12.12 dB | 12.07 dB (ss_hot), highest 12.14 dB (ff_cold) |
| Gain step, 16 mismatch samples at tt | 10 to 14 dB | 11.98 to 12.27 dB | |
| High-gain NF | at most 4.5 dB | 3.03 dB | 3.88 dB (ss_hot) |
| S11 over 2.40 to 2.48 GHz, both modes | at most −7 dB | −21.5 dB | −20.1 dB (ff_cold) |
| Least Rollett K, differential port, both modes | at least 1 | 126 | 99.5 (ff_cold) |
| Greatest abs(delta), differential port, both modes | at most 1 | 0.871 | 0.921 (ff_cold) |
| High-gain power | at most 15 mW | 14.4 mW | |
| Band tilt, 2.40 to 2.48 GHz (project aim) | at most 1 dB | 0.54 dB | 0.54 dB (tt) |
| Worst NF of 2.40, 2.44 and 2.48 GHz (project aim) | at most 4.0 dB | 3.09 dB | 3.98 dB (ss_hot, 2.48 GHz) |
| Input 1 dB compression point (project aim) | −16 dBm or better | −13.8 dBm | −16.55 dBm (ss_cold), missed |
| Balance with the halves coupled at 0.78 and 0.72 (project aim) | at most 1 dB | 0.35 dB | 0.47 dB (ss_hot) |

### Noise budget at ss_hot

The noise testbench prints each device's share of F − 1 at 2.44 GHz, summing the extracted fingers by their nets. Here the run above is set against the plan's budget at ss_hot (1.62 V, 85 C, passives high), where the extracted core and follower read 3.52 dB at the calibrated code 1.

| Contributor | Budget | Extracted core and follower, ss_hot |
|---|---|---|
| Lg series loss | 0.41 | 0.34 |
| Ls, C_in and downbond loss | 0.04 | 0.02 |
| M1 channel and induced gate noise | 0.60 | 0.32 |
| M1 gate resistance (3.3 ohm of poly at tt) | 0.05 | 0.09 |
| R_B | 0.03 | 0.01 |
| Cascodes, tank loss, trim, follower and its sink | 0.30 | 0.43 |
| Tank, dump and vdd feed resistors | | 0.04 |
| Protection diodes | | 0.002 |
| Wiring after extraction | 0.10 | in the lines above |
| Total | 1.53 | 1.25 |

The cascodes take 0.21 of that, more than planned, because the extracted node x carries 183 fF, the tank coil's loss 0.12, and the follower and its sink 0.09. Before the trim the tank sat 130 MHz low at ss_hot, and the follower's share was 0.18. The trim's switches take less than 0.004. The kit's nfet model has no gate resistance and the extraction is capacitance only, so M1's gate resistance is an explicit poly resistor at the top level, computed in circuits/lna_input.sp from the drawn fingers, contacts and straps.

## Pins

| Pin | Pad | Function |
|---|---|---|
| rf_in | yes | 50 ohm RF input, DC blocked by C_in |
| rf_out | no | to the passive-mixer input, DC blocked by C_out |
| gain | no | high (vdd) selects high gain, low selects low gain |
| en | no | high (vdd) runs the LNA, low turns it off |
| ibias | no | 100 uA reference current into the pin |
| trim0, trim1, trim2 | no | tank trim code, trim2 the most significant; high sets a bit and lowers the tank's centre. Driven at all times by the receiver's register |
| vdd | yes | 1.62 to 1.98 V supply |
| vss | yes | ground of the input stage, the bias and the core; Ls returns here |
| vss_out | yes | ground of the follower's sink and the vdd decap |

rf_out, gain, en, ibias and the trim pins meet the mixer, the receiver's control and its bias generator on chip, so only the four pins with a pad carry protection.

## Design files

| Path | Contents |
|---|---|
| circuits/ | one hand-written subcircuit a file: coil, lna_bias, lna_gm, lna_steer, lna_core, lna_input, lna_load, lna_trim, lna_follower, lna_decap, lna_esd, lna, and for the differential version balun, lna_diff_load, lna_diff_follower and lna_diff |
| model/ | the real-number model (lna.sv), its two-tone, noise and wake-up testbench (lna_tb.sv) and the Icarus runner (run.tcl) |
| layout/lna_core.tcl, layout/lna_follower.tcl | Magic scripts that draw lna_core, lna_follower and lna_diff_follower from the kit's device generators, with the helpers they share in layout/draw.tcl (`make layout`, written to build/layout/) |
| layout/plot.py | pictures of the drawn core and follower, doc/lna_core_layout.png and doc/lna_follower_layout.png (`make layout-plot`) |
| crossings/ | configuration and script of the crossing runs outside CI (`make crossings`, written to doc/crossings.rst) |
| records/ | configuration and scripts of the extracted two-tone record and the datasheet curves, outside CI (`make two-tone` and `make plots`) |
| sizing/size_input.tcl | gm/ID sweep of nfet_01v8 and the choice of M1, Ls and Lg, counting the protection's capacitance at rf_in (sizing/shunt.tcl; writes doc/sizing.rst and sizing/choice.tcl) |
| benches/ | ngspice testbenches (ac, noise, sparam, tran, follower, esd, esd_out and ramp for the protection, powerdown for the off current and the wake-up, and trim_bit and trim_swing for the trim's bits and its off switches' oxide), the model's command testbench (model.tcl) with the deck pieces of its block runs (model_blocks.tcl), the differential testbenches (diff_*), their fixtures and Tcl post scripts, and the power-down runs outside CI (wake.toml and diff_wake.toml: the wake-up with a tone throughout, `make wake-tone`, the wake-up windows, `make wake-windows`, and the open en and gain pins) |
| measure/rf.tcl | noise figure, Rollett K and delta, band worst cases, tone amplitude, phase and settling, cubic fits for IIP3 (with and without the phase), two-tone intercept and wake-up of the model's output |
| measure/mixed.tcl | mixed-mode conversion of a 3-port to its differential and common-mode two-ports, and their renormalisation |
| tests/ | tcltest cases of the measurement package, of the model's block decks and of the netlists against the sizing choice, inputs in tests/cases/, the planted steering, follower, keeper and layout faults in tests/faults/ |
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
