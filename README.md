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

Step 4 (the rows across the whole domain, review R15 to R22) is built in part: the specification's pa
limits run as the project's rows at five points between and beside the corners (tt at 3.0 V and
105 C, tt at 3.6 V and -40 C, ff at 3.0 V and 40 C, ff at 3.6 V and 10 C, tt at 3.6 V and 20 C) in
every band; every junction's forward bias is a figure (jfwd_v) with rows on pa, wake and sleep; the
model is judged at the far end of the supply from its characterisation; the driver swings the gate
at 1200 MHz hot and at 3.0 V. The bias keeps its two one-step corner flags: three scratch tries at
continuous laws missed the corner study's curve, and the rows between the corners that they fail are
on `signoff/pending` (design notes, "The bias steps between the corners").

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
| driver | cells/driver.spice | AC-coupled self-biased inverter and a tapered chain (L 0.5 um): stages 1-2 16/40 um, stage 3 72/180 um, last stage n 216 / p 270 um behind a 2.7 mm header and footer; the last stage is tri-stated and its output held at its running average until ON, its header and footer close together, so the gate does not step |
| pa_cell | cells/pa_cell.spice | cascode of two 2.25 mm nfet_g5v0d10v5, 20 pF gate coupling, 20 pF cascode decoupling (drawn) |
| bank_pri | cells/bank_pri.spice | fixed + bit a + bit b MIM sections; two series switches each, upper gate at vdd (drawn) |
| bank_sec | cells/bank_sec.spice | the same across the secondary; one switch each, off node charged to vsoff through a per-bit inverter; a 400 um gate-line buffer n device, so the port's swing does not bounce the gate line under vss (drawn) |
| xfmr | cells/xfmr.spice | L1, L2, k, each winding R = 2 pi f0 L / 8 for the band in use |
| bias_gen | cells/bias_gen.spice | replica mirror of the cell's device for vgb with two corner flags (cold-fast, hot-fast; one-step comparators, not latched: review R15, R16 open), vcas from a replica stack at the fast corners, fast charge by a fourfold current and replica; vsoff 0.7 vdd from two dividers; RC power-down paths of 23 and 40 ns; keepers and inner-node capacitors against junction kicks |
| lvl_shift | cells/lvl_shift.spice | vddd to vdd, g5v0d10v5 only, output low with its input low or vddd absent; a 12 fF capacitor on the latch node against the input edge's kick |
| seq | rtl/seq.sv | IDLE, LOAD, BIAS, CASC, ON at 32 MHz; band latched only while idle; the kit's clock gate (dlclkp_1) stops every flop in power-down |
| mirrortank | cells/mirrortank.spice | the top level that every deck includes (never listed as a cell) |

## Results

Figures from the clean-clone run of CI on the circuits of this commit (`.ci/run` on 2026-12-23 on
commit ba5b004, which runs `make test`: pytest (140 passed), then `signoff run signoff/mirrortank.toml`
beside `signoff run signoff/core.toml`; the whole run took 77 min 8 s on 8 cores, beside a helper's
simulations), printed by `python3 tools/results.py` from that run's spec/ folder (generated; rerun it
after a run that moves them). That run's verdict was SIGNOFF FAIL for the macro, because its pending
list lacked five rows it missed (psat_1200 at ss_hot; h2_1200, the three k rows, short2_1200 and
stress_wake_ss_cold_vdd36 at ss_cold); the pending list of this commit holds all seventeen misses, and
CI was not run again on it. Faults 4 of 4 caught; lock 2 of 2; the drawn core SIGNOFF PASS. Each cell
is one corner; rows with several bands give 700 / 900 / 1200 MHz; mismatch rows give the least and
greatest of their samples. tt is 3.3 V, 27 C; ss_hot 3.0 V, 105 C; ss_cold 3.0 V, -40 C; ff_cold
3.6 V, -40 C; ff_hot 3.6 V, 105 C; the rows between the corners sit in the column of the corner whose
models they use, at the temperature and supply their names give. The drawn core (pa_cell, bank_pri,
bank_sec) is simulated from its extracted netlist; the status reads "on the schematic" because the
other leaves are simulated from their schematics.

