# mudlark-gain

mudlark-gain is a single-ended 2.44 GHz low-noise amplifier with two gain modes for the Bluetooth Low Energy receiver of a wearable patch. It is built on SKY130 with 1.8 V devices. An inductively degenerated cascode stage, sized by gm/ID, drives an LC tank, and a source follower drives the passive mixer. The gain pin selects high gain or a low gain 12 dB lower.

The gain step is made by steering the signal current at the cascode node x between equal unit cascodes. Group A (one unit) always feeds the tank, group B (three units) joins it in high gain, and group C (three units) takes B's place in low gain and dumps its share into a locally decoupled node. Node x and the tank see the same seven units in both modes, so the input match and the tank tuning hold still when the mode changes, and the step is set by a width ratio. Every unit's gate sits behind the same network (a pull-up from vcas and a decap, a third of a group's for A), so the ripple that node x and the tank put on the gates costs every unit alike.

```
 vdd pin ─┬─ 60 pF decap, damped by 2 ohm ── vss
          │
          ├──────── Ld ∥ C_tune (MIM) ─────────┐ tank
          │                                    │
          │        ┌───────────────────────────┴─┐
          ├─ 20 ───┤ dump  C (3)   A (1)   B (3) │ ◄── gain, drivers on vcas
          │   ohm  └──┬─────────────┬────────────┘
          │         40 pF           x
          │          vss  rf_in ─ C_in ─ Lg ─ gate ─ M1 ─ Ls ─ vss
          │                               │
          │                         R_B (res_high_po) ◄─ bias ◄─ ibias
          │
          └── follower (gate on tank) ── C_out ── rf_out   (500 ohm ∥ 300 fF in the testbench)
```

## Results

The figures below come from `signoff run signoff/lna.toml` on the schematic, with estimated wire loads on the RF nodes. The tt column is the typical corner (1.8 V, 27 C), and the last column is the worst of the four corners that the locked limits name (tt, ss_hot, ss_cold and ff_cold). No layout has been extracted yet, and the model does not exist yet. The run ends SIGNOFF OPEN, and every open item stands in signoff/pending.

| Row | Limit | tt | Worst corner |
|---|---|---|---|
| High-gain gain (AC) | at least 11 dB | 20.5 dB | 16.9 dB (ss_hot) |
| Transient high-gain gain of a −40 dBm tone | at least 11 dB | 20.5 dB | 16.8 dB (ss_hot) |
| Gain step | 10 to 14 dB | 11.9 dB | 11.8 dB (ss_hot) |
| Gain step, 16 mismatch samples at tt | 10 to 14 dB | 11.31 to 12.50 dB | |
| High-gain NF | at most 4.5 dB | 2.47 dB | 3.14 dB (ss_hot) |
| S11 over 2.40 to 2.48 GHz, high gain | at most −7 dB | −15.2 dB | −15.2 dB (tt) |
| S11 over 2.40 to 2.48 GHz, low gain | at most −7 dB | −16.0 dB | −16.0 dB (tt) |
| Least Rollett K, 0.1 to 10 GHz, both modes | above 1 | 149 | 114 (ff_cold) |
| Greatest abs(delta), 0.1 to 10 GHz, both modes | below 1 | 0.858 | 0.912 (ff_cold) |
| High-gain power | at most 15 mW | 12.4 mW | |
| High-gain IIP3 (model) | at least −15 dBm | not measured | |
| Model gain error, each mode | at most 0.5 dB | not measured | |

The same run prints figures that no row judges. At tt the low-gain NF is 6.8 dB, and the gain step on an ideal supply differs from the step on the bond wire by 0.012 dB (0.06 dB at worst, ff_cold). After each gain toggle the tone settles to 0.1 dB within 71 ns, vcas droops by 64 mV, and M1 keeps at least 377 mV above its saturation voltage. A floating gain pin is pulled low and selects low gain. The follower testbench, which `make` runs, reads a follower loss of 1.9 dB into the mixer load at tt.

### Noise budget at ss_hot

The noise testbench prints each device's share of F − 1 at 2.44 GHz. Here the run above is set against the plan's budget at ss_hot (1.62 V, 85 C, MIM high), where the schematic reads 3.14 dB. Wiring is estimated by capacitors only, so its noise is not in the schematic figure.

| Contributor | Budget | Schematic, ss_hot |
|---|---|---|
| Lg series loss | 0.41 | 0.44 |
| Ls and C_in loss | 0.04 | 0.01 |
| M1 channel and induced gate noise | 0.60 | 0.24 |
| M1 gate resistance | 0.05 | not modelled |
| R_B | 0.03 | 0.02 |
| Cascodes, tank loss, follower and its sink | 0.30 | 0.35 |
| Wiring after extraction | 0.10 | not yet |
| Total | 1.53 | 1.06 |

The kit's nfet model has no gate resistance (rgatemod is 0), so that line waits for the drawn core.

## Pins

| Pin | Function |
|---|---|
| rf_in | 50 ohm RF input, DC blocked by C_in |
| rf_out | to the passive-mixer input, DC blocked by C_out |
| gain | high (vdd) selects high gain, low selects low gain |
| ibias | 100 uA reference current into the pin |
| vdd, vss | 1.62 to 1.98 V supply and ground |

## Design files

| Path | Contents |
|---|---|
| circuits/ | one hand-written subcircuit a file: coil, lna_bias, lna_gm, lna_steer, lna_load, lna_follower, lna_core, lna |
| sizing/size_input.tcl | gm/ID sweep of nfet_01v8 and the choice of M1, Ls and Lg (writes doc/sizing.rst and sizing/choice.tcl) |
| benches/ | ngspice testbenches (ac, noise, sparam, tran, follower), their shared fixture and Tcl post scripts |
| measure/rf.tcl | noise figure, Rollett K and delta, band worst cases, tone amplitude and settling, cubic fit for IIP3 |
| tests/ | tcltest cases of the measurement package and of the netlists against the sizing choice, inputs in tests/cases/, the planted steering fault in tests/faults/ |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| doc/ | the design review table, the design failures met so far and the generated sizing page |

## Running it

The project needs `signoff`, the sign-off tool that judges every row, together with ngspice, tclsh and the SKY130 PDK under `$PDK_ROOT`. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list, which is where the design stands today.

On a fresh machine, two commands do everything:

```
bash .ci/install && make     # installs what is missing, then runs the whole LNA at tt and prints its figures
make check                   # runs the tcltest suite and signoff run on every configuration
```

`make sizing` reruns the gm/ID sizing and rewrites doc/sizing.rst. While designing, one testbench at one corner is run with `signoff sim signoff/lna.toml BENCH --corner tt`.
