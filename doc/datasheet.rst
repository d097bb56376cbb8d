mudlark-gain datasheet
======================

2.44 GHz low-noise amplifier with two gain modes, SKY130, 1.8 V devices

mudlark-gain is the first stage of a Bluetooth Low Energy receiver for a wearable patch. It takes the antenna signal from a 50 ohm source and drives a passive mixer (500 ohm in parallel with 300 fF). One pin selects high gain, which sets the receiver's sensitivity, or a low gain 11.5 dB lower for a phone that is close. The input is an inductively degenerated cascode stage sized by gm/ID, an LC tank loads it, and a source follower drives the mixer. The gain step is made by steering the signal current at the cascode node between equal unit cascodes, so the input match and the tank tuning do not move with the mode. An enable pin turns the LNA off for the receiver's idle time, when it draws about 10 nA, and it is back within 0.5 dB of its gain in 2.7 us or less. A 3-bit trim of switched MIM capacitors on the tank, set once by the receiver's calibration, keeps the tank centred on the band at every corner.

The IP is delivered as hand-written SPICE subcircuits for the kit's devices, a drawn core (the bias mirror, the input device, the cascodes and the steering drivers), lumped models of its three coils, and a real-number SystemVerilog model of both modes. A differential version with a lumped balun is described at the end.

Block diagram
-------------

.. code-block:: text

    vdd pin ─┬─ 60 pF decap, damped by 2 ohm ── vss_out
             │
             ├─ 20 ohm ── vdd_tank ── Ld ∥ C_tune ∥ trim ──┐ tank   ◄── trim0..2
             │              40 pF                          │
             │               vss   ┌───────────────────────┴─┐
             ├─ 20 ohm ── dump ────┤ C (3)   A (1)   B (3)   │ ◄── gain, drivers on vcas
             │            40 pF    └────────────┬────────────┘
             │             vss                  x
             │  rf_in ─ C_in ─ Lg ─ R_gate ─ gate ─ M1 ─ Ls ─ vss
             │                                │
             │                         R_B (res_high_po) ◄─ bias ◄─ ibias
             │
             └── follower (gate on tank, sink on vss_out) ── C_out ── rf_out

Pins
----

rf_in and the three supply pins reach pads through the package, and each carries protection (see Protection below). rf_out, gain, en, ibias and the trim pins stay on chip, where they meet the mixer, the receiver's control and its bias generator, so they have no pad and no protection of their own.

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Pad
     - Function
   * - rf_in
     - RF input
     - yes
     - 50 ohm input, DC blocked on chip by C_in (10.8 pF)
   * - rf_out
     - RF output
     - no
     - to the passive-mixer input, DC blocked on chip by C_out (16 pF)
   * - gain
     - digital
     - no
     - high (vdd) selects high gain, low (vss) selects low gain
   * - en
     - digital
     - no
     - high (vdd) runs the LNA, low (vss) turns it off; an open pin turns it off
   * - ibias
     - bias
     - no
     - 100 uA reference current into the pin
   * - trim0, trim1, trim2
     - digital
     - no
     - tank trim code, trim2 the most significant; high (vdd) sets a bit, which adds capacitance and lowers the tank's centre. Driven at all times, never left open
   * - vdd
     - supply
     - yes
     - 1.62 to 1.98 V
   * - vss
     - ground
     - yes
     - ground of the input stage, the bias and the core; Ls returns here
   * - vss_out
     - ground
     - yes
     - ground of the follower's sink and the vdd decap

Operating conditions
--------------------

All figures below hold over these conditions unless a row names a corner.

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 1.62 to 1.98 V, 1.8 V typical
   * - Junction temperature
     - −20 to 85 C, 27 C typical
   * - Reference current
     - 100 uA into ibias
   * - Gain, en and trim pins
     - driven through 1 kohm, rail to rail
   * - Trim code
     - the code that the receiver's calibration picks (see Tank trim)
   * - Reference off
     - the reference current turns off with en
   * - Source
     - 50 ohm
   * - Load
     - 500 ohm in parallel with 300 fF (passive-mixer input)
   * - Package
     - vdd bond 1 nH and 0.5 ohm, each ground pin 0.3 nH and 0.1 ohm
   * - Process corners
     - tt, ss at 1.62 V and 85 C or −20 C with the passives high, ff at 1.98 V and −20 C with the passives low

