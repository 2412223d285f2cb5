# mirrortank

A class-F transmit amplifier hard macro for a SKY130 industrial wireless sensor chip: 16 dBm into 50 ohm
at 700, 900 or 1200 MHz from one tunable transformer network, a sequenced wake-up under 1 us and a
microamp power-down. The output network is a transformer-based fourth-order resonator: switched
cap_mim_m3_1 banks on both windings put drain impedance poles at f0 and 3 f0 and a zero near 2 f0 in
every band. The transformer (L1 1.9 nH, L2 1.2 nH, k 0.79, winding Q 8) is a lumped model outside the
drawn core.

This is step 2 of the plan: the revised blocks (a 2.25 mm cell, a stronger driver, a replica bias that
follows the corners) run at all five corners, with the bias-mirror mismatch run and the project's own
rows for the first build's review; the core (pa_cell, bank_pri, bank_sec with their switches) is drawn
in Magic Tcl from the kit's generators, DRC and LVS clean, and every row simulates its extracted
netlists. The real-number model, the sequencer's sign-off bench, proof and flow, and the datasheet are
step 3.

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
| driver | cells/driver.spice | AC-coupled self-biased inverter and a tapered chain (L 0.5 um), last stage n 216 / p 270 um; the last stage is tri-stated and its output held at its running average until ON, its header and footer close together, so the gate does not step |
| pa_cell | cells/pa_cell.spice | cascode of two 2.25 mm nfet_g5v0d10v5, 20 pF gate coupling, 20 pF cascode decoupling (drawn) |
| bank_pri | cells/bank_pri.spice | fixed + bit a + bit b MIM sections; two series switches each, upper gate at vdd (drawn) |
| bank_sec | cells/bank_sec.spice | the same across the secondary; one switch each, off node charged to vsoff through a per-bit inverter (drawn) |
| xfmr | cells/xfmr.spice | L1, L2, k, each winding R = 2 pi f0 L / 8 for the band in use |
| bias_gen | cells/bias_gen.spice | replica mirror of the cell's device for vgb with two corner flags (cold-fast, hot-fast), vcas from a replica stack at the fast corners, fast charge by a fourfold current and replica; vsoff 0.7 vdd from two dividers; RC power-down paths of 23 and 40 ns |
| lvl_shift | cells/lvl_shift.spice | vddd to vdd, g5v0d10v5 only, output low with its input low or vddd absent |
| seq | rtl/seq.sv | IDLE, LOAD, BIAS, CASC, ON at 32 MHz; band latched only while idle |
| mirrortank | cells/mirrortank.spice | the top level that every deck includes (never listed as a cell) |

## Results

Figures from the full sign-off run of this commit (`signoff run signoff/mirrortank.toml`, schematic
netlists, nothing extracted yet; its items and figures are in build/signoff/mirrortank/report.json after
a run). "tt" is 3.3 V, 27 C; "worst corner" is the worst of the five corners for that row.

| row | limit | 700 MHz tt | 900 MHz tt | 1200 MHz tt | worst corner | met at tt |
|---|---|---|---|---|---|---|
| saturated output power | >= 16 dBm | 17.7 | 17.3 | 16.5 | 10.7 (ss_hot, 1200) | yes |
| power-added efficiency | >= 20 % | 23.7 | 23.3 | 20.9 | 9.6 (ss_hot, 1200) | yes |
| H2 at the port | <= -25 dBc | -34.7 | -31.0 | -29.9 | -20.0 (ss_hot, 1200) | yes |
| H3 at the port | <= -20 dBc | -23.6 | -24.1 | -23.2 | -18.4 (ff_cold, 700) | yes |
| Rollet K, 300 kHz-6 GHz | > 1 | 1.1e6 | 1.1e6 | 1.2e6 | 5.1e5 (ff_cold, 1200) | yes |
| B1, 300 kHz-6 GHz | > 0 | 0.0072 | 0.011 | 0.018 | 0.0057 (ff_cold, 700) | yes |
| \|Zd(2f0)\|/\|Zd(f0)\| | <= 0.25 | 0.107 | 0.138 | 0.188 | 0.229 (ss_cold, 1200) | yes |
| \|Zd(3f0)\|/\|Zd(2f0)\| | >= 3 | 4.71 | 4.47 | 4.81 | 3.64 (ss_hot, 700) | yes |
| stress at full drive | <= 1 | 0.70 | 0.82 | 0.83 | 1.003 (ff_cold, 900) | yes |
| stress, wake-up and power-down | <= 1 | 0.81 | 0.75 | 0.76 | 0.90 (ff_cold, 700) | yes |
| stress, powered down with drive | <= 1 | - | - | - | 0.90 (ff_cold, 700) | yes |
| wake-up (row: 900 MHz) | <= 1 us | 0.45 | 0.45 | 0.47 | 0.49 (ss_hot, 900) | yes |
| power-down current (ff_hot, 3.6 V, 105 C) | <= 5 uA | - | - | - | 0.11 / 0.31 / 0.44 uA with 700 / 900 / 1200 latched (ff_hot, the row's only corner) | met |
| supply power (row: 900 MHz, tt) | <= 360 mW | 238 | 222 | 199 | (tt is the row's only corner) | yes |
| driver power (reported) | | 24.1 mW | 28.4 mW | 32.0 mW | | |
| S11 at f0 (stretch) | <= -10 dB | -25.0 | -26.6 | -28.2 | -17.7 (ss_hot, 700) | yes |
| PAE at 900 MHz, tt (stretch) | >= 30 % | | 23.3 | | | no |
| k -10% / +10%: 2 f0 zero shift | report | | -12.0 / +22.2 % | | | |
| k -10% / +10%: 3 f0 pole shift | report | | -15.0 / +27.6 % | | | |

![Drain impedance in each band, tt](doc/img/zd_tt.png)
![Full drive at 900 MHz, tt](doc/img/pa_tt_900.png)
![Wake-up and power-down at 900 MHz, tt](doc/img/wake_tt_900.png)

The plots are drawn by `make plots` (tools/plots.py) from the same run's records.

The corners miss output power, PAE and H2 at ss_hot, H3 at ff_cold, and the full-drive stress at
ff_cold by 0.3%; `signoff/pending` lists each with its figure and reason. The real-number model, the
sequencer's sign-off bench and proof, its flow and the drawn core are not built yet (also listed).
The sign-off verdict of this step is therefore not SIGNOFF PASS.

## Commands

Set up and run the main job (the amplifier at tt in all three bands: Pout, PAE, H2, H3):

    python3 -m pip install numpy scikit-rf pytest && make

Run the tests: pytest, then the sign-off run on `signoff/mirrortank.toml`, then the pending list:

    make test

`make network` prints the output network's equations for each band; `make probes` regenerates the
stress save list after a cell changes. CI (`.ci/run`) installs what it uses and calls `make test`.

## Tools it needs

- `signoff`, the machine's sign-off command: the project's sign-off. Its last line is the verdict, and
  only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on
  `signoff/pending`, which `make test` prints after the run.
- ngspice 45 with XSPICE d_cosim, Icarus Verilog (the sequencer inside the wake and sleep decks), Yosys
  (a test checks that every sequencer output is a flop), the sky130A kit under `$PDK_ROOT`, GNU make,
  and Python 3 with numpy, scikit-rf and pytest.

## Documents

- "mirrortank: design notes" (doc/): each design failure met, its cause and its fix.
- "mirrortank: review table" (doc/): the review findings R1 to R8, the test or run that covers each,
  and whether it is built. "mirrortank: second design review" (doc/): the second review's cases.
- `signoff/pending`: every figure not met and every part not built yet, with its reason.
