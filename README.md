# mirrortank

A class-F transmit amplifier hard macro for a SKY130 industrial wireless sensor chip: 16 dBm into 50 ohm
at 700, 900 or 1200 MHz from one tunable transformer network, a sequenced wake-up under 1 us and a
microamp power-down. The output network is a transformer-based fourth-order resonator: switched
cap_mim_m3_1 banks on both windings put drain impedance poles at f0 and 3 f0 and a zero near 2 f0 in
every band. The transformer (L1 1.9 nH, L2 1.2 nH, k 0.79, winding Q 8) is a lumped model outside the
drawn core.

Every part of the specification is built (steps 1 to 3 of the plan): the revised blocks (a 2.25 mm
cell, a stronger driver, a replica bias that follows the corners) run at all five corners, with the
bias-mirror mismatch run and the project's own rows for the reviews' findings; the core (pa_cell,
bank_pri, bank_sec with their switches) is drawn in Magic Tcl from the kit's generators, DRC and LVS
clean, and every row simulates its extracted netlists. The sequencer has its clock gate, its OpenROAD
flow, its proof and a sign-off bench in which it drives the real-number model of the macro in all three
bands; the model has its bench against the transistors at every corner and band. The datasheet
(doc/datasheet.md) is generated from the CI run below. What is not met is in `signoff/pending`.