Electrical characteristics
--------------------------

The rows are the specification's. Each is judged by ``signoff run signoff/lna.toml`` at four corners: tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C, passives high), ss_cold (1.62 V, −20 C, passives high) and ff_cold (1.98 V, −20 C, passives low). The core and the follower are extracted from their layouts (capacitance only) and placed back between the lumped coils, the schematic input network, tank, decap and protection, and the package model, so every transistor figure below is marked "extracted". signoff itself labels these rows "schematic", because those blocks are not drawn. The model rows come from the real-number model, whose parameters come from separate block runs of the same netlist at the same corner (see Model below). Every testbench first calibrates the trim code at its corner (3 at tt, 1 at ss_hot and ss_cold, 6 at ff_cold; see Tank trim). The run ends SIGNOFF PASS, and it also checks four planted faults (the steering sense swapped, the follower's sink too long, the gain pin's keeper left on vdd and the trim's off nodes held at vdd), each of which fails its row.

.. list-table::
   :header-rows: 1

   * - Parameter (at 2.44 GHz)
     - Limit
     - tt
     - Worst corner
     - Source
   * - High-gain gain (AC)
     - at least 11 dB
     - 18.3 dB
     - 17.6 dB (ss_hot)
     - extracted
   * - High-gain gain of a −40 dBm tone
     - at least 11 dB
     - 18.3 dB
     - 17.6 dB (ss_hot)
     - extracted
   * - Gain step, high less low
     - 10 to 14 dB
     - 11.37 dB
     - 11.25 (ss_cold) to 11.39 dB (ff_cold)
     - extracted
   * - Gain step, 16 mismatch samples
     - 10 to 14 dB
     - 11.24 to 11.52 dB
     -
     - extracted
   * - High-gain noise figure
     - at most 4.5 dB
     - 2.82 dB
     - 3.52 dB (ss_hot)
     - extracted
   * - High-gain noise figure (stretch)
     - at most 3.5 dB
     - 2.82 dB
     -
     - extracted
   * - S11, 2.40 to 2.48 GHz, high gain
     - at most −7 dB
     - −18.8 dB
     - −17.2 dB (ss_cold)
     - extracted
   * - S11, 2.40 to 2.48 GHz, low gain
     - at most −7 dB
     - −24.6 dB
     - −22.8 dB (ff_cold)
     - extracted
   * - Rollett K, 0.1 to 10 GHz, high gain
     - above 1
     - 2.56
     - 2.35 (ss_cold)
     - extracted
   * - Rollett K, 0.1 to 10 GHz, low gain
     - above 1
     - 2.52
     - 2.33 (ss_cold)
     - extracted
   * - abs(delta), 0.1 to 10 GHz, each mode
     - below 1
     - 0.829
     - 0.893 (ff_cold)
     - extracted
   * - High-gain power
     - at most 15 mW
     - 12.3 mW
     -
     - extracted
   * - High-gain IIP3
     - at least −15 dBm
     - −5.9 dBm
     - −8.7 dBm (ss_cold)
     - model
   * - Low-gain IIP3 (stretch)
     - at least −10 dBm
     - 0.7 dBm
     - −2.5 dBm (ff_cold)
     - model
   * - Model gain error, high gain
     - at most 0.5 dB
     - 0.07 dB
     - 0.10 dB (ss_hot)
     - model
   * - Model gain error, low gain
     - at most 0.5 dB
     - 0.25 dB
     - 0.31 dB (ss_hot)
     - model

