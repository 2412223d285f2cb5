# mirrortank: review table

The findings of the plan's design review (R1 to R8), of the review of the first build (R9 to R14) and
of the review of steps 2 and 3 (R15 to R22),
from the document "mirrortank: design review of the plan", each with the test or run that would show
the fault if it came back, and whether that test or run is built. "CI" means `make test` (pytest, then `signoff run signoff/mirrortank.toml`). The second
review's cases are in the document "mirrortank: second design review".

| id | finding | how this design answers it | test or run that covers it | built |
|---|---|---|---|---|
| R1 | H2 at the port fails with a square gate drive | A last driver stage with quarter-period edges at 1200 MHz; a class-AB bias from the mirror (vgb 1.055 V at tt in step 2, 0.92 V in step 1); L2 1.2 nH with f1 1.6 f0 and f2 1.15 f0, which pass the drain's 2 f0 current to the port at -13 dB (design notes: "H2 at the port with the plan's network and a full-swing gate" and "1200 MHz short of power") | the h2 rows at every corner (pa bench, CI); `python3 -m mirrortank.network --scale 0.885` and `--scale 1.115` print the network at the MIM corners | yes; H2 meets -25 dBc at every corner and band, worst -25.7 dBc at ss_hot 700 MHz (clean-clone CI run of 2026-12-23) |
| R2 | PAE at ss_hot is the thinnest row | Network and switch Q measured per band; the pa bench prints the driver's power (pdrv_mw) beside pdc_mw | the pae rows at every corner, ss_hot included (CI); pdrv_mw in every pa run | yes |
| R3 | The drain load was too high for 3.0 V | L1 1.9 nH, L2 1.2 nH: 35 / 39 / 45 ohm at 700 / 900 / 1200 MHz (`make network`) | the psat rows at ss_hot (CI) | yes |
| R4 | Bank off switches overstress their gates | Primary: two nfet_g5v0d10v5 in series, upper gate at vdd, off node pulled to vdd from the bit's complement; secondary: one switch, off node at vsoff, 0.62 vdd (1.86-2.23 V; 0.7 vdd before finding S1) from two switched dividers of one ratio since step 2, in the range the step-1 diode source gave over the corners (design notes: "vsoff was 2.8 V, not 2.4 V" and "The secondary bank's off nodes were unbiased at every wake-up") | the stress rows in each band at every corner, ff_cold and ff_hot included; every bank bit is off in some band (1200: all off, 900: bit b off) | yes at the five corners, every band and mode: the stress rows hold (clean-clone CI run of a087cc5; stress_mismatch's misses are the cascode, R21); at ss_cold with vdd 3.6 V, 1200 MHz, bank_sec's switch 0.937 at every phase of drv_en with the driver's soft start (scratch run of sim pa_start); the trim's step there: S1 |
| R5 | Power-up and a stopped clock leave the driver on | en low resets the sequencer asynchronously; the driver stops within a nanosecond (a 180 um p device pulls the last stage's header gate up as drv_en falls, and a 72 um n device opens its footer) while vgb and vcas fall with 23 ns and 40 ns; the level shifters hold a low output with vddd absent (structural reset) | wake bench through power-down and idle (stress_wake, CI); tests/seq_tb.sv: en falling in every state with the clock running and stopped, 300 random register states (pytest, CI); the sleep variant with vddd rising after vdd (sleep_late bench: the project's rows stress_sleep_late at every corner and band, idd_sleep_late at ff_hot, CI) | yes |
| R6 | The band latch races active | Band through two flops; the latch loads in IDLE with the synchronised en low (from the second clock after en fell: design notes, "The banks changed while the core still saw the amplifier active"), and once more one clock before active rises (the LOAD step), never while active | tests/seq_tb.sv's directed cases (pytest); the sign-off seq bench tests/seq_signoff_tb.sv: four named seeds, band written with en at random phases and bit skews, every level shifter line delayed 0.2-15 ns; the proof tests/formal/seq.sby (banks hold while active, from any register contents); rows seq_failures and seq_band_hold (CI); a logic fault (the bank load enable dropped) caught | yes |
| R7 | 1.8 V devices at the vddd/vdd boundary | lvl_shift uses g5v0d10v5 devices only (its helper's corner runs: 4.4 ns worst delay into 5 pF, at most 5 nA a state) | the project's rows wake_ss_cold_vdd36 and stress_wake_ss_cold_vdd36: wake at ss_cold with vdd 3.6 V (CI) | yes |
| R8 | The clock range broke the wake budget | clk is the 32 MHz reference; LOAD 2, BIAS 6, CASC 4 cycles: drv_en 437-469 ns after en | the wake rows at 32 MHz (CI); tests/seq_tb.sv checks every step's cycle count (pytest, CI) | yes |
| R9 | The fast-charge switch rectifies the gate drive | No switch across the gate resistor any more: fast charge is a fourfold current into a fourfold replica while fc is high, so the replica node holds its value and vgb charges through the 1 kohm (design notes, "The gate bias must follow a curve no single reference gives") | the pa bench prints vgb_mean_v, vr_mean_v and vgb_offset_mv; the project's row vgb_offset_ff_hot (within 10 mV, ff_hot, every band, CI) | yes |
| R10 | The power-down measure passes a negative supply current | mirrortank.sleep refuses an idd or iddd averaging below -0.01 uA, as pa refuses a negative isup | pytest: a sleep record with the supply current's sign flipped (tests/cases/sleep_flipped) | yes |
| R11 | The secondary bank's off switches are unbiased at every wake-up | Each bit has an inverter supplied from vsoff (165 um p device) and 2.2 kohm to its off node; vsoff is 0.62 vdd from two dividers of one ratio, 4 kohm while fc is high (design notes, "The secondary bank's off nodes were unbiased at every wake-up" and "Misses of the whole macro at the corners") | the wake bench prints soff_err_mv (off nodes against vsoff when drv_en rises): the project's row soff_err at every corner, 900 and 1200 MHz; the long-burst wake row wake_long_900 (tt); stress covers the junctions (CI) | yes |
| R12 | The logic's power-down current is not modelled | The kit's clock gate (dlclkp_1) stops every flop in power-down once the banks show the band; the flow's power report gives the logic's power-down current, 0.458 uA at tt (design notes, "The clock gate and the logic's power-down current") | the flow bench (flow/run.sh: rows flow_setup, flow_hold, flow_drc, and pd_current_ua printed, CI); tests/seq_tb.sv case 7 (the gate's edges, pytest) | yes; the datasheet carries the figure (its "Model, sequencer and flow" part) |
| R13 | The gate steps when the driver starts | The last stage's header and footer close together, over several cycles since the soft start (design notes, "The driver's start at ss_cold and 3.6 V"); the hold divider holds the driver output near its running average, 0.45 vdd with a 0.423 vdd tap at 1200 MHz (design notes, "The driver's footer closed before its header"); the cycles in which the last stage comes on still move the gate's mean by up to 0.51 V (clean-clone CI run of b27ec5e; design notes, "Misses of the whole macro at the corners", three attempts) | the wake bench prints gate_step_mv: the project's row gate_step (50 mV at most, every corner and band, CI) | in part: gate_step stays pending |
| R14 | The output spans 8.8 dB over the corners | The revised blocks: 2.25 mm cell, the candidate-D driver, a replica bias with corner flags that follows the corner study's curve, vcas from a replica stack at the fast corners, banks at nominal (placed for the extracted core: design notes, "H3 and H2 at the fast corners and the network placed for the drawn core"), vcas lifted at ff_hot by the stack's foot resistor | every locked row at all five corners on the extracted core (CI); three recorded attempts on ss_hot PAE (design notes, "PAE at ss_hot with candidate D") | yes; ss_hot PAE and output power stay pending |
| R15 | The cold-fast flag switches the bias in one step between the corners | The flags are gone: vgb follows a continuous law, a pnp Veb sensor whose steal from a reference copy sets how far a 3400 um replica extension's gate sits under the replica node, so vgb falls by degrees on fast cold silicon (design notes, "Continuous bias laws in place of the corner flags"); no comparator, nothing latched | the project's pa rows between the corners (ff at 3.0 V and 40 C, ff at 3.6 V and 10 C where the flag tripped): Pout, PAE, H2, H3 and stress in every band (CI); the circuit fault extension_gate_resistor_decimal (the extension's gate resistor a tenth of its length), caught by psat_tt_105c_3v0 (CI) | yes |
| R16 | The hot-fast flag detects the supply, not the process | vcas from a replica stack at every corner on a 23 kohm foot, pulled by a sink on 0.94 Veb (flat in temperature, steep in process) and a cold sink on Veb plus 0.26 V (rising with the supply), so the drain's swing is limited at a high supply on every process (design notes, "Continuous bias laws in place of the corner flags"); nothing reads the supply alone as a process | the pa rows at tt with 3.6 V and -40 C, at ff with 3.0 V and 40 C, and at tt with 3.6 V and 20 C where the flag tripped, stress included (CI) | yes |
| R17 | Typical silicon at 105 C and 3.0 V misses at 1200 MHz | The driver's chain ahead of its last stage doubled and its last stage's header and footer tripled (design notes, "Typical silicon at 105 C and 3.0 V short at 1200 MHz", three attempts) | the pa rows at tt with 3.0 V and 105 C in every band (CI); ss_hot's rows at every band | yes: with stages 1 and 2 on rails of their own (design notes, "K below one at ss_cold after the driver's enlargement") and the vgb law's reference copy widened (design notes, "Continuous bias laws in place of the corner flags"), PAE there at 1200 MHz is met (20.15 %, CI run of d9ca7fe) |
| R18 | The drawn core's currents return through 2-2.5 um metal2 | Step 5: the core redrawn (layout/core.tcl): sources, drains, each section's switch return and the secondary's output and ground on metal3-metal5 with via stacks tiled for the resistance extraction, vss on metal5 planes labelled along the edges, a wide gate feed; each high-current shape has its current (pa runs at ff_cold, 700 and 1200 MHz) and the kit's limit at 105 C beside it. The core's configuration extracts with resistance (signoff/core.toml) and row loss_core judges the drain-to-port loss at f0 against the schematic core in every band at the five corners; the macro's own extraction stays capacitance-only (signoff/core_extract.toml). The trim cells are not yet in that row | row loss_core (signoff run signoff/core.toml) and its layout fault sec_return_narrow (bit a's return narrowed to 2 um of metal2: 0.45-1.11 dB); open3_900_core; DRC and LVS of the five drawn cells | partly: loss_core misses at tt and the slow corners (0.22-0.35 dB against 0.2) and its fault can't be judged while the row misses (pending); pa_cell's 0.23 um gate bars carry about 8.7 mA rms against 0.8 mA (design notes, "The core redrawn for its currents") |
| R19 | The model row is met by construction | Each corner's parameter set is characterised at that corner's own supply, read from its corner table; the model and the pa deck run at the run's supply (design notes, "The model was judged only where it was characterised") | the project's rows model_pout_vdd36 (tt, ss_hot, ss_cold) and model_pout_vdd30 (tt, ff_cold, ff_hot) at 900 MHz (CI) | in part: the supply is judged; a second temperature is not (pending); at ff_cold the model bench refused its gate run as not settled in the CI run of d9ca7fe (pending: design notes, "The gate's mean at ff_cold recovers slowly") |
| R20 | Junction forward bias is not checked | mirrortank.stress prints jfwd_v, the largest forward bias of any MOS source or drain against its body and of any n-well against the substrate; bank_sec's gate-line buffer widened (drawn), a capacitor on each level shifter's latch node, keepers on bias_gen's switched mirrors, capacitors on its nand gates' inner nodes (design notes, "Junctions opened where stress did not look") | pytest: a known junction voltage (tests/cases/stress_tiny), a pfet's drain over its well, a well under the substrate, a body not saved; the rows jfwd_pa, jfwd_wake, jfwd_sleep at every corner and band (CI); the circuit fault bias_keepers_dropped, caught by jfwd_wake | yes |
| R21 | Load mismatch overstresses the cell | Step 6: a mismatch bench (benches/mismatch.sp: 50 ohm line of 48 LC sections into 150 ohm, eight phases) and rows stress_mismatch, jfwd_mismatch, pout_mismatch at ff_cold and ff_hot, 900 and 1200 MHz; the swing limiter is not built | rows stress_mismatch and jfwd_mismatch (clean-clone CI runs of 5833544 and 2588cd9: stress 0.77-1.0314, 4 of 32 points over at ff_cold; jfwd at most 0.361 V) | no (stress_mismatch, swing_limiter, mismatch_circuit_fault on pending) |
| R22 | The network has no tolerance for the MIM spread | Step 5: a three-bit trim, tune[2:0], on both banks (cells trim_pri and trim_sec, drawn), nine band-qualified lines latched with the band in IDLE and LOAD; every deck measures one cap_mim_m3_1 unit at its corner and maps it by one fixed table to the code before its analysis (benches/inc/trim.spice; the co-simulated decks read the unit's instance, design notes, "The MIM monitor in the decks that co-simulate the sequencer"); the banks are re-centred so that code 3 gives the nominal network. Crossed corners run with the trim in scratch configurations (design notes, "The MIM trim"): ff_hot with cap high PAE 19.76 % at 900 MHz (17.1 % without), tt with cap low H2 -34.3 and H3 -19.9 dBc at 700 MHz (-22.7 and -18.2 without), tt with cap high PAE 23.1 % at 900 MHz | every row at the five corners and the between-corner points with the code from the monitor (CI); the sequencer's bench and proof cover the trim lines as the bank bits (p1_trim_hold); the crossed pairs by hand while designing | partly: the crossed pairs have no CI row; what still misses is on signoff/pending |
| S1 | Secondary off switch over its gate rating at ss_cold, 3.6 V (1.020) | vsoff 0.62 vdd; the driver's soft start (design notes, "The secondary's off nodes at ss_cold and 3.6 V", "The driver's start at ss_cold and 3.6 V") | stress_ss_cold_vdd36, stress_ss_cold_vdd36_settled, stress_wake_ss_cold_vdd36 (CI) | yes: 0.962-0.974 at the 24 points, settled 0.963-0.970, wake 0.959-0.968 (clean-clone CI run of b27ec5e) |