| row | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | status |
|---|---|---|---|---|---|---|---|
| psat_700: Saturated output power, 700 MHz | >= 16 dBm | 18.9 | 16.6 | 18.3 | 18.8 | 18.5 | met on the schematic |
| psat_900: Saturated output power, 900 MHz | >= 16 dBm | 18.8 | 16.4 | 18.2 | 19.2 | 18.7 | met on the schematic |
| psat_1200: Saturated output power, 1200 MHz | >= 16 dBm | 18.7 | 15.9 | 18.2 | 19.2 | 18.7 | missed on the schematic |
| pae_700: Power-added efficiency at saturation, 700 MHz | >= 20 % | 24.6 | 17.7 | 22.2 | 23.5 | 20.9 | missed on the schematic |
| pae_900: Power-added efficiency at saturation, 900 MHz | >= 20 % | 24.0 | 17.5 | 22.2 | 26.7 | 22.8 | missed on the schematic |
| pae_1200: Power-added efficiency at saturation, 1200 MHz | >= 20 % | 22.6 | 17.2 | 22.4 | 25.6 | 22.1 | missed on the schematic |
| h2_700: Second harmonic at the port, 700 MHz | <= -25 dBc | -38.6 | -26.0 | -26.6 | -25.8 | -25.8 | met on the schematic |
| h2_900: Second harmonic at the port, 900 MHz | <= -25 dBc | -34.4 | -25.8 | -26.0 | -27.5 | -28.8 | met on the schematic |
| h2_1200: Second harmonic at the port, 1200 MHz | <= -25 dBc | -25.7 | -27.7 | -24.8 | -33.2 | -34.5 | missed on the schematic |
| h3_700: Third harmonic at the port, 700 MHz | <= -20 dBc | -20.6 | -28.0 | -23.3 | -21.6 | -21.8 | met on the schematic |
| h3_900: Third harmonic at the port, 900 MHz | <= -20 dBc | -21.4 | -28.0 | -23.9 | -20.4 | -20.6 | met on the schematic |
| h3_1200: Third harmonic at the port, 1200 MHz | <= -20 dBc | -22.6 | -26.9 | -24.4 | -20.8 | -20.4 | met on the schematic |
| k_700: Least Rollet K, 300 kHz to 6 GHz, 700 MHz band | >= 1 | 6226 | 3.6e+04 | -77.2 | 1.29e+04 | 5.57e+04 | missed on the schematic |
| k_900: Least Rollet K, 300 kHz to 6 GHz, 900 MHz band | >= 1 | 8074 | 4.67e+04 | -112 | 1.71e+04 | 6.37e+04 | missed on the schematic |
| k_1200: Least Rollet K, 300 kHz to 6 GHz, 1200 MHz band | >= 1 | 1.08e+04 | 6.22e+04 | -205 | 2.28e+04 | 7.16e+04 | missed on the schematic |
| b1_700: Least stability measure B1, 300 kHz to 6 GHz, 700 MHz band | >= 0 | 0.00838 | 0.0116 | 0.00733 | 0.00654 | 0.00981 | met on the schematic |
| b1_900: Least stability measure B1, 300 kHz to 6 GHz, 900 MHz band | >= 0 | 0.0115 | 0.0148 | 0.0101 | 0.01 | 0.0135 | met on the schematic |
| b1_1200: Least stability measure B1, 300 kHz to 6 GHz, 1200 MHz band | >= 0 | 0.0135 | 0.0103 | 0.0113 | 0.017 | 0.0163 | met on the schematic |
| short2_700: Drain impedance at 2 f0 over that at f0, 700 MHz | <= 0.25 | 0.11 | 0.157 | 0.151 | 0.0985 | 0.108 | met on the schematic |
| short2_900: Drain impedance at 2 f0 over that at f0, 900 MHz | <= 0.25 | 0.148 | 0.2 | 0.195 | 0.115 | 0.13 | met on the schematic |
| short2_1200: Drain impedance at 2 f0 over that at f0, 1200 MHz | <= 0.25 | 0.211 | 0.25 | 0.253 | 0.163 | 0.181 | missed on the schematic |
| open3_700: Drain impedance at 3 f0 over that at 2 f0, 700 MHz | >= 3 | 4.42 | 3.49 | 3.86 | 4.73 | 4.12 | met on the schematic |
| open3_900: Drain impedance at 3 f0 over that at 2 f0, 900 MHz | >= 3 | 4.06 | 3.33 | 3.52 | 4.76 | 4.12 | met on the schematic |
| open3_1200: Drain impedance at 3 f0 over that at 2 f0, 1200 MHz | >= 3 | 4.06 | 3.60 | 3.63 | 4.65 | 4.46 | met on the schematic |
| stress_700: Worst device voltage over its rating, 700 MHz at full drive | <= 1 | 0.716 | 0.653 | 0.651 | 0.945 | 0.825 | met on the schematic |
| stress_900: Worst device voltage over its rating, 900 MHz at full drive | <= 1 | 0.87 | 0.702 | 0.794 | 0.947 | 0.905 | met on the schematic |
| stress_1200: Worst device voltage over its rating, 1200 MHz at full drive | <= 1 | 0.876 | 0.751 | 0.85 | 0.935 | 0.903 | met on the schematic |
| stress_wake: Worst device voltage over its rating, through wake-up and power-down, every band | <= 1 | 0.813 / 0.87 / 0.876 | 0.705 / 0.701 / 0.698 | 0.743 / 0.849 / 0.808 | 0.956 / 0.949 / 0.941 | 0.873 / 0.907 / 0.906 | met on the schematic |
| stress_sleep: Worst device voltage over its rating, powered down with full drive applied, every band | <= 1 | 0.813 / 0.75 / 0.675 | 0.705 / 0.667 / 0.615 | 0.743 / 0.693 / 0.612 | 0.914 / 0.831 / 0.731 | 0.873 / 0.803 / 0.73 | met on the schematic |
| wake_900: Wake-up time, enable edge to envelope within 1 dB of settled, 900 MHz | <= 1 us | 0.45 | 0.453 | 0.45 | 0.451 | 0.451 | met on the schematic |
| sleep_current: Power-down supply current | <= 5 uA |  |  |  |  | 0.199 / 0.377 / 0.478 | met on the schematic |
| supply_power: Supply power, 900 MHz, full drive | <= 360 mW | 307 |  |  |  |  | met on the schematic |
| model_pout: Model output power against the transistors, 900 MHz | <= 1 dB | 0.0886 | 0.16 | 0.081 | 0.0972 | 0.0404 | met on the schematic |
| seq_failures: Failed checks in the sequencer's bench and proof | <= 0 | 0 |  |  |  |  | met |
| seq_band_hold: Band changes applied while the sequencer reports active | <= 0 | 0 |  |  |  |  | met |
| flow_setup: Sequencer setup slack after routing, worst of slow and fast corners | >= 0 ns | 26.9 |  |  |  |  | met |
| flow_hold: Sequencer hold slack after routing, worst of slow and fast corners | >= 0 ns | 0.0585 |  |  |  |  | met |
| flow_drc: Sequencer layout DRC violations | <= 0 | 0 |  |  |  |  | met |
| s11_700: Input return loss at f0, 700 MHz band | <= -10 dB | -24.8 | -17.9 | -22.9 | -19.2 | -23.1 | met on the schematic (stretch) |
| s11_900: Input return loss at f0, 900 MHz band | <= -10 dB | -26.2 | -18.0 | -23.4 | -19.6 | -24.4 | met on the schematic (stretch) |
| s11_1200: Input return loss at f0, 1200 MHz band | <= -10 dB | -27.3 | -18.1 | -23.8 | -20.0 | -25.6 | met on the schematic (stretch) |
| pae30_900: Power-added efficiency at saturation, 900 MHz, typical | >= 30 % | 24.0 |  |  |  |  | missed on the schematic (stretch) |
| kzero_low: Shift of the 2 f0 zero with k 10% low, 900 MHz | report % | -12.0 |  |  |  |  | measured on the schematic (stretch) |
| kzero_high: Shift of the 2 f0 zero with k 10% high, 900 MHz | report % | 22.2 |  |  |  |  | measured on the schematic (stretch) |
| kpole_low: Shift of the 3 f0 pole with k 10% low, 900 MHz | report % | -15.1 |  |  |  |  | measured on the schematic (stretch) |
| kpole_high: Shift of the 3 f0 pole with k 10% high, 900 MHz | report % | 27.8 |  |  |  |  | measured on the schematic (stretch) |
| vgb_offset_ff_hot: Gate mean against the bias replica at full drive, ff_hot | >= -10 and <= 10 mV |  |  |  |  | 0.0467 / 0.0319 / 0.00861 | met on the schematic |
| gate_step: Gate mean's largest per-cycle excursion in the 150 ns after drv_en rises | <= 50 mV | 220 / 324 / 324 | 460 / 222 / 182 | 283 / 546 / 253 | 91.9 / 88.7 / 311 | 201 / 267 / 297 | missed on the schematic |
| seq_model_wake: Wake-up on the model's envelope with the sequencer, every band, random en and band timing | <= 1000 ns | 471 |  |  |  |  | met |
| model_pout_bands: Model output power against the transistors, 700 and 1200 MHz | <= 1 dB | 0.0425 / 0.127 | 0.0987 / 0.29 | 0.0654 / 0.105 | 0.079 / 0.168 | 0.00131 / 0.0895 | met on the schematic |
| model_pout_vdd36: Model output power against the transistors at vdd 3.6 V, characterised at the corner's own supply, 900 MHz | <= 1 dB | 0.248 | 0.211 | 0.283 |  |  | met on the schematic |
| model_pout_vdd30: Model output power against the transistors at vdd 3.0 V, characterised at the corner's own supply, 900 MHz | <= 1 dB | 0.314 |  |  | 0.218 | 0.437 | met on the schematic |
| soff_err: Secondary bank's off nodes against vsoff when drv_en rises (bands with a bit off) | <= 100 mV | 14.3 / 21.5 | 38.5 / 51.0 | 27.2 / 39.0 | 2.98 / 5.85 | 6.90 / 11.0 | met on the schematic |
| wake_long_900: Wake-up against the level of a burst of over 10 us, 900 MHz | <= 1 us | 0.45 |  |  |  |  | met on the schematic |
| wake_ss_cold_vdd36: Wake-up at ss_cold with vdd 3.6 V (the level shifters' hardest flip), 900 MHz | <= 1 us |  |  | 0.45 |  |  | met on the schematic |
| stress_wake_ss_cold_vdd36: Stress over wake-up and power-down at ss_cold with vdd 3.6 V, 900 MHz | <= 1 |  |  | 1.01 |  |  | missed on the schematic |
| stress_sleep_late: Stress over power-up with vddd rising after vdd, en low, drive applied | <= 1 | 0.81 / 0.747 / 0.661 | 0.702 / 0.665 / 0.602 | 0.741 / 0.69 / 0.601 | 0.91 / 0.829 / 0.721 | 0.87 / 0.802 / 0.721 | met on the schematic |
| idd_sleep_late: Power-down current after vddd rose after vdd (ff_hot) | <= 5 uA |  |  |  |  | 0.164 / 0.343 / 0.444 | met on the schematic |
| bias_icell_mismatch: Cell and bias current at no drive, 20 mismatch samples, tt | >= 22.9 and <= 42.5 mA | 31.2..34.0 (20) |  |  |  |  | met on the schematic |
| bias_idq_mismatch: Supply current at no drive, 20 mismatch samples, tt | <= 57.4 mA | 37.4..49.2 (20) |  |  |  |  | met on the schematic |
| bias_vgb_mismatch: Gate bias at no drive, 20 mismatch samples, tt | >= 0.95 and <= 1.16 V | 1.05..1.06 (20) |  |  |  |  | met on the schematic |
| psat_900_mismatch: Saturated output power, 900 MHz, 3 mismatch samples, tt | >= 16 dBm | 18.8..18.8 (3) |  |  |  |  | met on the schematic |
| h2_900_mismatch: Second harmonic at the port, 900 MHz, 3 mismatch samples, tt | <= -25 dBc | -35.0..-33.9 (3) |  |  |  |  | met on the schematic |
| psat_tt_105c_3v0: Saturated output power, tt at 3.0 V and 105 C, every band | >= 16 dBm | 17.1 / 17.0 / 16.6 |  |  |  |  | met on the schematic |
| pae_tt_105c_3v0: Power-added efficiency at saturation, tt at 3.0 V and 105 C, every band | >= 20 % | 21.9 / 21.2 / 19.6 |  |  |  |  | missed on the schematic |
| h2_tt_105c_3v0: Second harmonic at the port, tt at 3.0 V and 105 C, every band | <= -25 dBc | -35.7 / -37.0 / -34.2 |  |  |  |  | met on the schematic |
| h3_tt_105c_3v0: Third harmonic at the port, tt at 3.0 V and 105 C, every band | <= -20 dBc | -23.4 / -23.9 / -24.2 |  |  |  |  | met on the schematic |
| stress_tt_105c_3v0: Worst device voltage over its rating, at full drive, tt at 3.0 V and 105 C, every band | <= 1 | 0.651 / 0.729 / 0.764 |  |  |  |  | met on the schematic |
| psat_tt_m40c_3v6: Saturated output power, tt at 3.6 V and -40 C, every band | >= 16 dBm | 20.2 / 20.2 / 20.2 |  |  |  |  | met on the schematic |
| pae_tt_m40c_3v6: Power-added efficiency at saturation, tt at 3.6 V and -40 C, every band | >= 20 % | 26.0 / 25.4 / 23.7 |  |  |  |  | met on the schematic |
| h2_tt_m40c_3v6: Second harmonic at the port, tt at 3.6 V and -40 C, every band | <= -25 dBc | -29.6 / -26.9 / -21.5 |  |  |  |  | missed on the schematic |
| h3_tt_m40c_3v6: Third harmonic at the port, tt at 3.6 V and -40 C, every band | <= -20 dBc | -19.0 / -19.9 / -21.4 |  |  |  |  | missed on the schematic |
| stress_tt_m40c_3v6: Worst device voltage over its rating, at full drive, tt at 3.6 V and -40 C, every band | <= 1 | 0.78 / 1.02 / 1.03 |  |  |  |  | missed on the schematic |
| psat_ff_40c_3v0: Saturated output power, ff at 3.0 V and 40 C (ff_hot's models, MIM low), every band | >= 16 dBm |  |  |  |  | 17.8 / 17.8 / 17.6 | met on the schematic |
| pae_ff_40c_3v0: Power-added efficiency at saturation, ff at 3.0 V and 40 C (ff_hot's models, MIM low), every band | >= 20 % |  |  |  |  | 24.1 / 25.0 / 23.3 | met on the schematic |
| h2_ff_40c_3v0: Second harmonic at the port, ff at 3.0 V and 40 C (ff_hot's models, MIM low), every band | <= -25 dBc |  |  |  |  | -23.1 / -27.7 / -27.8 | missed on the schematic |
| h3_ff_40c_3v0: Third harmonic at the port, ff at 3.0 V and 40 C (ff_hot's models, MIM low), every band | <= -20 dBc |  |  |  |  | -18.8 / -19.5 / -20.9 | missed on the schematic |
| stress_ff_40c_3v0: Worst device voltage over its rating, at full drive, ff at 3.0 V and 40 C (ff_hot's models, MIM low), every band | <= 1 |  |  |  |  | 0.641 / 0.788 / 0.781 | met on the schematic |
| jfwd_pa: Largest junction forward bias (MOS source or drain against its body, n-well against the substrate), at full drive, every band | <= 0.4 V | 0.279 / 0.376 / 0.27 | 0.264 / 0.337 / 0.264 | 0.256 / 0.333 / 0.234 | 0.143 / 0.232 / 0.214 | 0.205 / 0.32 / 0.291 | met on the schematic |
| jfwd_wake: Largest junction forward bias (MOS source or drain against its body, n-well against the substrate), through wake-up and power-down, every band | <= 0.4 V | 0.311 / 0.378 / 0.27 | 0.265 / 0.338 / 0.276 | 0.281 / 0.346 / 0.345 | 0.352 / 0.319 / 0.344 | 0.302 / 0.332 / 0.292 | met on the schematic |
| jfwd_sleep: Largest junction forward bias (MOS source or drain against its body, n-well against the substrate), powered down with full drive applied, every band | <= 0.4 V | 0.312 / 0.222 / 0.114 | 0.195 / 0.158 / 0.114 | 0.214 / 0.16 / 0.0943 | 0.352 / 0.192 / 0.117 | 0.302 / 0.193 / 0.113 | met on the schematic |
| psat_ff_10c_3v6: Saturated output power, ff at 3.6 V and 10 C (ff_cold's models, MIM low), beside the cold-fast flag's trip, every band | >= 16 dBm |  |  |  | 18.3 / 18.8 / 18.7 |  | met on the schematic |
| pae_ff_10c_3v6: Power-added efficiency at saturation, ff at 3.6 V and 10 C (ff_cold's models, MIM low), beside the cold-fast flag's trip, every band | >= 20 % |  |  |  | 21.6 / 24.8 / 23.7 |  | met on the schematic |
| h2_ff_10c_3v6: Second harmonic at the port, ff at 3.6 V and 10 C (ff_cold's models, MIM low), beside the cold-fast flag's trip, every band | <= -25 dBc |  |  |  | -26.4 / -27.4 / -32.4 |  | met on the schematic |
| h3_ff_10c_3v6: Third harmonic at the port, ff at 3.6 V and 10 C (ff_cold's models, MIM low), beside the cold-fast flag's trip, every band | <= -20 dBc |  |  |  | -22.3 / -21.2 / -21.0 |  | met on the schematic |
| stress_ff_10c_3v6: Worst device voltage over its rating, at full drive, ff at 3.6 V and 10 C (ff_cold's models, MIM low), beside the cold-fast flag's trip, every band | <= 1 |  |  |  | 0.911 / 0.919 / 0.909 |  | met on the schematic |
| psat_tt_20c_3v6: Saturated output power, tt at 3.6 V and 20 C, beside the hot-fast flag's trip, every band | >= 16 dBm | 19.5 / 19.5 / 19.5 |  |  |  |  | met on the schematic |
| pae_tt_20c_3v6: Power-added efficiency at saturation, tt at 3.6 V and 20 C, beside the hot-fast flag's trip, every band | >= 20 % | 24.4 / 24.1 / 23.3 |  |  |  |  | met on the schematic |
| h2_tt_20c_3v6: Second harmonic at the port, tt at 3.6 V and 20 C, beside the hot-fast flag's trip, every band | <= -25 dBc | -49.4 / -41.8 / -31.8 |  |  |  |  | met on the schematic |
| h3_tt_20c_3v6: Third harmonic at the port, tt at 3.6 V and 20 C, beside the hot-fast flag's trip, every band | <= -20 dBc | -20.7 / -21.0 / -21.4 |  |  |  |  | met on the schematic |
| stress_tt_20c_3v6: Worst device voltage over its rating, at full drive, tt at 3.6 V and 20 C, beside the hot-fast flag's trip, every band | <= 1 | 0.838 / 0.947 / 0.956 |  |  |  |  | met on the schematic |

Missed in that run: PAE at ss_hot in every band and output at ss_hot 1200 MHz (15.95 dBm); the gate
step; PAE at tt, 3.0 V, 105 C, 1200 MHz (19.56 %); H2, H3 and stress at tt, 3.6 V, -40 C and H2 and H3
at ff, 3.0 V, 40 C (the bias's corner flags, review R15 and R16); and five regressions of this step at
ss_cold: Rollet K negative in every band (the driver's doubled first stages: a scratch sp run with the
step-3 driver is stable), H2 at 1200 MHz -24.77 dBc, zd2 at 1200 MHz 0.2526 (bank_sec's wider
buffer), and stress 1.013 in the wake at 3.6 V. Each is on `signoff/pending` with its reason.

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
![The drawn core: pa_cell, bank_pri, bank_sec](doc/img/core.png)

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