The same run prints figures that no row judges.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - Range over the four corners
     - Source
   * - Low-gain gain
     - 6.9 dB
     - 6.3 (ss_hot) to 7.9 dB (ff_cold)
     - extracted
   * - Low-gain noise figure
     - 7.7 dB
     - 6.5 (ff_cold) to 8.9 dB (ss_hot)
     - extracted
   * - Toggle settling to 0.1 dB of the gain 150 ns after the toggle
     - 70 ns
     - 54 to 91 ns (ff_cold)
     - extracted
   * - vcas droop at a toggle
     - 68 mV
     - 66 to 70 mV
     - extracted
   * - M1 margin over its saturation voltage
     - 368 mV
     - 312 mV (ss_cold) and more
     - extracted
   * - High-gain power
     - 12.3 mW
     - 10.1 (ss_cold) to 15.3 mW (ff_cold)
     - extracted
   * - Gain step with every bond at zero
     - 12.08 dB
     - 12.06 to 12.09 dB
     - extracted

The gain pin may be toggled at any time. The drivers switch make-before-break, so node x never sees fewer than four units. The last tenth of a dB follows vcas as it refills, so the gain is not within 0.1 dB of its settled value by 92 ns at tt, ss_cold and ff_cold. The step is set by a width ratio (3 to 1 units), and the package's ground downbonds take 0.7 to 0.8 dB of it.

Tank trim
---------

The MIM capacitors move about 11 % either way over the corners, which moves a fixed tank by about 130 MHz and would put the whole band on one skirt of it. The tank therefore carries a 3-bit trim (circuits/lna_trim.sp) beside a smaller C_tune (2.76 pF in the single-ended tank, 2.67 pF in the differential one). Each bit is a pair of 14 um MIM units, one on each side of its nfet switches (one, two and four units, binary-weighted), whose switch nodes sit at vss when the bit is on and at 0.6 of vdd when it is off. Each switch is 140 um at L 0.15 in 28 fingers, repeated once per unit of weight, with its gate behind 45 kohm of res_high_po. A pin high sets its bit, which adds capacitance and lowers the tank's centre.

Calibration. The receiver sets the code once, for instance at power-up: with the LNA in high gain and a 2.44 GHz tone at its input, it steps through the eight codes and keeps the one with the largest output. Every testbench does the same in its own deck before it measures (eight one-point ac runs at 2.44 GHz), so each corner, mismatch sample and crossing runs at its own code. The pins must be driven at all times: an open pin near mid-rail draws up to 44 uA per bit at ff and 85 C (T7 in doc/design_review.rst).

The figures below come from ``signoff run signoff/lna.toml`` (extracted core and follower, schematic tank and trim). The bits come from ``trim_bit``, which drives each bit alone from an ideal tank node at 2.44 GHz with its pin through 1 kohm, and the oxide from ``trim_swing``, a single tone at the input's 1 dB compression point.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Calibrated code
     - 3
     - 1
     - 1
     - 6
   * - Tank centre at that code
     - 2.456 GHz
     - 2.437 GHz
     - 2.438 GHz
     - 2.448 GHz
   * - High gain at 2.40, 2.44, 2.48 GHz
     - 17.77, 18.29, 18.35 dB
     - 17.27, 17.61, 17.43 dB
     - 18.48, 18.82, 18.66 dB
     - 18.90, 19.31, 19.27 dB
   * - Tilt over the three (aim at most 1 dB)
     - 0.58 dB
     - 0.34 dB
     - 0.34 dB
     - 0.41 dB
   * - High-gain NF at 2.40, 2.44, 2.48 GHz (aim at most 3.6 dB)
     - 2.80, 2.82, 2.85 dB
     - 3.49, 3.52, 3.57 dB
     - 2.39, 2.41, 2.45 dB
     - 2.16, 2.17, 2.19 dB
   * - Least Q of an on bit (row at least 30)
     - 44.2
     - 32.7
     - 39.1
     - 59.8
   * - Step of the least bit, on less off (row at least 0.15 pF)
     - 0.182 pF
     - 0.207 pF
     - 0.206 pF
     - 0.159 pF
   * - Peak gate-to-channel voltage of an off switch (aim at most 1.98 V)
     - 1.50 V
     - 1.36 V
     - 1.41 V
     - 1.62 V

The trim costs about 0.4 dB of high gain at tt against the fixed tank (18.7 dB before it), within the plan's 0.5 dB. In return the high gain at ss_hot rose from 14.9 to 17.6 dB and its NF fell from 3.66 to 3.52 dB. At the crossings, where the MIM goes against the devices, the codes run from 1 to 6 and every centre lies within 23 MHz of 2.44 GHz (doc/crossings.rst). An on switch's gate sits at vdd over a grounded channel, so it sees the supply itself plus the tank's ripple, 2.02 V at ff_cold. The differential version calibrates the same way (codes 4, 2, 2 and 7; see Differential version).