Step 4 (the rows across the whole domain, review R15 to R22) is built: the specification's pa limits
run as the project's rows at five points between the corners (tt at 3.0 V and 105 C, tt at 3.6 V and
-40 C, ff at 3.0 V and 40 C, ff at 3.6 V and 10 C, tt at 3.6 V and 20 C) in every band; bias_gen's
one-step corner flags are replaced by laws continuous in temperature, supply and process (a pnp
strength sensor that opens a replica extension by degrees for vgb; a replica stack with a process sink
and a cold, supply-rising sink for vcas); every junction's forward bias is a figure (jfwd_v) with rows
on pa, wake and sleep; the model is judged at the far end of the supply from its characterisation; the
driver swings the gate at 1200 MHz hot and at 3.0 V, with its first two stages on rails of their own.
A circuit fault aimed at the laws (the extension's gate resistor a tenth of its length) is caught by a
row between the corners. What the CI run below still misses is on `signoff/pending`.

Step 5 (the drawn core's currents and the MIM trim, review R18 and R22) is built: the core (pa_cell,
bank_pri, bank_sec) is redrawn with its sources, drains and returns on metal3-metal5 with via stacks,
vss along its edges and a wide gate feed, each high-current shape beside its current and the kit's
electromigration limit at 105 C (layout/core.tcl); its own configuration extracts with resistance and
judges the drain-to-port loss against the schematic core (row loss_core), with a layout fault that
narrows a return. The macro has a three-bit MIM trim, tune[2:0]: cells trim_pri and trim_sec (drawn,
layout/trim.tcl) beside the banks, nine band-qualified lines latched by the sequencer with the band,
and every deck measures one cap_mim_m3_1 unit at its corner and sets the code from one fixed table
(benches/inc/trim.spice) before its own analysis, as production sets it from its MIM monitor. A short
power-down bench (pdn) carries the junction fault, so that it runs in minutes.

Step 6 (ramped power control and load mismatch, review R21) is begun. The sequencer takes pwr[2:0]
and ramp[1:0], latched with the band and frozen while active, and gives a level code lvl[2:0]: with
ramp 00 the wake-up is as before; otherwise the level starts at 0 as the driver starts and steps every
9, 18 or 36 clocks (1.97, 3.94, 7.88 us over seven steps) up to pwr, and en falling ramps it down to 0
before the amplifier powers down (en low with ramp 00 still clears at once; vddd comes up with en low
and ramp 00). Its bench, proof and a planted logic fault cover the ramp. No analog level control takes
lvl yet, so the macro's decks tie pwr 7 and ramp 00 (design notes, "Step 6: the ramp logic, and the
level through the cascode gate"). A mismatch bench drives full power through a 50 ohm line into 150 ohm
(VSWR 3:1) at eight phases at the fast corners; the limit on the drain's swing that the review asks for
is not built, and the row's misses are on `signoff/pending`. The trim's nine static lines pass a lighter
level shifter (lvl_shift_trim), 36 devices fewer in every deck.

## Block diagram

```
            vdd (3.0-3.6 V)                                  vdd
              |                                                |
rfin -[in_match]--[driver]--Cc--+--[pa_cell]--drain--)||(------+  primary L1 1.9 nH
      52 ohm shunt,  4 inverters |  cascode        |   )||(        (xfmr, k 0.79, outside the core)
      30 ohm series  tri-state   |  2 x 2.25 mm    [bank_pri]  )||(-- rfout (50 ohm; secondary L2 1.2 nH
                     last stage  vgb   vcas          |    )||(       to vss, [bank_sec] across it)
                                 |      |           vss
                              [bias_gen]  vgb (replica mirror), vcas, vsoff 0.62 vdd
                                 |
   en, band[1:0], clk --[seq]--[lvl_shift x 6]--> bias_en fc cas_en drv_en bank_a bank_b
        (vddd 1.8 V)    active <--
```

| block | file | what |
|---|---|---|
| in_match | cells/in_match.spice | 52 ohm poly shunt to an AC ground, 30 ohm stabilising series resistor |
| driver | cells/driver.spice | AC-coupled self-biased inverter and a tapered chain (L 0.5 um): stages 1-2 16/40 um, each on its own rail and header (a shared rail closed a loop at ss_cold), stage 3 72/180 um, last stage n 216 / p 270 um behind a 2.7 mm header and footer; the last stage is tri-stated and its output held at its running average until ON, then its header and footer close together over several cycles (a soft start), so that no first pulse is wider than the rest |
| pa_cell | cells/pa_cell.spice | cascode of two 2.25 mm nfet_g5v0d10v5, 20 pF gate coupling, 20 pF cascode decoupling (drawn) |
| bank_pri | cells/bank_pri.spice | fixed + bit a + bit b MIM sections; two series switches each, upper gate at vdd (drawn) |
| bank_sec | cells/bank_sec.spice | the same across the secondary; one switch each, off node charged to vsoff through a per-bit inverter; a 400 um gate-line buffer n device, so the port's swing does not bounce the gate line under vss (drawn) |
| trim_pri | cells/trim_pri.spice | the MIM trim beside bank_pri: three binary steps beside each section (f, a, b), each a bank_pri bit scaled down, on nine band-qualified lines (drawn) |
| trim_sec | cells/trim_sec.spice | the same beside bank_sec, each step a bank_sec bit scaled down (drawn) |
| xfmr | cells/xfmr.spice | L1, L2, k, each winding R = 2 pi f0 L / 8 for the band in use |
| bias_gen | cells/bias_gen.spice | replica mirror of the cell's device for vgb, with a 3400 um replica extension opened by degrees by a pnp Veb strength sensor (continuous in temperature, supply and process: no flag, no comparator, review R15); vcas from a replica stack at every corner on a 23 kohm foot, pulled down by a process sink and a cold, supply-rising sink (review R16); fast charge by a fourfold current and replica; vsoff 0.62 vdd from two dividers (vsofft 0.63 vdd for the trim); RC power-down paths of 23 and 40 ns; keepers and inner-node capacitors against junction kicks |
| lvl_shift | cells/lvl_shift.spice | vddd to vdd, g5v0d10v5 only, output low with its input low or vddd absent; a 12 fF capacitor on the latch node against the input edge's kick |
| lvl_shift_trim | cells/lvl_shift_trim.spice | lvl_shift with one output inverter in place of its 5 pF buffer, for the trim's nine static lines into the trim cells' own inverters |
| seq | rtl/seq.sv | IDLE, LOAD, BIAS, CASC, ON at 32 MHz; band, tune, pwr and ramp latched only while idle, the nine trim lines decoded before their flops; the level code lvl stepped up after ON and down after en falls when a ramp is set (step 6); the kit's clock gate (dlclkp_1) stops every flop in power-down |
| mirrortank | cells/mirrortank.spice | the top level that every deck includes (never listed as a cell) |

## Results

Figures from the clean-clone run of CI on commit b27ec5e (`.ci/run` on 2026-12-26 with an empty HOME,
which runs `make test`: pytest (160 passed), then `signoff run signoff/mirrortank.toml` beside
`signoff run signoff/core.toml`; the whole run took 4910 s (82 min) on 8 cores, of which the macro's
spec stage 4640 s and its faults stage 203 s), printed by `python3 tools/results.py` from that run's
spec/ folder (generated; rerun it after a run that moves them). Verdicts: SIGNOFF OPEN for the macro
(spec 87 of 92 items; faults 6 of 6 caught; the lock was not compared in that clone, which had no
specification folder beside it; `signoff lock` in the working checkout of b27ec5e gave LOCK PASS) and
SIGNOFF OPEN for the drawn core (DRC, LVS, extraction passed; loss_core 3 of 15 points over and
open3_900_core at the two cap-low corners; its layout fault open while its row misses): everything
that failed is on `signoff/pending`, and only SIGNOFF PASS is signed off. signoff/pending, the
datasheet and this table were written from that run afterwards, with comments and documents; nothing
that runs changed.

Each cell is one corner; rows with several bands give 700 / 900 / 1200 MHz; rows with several points
in a band (mismatch samples, or the mismatched load's eight phases) give the least and greatest of them
with their count. tt is 3.3 V, 27 C; ss_hot 3.0 V, 105 C; ss_cold 3.0 V, -40 C; ff_cold 3.6 V, -40 C;
ff_hot 3.6 V, 105 C; the rows between the corners sit in the column of the corner whose models they use,
at the temperature and supply their names give. The drawn core (pa_cell, bank_pri, bank_sec, trim_pri,
trim_sec) is simulated from its extracted netlist; the status reads "on the schematic" because the other
leaves are simulated from their schematics.

| row | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | status |
|---|---|---|---|---|---|---|---|
| psat_700: Saturated output power, 700 MHz | >= 16 dBm | 18.7 | 16.8 | 18.2 | 19.2 | 18.6 | met on the schematic |
| psat_900: Saturated output power, 900 MHz | >= 16 dBm | 18.7 | 16.6 | 18.2 | 19.1 | 18.5 | met on the schematic |
| psat_1200: Saturated output power, 1200 MHz | >= 16 dBm | 18.6 | 16.1 | 18.0 | 18.9 | 18.3 | met on the schematic |
| pae_700: Power-added efficiency at saturation, 700 MHz | >= 20 % | 24.1 | 20.6 | 24.8 | 25.2 | 21.5 | met on the schematic |
| pae_900: Power-added efficiency at saturation, 900 MHz | >= 20 % | 23.7 | 20.0 | 24.6 | 24.7 | 20.8 | met on the schematic |
| pae_1200: Power-added efficiency at saturation, 1200 MHz | >= 20 % | 22.5 | 18.7 | 23.8 | 22.9 | 19.4 | missed on the schematic |
| h2_700: Second harmonic at the port, 700 MHz | <= -25 dBc | -39.4 | -32.1 | -38.3 | -36.2 | -41.0 | met on the schematic |
| h2_900: Second harmonic at the port, 900 MHz | <= -25 dBc | -40.4 | -32.1 | -37.3 | -34.0 | -43.8 | met on the schematic |
| h2_1200: Second harmonic at the port, 1200 MHz | <= -25 dBc | -30.1 | -37.6 | -29.0 | -36.7 | -35.2 | met on the schematic |
| h3_700: Third harmonic at the port, 700 MHz | <= -20 dBc | -20.6 | -24.3 | -20.4 | -21.8 | -22.5 | met on the schematic |
| h3_900: Third harmonic at the port, 900 MHz | <= -20 dBc | -21.3 | -24.7 | -21.4 | -22.0 | -22.3 | met on the schematic |
| h3_1200: Third harmonic at the port, 1200 MHz | <= -20 dBc | -22.0 | -24.5 | -22.5 | -22.3 | -21.8 | met on the schematic |
| k_700: Least Rollet K, 300 kHz to 6 GHz, 700 MHz band | >= 1 | 1.14e+07 | 1.14e+07 | 1.35e+07 | 2.44e+08 | 9.92e+06 | met on the schematic |
| k_900: Least Rollet K, 300 kHz to 6 GHz, 900 MHz band | >= 1 | 7.24e+06 | 7.96e+06 | 8.6e+06 | 1.32e+08 | 6.41e+06 | met on the schematic |
| k_1200: Least Rollet K, 300 kHz to 6 GHz, 1200 MHz band | >= 1 | 4.04e+06 | 4.41e+06 | 4.64e+06 | 6.08e+07 | 3.72e+06 | met on the schematic |
| b1_700: Least stability measure B1, 300 kHz to 6 GHz, 700 MHz band | >= 0 | 0.0087 | 0.0128 | 0.00821 | 0.00613 | 0.00924 | met on the schematic |
| b1_900: Least stability measure B1, 300 kHz to 6 GHz, 900 MHz band | >= 0 | 0.0128 | 0.0169 | 0.0119 | 0.0102 | 0.0139 | met on the schematic |
| b1_1200: Least stability measure B1, 300 kHz to 6 GHz, 1200 MHz band | >= 0 | 0.0188 | 0.0154 | 0.0164 | 0.0202 | 0.0215 | met on the schematic |
| short2_700: Drain impedance at 2 f0 over that at f0, 700 MHz | <= 0.25 | 0.106 | 0.115 | 0.107 | 0.0959 | 0.106 | met on the schematic |
| short2_900: Drain impedance at 2 f0 over that at f0, 900 MHz | <= 0.25 | 0.144 | 0.154 | 0.145 | 0.13 | 0.144 | met on the schematic |
| short2_1200: Drain impedance at 2 f0 over that at f0, 1200 MHz | <= 0.25 | 0.205 | 0.21 | 0.207 | 0.188 | 0.204 | met on the schematic |
| open3_700: Drain impedance at 3 f0 over that at 2 f0, 700 MHz | >= 3 | 4.44 | 3.93 | 4.48 | 5.00 | 4.38 | met on the schematic |
| open3_900: Drain impedance at 3 f0 over that at 2 f0, 900 MHz | >= 3 | 4.07 | 3.75 | 4.09 | 4.47 | 4.02 | met on the schematic |
| open3_1200: Drain impedance at 3 f0 over that at 2 f0, 1200 MHz | >= 3 | 3.99 | 3.91 | 3.97 | 4.00 | 3.96 | met on the schematic |
| stress_700: Worst device voltage over its rating, 700 MHz at full drive | <= 1 | 0.847 | 0.715 | 0.795 | 0.924 | 0.829 | met on the schematic |
| stress_900: Worst device voltage over its rating, 900 MHz at full drive | <= 1 | 0.834 | 0.698 | 0.782 | 0.928 | 0.841 | met on the schematic |
| stress_1200: Worst device voltage over its rating, 1200 MHz at full drive | <= 1 | 0.829 | 0.68 | 0.777 | 0.912 | 0.843 | met on the schematic |
| stress_wake: Worst device voltage over its rating, through wake-up and power-down, every band | <= 1 | 0.845 / 0.833 / 0.827 | 0.715 / 0.697 / 0.677 | 0.793 / 0.781 / 0.776 | 0.935 / 0.936 / 0.942 | 0.844 / 0.837 / 0.825 | met on the schematic |
| stress_sleep: Worst device voltage over its rating, powered down with full drive applied, every band | <= 1 | 0.812 / 0.753 / 0.675 | 0.7 / 0.664 / 0.615 | 0.738 / 0.689 / 0.612 | 0.916 / 0.846 / 0.735 | 0.844 / 0.791 / 0.734 | met on the schematic |
| wake_900: Wake-up time, enable edge to envelope within 1 dB of settled, 900 MHz | <= 1 us | 0.456 | 0.51 | 0.468 | 0.453 | 0.508 | met on the schematic |
| sleep_current: Power-down supply current | <= 5 uA |  |  |  |  | 0.29 / 0.49 / 0.611 | met on the schematic |
| supply_power: Supply power, 900 MHz, full drive | <= 360 mW | 301 |  |  |  |  | met on the schematic |
| model_pout: Model output power against the transistors, 900 MHz | <= 1 dB | 0.0779 | 0.143 | 0.0762 | 0.111 | 0.107 | met on the schematic |
| seq_failures: Failed checks in the sequencer's bench and proof | <= 0 | 0 |  |  |  |  | met |
| seq_band_hold: Band changes applied while the sequencer reports active | <= 0 | 0 |  |  |  |  | met |
| flow_setup: Sequencer setup slack after routing, worst of slow and fast corners | >= 0 ns | 25.8 |  |  |  |  | met |
| flow_hold: Sequencer hold slack after routing, worst of slow and fast corners | >= 0 ns | 0.0517 |  |  |  |  | met |
| flow_drc: Sequencer layout DRC violations | <= 0 | 0 |  |  |  |  | met |
| s11_700: Input return loss at f0, 700 MHz band | <= -10 dB | -24.0 | -17.8 | -22.5 | -18.8 | -22.5 | met on the schematic (stretch) |
| s11_900: Input return loss at f0, 900 MHz band | <= -10 dB | -25.4 | -18.0 | -23.2 | -19.3 | -23.9 | met on the schematic (stretch) |
| s11_1200: Input return loss at f0, 1200 MHz band | <= -10 dB | -26.7 | -18.1 | -23.7 | -19.7 | -25.1 | met on the schematic (stretch) |
| pae30_900: Power-added efficiency at saturation, 900 MHz, typical | >= 30 % | 23.7 |  |  |  |  | missed on the schematic (stretch) |
| kzero_low: Shift of the 2 f0 zero with k 10% low, 900 MHz | report % | -12.0 |  |  |  |  | measured on the schematic (stretch) |
| kzero_high: Shift of the 2 f0 zero with k 10% high, 900 MHz | report % | 22.2 |  |  |  |  | measured on the schematic (stretch) |
| kpole_low: Shift of the 3 f0 pole with k 10% low, 900 MHz | report % | -15.1 |  |  |  |  | measured on the schematic (stretch) |
| kpole_high: Shift of the 3 f0 pole with k 10% high, 900 MHz | report % | 27.9 |  |  |  |  | measured on the schematic (stretch) |
| wake_long_900: Wake-up against the level of a burst of over 10 us, 900 MHz | <= 1 us | 0.456 |  |  |  |  | met on the schematic |
| vgb_offset_ff_hot: Gate mean against the bias replica at full drive, ff_hot | >= -10 and <= 10 mV |  |  |  |  | 0.195 / 0.219 / 0.172 | met on the schematic |
| gate_step: Gate mean's largest per-cycle excursion in the 150 ns after drv_en rises | <= 50 mV | 131 / 171 / 396 | 184 / 349 / 514 | 71.8 / 91.7 / 251 | 396 / 375 / 384 | 109 / 120 / 361 | missed on the schematic |
| seq_model_wake: Wake-up on the model's envelope with the sequencer, every band, random en and band timing | <= 1000 ns | 691 |  |  |  |  | met |
| model_pout_bands: Model output power against the transistors, 700 and 1200 MHz | <= 1 dB | 0.0402 / 0.106 | 0.0905 / 0.268 | 0.0419 / 0.0996 | 0.0324 / 0.195 | 0.0656 / 0.153 | met on the schematic |
| model_pout_vdd36: Model output power against the transistors at vdd 3.6 V, characterised at the corner's own supply, 900 MHz | <= 1 dB | 0.0385 | 0.566 | 0.11 |  |  | met on the schematic |
| model_pout_vdd30: Model output power against the transistors at vdd 3.0 V, characterised at the corner's own supply, 900 MHz | <= 1 dB | 0.281 |  |  | 0.217 | 0.21 | met on the schematic |
| soff_err: Secondary bank's off nodes against vsoff when drv_en rises (bands with a bit off) | <= 100 mV | 18.6 / 30.7 | 52.0 / 70.4 | 47.9 / 77.9 | 3.33 / 8.90 | 7.40 / 14.7 | met on the schematic |
| wake_ss_cold_vdd36: Wake-up at ss_cold with vdd 3.6 V (the level shifters' hardest flip), 900 MHz | <= 1 us |  |  | 0.454 |  |  | met on the schematic |
| stress_wake_ss_cold_vdd36: Stress over wake-up and power-down at ss_cold with vdd 3.6 V, every band | <= 1 |  |  | 0.968 / 0.959 / 0.961 |  |  | met on the schematic |
| stress_sleep_late: Stress over power-up with vddd rising after vdd, en low, drive applied | <= 1 | 0.812 / 0.752 / 0.671 | 0.697 / 0.662 / 0.602 | 0.736 / 0.686 / 0.601 | 0.91 / 0.84 / 0.732 | 0.88 / 0.816 / 0.731 | met on the schematic |
| idd_sleep_late: Power-down current after vddd rose after vdd (ff_hot) | <= 5 uA |  |  |  |  | 0.254 / 0.454 / 0.576 | met on the schematic |
| bias_icell_mismatch: Cell and bias current at no drive, 20 mismatch samples, tt | >= 22.9 and <= 42.5 mA | 29.2..31.0 (20) |  |  |  |  | met on the schematic |
| bias_idq_mismatch: Supply current at no drive, 20 mismatch samples, tt | <= 57.4 mA | 33.6..35.7 (20) |  |  |  |  | met on the schematic |
| bias_vgb_mismatch: Gate bias at no drive, 20 mismatch samples, tt | >= 0.95 and <= 1.16 V | 1.05..1.06 (20) |  |  |  |  | met on the schematic |
| psat_900_mismatch: Saturated output power, 900 MHz, 3 mismatch samples, tt | >= 16 dBm | 18.7..18.7 (3) |  |  |  |  | met on the schematic |
| h2_900_mismatch: Second harmonic at the port, 900 MHz, 3 mismatch samples, tt | <= -25 dBc | -41.8..-40.9 (3) |  |  |  |  | met on the schematic |
| pae_900_ss_hot: Power-added efficiency at saturation, 900 MHz, ss_hot (the swapped-bits fault's row) | >= 20 % |  | 20.0 |  |  |  | met on the schematic |
| h2_900_tt: Second harmonic at the port, 900 MHz, tt (the long-channel replica fault's row) | <= -25 dBc | -40.4 |  |  |  |  | met on the schematic |
| psat_tt_105c_3v0: Saturated output power, tt at 3.0 V and 105 C, every band | >= 16 dBm | 17.0 / 16.8 / 16.4 |  |  |  |  | met on the schematic |
| pae_tt_105c_3v0: Power-added efficiency at saturation, tt at 3.0 V and 105 C, every band | >= 20 % | 21.4 / 20.7 / 19.2 |  |  |  |  | missed on the schematic |
| h2_tt_105c_3v0: Second harmonic at the port, tt at 3.0 V and 105 C, every band | <= -25 dBc | -34.6 / -35.3 / -43.2 |  |  |  |  | met on the schematic |
| h3_tt_105c_3v0: Third harmonic at the port, tt at 3.0 V and 105 C, every band | <= -20 dBc | -23.3 / -23.8 / -23.7 |  |  |  |  | met on the schematic |
| stress_tt_105c_3v0: Worst device voltage over its rating, at full drive, tt at 3.0 V and 105 C, every band | <= 1 | 0.718 / 0.701 / 0.686 |  |  |  |  | met on the schematic |
| psat_tt_m40c_3v6: Saturated output power, tt at 3.6 V and -40 C, every band | >= 16 dBm | 19.7 / 19.7 / 19.7 |  |  |  |  | met on the schematic |
| pae_tt_m40c_3v6: Power-added efficiency at saturation, tt at 3.6 V and -40 C, every band | >= 20 % | 25.2 / 25.0 / 23.7 |  |  |  |  | met on the schematic |
| h2_tt_m40c_3v6: Second harmonic at the port, tt at 3.6 V and -40 C, every band | <= -25 dBc | -36.1 / -35.0 / -28.6 |  |  |  |  | met on the schematic |
| h3_tt_m40c_3v6: Third harmonic at the port, tt at 3.6 V and -40 C, every band | <= -20 dBc | -20.0 / -20.3 / -21.0 |  |  |  |  | missed on the schematic |
| stress_tt_m40c_3v6: Worst device voltage over its rating, at full drive, tt at 3.6 V and -40 C, every band | <= 1 | 0.945 / 0.94 / 0.941 |  |  |  |  | met on the schematic |
| stress_ss_cold_vdd36: Worst device voltage over its rating, ss_cold at 3.6 V, every band, over the driver's start (the first 60 cycles) with drv_en at eight phases of the drive | <= 1 |  |  | 0.97..0.974 (8) / 0.962..0.963 (8) / 0.967..0.967 (8) |  |  | met on the schematic |
| stress_ss_cold_vdd36_settled: Worst device voltage over its rating, at full drive, ss_cold at 3.6 V, every band, over the whole settled run (drv_en at phase 0) | <= 1 |  |  | 0.97 / 0.963 / 0.967 |  |  | met on the schematic |
| psat_ff_40c_3v0: Saturated output power, ff at 3.0 V and 40 C (ff_hot's models, MIM low), every band | >= 16 dBm |  |  |  |  | 17.2 / 17.1 / 16.9 | met on the schematic |
| pae_ff_40c_3v0: Power-added efficiency at saturation, ff at 3.0 V and 40 C (ff_hot's models, MIM low), every band | >= 20 % |  |  |  |  | 22.7 / 22.3 / 21.2 | met on the schematic |
| h2_ff_40c_3v0: Second harmonic at the port, ff at 3.0 V and 40 C (ff_hot's models, MIM low), every band | <= -25 dBc |  |  |  |  | -37.0 / -35.1 / -38.7 | met on the schematic |
| h3_ff_40c_3v0: Third harmonic at the port, ff at 3.0 V and 40 C (ff_hot's models, MIM low), every band | <= -20 dBc |  |  |  |  | -22.4 / -22.6 / -22.4 | met on the schematic |
| stress_ff_40c_3v0: Worst device voltage over its rating, at full drive, ff at 3.0 V and 40 C (ff_hot's models, MIM low), every band | <= 1 |  |  |  |  | 0.67 / 0.705 / 0.697 | met on the schematic |
| jfwd_pa: Largest junction forward bias (MOS source or drain against its body, n-well against the substrate), at full drive, every band | <= 0.4 V | 0.293 / 0.349 / 0.304 | 0.251 / 0.328 / 0.238 | 0.242 / 0.32 / 0.216 | 0.2 / 0.248 / 0.224 | 0.267 / 0.32 / 0.284 | met on the schematic |
| jfwd_wake: Largest junction forward bias (MOS source or drain against its body, n-well against the substrate), through wake-up and power-down, every band | <= 0.4 V | 0.335 / 0.35 / 0.303 | 0.253 / 0.33 / 0.24 | 0.348 / 0.373 / 0.235 | 0.394 / 0.342 / 0.266 | 0.271 / 0.319 / 0.275 | met on the schematic |
| jfwd_sleep: Largest junction forward bias (MOS source or drain against its body, n-well against the substrate), powered down with full drive applied, every band | <= 0.4 V | 0.336 / 0.243 / 0.114 | 0.183 / 0.149 / 0.107 | 0.187 / 0.141 / 0.0944 | 0.394 / 0.244 / 0.117 | 0.18 / 0.135 / 0.114 | met on the schematic |
| jfwd_pdn: Largest junction forward bias (MOS source or drain against its body, n-well against the substrate), power-down from full drive, every band | <= 0.4 V | 0.29 / 0.338 / 0.278 | 0.28 / 0.291 / 0.24 | 0.236 / 0.349 / 0.235 | 0.344 / 0.342 / 0.266 | 0.269 / 0.315 / 0.272 | met on the schematic |
| jfwd_pdn_900: Largest junction forward bias at the power-down edge from full drive, 900 MHz (the keeper fault's row) | <= 0.4 V |  |  |  | 0.342 |  | met on the schematic |
| psat_tt_105c_3v0_1200: Saturated output power, tt at 3.0 V and 105 C, 1200 MHz (the extension resistor fault's row) | >= 16 dBm | 16.4 |  |  |  |  | met on the schematic |
| psat_ff_10c_3v6: Saturated output power, ff at 3.6 V and 10 C (ff_cold's models, MIM low), where the cold-fast flag of steps 1-3 tripped, every band | >= 16 dBm |  |  |  | 18.8 / 18.7 / 18.5 |  | met on the schematic |
| pae_ff_10c_3v6: Power-added efficiency at saturation, ff at 3.6 V and 10 C (ff_cold's models, MIM low), where the cold-fast flag of steps 1-3 tripped, every band | >= 20 % |  |  |  | 22.8 / 22.2 / 20.6 |  | met on the schematic |
| h2_ff_10c_3v6: Second harmonic at the port, ff at 3.6 V and 10 C (ff_cold's models, MIM low), where the cold-fast flag of steps 1-3 tripped, every band | <= -25 dBc |  |  |  | -41.3 / -42.4 / -39.1 |  | met on the schematic |
| h3_ff_10c_3v6: Third harmonic at the port, ff at 3.6 V and 10 C (ff_cold's models, MIM low), where the cold-fast flag of steps 1-3 tripped, every band | <= -20 dBc |  |  |  | -22.1 / -21.8 / -21.3 |  | met on the schematic |
| stress_ff_10c_3v6: Worst device voltage over its rating, at full drive, ff at 3.6 V and 10 C (ff_cold's models, MIM low), where the cold-fast flag of steps 1-3 tripped, every band | <= 1 |  |  |  | 0.898 / 0.905 / 0.888 |  | met on the schematic |
| psat_tt_20c_3v6: Saturated output power, tt at 3.6 V and 20 C, where the hot-fast flag of steps 1-3 tripped, every band | >= 16 dBm | 19.5 / 19.5 / 19.4 |  |  |  |  | met on the schematic |
| pae_tt_20c_3v6: Power-added efficiency at saturation, tt at 3.6 V and 20 C, where the hot-fast flag of steps 1-3 tripped, every band | >= 20 % | 24.3 / 24.0 / 22.8 |  |  |  |  | met on the schematic |
| h2_tt_20c_3v6: Second harmonic at the port, tt at 3.6 V and 20 C, where the hot-fast flag of steps 1-3 tripped, every band | <= -25 dBc | -38.7 / -37.9 / -29.4 |  |  |  |  | met on the schematic |
| h3_tt_20c_3v6: Third harmonic at the port, tt at 3.6 V and 20 C, where the hot-fast flag of steps 1-3 tripped, every band | <= -20 dBc | -20.4 / -20.8 / -21.4 |  |  |  |  | met on the schematic |
| stress_tt_20c_3v6: Worst device voltage over its rating, at full drive, tt at 3.6 V and 20 C, where the hot-fast flag of steps 1-3 tripped, every band | <= 1 | 0.929 / 0.919 / 0.919 |  |  |  |  | met on the schematic |
| stress_mismatch: Device stress at full drive into a VSWR 3:1 load, eight phases of the reflection | <= 1 |  |  |  | 0.765..1.00 (8) / 0.759..1.03 (8) | 0.766..0.91 (8) / 0.761..0.967 (8) | missed on the schematic |
| jfwd_mismatch: Largest junction forward bias at full drive into a VSWR 3:1 load, eight phases of the reflection | <= 0.4 V |  |  |  | 0.178..0.279 (8) / 0.156..0.256 (8) | 0.229..0.361 (8) / 0.204..0.337 (8) | met on the schematic |
| pout_mismatch: Output power delivered into the VSWR 3:1 load, eight phases (printed beside the matched psat rows: the power lost to the mismatch) | >= 16 dBm |  |  |  | 15.5..19.8 (8) / 15.5..19.6 (8) | 15.0..19.2 (8) / 14.9..18.9 (8) | missed on the schematic (stretch) |

Missed in that run, each on `signoff/pending` with its reason and attempts: PAE at 1200 MHz at ss_hot
(18.70 %) and ff_hot (19.37 %) and at tt, 3.0 V, 105 C (19.18 %); the gate step (72-514 mV); H3 at tt,
3.6 V, -40 C, 700 MHz (-19.96 dBc); and step 6's stress into the mismatched load at ff_cold
(1.0003-1.0318 at 3 of 32 points: the cascode's gate-drain, with no swing limiter yet). The stress at
ss_cold with vdd 3.6 V over the driver's start holds at every band and each of its eight phases
(0.962-0.974) since the driver's soft start (design notes, "The driver's start at ss_cold and 3.6 V").

### The same rows on the schematic core

For comparison, the pa and zd benches with every leaf from its schematic (`signoff sim
signoff/mirrortank.toml pa --schematic --samples 0 --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --at
band=700,900,1200`, and `zd --schematic` at the five corners, on commit 9cd2e3f: the circuits
before step 4, since when the driver, bank_sec's gate-line buffer, the level shifters and bias_gen
have changed; not rerun on this step's circuits). A sim run judges nothing: these are
figures, not sign-off. The banks are placed for the drawn core (design notes, "The extracted core
detuned the output network" and "H3 and H2 at the fast corners and the network placed for the drawn
core"), so the schematic core, without the drain's 0.93 pF of wiring and the off nodes' capacitance,
sits off tune: H2 misses at the fast corners and at 1200 MHz, H3 at tt, and zd3 at ff_hot
1200 MHz (2.91). Each cell gives
700 / 900 / 1200 MHz. Printed by `python3 tools/results.py --figures ROWS SPEC` from those runs.

| figure | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| pa.pout_dbm | >= 16 dBm | 18.9 / 18.7 / 18.5 | 16.8 / 16.6 / 15.6 | 18.3 / 18.2 / 18.0 | 18.4 / 18.7 / 18.6 | 18.1 / 18.3 / 18.2 |
| pa.pae_pct | >= 20 % | 25.3 / 25.2 / 24.5 | 20.0 / 20.6 / 19.2 | 24.1 / 25.1 / 26.1 | 20.6 / 23.4 / 23.3 | 18.7 / 20.5 / 20.3 |
| pa.h2_dbc | <= -25 dBc | -28.0 / -25.1 / -19.4 | -30.3 / -34.5 / -22.7 | -31.2 / -33.4 / -22.8 | -23.1 / -20.0 / -16.5 | -22.8 / -20.3 / -17.3 |
| pa.h3_dbc | <= -20 dBc | -19.3 / -19.0 / -17.1 | -25.6 / -24.2 / -19.5 | -21.5 / -20.7 / -17.8 | -22.1 / -20.9 / -18.8 | -22.6 / -21.1 / -18.8 |
| pa.stress | <= 1 | 0.712 / 0.912 / 0.956 | 0.654 / 0.735 / 0.793 | 0.652 / 0.838 / 0.91 | 0.982 / 0.981 / 1.01 | 0.858 / 0.916 / 0.955 |

| figure | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| zd.zd2_ratio (short2_700) | <= 0.25 | 0.101 | 0.133 | 0.125 | 0.114 | 0.119 |
| zd.zd2_ratio (short2_900) | <= 0.25 | 0.129 | 0.151 | 0.143 | 0.141 | 0.149 |
| zd.zd2_ratio (short2_1200) | <= 0.25 | 0.18 | 0.174 | 0.172 | 0.201 | 0.21 |
| zd.zd3_ratio (open3_700) | >= 3 | 4.45 | 3.74 | 4.22 | 4.06 | 3.70 |
| zd.zd3_ratio (open3_900) | >= 3 | 3.98 | 3.65 | 4.03 | 3.64 | 3.30 |
| zd.zd3_ratio (open3_1200) | >= 3 | 3.68 | 4.20 | 4.25 | 3.11 | 2.91 |

![Output power and PAE over the corners](doc/img/pout_pae_corners.png)
![Drain impedance in each band, tt](doc/img/zd_tt.png)
![Full drive at 900 MHz, tt](doc/img/pa_tt_900.png)
![Wake-up and power-down at 900 MHz, tt](doc/img/wake_tt_900.png)
![Stress and delivered power into a VSWR 3:1 load over its phase, fast corners](doc/img/mismatch.png)
![The drawn core: pa_cell, bank_pri, bank_sec, trim_pri, trim_sec (make core-png, from the layouts of the clean-clone CI run of 094e4b6)](doc/img/core.png)

The curves are drawn by `make plots` (tools/plots.py, run on that CI run's build/signoff/mirrortank
folder); the core's picture by `make core-png` (tools/core_png.py) from the GDS that `make layout`
writes.

The drawn core (`signoff run signoff/core.toml`: Magic and KLayout DRC clean, netgen LVS matched,
capacitance extracted, its own zd row met at all five corners, in the CI run above): pa_cell 35,544 um2 (276 x 129 um),
bank_pri 28,017 um2 (198 x 142 um), bank_sec 57,404 um2 (231 x 249 um).

## Commands

Set up and run the main job (the amplifier at tt in all three bands: Pout, PAE, H2, H3):

    python3 -m pip install numpy scikit-rf pytest && make

Run the tests: pytest, then the sign-off run on `signoff/mirrortank.toml` (every row at five corners,
the drawn core extracted, the model, the sequencer's bench, proof and flow) and the sign-off run on
`signoff/core.toml` (the drawn core: DRC, LVS, extraction, its own row, its layout fault) side by
side, then the pending list:

    make test

`make layout` draws the core into build/gds/ (layout/core.tcl, Magic with the kit's generators);
`make extracted` gives the netlists the benches simulate (Magic's extraction with capacitance, each
cell's parallel devices of one gate size merged, their junctions summed, by tools/merge_fingers.py);
`make core-png` draws doc/img/core.png.
The sequencer's sign-off bench and proof run as `python3 -m mirrortank.seqcheck DIR`
(tests/seq_signoff_tb.sv on Icarus, the sequencer driving the model of rtl/mirrortank_rnm_bands.sv;
tests/formal/seq.sby on SymbiYosys), its flow as `flow/run.sh DIR` (the kit's stock OpenROAD flow on
sky130hd); the real-number model (rtl/mirrortank_rnm.sv) is characterised and checked against the
transistors by `python3 -m mirrortank.model DIR`; all three are command benches of the sign-off run.
`make model-set` runs the model bench at tt in the three bands and writes the parameter sets that the
sequencer's bench reads (model/tt/mirrortank_rnm_set.svh, committed, its command and commit in its
header); `make model-records` runs a duty-cycled burst train, band after band, and the output power
against supply in each band from the model (build/model-records/records.txt).
`make network` prints the output network's equations for each band; `make probes` regenerates the
stress save list after a cell changes; `python3 tools/results.py` prints the results table above from
a run's spec/ folder. CI (`.ci/run`) installs what it uses and calls `make test`.

## Tools it needs

- `signoff`, the machine's sign-off command: the project's sign-off. Its last line is the verdict, and
  only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on
  `signoff/pending`, which `make test` prints after the run.
- ngspice 45 with XSPICE d_cosim, Icarus Verilog (the sequencer inside the wake and sleep decks, and
  its bench), Yosys (a test checks that every sequencer output is a flop), SymbiYosys with yices (the
  sequencer's proof), OpenROAD and OpenROAD-flow-scripts at `$FLOW_HOME` (the sequencer's flow), Magic (the drawn core; signoff runs Magic,
  netgen and KLayout for its DRC, LVS and extraction), the sky130A kit under `$PDK_ROOT`, GNU make,
  and Python 3 with numpy, scikit-rf and pytest (matplotlib for `make plots`, KLayout's Python module
  for `make core-png`).

## Documents

- "mirrortank: datasheet" (doc/): pins, conditions of use, every row at every corner and band from the
  CI run, the schematic core, the model, sequencer and flow figures, the drawn core, what stays unmet
  (generated by tools/datasheet.py from its template and the run).
- "mirrortank: design notes" (doc/): each design failure met, its cause and its fix.
- "mirrortank: review table" (doc/): the review findings R1 to R22, the test or run that covers each,
  and whether it is built. "mirrortank: second design review" (doc/): the second review's cases.
- `signoff/pending`: every figure not met and every part not built yet, with its reason.
