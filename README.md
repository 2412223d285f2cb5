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
power-down bench (pdn) carries the junction fault, so that CI fits in an hour.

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
                              [bias_gen]  vgb (replica mirror), vcas, vsoff 0.7 vdd
                                 |
   en, band[1:0], clk --[seq]--[lvl_shift x 6]--> bias_en fc cas_en drv_en bank_a bank_b
        (vddd 1.8 V)    active <--
```

| block | file | what |
|---|---|---|
| in_match | cells/in_match.spice | 52 ohm poly shunt to an AC ground, 30 ohm stabilising series resistor |
| driver | cells/driver.spice | AC-coupled self-biased inverter and a tapered chain (L 0.5 um): stages 1-2 16/40 um, each on its own rail and header (a shared rail closed a loop at ss_cold), stage 3 72/180 um, last stage n 216 / p 270 um behind a 2.7 mm header and footer; the last stage is tri-stated and its output held at its running average until ON, its header and footer close together, so the gate does not step |
| pa_cell | cells/pa_cell.spice | cascode of two 2.25 mm nfet_g5v0d10v5, 20 pF gate coupling, 20 pF cascode decoupling (drawn) |
| bank_pri | cells/bank_pri.spice | fixed + bit a + bit b MIM sections; two series switches each, upper gate at vdd (drawn) |
| bank_sec | cells/bank_sec.spice | the same across the secondary; one switch each, off node charged to vsoff through a per-bit inverter; a 400 um gate-line buffer n device, so the port's swing does not bounce the gate line under vss (drawn) |
| trim_pri | cells/trim_pri.spice | the MIM trim beside bank_pri: three binary steps beside each section (f, a, b), each a bank_pri bit scaled down, on nine band-qualified lines (drawn) |
| trim_sec | cells/trim_sec.spice | the same beside bank_sec, each step a bank_sec bit scaled down (drawn) |
| xfmr | cells/xfmr.spice | L1, L2, k, each winding R = 2 pi f0 L / 8 for the band in use |
| bias_gen | cells/bias_gen.spice | replica mirror of the cell's device for vgb, with a 3400 um replica extension opened by degrees by a pnp Veb strength sensor (continuous in temperature, supply and process: no flag, no comparator, review R15); vcas from a replica stack at every corner on a 23 kohm foot, pulled down by a process sink and a cold, supply-rising sink (review R16); fast charge by a fourfold current and replica; vsoff 0.7 vdd from two dividers; RC power-down paths of 23 and 40 ns; keepers and inner-node capacitors against junction kicks |
| lvl_shift | cells/lvl_shift.spice | vddd to vdd, g5v0d10v5 only, output low with its input low or vddd absent; a 12 fF capacitor on the latch node against the input edge's kick |
| lvl_shift_trim | cells/lvl_shift_trim.spice | lvl_shift with one output inverter in place of its 5 pF buffer, for the trim's nine static lines into the trim cells' own inverters |
| seq | rtl/seq.sv | IDLE, LOAD, BIAS, CASC, ON at 32 MHz; band, tune, pwr and ramp latched only while idle, the nine trim lines decoded before their flops; the level code lvl stepped up after ON and down after en falls when a ramp is set (step 6); the kit's clock gate (dlclkp_1) stops every flop in power-down |
| mirrortank | cells/mirrortank.spice | the top level that every deck includes (never listed as a cell) |

## Results

Step 5's circuits (the trim, the redrawn core) are not yet in the table below. Its latest clean-clone CI
run (commit 7261bde, 2026-12-24, 4717 s with scratch simulations beside it) ended in SIGNOFF ERROR for the
macro (75 of 84 rows; its five wake runs at 1200 MHz stopped at the T/50 step, since mended to T/60 and not
rerun) and SIGNOFF FAIL for the core (open3_900_core at ff_hot and ff_cold, whose bench holds no trim
cells; loss_core 3 of 15 points over); both now stand on signoff/pending. The step's figures are in the design notes ("The MIM trim", "H3 at 700 MHz with the trimmed network", "The core redrawn for its
currents", "The trim's off switches at ss_cold and 3.6 V", "CI time") and on signoff/pending, read from
that run's report. The table, the datasheet's tables and the paragraph below are step 4's.

Figures from the clean-clone run of CI on commit d9ca7fe (`.ci/run` on 2026-12-23 with an empty HOME,
which runs `make test`: pytest (140 passed), then `signoff run signoff/mirrortank.toml` beside
`signoff run signoff/core.toml`; the whole run took 87 min 0 s on 8 cores, of which the macro's spec
stage 2106 s and its faults stage 3078 s), printed by `python3 tools/results.py` from that run's spec/
folder (generated; rerun it after a run that moves them). That run's verdict was SIGNOFF FAIL for the
macro: its pending list was the previous step's (rows met now were still on it, and the new misses were
not), and the fault replica_long_channel was not caught by the row it then named (bias_icell_mismatch:
the faulted bias's record is refused as not settled, an error rather than a fail). After the run, and
with nothing else changed, signoff/pending was set to exactly that run's nine failing rows, and that
fault now names h2_900 (sim pa tt/900 on a patched copy: -22.34 dBc against -25); CI was not run again
on this commit. Lock 2 of 2; the drawn core SIGNOFF PASS (DRC, LVS, extraction, its row, its fault).
Each cell is one corner; rows with several bands give 700 / 900 / 1200 MHz; mismatch rows give the
least and greatest of their samples. tt is 3.3 V, 27 C; ss_hot 3.0 V, 105 C; ss_cold 3.0 V, -40 C;
ff_cold 3.6 V, -40 C; ff_hot 3.6 V, 105 C; the rows between the corners sit in the column of the corner
whose models they use, at the temperature and supply their names give. The drawn core (pa_cell,
bank_pri, bank_sec) is simulated from its extracted netlist; the status reads "on the schematic"
because the other leaves are simulated from their schematics.

| row | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | status |
|---|---|---|---|---|---|---|---|
| psat_700: Saturated output power, 700 MHz | >= 16 dBm | 18.8 | 16.5 | 18.2 | 18.9 | 18.3 | met on the schematic |
| psat_900: Saturated output power, 900 MHz | >= 16 dBm | 18.7 | 16.4 | 18.2 | 19.2 | 18.7 | met on the schematic |
| psat_1200: Saturated output power, 1200 MHz | >= 16 dBm | 18.7 | 16.0 | 18.1 | 19.2 | 18.6 | met on the schematic |
| pae_700: Power-added efficiency at saturation, 700 MHz | >= 20 % | 24.3 | 17.6 | 22.2 | 23.4 | 20.4 | missed on the schematic |
| pae_900: Power-added efficiency at saturation, 900 MHz | >= 20 % | 24.2 | 17.6 | 22.4 | 26.6 | 22.6 | missed on the schematic |
| pae_1200: Power-added efficiency at saturation, 1200 MHz | >= 20 % | 23.4 | 17.7 | 22.9 | 25.6 | 21.9 | missed on the schematic |
| h2_700: Second harmonic at the port, 700 MHz | <= -25 dBc | -40.2 | -26.1 | -26.9 | -25.8 | -26.9 | met on the schematic |
| h2_900: Second harmonic at the port, 900 MHz | <= -25 dBc | -39.4 | -25.6 | -26.5 | -27.6 | -29.1 | met on the schematic |
| h2_1200: Second harmonic at the port, 1200 MHz | <= -25 dBc | -30.1 | -27.7 | -26.1 | -33.3 | -31.6 | met on the schematic |
| h3_700: Third harmonic at the port, 700 MHz | <= -20 dBc | -20.5 | -27.8 | -23.2 | -21.2 | -21.8 | met on the schematic |
| h3_900: Third harmonic at the port, 900 MHz | <= -20 dBc | -21.1 | -27.8 | -23.7 | -20.0 | -20.5 | met on the schematic |
| h3_1200: Third harmonic at the port, 1200 MHz | <= -20 dBc | -21.6 | -26.5 | -23.9 | -20.6 | -20.1 | met on the schematic |
| k_700: Least Rollet K, 300 kHz to 6 GHz, 700 MHz band | >= 1 | 1.18e+07 | 1.31e+07 | 1.59e+07 | 2.13e+08 | 8.95e+06 | met on the schematic |
| k_900: Least Rollet K, 300 kHz to 6 GHz, 900 MHz band | >= 1 | 7.38e+06 | 8.73e+06 | 9.64e+06 | 1.18e+08 | 5.91e+06 | met on the schematic |
| k_1200: Least Rollet K, 300 kHz to 6 GHz, 1200 MHz band | >= 1 | 3.79e+06 | 4.23e+06 | 4.58e+06 | 5.39e+07 | 3.33e+06 | met on the schematic |
| b1_700: Least stability measure B1, 300 kHz to 6 GHz, 700 MHz band | >= 0 | 0.00843 | 0.0117 | 0.00738 | 0.00658 | 0.00987 | met on the schematic |
| b1_900: Least stability measure B1, 300 kHz to 6 GHz, 900 MHz band | >= 0 | 0.0117 | 0.015 | 0.0102 | 0.0101 | 0.0136 | met on the schematic |
| b1_1200: Least stability measure B1, 300 kHz to 6 GHz, 1200 MHz band | >= 0 | 0.0137 | 0.0105 | 0.0115 | 0.0174 | 0.0166 | met on the schematic |
| short2_700: Drain impedance at 2 f0 over that at f0, 700 MHz | <= 0.25 | 0.105 | 0.154 | 0.147 | 0.0976 | 0.106 | met on the schematic |
| short2_900: Drain impedance at 2 f0 over that at f0, 900 MHz | <= 0.25 | 0.141 | 0.195 | 0.188 | 0.113 | 0.127 | met on the schematic |
| short2_1200: Drain impedance at 2 f0 over that at f0, 1200 MHz | <= 0.25 | 0.2 | 0.242 | 0.242 | 0.161 | 0.176 | met on the schematic |
| open3_700: Drain impedance at 3 f0 over that at 2 f0, 700 MHz | >= 3 | 4.47 | 3.51 | 3.88 | 4.69 | 4.12 | met on the schematic |
| open3_900: Drain impedance at 3 f0 over that at 2 f0, 900 MHz | >= 3 | 4.12 | 3.35 | 3.55 | 4.68 | 4.12 | met on the schematic |
| open3_1200: Drain impedance at 3 f0 over that at 2 f0, 1200 MHz | >= 3 | 4.20 | 3.64 | 3.67 | 4.54 | 4.46 | met on the schematic |
| stress_700: Worst device voltage over its rating, 700 MHz at full drive | <= 1 | 0.714 | 0.652 | 0.651 | 0.955 | 0.848 | met on the schematic |
| stress_900: Worst device voltage over its rating, 900 MHz at full drive | <= 1 | 0.867 | 0.7 | 0.792 | 0.956 | 0.906 | met on the schematic |
| stress_1200: Worst device voltage over its rating, 1200 MHz at full drive | <= 1 | 0.873 | 0.701 | 0.804 | 0.946 | 0.912 | met on the schematic |
| stress_wake: Worst device voltage over its rating, through wake-up and power-down, every band | <= 1 | 0.814 / 0.865 / 0.871 | 0.705 / 0.7 / 0.699 | 0.743 / 0.792 / 0.804 | 0.996 / 0.984 / 0.998 | 0.873 / 0.9 / 0.894 | met on the schematic |
| stress_sleep: Worst device voltage over its rating, powered down with full drive applied, every band | <= 1 | 0.814 / 0.75 / 0.675 | 0.705 / 0.668 / 0.615 | 0.744 / 0.693 / 0.612 | 0.915 / 0.832 / 0.731 | 0.874 / 0.804 / 0.734 | met on the schematic |
| wake_900: Wake-up time, enable edge to envelope within 1 dB of settled, 900 MHz | <= 1 us | 0.454 | 0.525 | 0.48 | 0.451 | 0.485 | met on the schematic |
| sleep_current: Power-down supply current | <= 5 uA |  |  |  |  | 0.197 / 0.376 / 0.477 | met on the schematic |
| supply_power: Supply power, 900 MHz, full drive | <= 360 mW | 299 |  |  |  |  | met on the schematic |
| model_pout: Model output power against the transistors, 900 MHz | <= 1 dB |  |  |  |  |  | not measured |
| seq_failures: Failed checks in the sequencer's bench and proof | <= 0 | 0 |  |  |  |  | met |
| seq_band_hold: Band changes applied while the sequencer reports active | <= 0 | 0 |  |  |  |  | met |
| flow_setup: Sequencer setup slack after routing, worst of slow and fast corners | >= 0 ns | 26.9 |  |  |  |  | met |
| flow_hold: Sequencer hold slack after routing, worst of slow and fast corners | >= 0 ns | 0.0585 |  |  |  |  | met |
| flow_drc: Sequencer layout DRC violations | <= 0 | 0 |  |  |  |  | met |
| s11_700: Input return loss at f0, 700 MHz band | <= -10 dB | -24.0 | -17.8 | -22.5 | -18.8 | -22.5 | met on the schematic (stretch) |
| s11_900: Input return loss at f0, 900 MHz band | <= -10 dB | -25.4 | -18.0 | -23.2 | -19.3 | -23.9 | met on the schematic (stretch) |
| s11_1200: Input return loss at f0, 1200 MHz band | <= -10 dB | -26.7 | -18.1 | -23.7 | -19.7 | -25.1 | met on the schematic (stretch) |
| pae30_900: Power-added efficiency at saturation, 900 MHz, typical | >= 30 % | 24.2 |  |  |  |  | missed on the schematic (stretch) |
| kzero_low: Shift of the 2 f0 zero with k 10% low, 900 MHz | report % | -12.0 |  |  |  |  | measured on the schematic (stretch) |
| kzero_high: Shift of the 2 f0 zero with k 10% high, 900 MHz | report % | 22.2 |  |  |  |  | measured on the schematic (stretch) |
| kpole_low: Shift of the 3 f0 pole with k 10% low, 900 MHz | report % | -15.1 |  |  |  |  | measured on the schematic (stretch) |
| kpole_high: Shift of the 3 f0 pole with k 10% high, 900 MHz | report % | 27.9 |  |  |  |  | measured on the schematic (stretch) |
| vgb_offset_ff_hot: Gate mean against the bias replica at full drive, ff_hot | >= -10 and <= 10 mV |  |  |  |  | 0.042 / 0.0294 / 0.0538 | met on the schematic |
| gate_step: Gate mean's largest per-cycle excursion in the 150 ns after drv_en rises | <= 50 mV | 259 / 417 / 257 | 446 / 226 / 190 | 308 / 581 / 196 | 406 / 415 / 585 | 270 / 384 / 207 | missed on the schematic |
| seq_model_wake: Wake-up on the model's envelope with the sequencer, every band, random en and band timing | <= 1000 ns | 675 |  |  |  |  | met |
| model_pout_bands: Model output power against the transistors, 700 and 1200 MHz | <= 1 dB |  |  |  |  |  | not measured |
| model_pout_vdd36: Model output power against the transistors at vdd 3.6 V, characterised at the corner's own supply, 900 MHz | <= 1 dB | 0.0259 | 0.674 | 0.0772 |  |  | met on the schematic |
| model_pout_vdd30: Model output power against the transistors at vdd 3.0 V, characterised at the corner's own supply, 900 MHz | <= 1 dB |  |  |  |  |  | not measured |
| soff_err: Secondary bank's off nodes against vsoff when drv_en rises (bands with a bit off) | <= 100 mV | 12.8 / 20.5 | 36.7 / 50.0 | 25.9 / 38.4 | 1.75 / 4.84 | 5.11 / 9.67 | met on the schematic |
| wake_long_900: Wake-up against the level of a burst of over 10 us, 900 MHz | <= 1 us | 0.453 |  |  |  |  | met on the schematic |
| wake_ss_cold_vdd36: Wake-up at ss_cold with vdd 3.6 V (the level shifters' hardest flip), 900 MHz | <= 1 us |  |  | 0.451 |  |  | met on the schematic |
| stress_wake_ss_cold_vdd36: Stress over wake-up and power-down at ss_cold with vdd 3.6 V, 900 MHz | <= 1 |  |  | 0.968 |  |  | met on the schematic |
| stress_sleep_late: Stress over power-up with vddd rising after vdd, en low, drive applied | <= 1 | 0.811 / 0.748 / 0.661 | 0.702 / 0.665 / 0.602 | 0.741 / 0.691 / 0.601 | 0.912 / 0.829 / 0.721 | 0.87 / 0.803 / 0.721 | met on the schematic |
| idd_sleep_late: Power-down current after vddd rose after vdd (ff_hot) | <= 5 uA |  |  |  |  | 0.162 / 0.34 / 0.442 | met on the schematic |
| bias_icell_mismatch: Cell and bias current at no drive, 20 mismatch samples, tt | >= 22.9 and <= 42.5 mA | 29.3..31.2 (20) |  |  |  |  | met on the schematic |
| bias_idq_mismatch: Supply current at no drive, 20 mismatch samples, tt | <= 57.4 mA | 33.5..35.9 (20) |  |  |  |  | met on the schematic |
| bias_vgb_mismatch: Gate bias at no drive, 20 mismatch samples, tt | >= 0.95 and <= 1.16 V | 1.05..1.06 (20) |  |  |  |  | met on the schematic |
| psat_900_mismatch: Saturated output power, 900 MHz, 3 mismatch samples, tt | >= 16 dBm | 18.7..18.7 (3) |  |  |  |  | met on the schematic |
| h2_900_mismatch: Second harmonic at the port, 900 MHz, 3 mismatch samples, tt | <= -25 dBc | -40.0..-38.3 (3) |  |  |  |  | met on the schematic |
| psat_tt_105c_3v0: Saturated output power, tt at 3.0 V and 105 C, every band | >= 16 dBm | 17.1 / 16.9 / 16.6 |  |  |  |  | met on the schematic |
| pae_tt_105c_3v0: Power-added efficiency at saturation, tt at 3.0 V and 105 C, every band | >= 20 % | 21.7 / 21.2 / 20.1 |  |  |  |  | met on the schematic |
| h2_tt_105c_3v0: Second harmonic at the port, tt at 3.0 V and 105 C, every band | <= -25 dBc | -35.2 / -35.0 / -38.7 |  |  |  |  | met on the schematic |
| h3_tt_105c_3v0: Third harmonic at the port, tt at 3.0 V and 105 C, every band | <= -20 dBc | -23.2 / -23.6 / -23.5 |  |  |  |  | met on the schematic |
| stress_tt_105c_3v0: Worst device voltage over its rating, at full drive, tt at 3.0 V and 105 C, every band | <= 1 | 0.65 / 0.728 / 0.726 |  |  |  |  | met on the schematic |
| psat_tt_m40c_3v6: Saturated output power, tt at 3.6 V and -40 C, every band | >= 16 dBm | 19.8 / 19.8 / 19.8 |  |  |  |  | met on the schematic |
| pae_tt_m40c_3v6: Power-added efficiency at saturation, tt at 3.6 V and -40 C, every band | >= 20 % | 25.4 / 25.4 / 24.5 |  |  |  |  | met on the schematic |
| h2_tt_m40c_3v6: Second harmonic at the port, tt at 3.6 V and -40 C, every band | <= -25 dBc | -36.3 / -35.0 / -29.2 |  |  |  |  | met on the schematic |
| h3_tt_m40c_3v6: Third harmonic at the port, tt at 3.6 V and -40 C, every band | <= -20 dBc | -19.9 / -20.1 / -20.6 |  |  |  |  | missed on the schematic |
| stress_tt_m40c_3v6: Worst device voltage over its rating, at full drive, tt at 3.6 V and -40 C, every band | <= 1 | 0.899 / 0.981 / 0.991 |  |  |  |  | met on the schematic |
| psat_ff_40c_3v0: Saturated output power, ff at 3.0 V and 40 C (ff_hot's models, MIM low), every band | >= 16 dBm |  |  |  |  | 17.0 / 17.2 / 17.2 | met on the schematic |
| pae_ff_40c_3v0: Power-added efficiency at saturation, ff at 3.0 V and 40 C (ff_hot's models, MIM low), every band | >= 20 % |  |  |  |  | 21.7 / 24.1 / 23.7 | met on the schematic |
| h2_ff_40c_3v0: Second harmonic at the port, ff at 3.0 V and 40 C (ff_hot's models, MIM low), every band | <= -25 dBc |  |  |  |  | -25.5 / -28.2 / -35.3 | met on the schematic |
| h3_ff_40c_3v0: Third harmonic at the port, ff at 3.0 V and 40 C (ff_hot's models, MIM low), every band | <= -20 dBc |  |  |  |  | -21.4 / -20.6 / -20.6 | met on the schematic |
| stress_ff_40c_3v0: Worst device voltage over its rating, at full drive, ff at 3.0 V and 40 C (ff_hot's models, MIM low), every band | <= 1 |  |  |  |  | 0.678 / 0.763 / 0.757 | met on the schematic |
| jfwd_pa: Largest junction forward bias (MOS source or drain against its body, n-well against the substrate), at full drive, every band | <= 0.4 V | 0.272 / 0.365 / 0.269 | 0.262 / 0.336 / 0.25 | 0.255 / 0.331 / 0.232 | 0.183 / 0.241 / 0.218 | 0.213 / 0.328 / 0.295 | met on the schematic |
| jfwd_wake: Largest junction forward bias (MOS source or drain against its body, n-well against the substrate), through wake-up and power-down, every band | <= 0.4 V | 0.312 / 0.366 / 0.266 | 0.281 / 0.336 / 0.281 | 0.254 / 0.332 / 0.346 | 0.353 / 0.295 / 0.343 | 0.302 / 0.328 / 0.285 | met on the schematic |
| jfwd_sleep: Largest junction forward bias (MOS source or drain against its body, n-well against the substrate), powered down with full drive applied, every band | <= 0.4 V | 0.312 / 0.224 / 0.114 | 0.195 / 0.159 / 0.107 | 0.214 / 0.161 / 0.0944 | 0.353 / 0.192 / 0.117 | 0.302 / 0.194 / 0.114 | met on the schematic |
| psat_ff_10c_3v6: Saturated output power, ff at 3.6 V and 10 C (ff_cold's models, MIM low), where the cold-fast flag of steps 1-3 tripped, every band | >= 16 dBm |  |  |  | 18.5 / 18.9 / 18.9 |  | met on the schematic |
| pae_ff_10c_3v6: Power-added efficiency at saturation, ff at 3.6 V and 10 C (ff_cold's models, MIM low), where the cold-fast flag of steps 1-3 tripped, every band | >= 20 % |  |  |  | 21.1 / 24.3 / 23.5 |  | met on the schematic |
| h2_ff_10c_3v6: Second harmonic at the port, ff at 3.6 V and 10 C (ff_cold's models, MIM low), where the cold-fast flag of steps 1-3 tripped, every band | <= -25 dBc |  |  |  | -27.9 / -29.3 / -33.6 |  | met on the schematic |
| h3_ff_10c_3v6: Third harmonic at the port, ff at 3.6 V and 10 C (ff_cold's models, MIM low), where the cold-fast flag of steps 1-3 tripped, every band | <= -20 dBc |  |  |  | -21.5 / -20.2 / -19.9 |  | missed on the schematic |
| stress_ff_10c_3v6: Worst device voltage over its rating, at full drive, ff at 3.6 V and 10 C (ff_cold's models, MIM low), where the cold-fast flag of steps 1-3 tripped, every band | <= 1 |  |  |  | 0.94 / 0.933 / 0.934 |  | met on the schematic |
| psat_tt_20c_3v6: Saturated output power, tt at 3.6 V and 20 C, where the hot-fast flag of steps 1-3 tripped, every band | >= 16 dBm | 19.5 / 19.6 / 19.5 |  |  |  |  | met on the schematic |
| pae_tt_20c_3v6: Power-added efficiency at saturation, tt at 3.6 V and 20 C, where the hot-fast flag of steps 1-3 tripped, every band | >= 20 % | 24.5 / 24.4 / 23.7 |  |  |  |  | met on the schematic |
| h2_tt_20c_3v6: Second harmonic at the port, tt at 3.6 V and 20 C, where the hot-fast flag of steps 1-3 tripped, every band | <= -25 dBc | -39.3 / -37.8 / -29.9 |  |  |  |  | met on the schematic |
| h3_tt_20c_3v6: Third harmonic at the port, tt at 3.6 V and 20 C, where the hot-fast flag of steps 1-3 tripped, every band | <= -20 dBc | -20.3 / -20.6 / -21.1 |  |  |  |  | met on the schematic |
| stress_tt_20c_3v6: Worst device voltage over its rating, at full drive, tt at 3.6 V and 20 C, where the hot-fast flag of steps 1-3 tripped, every band | <= 1 | 0.83 / 0.956 / 0.966 |  |  |  |  | met on the schematic |

Missed in that run: PAE at ss_hot in every band (17.6-17.7 %); the gate step (190-585 mV); H3 at tt,
3.6 V, -40 C, 700 MHz (-19.87 dBc) and at ff, 3.6 V, 10 C, 1200 MHz (-19.95 dBc), three attempts each
(design notes, "H3 at two points between the corners after the merge"); and the model rows at ff_cold,
whose gate run the model bench refused as not settled (design notes, "The gate's mean at ff_cold
recovers slowly"). Each is on `signoff/pending` with its reason. Met now that step 4's first CI run
missed: Rollet K at ss_cold (the driver's split rails), psat_1200 at ss_hot (16.01 dBm), h2_1200 and
short2_1200 at ss_cold, the wake's stress at ss_cold and 3.6 V, PAE at tt, 3.0 V, 105 C, 1200 MHz
(20.15 %), and every row at tt, 3.6 V, -40 C and ff, 3.0 V, 40 C but the H3 above (the continuous
bias laws).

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
cell's parallel fingers merged by tools/merge_fingers.py); `make core-png` draws doc/img/core.png.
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