.. image:: lna_trim.png

The curve comes from ``make trim-plot`` (``signoff sim records/lna.toml trim --corner ss_hot``, extracted core and follower): the high gain at ss_hot at tt's code 3 and at the calibrated code 1.

Crossings
---------

Every testbench was also run outside CI (``make crossings``, recorded in doc/crossings.rst) at the crossings that the ranges allow: ff at 1.62 V and 85 C, ss at 1.62 V and −20 C with the passives low, ff at 1.98 V and −20 C with the passives high, and the skewed corners fs and sf for the gain toggle, each run calibrating its own trim code. No locked row is missed at any crossing. With both ground downbonds at 0.5 nH instead of 0.3 nH, K stays at 1.58 or more and the step at 10.80 to 11.02 dB. The differential version's ac, sparam and noise testbenches ran at the same crossings, where only the tt-only stretch NF row reads 3.78 dB at ff, 1.62 V and 85 C, and its sparam testbench with 0.5 nH ground bonds at the four locked corners, where the common-mode K reads 1.10 to 1.15.

Protection
----------

rf_in has a diode to each rail (a pw2nd to vss and a pd2nw to vdd, each of 155 um of edge), the two ground pins are joined by back-to-back diodes, and an RC-triggered nfet clamp of 3000 um holds vdd to vss (circuits/lna_esd.sp). The pad and diodes add 119.5 fF at rf_in at tt, 133.4 fF at ss_hot and 105.7 fF at ff_cold (an AC run of the block alone at 2.44 GHz), which the input match counts.

The esd and esd_out testbenches drive a 2 kV HBM-like pulse (100 pF through 1.5 kohm, 1.33 A peak) into the unpowered LNA. esd zaps rf_in both ways and vdd with vss as the return, and esd_out zaps rf_in both ways with vss_out as the return. Every diode carries 1.11 ohm in series, the resistance that the kit gives its own ESD diodes and that the plain diode models leave out. The figures span the four corners, from ``signoff run signoff/lna.toml`` with the extracted core and follower and the schematic block.

.. list-table::
   :header-rows: 1

   * - Peak in the zaps
     - esd
     - esd_out
     - Bound
   * - M1's gate oxide
     - 3.68 to 4.02 V (ss_cold)
     - 3.68 to 4.01 V (ss_cold)
     - 6 V
   * - C_in
     - 1.00 to 1.13 V (tt)
     - 0.78 to 1.11 V (tt)
     - 10 V
   * - vdd to either ground
     - 1.49 to 1.80 V (ss_hot)
     - 3.86 to 4.12 V (ss_cold)
     - 6 V
   * - Current in any diode
     - 1288 mA
     - 1287 mA
     - 1550 mA

Each bound comes from the device that it protects, and each is an estimate, because the kit gives no breakdown or ESD rating for these devices:

- M1's gate oxide: 75 % of about 8 V, the breakdown of the 4.15 nm gate oxide under a 100 ns pulse.
- C_in: the MIM's dielectric, near 30 nm, takes some 15 V at a short-pulse field of 5 MV/cm.
- vdd to either ground: every thin oxide across the rails sees this voltage, so it takes the gate oxide's 6 V.
- Diode current: 10 mA per um of junction edge, about half of what such diodes take for 100 ns, times the 155 um of each pad diode.

In esd_out the rail figure includes the ground pair's diode, which is why it reads 2.4 V above esd's. The protection block draws at most 10 nA settled at ff, 1.98 V and 85 C (``ramp``, bound 100 nA, a tenth of what the LNA may draw when turned off).

The clamp stays off on a 10 us power-up (at most 0.13 uA at any corner, also at 85 C). A 100 ns ramp turns it fully on, 0.57 A at ss to 1.08 A at ff_cold through the supply bond, and it lets go as the trigger settles. 5 us after the ramp it carries at most 9.3 nA (ss at 85 C), its leakage. A ramp of 3 us or slower keeps the clamp under 20 uA at every corner (19.9 uA at ss and 85 C, the worst), while 2.5 us lets 4.2 mA through there. These come from ``signoff sim signoff/lna.toml ramp --at fast_ramp=2.5u,3u`` at each corner, which also runs each at 85 C, and from 1, 2 and 5 us at tt and ff_cold.

Power-down
----------

en low turns the LNA off, and the receiver's bias generator turns the reference current off with it. Inside the core, both legs of the reference mirror open in their drains and R_B opens at the ibias node, so the ibias pin has no path to any rail. M1's gate and vcas are pulled to vss, and every cascode turns off because vcas also supplies their drivers. vbias_f is pulled to vss, so the follower's sink turns off through its filter, and the pfet mirror's gate is pulled to vdd. The gain pin's weak pull-down is gated by en, so a gain pin held high draws nothing while off, and a weak pull-down on en (about 7 uA while en is high) turns the LNA off when the pin is left open. Every switch is a kit transistor in the drawn core.

On again, M1's gate charges through R_B into C_in (about 0.33 us), vcas refills its 90 pF from the 300 uA copy, and the rest follows. The wake-up is read without a tone, as the last time after en rises at which M1's current, vcas, node x, vdd_tank or the follower's sink current lies outside a window that moves the high gain by 0.1 dB. The windows were found once at tt by ac runs of the extracted core at its calibrated code (``make wake-windows``), so the five together stay within 0.5 dB, and every power-down testbench calibrates its own code before the wake-up. A −40 dBm burst 5 us after en rises checks the gain directly at every corner.

The figures come from the ``powerdown`` testbench in ``signoff run signoff/lna.toml`` and ``signoff run signoff/lna_diff.toml``, on the extracted core and followers. The off current is the average over 10 us, 50 us after en falls, of the current from the supply, the gain drive (held high) and the en drive.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Goal
     - tt
     - Worst corner
     - Differential version, worst
   * - Off current
     - at most 1 uA at tt
     - 0.010 uA
     - 0.020 uA (ff, 1.98 V, 85 C)
     - 0.030 uA (ff, 1.98 V, 85 C)
   * - Wake-up, all bias windows met
     - at most 5 us
     - 1.92 us
     - 2.59 us (ss_cold)
     - 2.73 us (ss_cold)
   * - Gain 5 us after en rises, against settled
     - within 0.5 dB
     - 0.0001 dB
     - 0.0021 dB (ff_cold)
     - 0.0038 dB (ss_cold)

Most of the off current read this way is each follower still charging C_out through its own subthreshold current, because the follower's gate stays at vdd_tank. The DC leakage alone is 0.79 nA at tt and 10.0 nA at ff, 1.98 V and 85 C, most of it the rail clamp (``signoff sim benches/wake.toml float``). A transient with a −40 dBm tone throughout the wake-up at tt (``make wake-tone``) comes within 0.5 dB of the settled gain 1.48 us after en rises and within 0.1 dB at 2.03 us, so the bias windows read the wake-up about 0.5 us late, on the safe side. During the first 20 ns the ibias pin runs up to the generator's limit (vdd − 0.25 V), but M1's gate and current never rise above their settled values.

.. image:: lna_wake.png

The curve comes from ``make wake-plot`` (``signoff sim records/lna.toml wake`` at tt, extracted core and follower).

Linearity
---------
The specification judges IIP3 on the model. Its third-order term is fitted at each corner to a single-tone compression sweep of the whole LNA, in amplitude and phase, and its IIP3 is read from a two-tone run of the model itself in Icarus at 2.40 GHz. At tt the model gives −5.9 dBm in high gain and 0.7 dBm in low gain, −8.7 dBm at ss_cold the worst (``signoff run signoff/lna.toml``, at each corner's calibrated code). The part of the third-order term in quadrature with the gain (AM-PM) costs 2.7 dB of that at tt: the output phase turns by −0.61 degrees over the sweep, and the in-phase part alone would read −3.2 dBm. With the trim the slow corners gain 2 to 3 dB, so ss_cold's IIP3 fell from −7.1 to −8.7 dBm, still 6.3 dB clear of the row.

The extracted two-tone run at tt (``make two-tone``, doc/two_tone.rst), made before the trim, read −6.18 dBm in high gain and 0.81 dBm in low gain, against the model's −6.37 and 0.48 dBm in its own run then, within 0.2 and 0.33 dB. Both modes clear the specification by more than 8 dB. The compression curve below dates from before the protection was added, when the netlist compressed by 1 dB at −13.9 dBm of available input power in high gain and −4.5 dBm in low gain. The current netlist compresses earlier than this in high gain, so these figures and the curve are not its compression point. With the protection the large tones of that record do not run (signoff/pending), so it has not been repeated.

Curves
------

The curves come from runs of the extracted core with the schematic tank and follower at tt, made by ``make plots`` (records/plots.tcl) through ``signoff sim records/lna.toml`` with its sweep, compression and two_tone testbenches, before the follower was drawn and the protection added. They have not been redrawn since, because the compression record's large tones no longer run. The response shows the gain into the mixer load (load voltage over half the source EMF), not a 50 ohm S21. The trim's curve (Tank trim) and the wake-up curve (Power-down) are drawn alone by ``make trim-plot`` and ``make wake-plot``, on the current netlist.

.. image:: lna_response.png

.. image:: lna_noise.png

.. image:: lna_compression.png

.. image:: lna_two_tone.png

Layout
------

The core (the bias mirror, M1 with its reference slice, the seven cascode units, the steering drivers and their decaps) is drawn in Magic from the kit's device generators by layout/lna_core.tcl. It measures 533.6 by 218.6 um (116,700 um²), most of it the 81 MIM units of its decaps, and carries 7.92 pF of extracted wiring capacitance. The power-down switches sit with the bias devices, and M1's gate pull-down stands in its own ring left of the core, under the span that the gate track already has. ``signoff run signoff/lna_core.toml`` finds no DRC error in the kit's KLayout deck or in Magic's full rules, and an LVS match of 119 devices and 9 ports.

.. image:: lna_core_layout.png

The follower is drawn by layout/lna_follower.tcl: the follower and its sink in one row with dummies and guard rings, C_out as nine 30 um MIM units on one metal 3 plane at the follower source, and the sink's filter beside them. It measures 135.0 by 110.6 um (14,935 um²) and carries 1.14 pF of extracted wiring capacitance, 0.75 pF of it in parallel with C_out. ``signoff run signoff/lna_follower.toml`` finds no DRC error in either deck and an LVS match, and reads follower_gain_hg at 17.61 dB at ss_hot, its worst corner, at the calibrated code. The coils, C_in, the tank, the vdd decap and the protection are not drawn. They stay schematics with estimated wire loads.

.. image:: lna_follower_layout.png

Logic
-----

mudlark-gain has no logic beyond the two steering drivers and the enable inverter, which are transistors in lna_steer and lna_bias and part of the drawn core. It therefore has no synthesised netlist and no OpenROAD flow.

Model
-----

model/lna.sv holds both modes as y = a1·x + a3·x³ + b3·Q{x³} with an input-referred noise source, where x is the source's available voltage, y the voltage across the mixer load and Q a 90 degree shift at 2.44 GHz. b3 carries the AM-PM. The en input holds the output at zero while en is low and for the wake-up time after its last rise, and an unknown en gives an unknown (NaN) output. The command testbench ``model`` (benches/model.tcl) builds every parameter at the corner being judged, each block run at the corner's calibrated code (the tank run at the code of the largest tank impedance at 2.44 GHz, 3 at tt):

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
     - tt
   * - Gm
     - input stage, core and protection from the 50 ohm source, the tank held to vdd_tank at AC
     - 89.5 mS
   * - k, low gain over high gain
     - the same run in both modes
     - 0.251
   * - Z_tank
     - lna_load alone with the core's drain admittance and the follower's gate admittance as lumped loads
     - 114 ohm (120 ohm in low gain)
   * - A_f
     - lna_follower alone into the mixer load
     - −1.94 dB
   * - a3 and b3
     - complex fit to a single-tone sweep of the whole LNA, −40 to −25 dBm
     - a3 −227 and b3 −361 per V² in high gain (a1 8.15)
   * - Noise factor
     - .noise of the whole LNA
     - 2.82 dB in high gain
   * - Wake-up time
     - the power-down testbench
     - 1.92 us

The model's gain is then compared with a separate run of the whole LNA, so the agreement rows test the breakdown into blocks: 0.07 dB in high gain and 0.25 dB in low gain at tt, 0.31 dB at worst (ss_hot, low gain). The remainder is mostly the tank riding on vdd_tank, which M1's own current moves through the vss downbond and which no product of block factors holds. The noise density comes from a seeded generator, so every run repeats.

Differential version
--------------------

The differential version keeps the single-ended input stage, drawn core and tank trim and puts a transformer balun at the tank, whose centre-tapped secondary (two 0.4 nH halves) drives one follower for each mixer input (doc/differential.rst). Gain is the differential voltage across the two mixer loads over half the source EMF. Its rows are judged by signoff/lna_diff.toml with the core and both followers (lna_diff_follower, drawn by the same script with a 70 um sink) extracted and the same protection as the single-ended LNA. The figures below come from ``signoff run signoff/lna_diff.toml``, in which every testbench calibrates its own code (4 at tt, 2 at ss_hot and ss_cold, 7 at ff_cold). Every locked row is met at every corner. The run ends SIGNOFF OPEN, because the compression point at ss_cold misses the project's aim and is listed in signoff/pending after three recorded attempts (doc/failures.rst).

.. list-table::
   :header-rows: 1

   * - Parameter (at 2.44 GHz unless named)
     - Limit
     - tt
     - Worst corner
   * - High-gain gain (AC)
     - at least 11 dB
     - 18.7 dB
     - 17.7 dB (ss_hot)
   * - Gain step
     - 10 to 14 dB
     - 12.12 dB
     - 12.07 (ss_hot) to 12.14 dB (ff_cold)
   * - Gain step, 16 mismatch samples
     - 10 to 14 dB
     - 11.98 to 12.27 dB
     -
   * - High-gain noise figure
     - at most 4.5 dB
     - 3.03 dB
     - 3.88 dB (ss_hot)
   * - High-gain noise figure (stretch)
     - at most 3.5 dB
     - 3.03 dB
     -
   * - S11, 2.40 to 2.48 GHz, each mode
     - at most −7 dB
     - −21.5 dB
     - −20.1 dB (ff_cold)
   * - Rollett K, differential port
     - at least 1
     - 126
     - 99.5 (ff_cold)
   * - abs(delta), differential port
     - at most 1
     - 0.871
     - 0.921 (ff_cold)
   * - High-gain power
     - at most 15 mW
     - 14.4 mW
     -
   * - Band tilt, 2.40 to 2.48 GHz (project aim)
     - at most 1 dB
     - 0.54 dB
     - 0.54 dB (tt)
   * - Worst NF of 2.40, 2.44 and 2.48 GHz (project aim)
     - at most 4.0 dB
     - 3.09 dB
     - 3.98 dB (ss_hot, 2.48 GHz)
   * - Input 1 dB compression point (project aim)
     - −16 dBm or better
     - −13.8 dBm
     - −16.55 dBm (ss_cold), missed
   * - Output imbalance
     -
     - 0.33 dB
     - 0.41 dB (ff_cold)
   * - Output imbalance, halves coupled at 0.78 and 0.72 (project aim)
     - at most 1 dB
     - 0.35 dB
     - 0.47 dB (ss_hot)
   * - Output phase error
     -
     - 1.9 degrees
     - 2.2 degrees (ff_cold)

The tank centres at 2.426 to 2.448 GHz over the four corners. The compression point is limited by the followers, whose sinks carry 2.03 mA each at tt and 1.65 mA at ss_cold. The power-down figures are in the Power-down table above.

Open items
----------

signoff/pending lists every figure not yet met and every part not yet built. Today that is the compression record's large tones, which do not run with the protection in place (so the curves above are not redrawn), the run time of the typical ``make`` against an aim of 60 s, and the differential version's input 1 dB compression point at ss_cold (−16.55 dBm against the project's aim of −16 dBm, after three recorded attempts).
