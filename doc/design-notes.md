# mirrortank: design notes

Each design failure met while building the amplifier: what failed, its cause, its fix. Figures name the
run that made them: `signoff sim signoff/mirrortank.toml BENCH --corner tt --at band=...` (written
"sim BENCH tt/900" below), or a scratch deck where the note says so. Scratch decks are not kept.

## 1. The kit's models stop at 1.01 mm of width
- Failed: the 1.5 mm power devices gave ngspice's "could not find a valid modelname".
- Cause: the kit bins nfet_g5v0d10v5 by total width, up to 1.01 mm.
- Fix: each power device is two 750 um devices (`m=2`) of 50 fingers; the bank switches likewise.

## 2. The 3 f0 open with the plan's bank Q floors
- Failed: the output network's equations (`make network`, an early version with one bank Q for every
  band) gave |Zd(3f0)|/|Zd(2f0)| of 2.6 to 3.0 with L1 1.9 nH, L2 1.5 nH, a primary branch Q of 15 and a
  secondary of 35, against the limit of 3.0; the review had found 3.5.
- Cause: the primary bank's loss (switch resistance in series with the sections) sets the depth of the
  zero and the height of the 3 f0 pole. A single Q for every band is pessimistic: at 1200 MHz no switch
  is on, and at 900 MHz only one section of three carries a switch.
- Fix: the banks' quality factors were measured per band on the transistor-level banks (an AC
  admittance run at tt: primary 27.6 / 30.5 / 123, secondary 85.8 / 47.5 / 29.4 at 700 / 900 /
  1200 MHz) and the script uses them. With the design's network (below, "H2 at the port") it predicts 4.2 to 4.6 at
  nominal and at least 3.7 at both MIM corners; the zd bench gives 4.47 to 4.81 at tt (table below).

## 3. H2 at the port with the plan's network and a full-swing gate
- Failed: a scratch deck (pa_cell, lumped transformer, ideal banks, a sine at the gate) with L1 1.9 nH,
  L2 1.5 nH, f1 1.5 f0 and f2 1.226 f0 gave H2 of -17 to -23 dBc at 900 MHz over gate bias 0.6-0.8 V and
  amplitude 0.8-1.5 V: review R1's fault, reproduced.
- Cause: the transformer's 2 f0 short carries the drain's 2 f0 current to the load; the network passes
  it to the port at -12 dB relative to the fundamental's transfer (`make network`, last column).
- Fix: L2 1.2 nH, f1 1.6 f0, f2 1.15 f0 (zero at 1.88 f0): -13 dB at 900 MHz, -14.4 dB at 700 MHz, with
  the 3 f0 open improved; and a class-AB bias (vgb near 0.92 V at tt). sim pa tt gives H2 of -34.5,
  -31.3 and -30.5 dBc at 700, 900 and 1200 MHz.

## 4. Bank off capacitance smaller than planned
- Failed: the first bank values (sections sized for off capacitance 0.22 and 0.3 of the section) put the
  1200 MHz zero and pole 12% high (scratch zd deck at tt).
- Cause: measured on the transistor banks, an off section keeps 0.15 of its capacitance (primary and
  secondary alike) and the cell's drain adds 0.65 pF, not the 1.4 pF assumed.
- Fix: sections resized from the measured factors; the AC admittance check gives C1 of 3.67 / 6.45 /
  10.64 pF and C2 of 11.9 / 20.2 / 32.6 pF against 3.62 / 6.43 / 10.63 and 11.08 / 19.71 / 32.57.

## 5. The secondary bank's all-off Q at 1200 MHz
- Failed: the all-off secondary bank showed a Q of 30 at 1200 MHz.
- Cause, first guess: the off switches' Cgd (about 2 pF) returning to vss through a small gate buffer.
  Widening that buffer's n device to 200 um did not change the Q (29.4), so the loss is the switches'
  own off-state loss in the kit's model; it is left as it is and the script uses the measured figure.

## 6. The mirror ratio is not the current ratio
- Failed: with a 10 um replica at the reference current meant for vgb = 1.0 V, the gate sat at 1.2 V.
- Cause: the replica runs at Vds = Vgs (about 1 V), the power cell's bottom device near 2.3 V; this
  device's current at L 0.5 um depends strongly on Vds (about three times between 1 and 3 V at
  Vgs 1.05 V), so the cell carries about three times the ratio.
- Fix: the reference resistor sets vgb; the replica is sized for speed (below, "The replica was too slow").

## 7. The gate's average did not settle, and then a slow drift
- Failed: with a 2.2 kohm gate resistor the gate averaged 1.74 V 60 ns into a pa run (scratch deck).
- Cause: the gate's coupling cap (20 pF) and the gate (3 pF) recover through that resistor with 50 ns.
- Fix: 1 kohm (23 ns; review R5 asks for at least 20 ns in power-down), a 5 pF decoupling cap on the
  replica node, and a pa run of 320 cycles (the measurement refused the 200-cycle records at 1200 MHz as
  still moving: supply current 52.4 then 51.8 mA over the last two windows).

## 8. The replica was too slow
- Failed: sim pa tt/900 was refused: supply current 62.9 then 61.9 mA over the last two windows.
- Cause: the replica node (10 um at 38 uA) recovers the charge that the gate's nonlinear capacitance
  pumps through the gate resistor with about 56 ns.
- Fix: an 80 um replica at 300 uA (about 7 ns).

## 9. Negative input resistance at low frequency
- Failed: sim sp tt/900 gave K of -3.7e14 near 300 kHz: |S11| was 1.00014 there.
- Cause: all four driver stages shared one rail behind an 8 ohm header. The last stage's current,
  modulated after three stages of gain, moved the rail and came back into the self-biased first stage:
  a scratch deck of in_match and driver alone showed Re(Zin) of -369 ohm at 100 kHz.
- Fix: the first two stages have their own header and rail. Re(Zin) is now +51 to +53 ohm down to
  100 kHz, and sim sp tt gives K above 7e6 in every band.
- The measurement took K over the whole sweep (down to 90 kHz) at first; it now takes the row's window,
  300 kHz to 6 GHz, with the neighbouring point outside each end.

## 10. vsoff was 2.8 V, not 2.4 V
- Failed: sim pa tt/900 gave stress 0.983: the secondary's off switch at Vgd 4.91 V.
- Cause: three stacked nfet diodes with their bodies at vss: body effect lifted the stack to 2.8 V at tt
  (up to 3.5 V at ff in a scratch deck).
- Fix: two diode-connected pfets, each with its body at its source: 2.39 V at tt, 2.16-2.57 V over the
  five corners (scratch deck, 95 kohm from the supply).

## 11. 1200 MHz short of power
- Failed: sim pa tt/1200 gave 15.5 dBm and PAE 19.4%.
- Cause: the driver's last stage (48/120 um) could not swing the gate at 1200 MHz: 1.9 V peak to peak
  against 2.6 V at 700 MHz. Retuning the 1200 MHz resonances moves its drain load only from 45 to
  42.5 ohm (`make network` scan), so the network is not the lever.
- Fix: a 72/180 um last stage and a 32/80 um third stage: 17.0 dBm and 22.5% at 1200 MHz (sim pa tt).

## 12. Drive start kick
- Failed: when the driver started, its output's average stepped from its resting level (clamped to vss)
  to mid-rail, and the gate's coupling cap carried that step onto vgb, which then recovered through the
  gate resistor (effective 38 ns). In sim pa tt/1200 vgb averaged 1.57 V about 60 ns after drv_en rose
  (0.92 V settled) and the port peaked at 3.0 V against 2.3 V settled; the secondary's off switches saw
  4.87 V against 4.27 V, so the pa bench's stress (the whole run, start included) read 0.93 at tt; and
  the first full run refused ss_hot/1200 as still moving (0.2 dB in 20 cycles) at the end of its record.
- Tried first: a slowed header turn-on (0.949 to 0.932); holding fc high for the first 94 ns of ON in the
  pa deck (0.893). Neither removes the step: a high clamp cannot either, since the last stage's p device
  would feed the collapsed rail.
- Fix, at the cause: the driver follows the sequencer's steps. In BIAS (fc pins vgb) a switched
  6 k + 6 k divider holds the driver output at mid-rail, so the coupling cap charges to its running
  value; in CASC stages 1-3 are powered and switch while the last stage is tri-stated (a header on its p
  device, a footer under its n device); in ON the last stage closes and the divider opens. sim pa tt/1200
  then gives stress 0.83 and sim wake tt/900 0.46 us (0.53 us before). The header and footer cost about
  0.5 dB of output at 1200 MHz (16.45 dBm against 16.99 dBm, sim pa tt).

## 13. Output power and PAE at ss_hot (open; three attempts)
- Failed: the full sign-off runs give 12.5-13.1 dBm and 11-12% PAE at ss_hot for 700 and 900 MHz, and
  10.7 dBm at 1200 MHz, with H2 of -20 to -22.6 dBc; ss_cold at the same 3.0 V gives 16.6-17.0 dBm. At
  the other end ff_cold gives 19.1-19.5 dBm, H3 of -18.4 to -19.4 dBc and stress 1.003.
- Cause: heat. Against ss_cold the gate swings alike (2.2 against 2.5 V peak to peak at 900 MHz) but the
  drain swings far less (1.24-4.66 V against 0.51-5.42 V): at 105 C the cascode stack's on-resistance is
  about twice its -40 C value, so the drain bottoms at 1.24 V; the inverter driver also loses swing at
  1200 MHz (its output 0.87-2.54 V). The bias holds a gate voltage (0.88 V at ss_hot, 1.01 V at ss_cold),
  not a drive strength.
- Attempts, each a scratch rerun of the sign-off run's ss_hot/900 pa deck with the cells edited
  (figures: Pout, PAE, H2):
  1. Driver 1.5 times (stage 3 48/120 um, last stage 108/270 um, footer 450 um): 13.5 dBm, 12.5%,
     -24.9 dBc (from 12.3 dBm, 11.2%, -21.4 dBc).
  2. Higher bias (reference 1.3 kohm, vgb up about 0.15 V), with and without attempt 1: 13.4 and
     14.3 dBm, 12.7 and 13.7%.
  3. A 2.25 mm cell with a driver twice the size and the higher bias: 14.9 dBm and 13.3% at ss_hot;
     at tt the same design gives 18.7 dBm, H3 -20.6 dBc and 336 mW, and at ff_cold 20.2 dBm, H2
     -17.8 dBc, H3 -16.6 dBc and stress 1.15.
  With an ideal sine on the gate (vgb 1.0 V, 1.6 V amplitude) the 1.5 mm cell gives 15.9 dBm at
  ss_hot, 2.25 mm 17.3 dBm and 3 mm 18.0 dBm: the power stage needs about 1.5 times its width there,
  and a drive that can swing it. H2 follows the conduction angle in the same runs: vgb 0.9 V with
  1.3 V of swing gave -21.5 dBc, 1.1 V -25.3 dBc, 1.0 V with 1.6 V -24.3 dBc.
- Where this leaves the design: fixed sizes that reach 16 dBm at ss_hot overdrive ff_cold (H3, stress)
  and cost supply power at tt; the spread between ss_hot and ff_cold (about 6 dB) is mostly mobility
  over temperature. The corners step needs a drive that tracks the corner: a bias whose gate voltage
  rises with temperature and falls at the fast corner, or a driver supply that does. The rows stay
  pending with their figures; the design is unchanged by these attempts.

## Output network: script against the zd bench, tt

Step 1's banks and schematic core (the banks were retuned for the extracted core in step 2; note 18).

`make network` (the equations, with the measured bank Q) against sim zd tt:

| band | zd2 script | zd2 bench | zd3 script | zd3 bench |
|---|---|---|---|---|
| 700 | 0.107 | 0.107 | 4.62 | 4.71 |
| 900 | 0.133 | 0.138 | 4.22 | 4.47 |
| 1200 | 0.175 | 0.188 | 4.27 | 4.81 |

The script's banks are ideal capacitors at the tuned totals, with one series loss each. The bench has
the cell's drain capacitance and the switches' voltage-dependent off capacitance; at 1200 MHz, where
every switch is off, the secondary bank comes out 7% above its target (11.9 pF against 11.08 pF), which
moves the zero down and the ratios by 7-13%. The script leaves the cell's output conductance and the
switches' real off-state loss out, so it is a guide for the bank values, and the zd bench is the figure.

## 14. The secondary bank's off nodes were unbiased at every wake-up (review R11)
- Failed: the review found each off node charging to vsoff through 500 kohm on 10-15 pF (5-8 us), with
  vsoff off in idle, so every burst began with the off nodes near 0 V and the port's swing clamped them
  below ground (xbs.xb -0.53 V at tt 900).
- Cause: vsoff came from a 95 kohm feed into two pfet diodes: it could source about 30 uA, and the
  off-node resistors had to be large because an on bit's node sits at vss.
- Fix: each bit has a small inverter supplied from vsoff and driven by the bit, with 3 kohm from its
  output to the off node: an off bit's node is charged, an on bit's resistor sees vss at both ends.
  vsoff is 0.7 vdd from two dividers of one poly type with one ratio: 10 kohm while bias_en is high and
  4 kohm while fc is high, so it can charge up to 36 pF within the BIAS step and does not step when fc
  falls. Over 3.0-3.6 V it gives 2.1-2.5 V, the range of the diode source over the corners (2.16-2.57 V).
- On the way: 4 kohm with a 20 um inverter p device and a 300 kohm weak divider left the nodes 0.3-0.4 V
  short at drv_en (sim wake tt/1200: vsoff 1.94 V, falling as the nodes drained the strong divider's
  charge). The thick-oxide pfet has only about 1 V of overdrive at Vsg 2.1 V, so it is 60 um, and the
  weak divider is 10 kohm. sim wake tt/1200: at drv_en vsoff 2.238 V, xa 2.232 V, xb 2.207 V.
  Under full drive the nodes drop under vsoff (the switch's conduction at the swing's troughs through
  3.8 kohm) and creep back: in the clean-clone CI run's wake_long tt/900, xb sat 0.29 V under vsoff
  20 ns after drv_en and 0.08 V under it 10 us later; the wake-up was 0.451 us against that end level.
  With 2.2 kohm and a 165 um p device (note 19) the nodes charge through about 2.5 kohm, and xb sits
  15.5 mV under vsoff at drv_en and 3.7 mV under it 10 us later (sim wake_long tt/900). Cost at ss_hot 1200 MHz with both bits off: 0.02 dB of output against the
  step-1 bank (scratch pa runs with an ideal gate bias, 15.25 against 15.28 dBm).

## 15. PAE at ss_hot with candidate D (open; three attempts)
- Failed: with the corner study's candidate D (2.25 mm cell, driver n 216 / p 270 um, header and footer
  900 um) and the gate held at the study's ss_hot point by an ideal source (vgb 1.10 V, vcas at vdd), the
  pa bench gives at ss_hot 16.75 / 16.59 / 15.25 dBm and PAE 17.5 / 17.9 / 15.2 % at 700 / 900 /
  1200 MHz (supply 255 / 241 / 204 mW, driver 28 / 31 / 31 mW). These are scratch runs: the project's
  pa deck with bias_gen's reference replaced by a source (`signoff sim ... pa --corner ss_hot`, knobs
  passed with --at); nothing of the scratch copies is kept.
- Cause: at 105 C and 3.0 V the cell's drain efficiency is about 44 % (drain RF power about 91 mW from
  about 205 mW at 900 MHz, with the network's 0.5), and the network's efficiency (0.47-0.57, set by the
  windings' Q of 8 and the H2 transfer; corner study, finding 6) is the thinnest factor.
- Attempts at the three levers the study left (figures: Pout dBm, PAE % at 900 / 1200 MHz):
  1. The driver's power: the last stage's p device at 0.67 of its width (180 um): 15.80 / 14.92 dBm,
     17.2 / 15.4 %: the driver saves 3-5 mW, the gate swing and output fall with it.
  2. The drain load: L1 at 0.9 and 1.12 of 1.9 nH with the primary bank rescaled to keep f1:
     16.65 / 15.32 dBm, 17.6 / 15.3 % and 16.47 / 15.14 dBm, 17.9 / 14.9 %: the load is at its optimum.
  3. The resonance placement: the primary bank alone at 0.9 and 0.8 of its value (the zero is set by
     the secondary alone): 16.75 / 15.39 dBm, 19.0 / 15.8 % and 16.88 / 15.52 dBm, 20.0 / 16.4 %. It
     does lift PAE at ss_hot (cap high), but at ff_cold (cap low, vgb 0.85 V, vcas 1.9 V) H2 at 900 MHz
     goes from -26.2 to -24.8 dBc at 0.9: the row it was holding fails. zd2 stays within 0.25 at
     0.9 (0.243 at ss_hot 1200). The banks stay at nominal, as the study found.
  Also run: the gate bias at ss_hot 1200 MHz, 1.2 and 1.3 V: 15.88 and 16.29 dBm, PAE 15.5 and 15.2 %,
  H2 -25.7 and -21.3 dBc: output power there needs gate swing, which at 1200 MHz the driver sets.
- Where this leaves the design: PAE at ss_hot stays 2-5 points short in every band, and output at
  ss_hot 1200 MHz about 0.1-0.7 dB short, for an out_of_reach entry by the specification's owner.

## 16. The gate bias must follow a curve no single reference gives (review R14)
- Failed: the corner study's curve (vgb 1.10 V at ss_hot and ss_cold, 1.07 V at tt, 1.05 V at ff_hot,
  0.85 V at ff_cold; vcas at vdd but about 2 V at the fast corners) could not be reached from one
  reference: ff_cold needs vgb at or below about 0.85 V (H3), ss_cold at least about 0.93 V (an ideal
  source at ss_cold 700 MHz gave H2 -25.2 dBc at 0.95 V and -24.9 dBc at 0.90 V). Every current law tried
  on a replica of the cell's device (PTAT, constant, supply-dependent, and blends) gives ff_cold more
  current than ss_cold, since the fast device has the lower threshold at a given current.
- Also failed on the way: a self-biased delta-Vbe PTAT core moved 7 % from 3.0 to 3.6 V and had a second,
  low-current state; a plain current cut at ff_cold left the replica node too weak to recover the gate's
  kick when the driver starts (the bias bench refused the record as unsettled); switching the fast-charge
  branches off kicked a 40 uA reference line for 150 ns.
- Fix (bias_gen): a diode-into-poly reference buffered onto a stiff bias line feeds a 40 um replica of
  the cell's own device (vgb = its node vr through 1 kohm, with no switch across the resistor: review R9).
  Two corner flags, each a cell-type nfet against a copy of the reference: a pnp's Veb trips only cold and
  fast and widens the replica forty-fold (the same current at a fortieth of the density: vgb 0.82 V at
  ff_cold); a divided vdd trips only hot and fast. At a fast corner vcas comes from a stack of two
  cell-type diodes fed by mirrors (2.13 V at ff_hot, 1.94 V at ff_cold), otherwise it is switched to vdd.
  Fast charge: a fourfold current and a fourfold replica come in together while fc is high, so vr holds
  its value while the gate charges through the 1 kohm (25 ns). Bias bench at no drive (sim bias C/900,
  schematic): vgb 1.055 / 1.033 / 1.112 / 1.011 / 0.816 V and vcas 3.30 / 3.00 / 3.00 / 2.13 / 1.94 V at
  tt / ss_hot / ss_cold / ff_hot / ff_cold.
- tt sits 20 mV under the curve on purpose: tt 1200 MHz H2 was -24.9 dBc with an ideal 1.076 V source in
  this macro (the study had -28.0), -26.9 dBc at 1.02 V; 1.055 V gives -25.6 dBc and costs ss_hot about
  0.45 dB at 1200 MHz.
- Open: the flags are corner detectors; between the corners (for example tt silicon at -40 C and 3.6 V)
  and under mismatch their behaviour is not verified beyond the 20-sample mismatch run at tt.

## 17. The driver's footer closed before its header (review R13)
- Failed: the wake bench's gate-step figure (the largest excursion of vgb's per-cycle mean in the 150 ns
  after drv_en rises) read 1145 mV at tt 900 MHz.
- Cause: the last stage's footer was gated by drv_en itself and its header by an inverter of it: the
  footer closed about 1 ns first, the output fell to vss for a cycle and the gate dipped to -0.39 V.
- Fix: the footer's gate is an inverter of the header's gate, a mirror of that inverter, so both close
  together (sim wake tt/900: 129 mV with step 1's bias, from 1165 mV). The hold divider holds the output
  at its running average: 1.53 V held against 1.47-1.50 V running (the 6 k + 6 k divider held
  1.47-1.57 V against 1.59-1.61 V running with step 1's bias).

## 18. The extracted core detuned the output network
- Failed: with the drawn core extracted (capacitance only), sim zd tt gave zd2 0.355 and zd3 2.54 at
  1200 MHz (limits 0.25 and 3), and sim pa tt/1200 H2 -21.4 dBc and PAE 16.3 %.
- Cause: about 0.93 pF of wiring on the drain (0.46 pF of it the cell's interleaved finger strips),
  about 4.5 % counted on each MIM section (metal4 over metal3), and the off nodes' capacitance to vss
  (bank_sec xa 0.95 pF, xb 1.42 pF; bank_pri 0.23 and 0.33 pF), which raises the off sections' share.
  With every switch off at 1200 MHz this left C1 1.07 pF and C2 3.1 pF above target there.
- Fix: the fixed sections take the difference (bank_pri Cf l 28.87 -> 11.8 um, bank_sec Cf 29.83 ->
  17.6 um); the switched sections put 900 and 700 MHz 1-2 % above 1.6 / 1.15 f0 so the MIM corners are
  shared. sim zd, extracted, all five corners: zd2 0.103-0.193, zd3 3.56-4.87; sim pa tt: H2 -36.2 /
  -34.7 / -31.2 dBc and PAE 25.3 / 25.3 / 24.5 % (step 1's bias). Magic extracts every finger as a device
  (1914 in the core, 17.5 min a pa run), so `make extracted` merges parallel fingers into one instance
  with m and keeps every capacitance (75 s, figures within 0.01 dB); merged fingers share one mismatch
  draw.

## 19. Misses of the whole macro at the corners
The full sign-off run of the merged design (`make signoff`, extracted core, before the README's run)
missed, beyond ss_hot (note 15): H3 at 1200 MHz at tt (-19.8 dBc), ff_hot (-19.0) and ff_cold (-19.0);
H2 at ff_cold 900 and 1200 MHz (-24.2, -24.6 dBc); PAE at ff_hot 700 MHz (19.0 %); the project's rows
gate_step (86-575 mV against 50) and soff_err at ss_hot and ss_cold (105-127 mV against 100).
- H3 at 1200 MHz and H2 at ff_cold: on the schematic core with the same bias they passed (tt 1200 H3
  -21.6, ff_cold 1200 -20.1 dBc; ff_cold H2 -25.9 / -28.1 dBc), so the extracted network's retune moved
  them: the drain's extra capacitance is now most of the 1200 MHz primary (the fixed section shrank to
  0.72 pF), and the switched bands sit 1-2 % above 1.6 / 1.15 f0. Attempts on the bias, each a scratch
  pa run on the extracted core with vgb and vcas from ideal sources (figures: H2, H3 dBc):
  1. tt 1200 MHz, vgb 1.02 V against 1.055 V: -25.9, -19.9 against -24.7, -19.7: 0.2 dB of H3.
  2. ff_hot 1200 MHz, vcas 1.9 V against 2.13 V: -25.2, -19.1 (stress 0.91): no H3 gained.
  3. ff_cold, vgb 0.90 V: 900 MHz (vcas 1.94 V) -24.5, -18.5 (stress 1.005); 1200 MHz (vcas 1.8 V)
     -25.6, -18.1 (stress 1.02): H2 at 1200 passes, H3 and stress fail: H2 and H3 pull the bias apart.
  The lever left is the network: the 3 f0 pole and the 2 f0 zero placed for the extracted core
  band by band, which is a retune of the banks and their layout. Done in note 20, which meets them.
- PAE at ff_hot 700 MHz: vcas 2.4 V (from 2.13 V) gave 21.6 % but H2 -24.1 dBc. With note 20's
  network H2 there has room, and the stack's foot resistor (vcas 2.29 V) meets it.
- gate_step: the driver's running average depends on the band (1.41-1.45 V at 1200 MHz against
  1.47-1.50 V at 900 MHz, tt), so one hold level steps the gate by about 0.1 V at 1200 MHz, and the
  replica node, disturbed by the gate's kick (vr 1.051 -> 1.012 V at tt 1200), recovers over about
  100 ns, longer than the 1 kohm and the gate (25 ns). The first cycle's mean falls 0.27 V at tt
  1200 (the driver's first edge). Levers: a hold level per band, and keeping the fast charge on for
  the first cycles of ON (a sequencer change). Three attempts, wake runs on the extracted core
  (gate_step at the corner's own supply):
  1. fc kept high for the first 3 cycles of ON (rtl/seq.sv): tt 900 MHz 170.2 mV against 169.9, ss_cold
     1200 MHz 575.5 against 575.2: the row does not move; only the tail after 10 ns falls (ss_cold 1200
     216 -> 196 mV, tt 900 103 -> 73 mV), and switching fc on again kicks vr by +0.2 to +0.4 V for
     2-3 ns, while the strong vsoff divider and the fourfold feed stay on 94 ns longer. Not kept: the
     sequencer keeps fc in BIAS only, as the plan has it.
  2. The hold divider aimed at the running average (0.45 vdd, Thevenin 1.5 k, from 0.54 vdd and 3 k):
     the held error fell from +135 / +350 mV to +50 / +163 mV at tt 900 / ss_cold 1200, and the row to
     134 / 486 mV (ff_cold 900 86 mV, tt 1200 448 mV). Kept.
  3. A band tap: 0.423 vdd at 1200 MHz (the driver takes bank_a): ss_cold 1200 443 mV, tt 1200 419 mV,
     ff_cold 1200 357 mV, tt 700 29 mV; at ss_hot 1200 335 mV (from 380) but its tail after 10 ns
     worse (127 -> 281 mV), since the running average there is 0.59 vdd. Kept.
  Scratch tries of a soft start (copied decks at ss_cold 1200, not kept): an ideal 1.19 V hold still
  gave -416 mV in the first cycle; ramping the header and footer gates through 4 k swung the output's
  mean by -1.0 V (the header's rail, its 20 pF sagged to about 1.05 V, starves the p side); four
  staggered slices of the last stage sat 0.37-0.55 V low for 15 ns; a replica of the last stage held
  0.33 V low. What is left is the first cycle in which the last stage starts: -443 mV at ss_cold 1200,
  +357 mV at ff_cold 1200, -134 mV at tt 900. Rebuilt from the settled waveforms for a hard start at
  every phase it comes out at 100-600 mV with either sign, and the bench's phase is set by clk against
  f0, random on silicon: no hold level meets 50 mV for it. The held level itself would have to follow
  the corner as well as the band (0.40 vdd at ss_cold 1200 to 0.59 vdd at ss_hot 1200). Levers left:
  a last stage whose mean does not depend on its strength (separate p and n gate drives with the rails
  precharged), or a hold that tracks the previous burst's average.
- soff_err at 3.0 V: vsoff is 2.08 V there, and the bank's inverter pfet (60 um) has little overdrive
  at ss (|Vtp| about 1.1 V): the off nodes reach 105-127 mV short of vsoff when drv_en rises on the
  extracted core, whose off nodes carry 0.95 and 1.42 pF more than the schematic's. Attempt 1, a scratch
  wake run at ss_hot on the schematic core (`signoff sim ... wake --schematic`): the inverter pfet at
  160 um against 60 um gave 67 / 81 mV against 79 / 95 mV at 900 / 1200 MHz: 12-15 mV, less than the
  extracted core adds. The waveforms then showed the larger cause: vsoff sags during BIAS as it charges
  both nodes (1.62 -> 1.95 V at ss_hot 1200 MHz) and the nodes lag it through about 3.8 kohm (about
  80 ns at xb); a 3.6 V run gave 139 mV, so it is not only the p device's overdrive at 3.0 V. Further
  attempts, wake runs on the extracted core at ss_hot 1200 MHz (soff_err, wake-up):
  2. 1.5 kohm with a 165 um p device, drawn: 25.1 mV, 0.491 us; but sim pa ss_hot/1200 (both bits off)
     14.895 dBm and 16.82 % against 14.936 dBm and 17.00 %: twice the output cost of attempt 5.
  3. The BIAS step 8 cycles instead of 6 (rtl/seq.sv only): 73.7 mV, 0.552 us; with 3 kohm and the
     165 um p device drawn: 61.6 mV. Not kept (it spends 62 ns of the wake-up budget).
  4. 3 kohm, 165 um, and the strong vsoff divider halved (Thevenin 0.42 kohm): 79.9 mV. Not kept.
  5. 2.2 kohm (high poly 1.41 x 8.3 um) with the 165 um p device, drawn (kept): 53.4 mV, 0.490 us;
     ss_hot 900 MHz 40.8 mV, ss_cold 1200 MHz 41.0 mV, tt 15.5 / 22.9 mV, ff_cold and ff_hot 1200 MHz
     6.4 / 11.8 mV; sim pa ss_hot/1200 14.918 dBm, 16.92 %, tt/900 18.690 dBm (18.695 with 3 kohm);
     wake_long tt/900: xb 15.5 mV under vsoff at drv_en and 3.7 mV under it 10 us later. These runs
     were on the network before note 20; the extracted off nodes' capacitance is unchanged by it.

## 20. H3 and H2 at the fast corners and the network placed for the drawn core
- Failed: with the banks retuned for the extracted core (note 18) and the bias of note 16, the full
  sign-off run left H3 at 1200 MHz at -19.8 / -19.0 / -19.0 dBc (tt, ff_hot, ff_cold), H2 at ff_cold
  900 and 1200 MHz at -24.2 / -24.6 dBc and PAE at ff_hot 700 MHz at 19.0 %. The three bias attempts
  of note 19 did not reach them.
- Cause: the retune had put the fixed sections where the resonances read 1.58 f0 and 1.15 f0 on the zd
  bench, the capacitance-low side: the drain's 3 f0 current, which C1 shunts away from the transformer,
  and the 2 f0 transfer both rise there, and the fast corners are also the MIM's low corner. At ff_hot
  vcas (2.13 V) held the drain swing, and so PAE, below what stress allows.
- Attempts, each a scratch pa run on the extracted core with one section's length changed in the cell
  and in its extracted netlist alike (figures: H3 at 1200 MHz at tt / ff_cold / ff_hot in dBc; ff_cold
  H2 at 1200 MHz):
  1. The primary's fixed section 0.18 pF smaller (l 8.8): -19.26 / -18.76 / -18.77, H2 -23.67: worse,
     so the network wanted more capacitance, not less.
  2. The primary's fixed section 0.18 pF larger (l 14.8): -20.31 / -19.34 / -19.31, H2 -25.64; the
     secondary's 0.36 pF larger alone (l 19.1): -20.39 / -19.39 / -19.28, H2 -25.97; both: -20.94 /
     -19.73 / -19.62, H2 -27.16, ss_hot 1200 MHz 14.67 dBm and 15.7 %; the primary's 0.36 pF alone:
     ff_hot -19.64, ss_hot 14.73 dBm.
  3. Both at twice that (primary +0.36 pF, l 17.8; secondary +0.72 pF, l 20.6): -22.18 / -20.50 /
     -20.35, H2 -30.17; at 900 MHz ff_cold H2 -26.97 and H3 -20.73; but at 700 MHz ss_hot H2 -24.998
     dBc, and ss_hot 1200 MHz fell to 14.36 dBm and 14.3 % (cap high there). The 700 MHz sections then
     hand part of it back: the primary's bit b 0.18 pF smaller gave ss_hot H2 -25.29 dBc but ff_hot
     700 MHz PAE 19.91 %; the secondary's bit b 0.35 pF smaller gave -25.41 dBc and 19.86 %.
  4. ff_hot's PAE from the cascode: vcas from an ideal source at 2.25 and 2.35 V with attempt 3's
     network gave PAE 21.94 / 22.29 % at 700 MHz (H2 -26.56 / -26.16 dBc) and H3 -20.13 / -20.09 dBc at
     1200 MHz. In the circuit, a resistor at the foot of the vcas replica stack (two 5.73 x 0.72 um
     high-resistance poly in parallel) lifts vcas by the hot-fast feed's current: 2.29 V at ff_hot and
     1.96 V at ff_cold (sim bias ff_hot,ff_cold/900; one 5.73 x 0.72 um alone gave 2.45 V).
- Fix (kept): attempt 3 with both bit b sections reduced and the stack's foot resistor; drawn
  (layout/core.tcl: the units' lengths), DRC, LVS and pex clean (signoff run on the core). Scratch pa
  runs on that design at every corner and band (the figures of the full run are in the README): H3
  worst -20.18 dBc (ff_hot 1200), H2 worst -25.72 dBc (ss_hot 700), ff_hot PAE 20.9 / 22.7 / 21.8 %;
  ss_hot 16.41 / 16.04 / 14.38 dBm and PAE 17.6 / 17.2 / 14.4 %. zd2 at most 0.241 (ss_cold 1200) and
  zd3 at least 3.37 (ss_hot 900). The 1200 MHz output and PAE at ss_hot were already short (note 15);
  the placement that passes H2 and H3 at the fast corners costs them 0.55 dB and 2.6 points there, a
  trade of one point already short against six failing points. The margins it leaves are thin:
  0.2 dB on H3 at ff_hot 1200 MHz and 0.04 dB of output at ss_hot 900 MHz.

## 21. The banks changed while the core still saw the amplifier active (sequencer)
- Failed: the sequencer's sign-off bench (tests/seq_signoff_tb.sv, four named seeds, each line of the
  level shifters delayed 0.2-15 ns) counted 52 bank changes while the shifted bias_en was still high,
  all 8-15 ns after en fell (signoff sim seq tt: failures 1, band_while_active 52); none at the pins.
- Cause: en's asynchronous clear drops the synchronised en at once, so the idle bank load ran on the
  first clock after en fell, which may come within the 15 ns that bias_en takes through its shifter,
  while a bank line's shifter is faster.
- Fix: the idle load waits for idle_q, set by the first clock that finds the synchronised en low in
  IDLE, so it falls on the second clock, at least 31.25 ns after en fell (signoff sim seq tt:
  failures 0, band_while_active 0; the proof passes). Loading the band in LOAD only (tried on a copy)
  also gave 0 but left the banks unknown in power-down from power-up (vddd/2 into the bank shifters in
  the co-simulation), so the idle load stays.

## 22. The clock gate and the logic's power-down current (review R12)
- Built: the kit's dlclkp_1 clocks every flop; its enable is en or a band code not yet in the banks, so
  the clock stops in power-down once the banks show the band, and en rising opens it asynchronously
  (the synchroniser still takes its two or three edges). The flow (flow/run.sh, the stock OpenROAD flow
  on sky130hd, slow and fast Liberty, 5 % derate) gives the logic's power-down current from its power
  report: 0.458 uA at tt 25 C 1.80 V with the clock running and the gate closed, almost all the gate
  cell's own clock power (ungated, every flop clocked: 22.4 uA) (signoff sim flow tt).
- Failed on the way: the power report with case analysis on the gate's output left the clock tree
  toggling (the SDC clock's activity still applied); without the SDC there was no input slew and the
  clock pin's power came out 1e5 too high; `-density` is in transitions per ns (the Liberty unit).
  Fix: a power session with no clock, pin activities set, the input slews set by hand (a clock
  buffer's power then matched the SDC-clocked run: 5.88 against 5.99 uW).

## 23. The real-number model
- Built: rtl/mirrortank_rnm.sv, driven by the sequencer's enables and a real vdd: the drain fundamental
  V1 = min(kappa vdd / (1 + kappa Rknee / |Zd|), I1sat (vdd / vdd0) |Zd|), Pout = eta_net V1^2 / (2 Rd),
  H2 and H3 from the drain's harmonic content times the network's transfer, the supply power from the
  drain's DC current and the driver's and bias's power, the envelope from first-order lags on the
  enables. The model bench (mirrortank.model) derives the parameters at its corner from block decks
  (benches/model/gate.sp: the driver into the cell's gate with bias_gen live; benches/model/cell.sp: the
  cell with that gate waveform into the network, its operating point and AC), runs the model in Icarus
  and the pa deck beside it: sim model tt/900 pout_err_db 0.10 (18.80 against 18.70 dBm); the helper's
  runs at the other corners gave 0.21 (ss_hot), 0.09 (ss_cold), 0.11 (ff_cold), 0.05 dB (ff_hot).
- Failed on the way: a fixed knee, V1 = kappa (vdd - Vknee), overstated the output's rise with supply
  (from tt 3.3 V it predicted 19.63 dBm at 3.6 V against 19.32, sim pa tt/900 vdd 3.6; from ss_hot
  3.0 V 18.21 against 17.75): the drain's floor rises with the current it swings (the stack's
  on-resistance). Fix: the knee is a resistance, Rknee = Vknee |Zd| / V1 (+0.23 and +0.07 dB then).
  `.op` in a batch deck printed every device's model table with NaN entries, which the log scan read
  as errors: the operating point is taken with the control block's `op`.
- Open: the model's H2 is 0.4-3.5 dB off the transistors (a linear 2 f0 transfer near the zero misses
  the banks' large-signal 2 f0); only 900 MHz is characterised; the envelope's time constants are the
  cells' design values, not fitted to the wake bench (the model's wake-up reads 530 ns against the
  bench's 451 ns).

## 24. The model's envelope, its H2, and the three bands (step 3, item 4)
- Failed: the model's wake-up read 530 ns against the transistors' 451 ns (wake bench, every corner):
  its lags were the cells' design values, and the drive's lag was the gate coupling cap's 38 ns
  recovery. In the blocks the drain current's fundamental reaches 63 % within 1.3-2.2 ns of drv_en;
  the recovery moves it by 2-3 % only. Fix: benches/model/gate.sp brings the blocks up from power-down
  at the sequencer's times, and the model bench fits the lags to it. These are vgb in BIAS (fc high),
  vcas in CASC, and the fundamental's rise in ON. It also fits the recovery: a shortfall SAG decaying
  with TAU_REC, which the model carries as env = b c d (1 - SAG (1 - r)). At tt (make model-set)
  TAU_FC is 9.5-10.6 ns, TAU_CAS 20.0 ns, TAU_DRV 1.3-2.2 ns, SAG -0.030 to +0.032 and TAU_REC 27-44
  ns. The model's wake-up is 449.5-451 ns.
- Failed on the way: at ss_hot 1200 MHz the gate's mean steps up 240 mV as the driver starts. It then
  recovers with some 65 ns, so 200 cycles after drv_en left the last two windows 8 mV apart. The gate
  deck's settling check refused it. Fix: the deck runs 320 ns after drv_en (model ss_hot/1200:
  pout_err_db 0.40).
- Failed on the way: at 1200 MHz the fundamental dips 8 % for two cycles and then overshoots by 1.4 %
  for some 25 cycles, so a fit from the third cycle found two points. Fix: the fit starts at the
  largest shortfall from the fifth cycle on (a negative SAG is an overshoot).
- Failed: the model's H2 was 3.5 dB off at 900 MHz and 2.8 dB off at 1200 MHz. The network's 2 f0
  transfer came from its AC response, but the banks' switches at full swing pass less 2 f0. At tt:
  AC 1.66 against 1.13 at full swing at 900 MHz, 1.48 against 1.13 at 1200 MHz, and the same
  (1.86) at 700 MHz. Fix: the harmonic transfers come from the cell's transient into the network.
  Model against transistors at tt (make model-set): 900 MHz -36.4 against -36.6 dBc, 1200 MHz -26.2
  against -26.6 dBc. The 700 MHz H2 stays 4.2 dB low (-43.0 against -38.9 dBc). There the drain's own
  2 f0 differs: the cell block's gate is driven by ideal sources, and the driver's finite impedance is
  missing. No row reads the model's H2.
- Built: rtl/mirrortank_rnm_bands.sv holds one model per band, and the bank code picks the output. The
  parameter sets for tt sit in model/tt/mirrortank_rnm_set.svh (make model-set, tools/rnm_set.py). The
  sequencer's sign-off bench drives this model: in every wake that reaches ON it judges the wake-up on
  the envelope and the band the model runs. 200 ns after en falls it judges the model's power-down.
  The row seq_model_wake: 470.8 ns, the longest of 204 wakes (sim seq). The records (make
  model-records) step the band from burst to burst and sweep the supply in each band.

## 25. The drawn core's merged fingers and mismatch
- Failed: the mismatch run drew one offset for each merged instance of the extracted core
  (tools/merge_fingers.py: 146 fingers of the cell's stack as one instance with m = 146). ngspice's m
  copies one device, so that one draw had the spread of a single 15 um finger. This is some 12 times
  the spread of the mean of 146 independent fingers, which is what sets their summed current to
  first order.
- Fix: the merged instance also carries mult = its count. The kit's MOS models read mult only in their
  mismatch terms, sigma / sqrt(l w mult), so the one draw now has the spread of the fingers' mean.
  The cell's quiescent current over 20 samples at tt: 32.0-33.7 mA, against 31.6-34.1 before (sim
  bias tt/900 --samples 20). The schematic leaves keep their m (one draw for m copies). That is
  pessimistic, and it is kept.

## 26. Junctions opened where stress did not look (review R20)
- Failed: stress leaves the body out, so a forward-biased junction passed unseen. The new figure
  (mirrortank.stress: jfwd_v, the largest forward bias of any MOS source or drain against its body,
  and of any n-well against the substrate, over the run) read at 1200 MHz, on the extracted core
  (sim pa C/1200, schematic leaves but the core): 0.413 V at tt, 0.435 V at ff_hot, 0.373 V at
  ss_cold, 0.361 V at ff_cold, 0.324 V at ss_hot, every one at bank_sec's switch-gate buffer (the
  drain of bit b's 200 um n device); and in the wake bench (sim wake tt/1200) 0.476 V at every level
  shifter's latch node a. The project's rows allow 0.4 V (jfwd_pa, jfwd_wake, jfwd_sleep).
- Cause 1: an off switch's gate capacitance to its swinging off node (about 2.4 V peak at the port)
  returns to vss through the buffer's n device, 11 ohm at 200 um: the gate line bounces about 0.4 V
  below vss each cycle.
- Cause 2: when a shifter's input falls, XMN1's gate-drain capacitance kicks node a, then held by
  nothing for a moment, below vss; a carries only some 10 fF.
- Attempt 1 (not kept), on scratch copies of the drawn bank_sec's merged netlist and its schematic:
  1 kohm of high poly in series with each switch's gate, so that the gate follows its channel
  (bootstrapped) and the buffer's drain stays quiet. sim pa tt/1200: jfwd 0.214 V, 18.72 dBm, PAE
  24.6 % (from 22.4: the gate line's loss goes away), stress 0.807, but H2 -24.3 dBc (from -26.6):
  the floating gate lowers the off switch's capacitance and detunes the secondary. At ff_hot 1200 the
  larger off-node swing took the off node itself 0.52 V below vss. A gate resistor needs the banks
  retuned, which is the next step's trim and redrawn core.
- Fix 1 (kept, drawn): buffer 2's n device 400 um (28 fingers, from 14); bit b's buffers moved to the
  right of its off-node inverter to make room (layout/core.tcl). sim pa tt/1200 and ff_hot/1200 on the
  extracted core: jfwd 0.263 and 0.288 V; ff_hot 1200 MHz H3 -20.53 dBc (from -20.21), PAE 21.9 %
  (from 21.6 %), stress 0.905 (from 0.878: a firmly held gate gives bit a's off switch its full Vgs
  swing), tt 1200 MHz H2 -25.9 dBc (from -26.6). signoff run signoff/core.toml: SIGNOFF PASS (DRC,
  LVS, extraction, its row and its layout fault).
- Fix 2 (kept): a 2 x 2 um pfet capacitor (gate on a, diffusions and n-well at vdd, about 12 fF while
  a is low) on each shifter's latch node: sim wake tt/1200 no longer names a shifter.
- Then, one after the other, each the next worst (sim wake tt/1200 and ff_cold/1200, sim pa
  tt/900 at 3.6 V and -40 C): bias_gen's switched mirrors' drains (nfm, nv1, nv2), floating in
  power-down, kicked 0.42 V over vdd as pg2 rose (fix: 4 um pfet keepers on bias_en); the inner nodes
  of bias_gen's nand gates, kicked 0.25-0.42 V under vss by the level shifters' fast edges (fix: 32 fF
  of MIM on each); the driver's hold-divider switch nodes, kicked 0.3-0.58 V under vss by sby's edge
  at drv_en (fix: 32 fF on each); the driver's footer node vs4, kicked 0.55 V under vss when the
  footer's gate fell at power-down (fix: a 20 um keeper on bb). A first keeper on db held vs4 at vss
  before drv_en and hardened the last stage's start: bank_sec's off node reached 5.77 V in the first
  cycles and stress read 1.13 (sim pa tt/900 at 3.6 V and -40 C, against 1.02); the keeper on bb is
  off until power-down.

## 27. The model was judged only where it was characterised (review R19)
- Failed: the model bench took KAPPA and RKNEE from the cell transient at the very corner, band and
  supply of the judged pa run, so the model's V1 was that transient's fundamental (tt 900: model
  18.8002 dBm, cell bench 18.7999). model_pout compared two transistor benches; the model's laws in
  vdd (V1 through the knee resistance, I1_SAT and the driver's and bias's power scaled with vdd or
  vdd squared) were never judged.
- Cause: the bench used the run's supply ($SIGNOFF_VDD) for the block decks as well, and the sign-off
  tool gives a command bench no nominal supply (a scratch command bench's environment: SIGNOFF_CORNER,
  _PROCESS, _TEMP, _VDD, _VDDD, _BAND and the paths).
- Fix: the block decks run at the corner's own vdd, read from its [[corner]] table in the
  configuration by $SIGNOFF_CORNER and checked against $SIGNOFF_PROCESS; each record carries its supply
  source, and the bench refuses one that is not that supply. The model and the pa deck run at the run's
  supply. New rows model_pout_vdd36 (tt, ss_hot, ss_cold) and model_pout_vdd30 (tt, ff_cold, ff_hot) at
  900 MHz. Model minus transistors at the far supply (sim model C/900 --at vdd=V, on the circuits
  before notes 28 and 29): tt +0.24 dB at 3.6 V and +0.35 dB at 3.0 V; ss_hot +0.08 and ss_cold -0.30
  dB at 3.6 V; ff_cold +0.28 and ff_hot +0.50 dB at 3.0 V. The supply law holds within 1 dB unchanged;
  going down to 3.0 V the transistors lose 0.3-0.5 dB more than the law says (ff_hot: 2.08 against
  1.58 dB), so the least margin is at ff_hot 3.0 V.
- Open: R19's second temperature is not judged (the model has no temperature law: each corner's set
  holds its own temperature), nor the model's H2 away from its characterised supply (tt 3.6 V: the
  model's -36.4 dBc against the transistors' -47.9).

## 28. The bias steps between the corners (review R15, R16; open, three attempts)
- Failed (the design review's runs, "Review of steps 2 and 3"): bias_gen's two corner flags are
  one-step comparators and not latched. At ff and 3.6 V the cold-fast flag crosses between 5 and 15 C:
  vgb 0.82 -> 1.06 V and vcas 1.88 -> 2.38 V (pa ff 3.6 V 20 C 900 MHz: H3 -18.6 dBc). The hot-fast
  flag reads the supply: it trips at 3.6 V on every process once warm (above about -10 C at ff, 18 C at
  tt, 58 C at ss) and at ff 3.0 V only near 82 C, so ff at 3.0 V and 50 C keeps vcas at vdd (H2 -23.4,
  H3 -19.5 dBc at 700 MHz) and tt at 3.6 V and -40 C keeps vcas at 3.6 V. The bias bench here
  (sim bias ff_cold/900 --at vdd=3.6,3.0 --at temp=-40..105, on the circuits of this step) shows the
  same: at 3.6 V vgb 0.869 V at 10 C and 1.043 V at 25 C, the cell's current 8.5 then 39.9 mA.
- Cause: the corner study's curve (vgb 1.10 at ss, 1.055 at tt, 1.01 at ff_hot, 0.82 at ff_cold;
  vcas at vdd at ss and tt, 2.29 V at ff_hot, 1.96 V at ff_cold) asks the bias to tell fast from
  typical silicon by some 1 V of vcas and 0.2 V of vgb, and to fall at ff both cold and hot; a
  replica's own voltages differ by about a tenth of that between the processes.
- Attempts, each on a scratch copy of bias_gen, judged first on the bias alone (a DC temperature
  sweep of bias_gen at ff, tt and ss, 3.0 and 3.6 V, and sim bias at the corners), none taken on to
  the pa bench because each already missed the curve there:
  1. vcas from the replica stack at every corner (the 840 um feed always on, the supply as its
     ceiling), and the replica extension opened by degrees (its source through a 200 um nfet whose
     gate is a Veb sensor's current into a resistor): vcas 2.42 V at ff_cold (the stack rises cold, the
     curve asks 1.96 V), and 2.32 / 2.31 V at ss_hot / tt at 3.0 V (sim bias) and 2.39 V at tt 3.3 V
     20 C (the DC sweep), where the curve asks vdd (the corner study: vcas 1.8 V at ss_hot cost
     2.8 dB); the stack hardly tells the processes apart (2.36 V at ff 3.6 V 20 C). The extension
     stayed off (the sensor's 12 uA at ff_cold gave 0.32 V on its 26 kohm).
  2. vcas = vdd - 1 kohm x min(200 (I_s - I0), Imax) from the Veb sensor (40 um), with a dead zone
     I0 from the reference: vcas 2.26 V at ff 3.6 V -40 C but 3.47 V at ff 3.6 V 95 C (target about
     2.3 V), since the Veb sensor's current halves from -40 to 95 C while the reference's dead zone
     grows; with a resistive dead zone across the diode instead, 2.51 -> 3.24 V over the same range.
     tt and ss kept vcas at vdd, as they should. The extension, from its own dead zone and 150 kohm:
     vgb 0.846 V at ff 3.6 V -40 C, 0.974 V at -25 C, 1.077 V at -10 C: continuous but steep, and
     0.85 V-class only at the very cold end.
  3. The same with a second sensor summed in, an nfet on vdd divided to 0.227 vdd (rising hot and with
     the supply): ff 3.6 V 2.92 V at -40 C and 2.08 V at 95 C (the cold end now too high), and ss at
     3.0 V 95 C 2.88 V, tt at 3.0 V 95 C 2.71 V, tt 3.3 V 27 C 3.08 V: vcas falls where the curve
     (and the rows at ss_hot and at tt 3.0 V 105 C, already thin) ask vdd.
- Where this leaves the design: the flags are gone; design note 32 has the continuous laws that
  replaced them, their figures and what they still miss.

## 29. Typical silicon at 105 C and 3.0 V short at 1200 MHz (review R17; PAE open, three attempts)
- Failed: sim pa tt/1200 --at temp=105 --at vdd=3.0 gave 15.65 dBm and PAE 17.8 % (gate 1.36 V p-p);
  900 MHz PAE 20.9 %.
- Cause: the stages ahead of the last one. Stage 2 (8/20 um) swung 1.73 V p-p into stage 3, and
  stage 3's output topped at 2.24 V against a 2.9 V rail, so the last stage's n side was under-driven
  and its output stayed above 0.65 V; the header and footer (900 um each) dropped 0.15 / 0.1 V at the
  crests. The last stage's n device 1.5 times alone: 15.77 dBm, 18.0 %.
- Attempts (tt, 3.0 V, 105 C, 1200 MHz; Pout, PAE; scratch runs of the pa bench on edited copies of
  the driver, extracted core):
  1. The taper: stage 2 doubled 16.09 dBm, 19.2 %; tripled 16.04 (stage 1 then the limit); stage 2
     doubled and stage 3 1.5 times 16.20, 19.0 %; stages 1-2 doubled and stage 3 1.5 times 16.34,
     19.4 %; with stage 3 doubled and the last stage 1.5 times 16.84, 19.0 % and H2 -27.9 dBc.
  2. The header and footer's on-resistance: doubled 16.51, 19.7 %; tripled 16.58, 19.8 %. Driver
     power at ff_cold 1200 MHz 74.9 -> 84.5 mW, H3 -20.30 dBc, stress 0.916 there.
  3. The last stage's n side, with the tripled header and footer: 302 um 16.58 dBm, 20.03 %, but
     ff_cold 700 MHz H2 -24.82 dBc (a row met today); 259 um 19.97 %, ff_cold 700 MHz -25.27 dBc. An
     n-strong stage narrows the gate's crests about its held mean, which helps PAE hot, but the same
     asymmetry raises H2 at ff_cold, where the chain swings rail to rail. Kept at 216 um.
- Also found: the tripled header recharged its sagged rail about 0.4 ns before the footer closed, and
  gate_step at tt 900 read 458 mV; with the footer inverter's p device at 360 um it read 161-209 mV
  (133 before; the row is on the pending list).
- Kept: stages 1-2 16/40 um, stage 3 72/180 um, header and footer 3 x 900 um each, their enable
  inverters tripled (the footer's p 360 um). Helper runs on the core before note 26's buffer change:
  tt 3.0 V 105 C 16.58 dBm / 19.81 % at 1200 MHz and 16.95 / 21.16 % at 900 MHz; ss_hot 1200 MHz
  16.01 dBm (from 14.36) and 17.6 % (from 14.4); ff_cold 1200 MHz 84.5 mW of driver; tt 1200 MHz
  18.65 dBm, 22.45 %; wake tt/900 0.450 us. The CI run's figures are in the README.
- Left: PAE at tt, 3.0 V, 105 C, 1200 MHz stays 0.2 points short. The lever left is strength that
  grows with temperature alone (an n share set by a continuous law), so that H2 at ff_cold keeps its
  margin.

## 30. short2 at 1200 MHz after the gate-line buffers (review R20)
- Failed: sim zd ss_cold,ss_hot/1200 (extracted core) gave zd2 0.2526 and 0.2504 (row short2_1200, 0.25
  at most; 0.241 after note 20), and sim pa ss_cold/1200 H2 -24.77 dBc (row h2_1200, -25 at most).
- Cause: bank_sec's gate-line buffers at 400 um (note 26) hold the off switches' gates to vss more
  firmly, which moved the off switches' capacitance: the 1200 MHz secondary, every switch off, sits
  lower. With the step-3 driver it read 0.2508, so the bank is most of it. The ss corners are the MIM's
  high corner, where the zero lies furthest below 2 f0.
- Attempts, each a scratch run with a fixed section's length changed in the cell and in its merged
  extracted netlist alike (zd2 at ss_cold / ss_hot 1200 MHz; the pa figures at their corner's own
  temperature and supply, `--at temp=T --at vdd=V`):
  1. The secondary's fixed section 0.48 pF smaller (l 18.6) 0.2256 / 0.2242, 0.48 pF larger (l 22.6)
     0.2836 / 0.2809; the primary's 0.12 pF smaller (l 15.8) 0.2479 / 0.2459, larger (l 19.8) 0.2574 /
     0.2551: the secondary moves zd2 more for the H3 it costs (note 20), and the primary's lengthening
     costs zd3 (3.39 at ss_cold).
  2. Secondary l 19.0 (0.38 pF less): zd2 0.2307 / 0.2291, ss_cold H2 -25.19 dBc, but ff_hot 1200 MHz H3
     -19.90 dBc (from -20.39), ff_cold 900 MHz H2 -26.43 and H3 -20.23 dBc.
  3. Secondary l 19.0 with the primary l 19.8 (0.12 pF more, for H3): zd2 0.2348, ff_hot H3 -20.18, but
     ss_cold H2 -24.42 dBc: the primary's capacitance raises H2 at ss_cold.
  4. Secondary l 19.6 (0.24 pF less): zd2 0.2386, ss_cold H2 -25.04, ff_hot H3 -20.09 dBc.
- Fix (kept, drawn): attempt 4, the buffers left at 400 um. layout/core.tcl draws Cf's units 30 x 19.6;
  signoff run signoff/core.toml SIGNOFF PASS. On the extracted core, sim zd at all five corners and
  bands: zd2 at most 0.2381 (ss_cold 1200; ss_hot 0.2363), zd3 at least 3.35 (ss_hot 900). sim pa
  (before -> after): ss_cold 1200 H2 -24.77 -> -25.05 dBc, PAE 22.4 -> 22.8 %; ss_hot 1200 15.95 ->
  16.04 dBm (row psat_1200, 16 at least), PAE 17.2 -> 17.8 %; ss_hot 900 16.39 -> 16.43 dBm, PAE 17.5 ->
  17.9 %; tt 1200 H2 -25.72 -> -25.71, H3 -22.60 -> -22.13 dBc, jfwd 0.270 -> 0.269 V; ff_hot 1200 H3
  -20.39 -> -20.07 dBc, jfwd 0.291 -> 0.290 V; ff_cold H2 -25.82 / -27.50 / -33.22 -> -25.48 / -26.80 /
  -31.89 dBc and H3 -21.56 / -20.39 / -20.79 -> -21.57 / -20.29 / -20.47 dBc at 700 / 900 / 1200 MHz.
  Against the README's run of the same circuits before the change: ff_hot 700 MHz H2 -25.8 -> -25.44
  dBc, PAE 20.9 -> 20.70 %; ff_hot 900 MHz H2 -28.8 -> -27.89, H3 -20.6 -> -20.50 dBc; tt 700 MHz H3
  -20.6 -> -20.48 dBc; ss_hot 700 MHz 16.6 -> 16.63 dBm, H2 -26.0 -> -26.33 dBc, PAE 17.7 -> 17.97 %.
- Left: the network's placement between the MIM corners is now tight at both ends: zd2 0.012 under its
  limit at ss_cold 1200 MHz and H3 0.07 dB at ff_hot 1200 MHz; H2 at ss_cold 1200 MHz passes by 0.05 dB.
  A fixed capacitor cannot follow the MIM corner; the bank trim of review R22 (step 5) can.

## 31. K below one at ss_cold after the driver's enlargement (stages 1 and 2 on one rail)
- Failed: after note 29's enlargement, sim sp ss_cold gave K -77 / -112 / -205 at 700 / 900 / 1200 MHz
  (the step-3 driver, with this step's junction capacitors: 6.2e4 / 8.0e4 / 1.1e5). At 900 MHz |S11|
  1.36 and |S21| 7.6e4 at 116 MHz.
- Cause: stages 1 and 2 shared rail vr1 behind the 80 um header, with 4 pF. o1 up turns stage 2's p
  device down, the rail rises, stage 1's p device turns harder on and o1 rises further: a positive
  loop through the self-biased first stage (note 9's loop, now between stages 1 and 2). With the
  doubled stages its gain passed one at ss_cold, in the tens of MHz above the self-bias's 4 MHz. A scratch copy of the sp deck
  at ss_cold/900 (ngspice .ac on the same netlist) showed o1/g1 rising from 17 at 1 MHz to 77 at 30
  MHz and Re(Zin) -222 ohm at 116 MHz. A 40 um nfet in place of the 4 um one that drives the headers'
  gate (cb) did not help (Re(Zin) -104 ohm); 20 pF on the shared rail moved the peak to 75 MHz and left
  Re(Zin) dipping to 45 ohm.
- Fix: stage 2 on a rail of its own (vr2, 120 um header, 4 pF); stage 1 keeps vr1 and its 80 um header.
  With the rails apart, o1/g1 falls monotonically (19.5 at 100 kHz, 5.7 at 900 MHz) and Re(Zin) stays
  at 53-55 ohm over the sweep. The header sizes set the duty of the chain: stage 1 biases itself to
  its own switching level, and stage 2 switches at a level set by its own rail, so the two rails must
  sit together. Stage 2 draws about 1.75 times stage 1's current (it swings stage 3's gate). Scratch
  copies of the pa deck at tt, 3.0 V, 105 C, 1200 MHz (shared rail: 16.565 dBm, PAE 19.559 %, rails
  2.817 V, driver output mean 1.133 V): 40 / 40 um 15.73 dBm, 19.13 % (vr2 2.764 V, vr1 2.869 V, output
  mean 0.63 V); 80 / 80 um 16.45 dBm, 19.75 % (mean 0.95 V); 120 / 120 um 16.55 dBm, 19.66 %; 80 / 80 um
  with 8 pF on vr2 16.50 dBm, 19.72 %; 80 / 120 um 16.59 dBm, 19.56 % (rails 2.930 / 2.917 V, mean
  1.131 V). Kept 80 / 120 um: the duty is as before. A lower output mean trades Pout for PAE, as note
  29's n-strong last stage did, and would move H2 at ff_cold and ss_cold.
- The equal 40 / 40 um split, whose operating point leaves the whole chain at its switching level
  (|S21(f0)| 46.5 dB), gave K 3.6e4 at ss_cold/900: with the loop gone K is far above one even at the
  chain's full small-signal gain. With 80 / 120 um the rails differ at the operating point (equal DC
  currents through unequal headers), stage 3 rests near vss and the last stage's output at vdd, so
  |S21(f0)| is small (-3 to -5 dB at ss_cold) and K reads in the millions.
- Figures with the fix (signoff sim ... --samples 0 on the extracted core):
  sp ss_cold K 1.47e7 / 8.96e6 / 4.33e6 at 700 / 900 / 1200 MHz, s11 -22.5 / -23.2 / -23.7 dB;
  sp tt, ss_hot, ff_hot, ff_cold at 900 MHz: K 6.3e6, 8.1e6, 5.7e6, 6.2e7, s11 -25.4, -18.0, -23.9,
  -19.3 dB. pa tt/1200 at 3.0 V and 105 C 16.588 dBm (16.565), PAE 19.558 % (19.559); pa ss_hot/1200
  15.968 dBm (15.946); pa ff_cold/700 H2 -26.53 dBc (-25.82); pa ss_cold/1200 H2 -25.006 dBc (-24.774:
  the row h2_1200 is met, by 6 mdB).
- Open: sim wake ss_cold/900 at 3.6 V stress 1.0243 (1.0128 before the fix, 0.96 with the step-3
  driver) and gate_step 374 mV (326); sim wake tt/900 gate_step 406 mV (324 on a scratch copy of that
  deck with the shared rail). The stress peaks at bank_sec's x0 (vg to its off node xb, 5.12 V) about
  2.5 ns after drv_en, in the first cycles; it settles to 4.94 V. The enable inverters of the last
  stage's header and footer, on scratch copies of the wake deck at ss_cold/900 3.6 V: halved (XIdn
  36 um, XIgp 180 um) gate_step 656 mV, stress 1.062; XIgp 540 um 313 mV, 1.017; XIdn 108 and XIgp
  540 um 227 mV, 1.019; XIdn 144 and XIgp 900 um 171 mV, 1.022. A faster start lowers the gate's step
  but not the first cycles' peak on the bank's switch; not kept (not checked at the other corners).

## 32. Continuous bias laws in place of the corner flags (review R15, R16; step 4)
- The law (cells/bias_gen.spice; no comparator, no switch between the corners). One strength sensor: a
  pnp's Veb fed with about 20 uA through 3 kohm and 10 kohm of poly in series, giving qe = Veb,
  e3 = Veb + about 60 mV and e4 = Veb + about 0.26 V (both lifts grow with the supply, as the reference
  does).
  - vgb: a 6 um cell-type nfet on e3 steals a copy of the reference (about 6.7 uA at tt); what it
    leaves, mirrored, pulls the gate of a 3400 um replica extension 0.3-0.5 V under vr through
    100 kohm. Fast and cold, the steal takes it all: the extension is a full diode beside the 40 um
    replica and vgb falls to 0.79 V; typical, slow or hot, it is shut and vgb is the replica's own.
  - vcas: a stack of two 1.6 mm cell-type diodes on 23 kohm, fed from vdd by a 240 um mirror (about
    0.6 mA at tt) through a 480 um switch, at every corner. Two sinks pull the foot: 1.75 mm on
    0.94 Veb (near threshold: nearly flat in temperature, about 2.5 times stronger on fast than on
    typical silicon) and 35 um on e4 (strongly inverted: about threefold stronger at -40 than at 105 C,
    and stronger at 3.6 V). Where they draw little the feed sits in triode a few tenths under vdd; where
    they draw more than the feed, vcas falls to the stack (about 1.95 V on fast silicon).
  - Cost: bias_gen draws 1.0-2.1 mA (DC sweep below); the supply current at tt and no drive is
    46.0 mA against 48.9 before (vcas lower).
- Figures, bias_gen alone (scratch/sweep/sweep.py in the helper's clone, not committed: a DC sweep of
  temperature, -40..105 C in 5 C steps, the kit's ff/tt/ss sections with res and cap as signoff pairs
  them, ngspice's hsa compatibility as in signoff's runs; without it an earlier candidate read vgb
  0.84 V at ff_cold where signoff's bench read 1.04 V):

  | process, supply | vgb at -40 / 20 / 105 C | vcas at -40 / 20 / 105 C | largest step per 5 C (vgb / vcas) |
  |---|---|---|---|
  | ff, 3.0 V | 0.774 / 0.754 / 0.885 | 1.965 / 1.995 / 2.33 | 12 / 23 mV |
  | ff, 3.6 V | 0.793 / 1.005 / 1.007 | 1.982 / 1.953 / 2.25 | 26 / 29 mV |
  | tt, 3.0 V | 0.926 / 0.991 / 0.968 | 2.529 / 2.707 / 2.76 | 10 / 25 mV |
  | tt, 3.6 V | 1.100 / 1.079 / 1.040 | 2.260 / 2.557 / 3.12 | 2 / 38 mV |
  | ss, 3.0 V | 1.109 / 1.074 / 1.021 | 2.850 / 2.862 / 2.86 | 3 / 2 mV |
  | ss, 3.6 V | 1.159 / 1.132 / 1.093 | 2.667 / 3.198 / 3.32 | 2 / 52 mV |

  sim bias C/900 (`signoff sim -j 1 signoff/mirrortank.toml bias --corner C --at band=900 --samples 0`):
  vgb 1.050 / 1.022 / 0.793 / 1.007 V and vcas 2.762 / 2.864 / 1.982 / 2.246 V, cell and bias current
  29.8 / 23.2 / 2.67 / 37.2 mA at tt / ss_hot / ff_cold / ff_hot (the tt rows met: 29.8 mA, 46.0 mA,
  1.050 V). ss_cold: the bench refuses its record as unsettled (vgb swings 2.4 V at no drive, supply
  current 151-158 mA), and did so with the flags too (the same run on the previous bias_gen: 158-165 mA):
  the no-drive oscillation at ss_cold that the k rows show, not the bias.
- pa (`signoff sim -j 1 signoff/mirrortank.toml pa --corner C --at band=B --at temp=T --at vdd=V
  --samples 0`, T and V the corner's own or the row's; Pout dBm, PAE %, H2 / H3 dBc, stress):

  | point | band | Pout | PAE | H2 | H3 | stress |
  |---|---|---|---|---|---|---|
  | ss_hot | 900 | 16.30 | 17.5 | -25.2 | -28.1 | 0.698 |
  | ss_hot | 1200 | 15.90 | 17.4 | -27.1 | -26.8 | 0.747 |
  | tt | 900 | 18.72 | 24.3 | -40.8 | -21.3 | 0.863 |
  | ff_cold | 700 / 900 / 1200 | 18.90 / 19.22 / 19.18 | 23.8 / 26.9 / 25.7 | -25.4 / -27.2 / -32.5 | -21.4 / -20.3 / -20.9 | 0.944 / 0.950 / 0.935 |
  | ff_hot | 700 / 1200 | 18.33 / 18.60 | 20.8 / 22.2 | -26.2 / -34.8 | -22.2 / -20.5 | 0.838 / 0.898 |
  | tt 3.6 V -40 C | 700 / 900 / 1200 | 19.73 / 19.76 / 19.76 | 25.8 / 25.7 / 24.6 | -41.6 / -38.1 / -30.5 | -20.1 / -20.4 / -20.9 | 0.900 / 0.971 / 0.983 |
  | tt 3.6 V 20 C | 700 / 900 / 1200 | 19.52 / 19.53 / 19.51 | 24.9 / 24.6 / 23.7 | -47.4 / -40.6 / -31.1 | -20.6 / -20.9 / -21.3 | 0.831 / 0.950 / 0.959 |
  | ff 3.6 V 10 C (ff_cold's models) | 700 / 900 / 1200 | 18.45 / 18.89 / 18.87 | 21.6 / 24.7 / 23.7 | -27.2 / -28.9 / -35.1 | -21.8 / -20.5 / -20.3 | 0.929 / 0.928 / 0.923 |
  | ff 3.0 V 40 C (ff_hot's models) | 700 / 900 / 1200 | 16.75 / 16.90 / 16.72 | 21.9 / 24.2 / 23.2 | -23.8 / -24.9 / -26.7 | -23.0 / -22.7 / -23.0 | 0.652 / 0.742 / 0.725 |
  | tt 3.0 V 105 C | 700 / 900 / 1200 | 17.01 / 16.85 / 16.49 | 21.8 / 21.2 / 19.9 | -33.0 / -32.5 / -36.3 | -23.7 / -24.1 / -23.9 | 0.649 / 0.723 / 0.752 |

  Met now that missed with the flags: tt 3.6 V -40 C H2 (-21.5 -> -30.5 dBc at 1200), H3 (-19.0 ->
  -20.1 at 700), stress (1.031 -> 0.983 at 1200); ff 3.0 V 40 C H3 (-18.8 -> -23.0 at 700) and PAE
  (21.9 % at 700). pae_tt_105c_3v0 moved from 19.56 to 19.90 % (still short), psat_tt_105c_3v0 16.49 dBm.
- wake and sleep (`signoff sim -j 1 signoff/mirrortank.toml wake --corner C --at band=B --samples 0`,
  sleep likewise at ff_hot, bands 700,900,1200): wake tt/900 0.454 us, gate_step 335 mV, jfwd 0.364 V
  (and at 3.6 V: 0.453 us, 255 mV, 0.391 V); wake ff_cold/1200 0.450 us, gate_step 577 mV (311 mV in the
  README's run with the flags), jfwd 0.343 V, stress 0.975; sleep ff_hot idd 0.197 / 0.375 / 0.477 uA.
  The keeper fault (tests/faults/bias_keepers_dropped.patch on a copy) gives jfwd 0.501 V at
  ff_cold/1200: caught. A 3.6 pF MIM from vr to the extension's gate (so that it follows vr in a fast
  kick) left gate_step at tt/900 at 328 mV and made wake ff_cold/1200 unsettled (vgb 0.865 then
  0.863 V): not kept.
- Still missed (met since: "Attempts for ff at 3.0 V and 40 C" below): h2_ff_40c_3v0, -23.8 dBc at
  700 and -24.9 at 900 MHz. At 3.0 V the extension opens at
  a warmer temperature than at 3.6 V (the reference rises about 35 % from 3.0 to 3.6 V, the steal less),
  so ff at 3.0 V 40 C runs vgb 0.80 V and vcas 1.86 V, the ff_cold bias, at which H2 at 700 MHz is
  thin even at 3.6 V (-25.4 dBc). Attempt: a larger lift on e3 (6 kohm with 3 um of steal; 8 kohm with
  2.5 um) moved ff at 3.0 V 40 C only to 0.82-0.84 V in the DC sweep while ff_cold stayed at 0.79-0.80;
  not taken to pa. The lever left is a reference for the steal that does not rise with the supply.
- Also left: gate_step at ff_cold 1200 MHz 577 mV against 311 with the flags (the row is on the
  pending list at every corner; the extension's gate follows vr only through 100 kohm); ss_hot 1200 MHz 15.90 dBm (15.95 with the flags; vcas 2.86 V in place of 3.0); the vcas
  law's steps exceed 30 mV per 5 C at tt 3.6 V (38 mV near 50 C) and at ss 3.6 V (52 mV near -20 C, no
  row there); ff_cold H2 at 700 MHz -25.35 dBc and ff_cold 900 H3 -20.35 dBc are thin; the fault
  replica_long_channel now reads pdc 319.6 mW at tt 900 MHz (vgb 1.224 V: the extension, at 0.3-0.5 V
  under vr, clamps the long replica), under supply_power's 360 mW, so that fault needs another row.
- Tried on the way (scratch DC sweeps unless named): the previous helper's chain (Veb on a 100 um nfet
  into 10 kohm, a second nfet on that node) discriminates fast from typical silicon by about 2x while
  its current halves from -40 to 105 C at ff, so a vcas law made from it alone moved some 100 mV per 5 C
  near ff_hot; a sink on 0.94 Veb alone held ff at 2.1-2.2 V at every temperature (pa ff_cold/900 at
  2.16 V: H3 -19.45 dBc); with a cold sink on Veb instead of e4, ff_hot 2.01 V (pa ff_hot/700: PAE
  18.6 %) and tt at 3.6 V -40 C 2.48 V (pa tt/700: H3 -19.6 dBc; tt/1200: stress 1.006).
- Attempts for ff at 3.0 V and 40 C (h2_ff_40c_3v0; a later helper). pa figures from
  `signoff sim signoff/mirrortank.toml pa --corner C --at band=B --at temp=T --at vdd=V --samples 0 -j 1
  --out runs/NAME` (the helper's clone), "before" the same command on an unchanged clone of this commit's
  parent, run the same evening; DC figures from the DC sweep of bias_gen alone described above (hsa
  compatibility), and scratch op points of bias_gen alone.
  - Cause, found on the way: the vgb law's reference copy MPr (2.7 um at L 2) sat in the kit's narrow
    pfet bin (W 1-3 um), whose drain dependence is far stronger than the bias line diode's bin: at ff and
    40 C, with its drain held at 0.9 V, it gave 10.3 uA at 3.0 V and 23.1 uA at 3.6 V (2.2 times), where
    8 um or 16 um at L 2, 3 um at L 2 and 4 um at L 3 all rose 1.34-1.36 times, as the reference does
    (scratch op). In bias_gen at ff 40 C the steal took 9.0 of 10.7 uA at 3.0 V and 15.2 of 21.2 uA at
    3.6 V: the extension's gate sat 0.16 V under vr at 3.0 V and 0.54 V at 3.6 V. This, not the sensor's
    lift, made the law rise with the supply; the 3 kohm lift had been sized against it.
  - Attempt 1 (scratch only): MPr 4 um at L 3 and nothing else. The copy now a third of the old one at
    3.6 V, the shut extension's gate sat at most about 0.3 V under vr: vgb at tt 0.94-1.02 V at 3.6 V and
    0.93-0.99 V at 3.0 V with a 3 um steal, and ff never shut with 6 um (0.60-0.63 V at 105 C). Nx 12 um
    (three times Nd) shut it again, but with the 3 kohm lift the law now opened about 15 C warmer at 3.6 V
    than at 3.0 V (3 um steal: ff half open near 30 C at 3.6 V, near 15 C at 3.0 V) and stepped up to
    46 mV per 5 C. Not taken to pa.
  - Attempt 2 (kept): MPr 4 um at L 3, Re 0.5 um (the kit's shortest high poly, about 0.5 kohm, with
    Re2 13.08 um so that e4 and vcas stay as they were), Nx 8 um (twice Nd), Ms 4.5 um. Grid behind it
    (DC sweep): at Re 0.4-0.5 um the two supplies open within about 5 C of each other for every steal
    from 4 to 6 um; Nx 12 um steps 42-48 mV per 5 C at ff 3.6 V, Nx 10 um 37-38, Nx 8 um 30-31; Ms 4.5 um
    puts ff at 3.6 V where the 6 um steal had it. DC sweep of bias_gen alone:

    | process, supply | vgb at -40 / 20 / 40 / 105 C (before) | vgb now | largest vgb step per 5 C (before / now) |
    |---|---|---|---|
    | ff, 3.0 V | 0.774 / 0.754 / 0.801 / 0.885 | 0.775 / 0.933 / 0.957 / 0.948 | 12 / 22 mV |
    | ff, 3.6 V | 0.793 / 1.005 / 1.028 / 1.007 | 0.788 / 1.005 / 1.026 / 1.007 | 26 / 31 mV |
    | tt, 3.0 V | 0.926 / 0.991 / - / 0.968 | 1.065 / 1.033 / 1.022 / 0.987 | 10 / 3 mV |
    | tt, 3.6 V | 1.100 / 1.079 / - / 1.040 | 1.106 / 1.079 / 1.070 / 1.041 | 2 / 2 mV |
    | ss, 3.0 V | 1.109 / 1.074 / - / 1.021 | 1.110 / 1.077 / 1.066 / 1.030 | 3 / 3 mV |
    | ss, 3.6 V | 1.159 / 1.132 / - / 1.093 | 1.158 / 1.131 / 1.123 / 1.093 | 2 / 2 mV |

    vcas is unchanged at every point (e4 unchanged). The shut extension's gate sits 0.5-1.0 V under vr at
    tt, ss and 105 C (scratch op). pa, attempt 2 against before (Pout dBm, PAE %, H2 / H3 dBc, stress, vgb V):

    | point | band | attempt 2 | before |
    |---|---|---|---|
    | ff_hot models, 40 C, 3.0 V | 700 | 17.01, 21.6, -25.30 / -21.45, 0.679, 0.955 | 16.75, 21.9, -23.8 / -23.0, 0.652 (note above) |
    | ff_hot models, 40 C, 3.0 V | 900 | 17.24, 24.0, -27.73 / -20.52, 0.764, 0.956 | 16.90, 24.2, -24.9 / -22.7, 0.742 (note above) |
    | ff_hot models, 40 C, 3.0 V | 1200 | 17.20, 23.9, -33.90 / -20.41, 0.759, 0.957 | 16.72, 23.2, -26.7 / -23.0, 0.725 (note above) |
    | ff_cold, own point | 700 | 18.88, 23.3, -25.61 / -21.20, 0.957, 0.786 | - |
    | ff_cold, own point | 900 | 19.23, 26.6, -27.19 / -19.95, 0.957, 0.787 | 19.24, 26.5, -27.24 / -19.92, 0.957, 0.792 |
    | ff_hot, own point | 700 | 18.33, 20.3, -26.68 / -21.85, 0.849, 1.006 | the same to 0.01 |
    | ff_hot, own point | 1200 | 18.65, 22.1, -30.64 / -19.92, 0.915, 1.007 | the same to 0.01 |
    | tt, -40 C, 3.6 V | 1200 | 19.78, 24.8, -29.05 / -20.39, 0.994, 1.106 | 19.78, 24.8, -29.31 / -20.41, 0.993, 1.100 |
    | ff_cold models, 10 C, 3.6 V | 900 | 18.91, 24.3, -28.81 / -20.15, 0.934, 0.975 | 18.91, 24.3, -28.78 / -20.17, 0.934, 0.972 |
    | tt, own point | 900 | 18.73, 24.3, -39.92 / -20.93, 0.868, 1.052 | - |
    | ss_hot, own point | 1200 | 16.06, 18.1, -28.61 / -26.09, 0.704, 1.030 | 16.02, 18.0, -28.26 / -26.21, 0.702, 1.021 |
    | tt, 105 C, 3.0 V | 1200 | 16.63, 20.4, -41.30 / -23.19, 0.728, 0.987 | 16.56, 20.3, -41.08 / -23.41, 0.724, 0.968 |

    h2_ff_40c_3v0 met in every band (-25.30 dBc at 700 MHz, thin); h3_ff_40c_3v0 met but thinner than
    before (-20.41 dBc at 1200 MHz, -20.52 at 900). sim bias tt/900 (`signoff sim signoff/mirrortank.toml
    bias --corner tt --at band=900 --samples 0 -j 1`): idq 34.57 mA, icell 30.29 mA, vgb 1.0529 V,
    vcas 2.763 V (before: 33.99 mA, 29.72 mA, 1.0497 V, 2.763 V; rows bias_*_mismatch: 22.9-42.5 mA,
    at most 57.4 mA, 0.95-1.16 V; their 20 samples not run). The two fault patches on bias_gen still apply (`patch -p1 --dry-run`).
  - Attempt 3 (pa only, not kept): attempt 2 with Ms 4.1 um, to hold ff_cold's vgb where it was
    (0.794 V): ff_cold/900 H3 -19.91 dBc (no better), ff 3.0 V 40 C 700 MHz H2 -25.40 / H3 -21.35,
    1200 MHz H3 -20.27 (thinner), vgb 0.970-0.971 V there.
  - Found on the way, not from this change: on this commit's parent, ff_cold/900 gives H3 -19.92 dBc
    and ff_hot/1200 H3 -19.92 dBc (limits -20), where the table above had -20.3 and -20.5, and ff_hot/700
    PAE 20.27 % where it had 20.8 %, with vgb as it was (0.792 / 1.007 V); the cause was not traced. Open: both H3 rows,
    and H2 at ff 3.0 V 40 C 700 MHz at 0.3 dB. The vcas law is untouched: at ff 3.0 V 40 C vcas is about
    2.05 V (DC), not the corner study's 2.25 V. The model's parameter sets (make model-set) were not
    regenerated; at the corners' own points vgb moved by at most 9 mV (ss_hot, 1.021 to 1.030 V).

## 33. The MIM corner crossed against the MOS corner, on step 4's circuits (review R22, while designing)
- Run: scratch copies of the configuration whose corner tables swap the MIM corner (build/xc, not
  committed; this kit moves res and cap together in a corner table, so the typical corner crossed
  carries the resistor corner too), on the merged circuits of step 4 (driver split rails, continuous
  bias laws, bank_sec's fixed section at 30 x 19.6 um): `signoff sim build/xc/x1.toml pa --corner C
  --at band=B --at temp=T --at vdd=V --samples 0` at each corner's own temperature and supply.
  - ff_hot with cap high, 900 MHz: 18.01 dBm, PAE 17.1 % (20 at least), H2 -32.7, H3 -24.4 dBc,
    stress 0.864.
  - ff_cold with cap high, 900 MHz: 18.75 dBm, PAE 20.3 %, H2 -28.9, H3 -24.1 dBc, stress 0.921.
  - tt with cap and res low, 700 MHz: 18.72 dBm, PAE 24.1 %, H2 -22.7 dBc (-25 at most), H3 -18.2 dBc
    (-20 at most), stress 0.708.
  - ss_hot with cap low, 700 MHz: 16.81 dBm, PAE 21.5 %, H2 -23.0 dBc, H3 -22.0 dBc, stress 0.639.
  - tt with cap and res high, 900 MHz: 18.40 dBm, PAE 20.9 %, H2 -28.4, H3 -24.1 dBc, stress 0.840.
- What they say: as the design review found (ff_hot with cap high 16.5-17.4 %; tt with cap low H2
  -22.9, H3 -18.5 dBc at 700 MHz), a network centred for the paired corners misses with the MIM on its
  other side: high MIM pulls the resonances low (PAE), low MIM pulls them high (H2, H3). The banks were
  not tuned to these figures; the three-bit trim set from the MIM monitor is step 5 (architecture,
  "Steps", 5), and the pending list keeps mim_trim.

## 34. The cascode law's tail in the model's gate bench
- Failed: `make model-set` (three model bench runs at tt) refused tt 700 MHz: "not settled: icell's
  mean is 0.11949 and then 0.12083 over the last two windows (at most 1% apart)".
- Cause: step 4's cascode law (design note 32) brings vcas up from a replica stack on a 23 kohm foot,
  so on the cell's 20 pF of cascode decoupling it settles with a tail of about 190 ns, where the flags'
  switch took it to vdd at once. In the gate bench (drain held at vdd) vcas read 2.14 V 100 ns after
  drv_en and 2.59 V at the end, still rising 26 mV a 20-cycle window; the cell's current followed.
- Fix: the gate bench runs 640 ns after drv_en (320 before); its settling test (1 %) is unchanged.
  make model-set then printed model_pout 0.02-0.09 dB at tt in the three bands.
- Left: vcas is not settled at drv_en (the CASC step is 125 ns). The transistor wake rows judge what
  that costs: wake tt/900 0.454 us against 1 us (design note 32). Pre-charging vcas in BIAS, or a foot
  of lower resistance with a proportionally larger feed (about 1.8 mA more at tt), would shorten it;
  neither was tried.

## 35. H3 at the fast corners after the merge
- Failed: with the driver's split rails (note 31), bank_sec's fixed section at l 19.6 (note 30) and the
  continuous bias laws (note 32) merged, pa gave H3 -19.92 dBc at ff_cold 900 MHz and at ff_hot
  1200 MHz (-20 at most); each change alone had left them met (-20.29 to -20.39 dBc).
- Cause: each change cost a little of the fast corners' H3 margin (the smaller fixed section most at
  ff_hot 1200 MHz, 0.32 dB), and together they crossed the limit.
- Attempts (scratch copies, `signoff sim signoff/mirrortank.toml pa --corner C --at band=B --at temp=T
  --at vdd=V --samples 0`, each corner's own temperature and supply, extracted core):
  1. bias_gen's cold sink 40 um (from 35), vcas lower on fast silicon: H3 -20.11 dBc at ff_cold 900
     and -20.12 at ff_hot 1200, but PAE 19.1 % at ff_hot 700 MHz (20 at least). Not kept.
  2. bank_sec's fixed section at l 20.2 (4.92 pF, from 19.6), drawn: H3 -20.02 at ff_cold 900 and
     -20.11 at ff_hot 1200; zd2 0.242 at ss_cold 1200 (0.25 at most), H2 -26.12 dBc at ss_cold 1200,
     16.01 dBm at ss_hot 1200, PAE 20.39 % and H2 -26.91 dBc at ff_hot 700, H2 -25.83 dBc at ff_cold
     700, tt 900 18.73 dBm and 24.2 %. `signoff run signoff/core.toml` on that copy: SIGNOFF PASS.
     Kept.
- Left: the network's placement is now thin at both ends at once: H3 0.02 dB at ff_cold 900 MHz,
  psat 0.01 dB at ss_hot 1200 MHz, PAE 0.4 points at ff_hot 700 MHz. A fixed network cannot follow the
  MIM corner; the trim of step 5 is the lever.
- Also tried, for a fault aimed at the laws: the vgb law's reference copy back at 2.7 um and L 2 (the
  narrow pfet bin of note 32's attempts) gave H2 -25.49 / -28.12 dBc at ff 3.0 V 40 C 700 / 900 MHz:
  not caught, since the other sizes had changed with it. The fault kept is the extension's gate
  resistor drawn a tenth of its length (tests/faults, extension_gate_resistor_decimal).

## 36. H3 at two points between the corners after the merge (open, three attempts)
- Failed (the clean-clone CI run of this step, d9ca7fe): h3_tt_m40c_3v6 -19.87 dBc at 700 MHz (tt at
  3.6 V and -40 C) and h3_ff_10c_3v6 -19.95 dBc at 1200 MHz (ff at 3.6 V and 10 C), -20 at most; the
  other bands and every other H3 row met.
- Cause: the same thinning as note 35. Both points sit where vcas is high for the supply on fast or
  typical silicon cold (about 2.26 V at tt 3.6 V -40 C), and the drain's third harmonic rises with its
  swing; the network sits where short2_1200 at ss_cold and psat at ss_hot 1200 MHz leave it.
- Attempts (scratch copies of d9ca7fe; `signoff sim signoff/mirrortank.toml pa --corner C --at band=B
  --at temp=T --at vdd=V --samples 0`, extracted core), each judged at both points:
  1. bank_sec's fixed section at l 20.6 (drawn): tt 3.6 V -40 C 700 MHz H3 -19.91 dBc (miss), ff 3.6 V
     10 C 1200 MHz -20.05 dBc.
  2. bias_gen's cold sink 38 um (from 35): -20.08 and -19.98 dBc (miss).
  3. Both: -20.13 and -20.08 dBc, met, but ss_hot 1200 MHz 15.97 dBm (16 at least) and PAE 19.81 % at
     ff_hot 700 MHz (20 at least), two specification rows at the corners. Not kept.
- Left: the rows are on the pending list with their figures. The fixed network cannot hold both ends of
  the MIM and MOS spread; the trim of step 5 moves the network with the measured MIM, and a cascode law
  that lowers vcas on typical silicon cold without touching ss_hot is the bias's lever.

## 37. The gate's mean at ff_cold recovers slowly (open, not yet attempted)
- Failed (the clean-clone CI run of this step, d9ca7fe): the model bench at ff_cold refused its gate
  run as not settled at 700 and 900 MHz (the gate's mean 0.8013 then 0.7980 V, and 0.8006 then
  0.7983 V, over the last two 20-cycle windows; 2 mV allowed), so model_pout, model_pout_bands and
  model_pout_vdd30 have no value there; and gate_step reads 585 mV at ff_cold 1200 MHz (311 mV with
  the flags).
- Cause: that run's gate record at ff_cold 700 MHz has vgb 0.962 V 230 ns after drv_en, falling
  with a time constant of about 150 ns to 0.798 V at the end (640 ns). At ff_cold the law opens the
  3400 um replica extension fully and the replica's feed runs at about 0.15 uA/um, so vr is a soft
  node: the charge that the driver's start pushes into the gate returns through the 1 kohm and that
  soft node slowly. vcas is settled there (1.979 V).
- Attempt 1 (scratch copy, not taken into the bench, since no CI run could follow it in this step): the
  gate run at 1280 ns after drv_en; `signoff sim signoff/mirrortank.toml model --corner ff_cold
  --at band=900 --samples 0` settled and gave model_pout_vdd36 0.058 dB and model_pout_vdd30 0.190 dB.
- Left: that longer gate run, or a stiffer vr at ff_cold (a larger feed when the extension is open, or a
  smaller extension on a larger feed), which would also lower gate_step there. The wake rows
  met at ff_cold (0.450-0.452 us), so the tail costs the model's characterisation and gate_step, not
  the wake-up.

## 38. The MIM trim (review R22; step 5)
- Failed (step 4's circuits, design note 33): with the banks at nominal, PAE missed wherever the MIM sat
  high and H2/H3 where it sat low; no fixed placement served both ends.
- Built: cells trim_pri and trim_sec beside the banks, three binary steps beside each bank section (f
  beside the fixed section, a beside bit a, b beside bit b), nine lines from the sequencer already
  qualified by the band (fK = tune[K], aK = tune[K] and bit a, bK = tune[K] and bit b), latched with the
  band in IDLE and LOAD (rtl/seq.sv), one level shifter each. Every deck that holds the banks includes
  benches/inc/trim.spice: one cap_mim_m3_1 unit (30 x 30 um) measured at the deck's corner, mapped to the
  code by one fixed table, then alterparam and reset before the deck's own analysis.
- First cut failed (sim trimc tt, scratch configuration, 900 MHz, schematic trim cells): a step sized as
  3.3 % of its section moved the network by only 0.8 of that, and all steps off still showed 296 fF on
  trim_pri's f group (0.15 of every off step's MIM: beta), so code 3 sat 2 % of MIM high and 7 codes
  spanned 19.6 % against the monitor's 23.9 % (cap_high +12.1 %, cap_low -11.75 %, ngspice on the kit's
  corners). Fix: a step's unit is sigma = 4.0 % (trim_pri) and 4.2 % (trim_sec) of its section's nominal
  MIM, so a code moves a section by sigma (1 - beta) = 3.4 %; the mean of the re-centred banks is
  K = 1 - sigma (3 + 4 beta), and a band sits at m (K + c sigma) + (7 - c) beta sigma of its nominal
  network for MIM m and code c. The table's thresholds are where two codes are equally far from 1 (the
  two cells' thresholds differ by under 1.1 fF; the table is their mean): typical 1.818 pF gives code 3,
  cap_high 2.040 pF code 0, cap_low 1.608 pF code 7, each within 0.3 % of nominal by that equation.
- The off steps made the banks' placement band-dependent: at 1200 MHz every a and b step is off and
  shows beta of its MIM. The fixed sections therefore take what the off steps add (zd tt/1200 with the
  first re-centring: zd2 0.223 against step 4's 0.200; forcing code 1 in a scratch deck gave 0.208, so
  about 2.5 codes of the f group too much): bank_pri's fixed section 0.586 and bit a 0.906 of nominal,
  bank_sec's 0.584 and 0.915, bits b 0.880 and 0.874.
- Drawn trim cells (layout/trim.tcl): the extracted cells show 0.25 pF (trim_pri) and 0.83 pF (trim_sec)
  more with every step off than the schematics (finger-strip coupling on each step's node), and their
  steps come out 8-12 % smaller. zd tt/1200 with them: 0.243. Fix: the fixed sections lower by those
  amounts (bank_pri l 6.22, 0.355 of nominal; bank_sec l 8.29, 0.415): zd at tt 0.104 / 0.143 / 0.201 and
  zd3 4.50 / 4.09 / 4.12 at 700 / 900 / 1200 MHz against step 4's 0.105 / 0.141 / 0.200 and 4.47 / 4.12 /
  4.20 (sim zd tt/700,900,1200, extracted core and trim cells). The table keeps the schematic's step; the
  drawn step's 8-12 % shortfall costs up to 0.4 of a step at the code range's ends.
- Failed: trim_pri's f2 step, on at code 7, swung its on node 0.55 V below vss at ff_hot 1200 MHz (sim pa
  ff_hot/1200: the upper switch's drain junction; row jfwd_pa at most 0.4), since the f steps carry the
  fixed section's current at 1200 MHz with switches sized for 900 MHz. Fix: the f switches doubled (690
  um per pF): 0.29 V there.
- Figures with the trim (sim pa, extracted, each at its monitor's code; the crossed corners in the
  scratch configurations of design note 33, regenerated from this configuration):
  | point | code | figure, with the trim | step 4, no trim |
  |---|---|---|---|
  | ss_hot 700 / 900 / 1200 MHz | 0 | PAE 21.09 / 20.14 / 19.05 %, 1200 MHz 16.19 dBm | 17.6 / 17.6 / 17.7 % |
  | ff_cold 900 MHz | 7 | H3 -21.83 dBc | -20.02 |
  | ff_hot 1200 MHz | 7 | PAE 19.74 %, H3 -21.24 dBc | 21.9 %, -20.11 |
  | ff at 10 C, 3.6 V, 1200 MHz | 7 | H3 -20.84 dBc | -19.95 |
  | tt at -40 C, 3.6 V, 700 MHz | 3 | H3 -19.60 dBc, stress 0.997 | -19.87 |
  | tt 900 / 1200 MHz | 3 | 18.69 / 18.59 dBm, PAE 23.46 / 22.84 %, H3 -21.33 / -21.35 dBc | |
  | ff_hot with cap high, 900 MHz (crossed) | 0 | PAE 19.76 % | 17.1 % |
  | tt with cap low, 700 MHz (crossed) | 7 | H2 -34.30, H3 -19.92 dBc, PAE 24.65 % | -22.7, -18.2 |
  | tt with cap high, 900 MHz (crossed) | 0 | PAE 23.15 %, H2 -46.0 dBc | |
  The trim turns ss_hot's PAE misses at 700 and 900 MHz and the cold fast corner's H3 into passes; PAE
  at 1200 MHz at ss_hot and ff_hot, and H3 at tt cold 700 MHz, still miss (the trimmed network at 1200
  MHz loses to its switched f steps and its off a and b steps what the fixed MIM did not).

## 39. The MIM monitor in the decks that co-simulate the sequencer
- Failed (sim wake tt/900): "This VVP simulation has already run and can not be reused", then the
  co-simulator's port counts read 0: the monitor's AC run started Icarus's VVP, and after reset the
  deck's own run could not start it again.
- Fix: those decks (wake, wake_long, sleep, sleep_late) include benches/inc/trim_cosim.spice, which tells
  trim.spice to read the unit's capacitance from the kit's capacitor instance (set at load from the
  corner's parameters) in place of the AC run: 1.81805 pF at tt against the AC run's 1.8198 pF, under
  0.1 %, far inside a code step; the same table then maps it. A tiny deck with the co-simulated sequencer
  and a reset before any analysis ran clean and latched code 7 on tune.

## 40. The fault stage's time, and the power-down edge alone
- Failed (the clean-clone CI run of step 4): 87 minutes, of which the fault stage took 51: the keeper
  fault (bias_keepers_dropped) reran jfwd_wake, fifteen wake runs of about 10 minutes each.
- Fix: benches/pdn.sp, the power-down edge alone from full drive (all enables fall together as the
  sequencer's reset does; 120 cycles of f0 on, 200 ns after), with row jfwd_pdn (at most 0.4 V, every
  band, the five corners) and the keeper fault aimed at it. sim pdn ff_cold/1200: 0.338 V; on a copy with
  the fault's patch: 0.501 V (caught). The wake rows stay; jfwd_wake still covers the edge inside the
  whole sequence.

## 41. The core redrawn for its currents (review R18)
- Currents (two pa runs on step 4's extracted core with 0 V probes at the cells' ports, scratch copies:
  `signoff sim signoff/mirrortank.toml pa --corner ff_cold --at temp=-40 --at vdd=3.6`, P700 at 700 MHz
  and P1200 at 1200 MHz): pa_cell 71.8 mA DC and 110 mA rms at the drain, bank_sec's output and vss
  252 mA rms, bank_pri's drain 109 mA rms, bank_sec's fixed section up to 179 mA rms at 1200 MHz. Limits
  at 105 C: the kit's tech LEF gives 90 C only; derated by Black's law (0.9 eV, exponent 2), 0.565.
- Failed: Magic refused via4 over a unit's own metal4 (a subcell's shape). Fix: via4 only in the gaps
  between units and along the bar, with 24 um top-plate spines.
- Failed: separate via arrays 0.4 um apart broke the via spacing rules, two metal3 gaps 0.2 and 0.395 um.
  Fix: arrays 1 um apart, the fixed section's strap run into the bus stack, 0.45 um margins.
- Failed (first rc run of loss_core): 0.46-0.79 dB of extra loss. Cause: Magic's resistance extraction
  gives each via area one node at its centre, so a 44 um via2 area under bank_sec's vss label added
  0.23 ohm of metal2. Fix: every array tiled in squares of at most 4 um, wider drain straps: 0.34 dB.
- Failed: bank_pri's off sections return about 36 mA rms into vdd at 1200 MHz through the upper devices'
  gates, over a 2 um bus and 1 um line (0.16 dB). Fix: 15 um of metal2-metal4 bus, 6 um feeds: 0.23 dB.
- Open: loss_core still reads 0.22-0.35 dB at tt and the slow corners (0.09-0.19 at the fast ones; row
  at most 0.2); shorting one net at a time in the rc netlist (tt 900 MHz) found no single cause (each
  of bank_sec's vss, out, gate lines and switch nodes and bank_pri's inner nodes 0.02-0.07 dB, the
  capacitance alone 0.04-0.06 dB). Three attempts are the tiling, the drain straps and the vdd bus above.
  Its fault (sec_return_narrow: bit a's return to 2 um of metal2, 0.45-1.11 dB) can only be judged once
  the row passes. pa_cell's 0.23 um metal1 gate bars from the generator carry about 8.7 mA rms each at
  1200 MHz against 0.8 mA: a different finger arrangement is needed.
- The redraw's extra capacitance moved the network: zd tt 0.105 / 0.152 / 0.226 at 700 / 900 / 1200 MHz.
  Fix: the fixed sections lower (bank_pri l 4.20, bank_sec l 6.01): 0.103 / 0.142 / 0.202, zd3 4.48 /
  4.08 / 4.02 (sim zd tt, extracted).

## 42. The trim cells drawn
- Failed: Magic's full rules found 12 met2.3a errors in trim_sec (a 0.9 x 0.7 um metal2 notch beside a
  wide rail). Fix: the bottom rail's drop runs across to the trunk.
- Failed: capm.11 at trim_pri's b2 (the MIM 1.23 um from the pull-up's metal3 stub). Fix: the MIM row
  and bar 1 um higher.
- Failed: trim_sec's out bar of 8 um of metal4 is good for 67 mA rms at 105 C against 68.8 mA with all
  nine steps on. Fix: a 9 um bar (75.6 mA).
- The drawn cells show 0.25 and 0.83 pF more with every step off than their schematics (each step's
  node couples to the switch's source strips) and steps 8-12 % smaller; taken by the fixed sections
  (design note 38).

## 43. H3 at 700 MHz with the trimmed network
- Failed (a scratch full run of the redrawn core before this fix, and sim pa): with the network centred
  at every MIM, H3 at 700 MHz read -19.85 dBc at ss_cold (cap high, code 0; -23.2 in step 4, whose
  network sat low there with the MIM), -20.22 at tt and -19.60 at tt, -40 C, 3.6 V.
- Attempts (both banks' bit b sections only, so only 700 MHz moves; sim pa, extracted, scratch copies):
  1. +2 %: ss_cold -20.08, tt -20.37, tt -40 C 3.6 V -19.71 dBc; ss_hot PAE 20.86 %.
  2. +4 % (kept: bank_pri's bit b l 24.70, bank_sec's l 24.80): ss_cold -20.32, tt -40 C 3.6 V -19.88
     dBc; ss_hot 700 MHz PAE 20.65 % (21.08 before), ff_cold H2 -36.2 dBc.
  With step 4's three attempts on the same point (design note 36), tt at -40 C and 3.6 V stays on the
  pending list at its best figure; a further step moves ss_hot's PAE at 700 MHz toward its limit.

## 44. The trim's off switches at ss_cold and 3.6 V
- Failed (the clean-clone CI run of 094e4b6, read from its run folders): stress_wake_ss_cold_vdd36 1.007 at
  ss_cold 900 MHz with vdd 3.6 V: trim_sec's f2 switch (extracted x0), off at code 0 (the cap-high
  monitor), Vgd 5.04 V against 5.0.
- Cause: an off step's node sits at vsoff (0.7 vdd, 2.52 V) and swings with the port, while its gate is
  held at vss by a driver sized to stop the gate line bouncing under vss (review R20). bank_sec's own
  off switches stay under 5 V only because their gate lines move with the drain (the design review's
  "also found").
- Fix (attempt 1, kept): the trim's off nodes take their own level, vsofft = 0.64 vdd, a tap of bias_gen's
  weak vsoff divider (its 7 kohm leg split 0.6 / 6.4 kohm; 5.4 pF of MIM on the tap); bank_sec keeps
  vsoff. The node then swings about -0.06 to 1.34 vdd. sim wake ss_cold/900 at 3.6 V:
  stress_wake_ss_cold_vdd36 0.980 (1.007 before; the worst device is now bank_sec's x0, Vgs 4.90 V),
  soff_err 38.6 mV, jfwd_wake 0.390 V (bank_pri's x1, not the trim); sim pa ss_cold/900 at 3.6 V: stress
  0.983, Pout 19.92 dBm, PAE 24.96 %; sim pa ss_hot/1200 (3.0 V, where the node's low swing is deepest
  against its level): jfwd 0.238 V (bank_sec, not the trim), PAE 18.77 % (18.82 in the CI run of
  094e4b6, at T/200). The model's cell deck takes vsofft as 0.64 / 0.7 of its vsoff source.

## 45. CI time with the trim
- Failed: the clean-clone CI run of 094e4b6 ran well over an hour (the macro's spec stage alone past 100
  minutes: fifteen wake runs at about 25 minutes each while the core's resistance-extracted run took the
  other cores, 15 sleep, 15 pdn, 21 model and 33 pa runs, and wake_long), against the issue's hour.
- Cause: the trim adds 2 cells, 9 level shifters and 153 MOS devices to every deck of the macro, and the
  core's own run (rc extraction, 30 minutes) now competes for the same eight cores.
- Mended in note 47.

## 46. The swapped-bits fault under the trim
- Failed (the clean-clone CI run of 094e4b6, fault stage): the fault's patch no longer applied (the top
  level's context moved with the trim lines); regenerated. Then, on a patched copy, short2_900 no longer
  caught it: zd2_ratio 0.234 at ss_hot, 0.226 at ss_cold, 0.207 at tt, 0.193 at ff_hot, 0.181 at ff_cold
  (0.25 at most), since each corner's network now sits at nominal with its code.
- Fix: the fault names pae_900: sim pa ss_hot/900 on a patched copy gave PAE 15.9 % (20.1 % without) and
  H2 -24.4 dBc. Not rerun in CI.

## 47. CI time
- Failed: the stop-hook CI of a5f352a did not finish in its 7200 s. The clean-clone run of 094e4b6 had
  shown why (read from its run folders): the macro's benches took about 50,000 s of CPU (pa 33 runs
  13,600 s, wake 16 runs 14,700, sleep_late 5,600, sleep 3,900, model 21 runs about 9,500, pdn 1,300), and
  each pa run took 500-600 s against 204-231 s alone: the core's run took eight more cores beside the
  macro's eight, and its 15 loss runs took about 4 minutes each.
- Cause: the trim's two cells and nine level shifters took the decks from about 226 to 522 MOS devices
  (about 0.57 of each run's time, sim pa tt/900 on copies with the trim cells or their shifters taken
  out: 135 s and 147 s against 204 s); ngspice's default solver on the core's resistance-extracted
  netlist; two runs of sixteen processes on eight cores.
- Fix, with the figures of single runs on this machine (sim ... tt/900, the same build):
  - Every deck solves with KLU (`.options klu`): pa's figures agree to nine digits with Sparse 1.3's,
    in 180 s against 204 s beside three other runs; loss_core tt/900 on the drawn core's rc netlist in
    17 s. A device-bypass option was tried and refused: it moved H2 by 6 dB (-40.7 to -34.1 dBc) and
    PAE by 0.5 point.
  - pa steps at T/100, the coarsest mirrortank.pa takes (its linear resampling keeps sinc^2(3/100) of
    H3, 0.026 dB low), in 103 s against 231 s: Pout 18.677 against 18.678 dBm, PAE 23.70 against
    23.72 %, H2 -40.21 against -40.23 dBc, H3 -21.18 against -21.10 dBc, stress 0.8777 against 0.8778.
    H3 reads 0.08 dB lower at the coarser step; the rows near their limit are read with that in mind.
  - wake at T/50 over 45 bench cycles (en high 1.06 us) ran tt/900 in 302 s against 472 s, but in the
    clean-clone CI run of 7261bde all five 1200 MHz runs stopped with 'timestep too small' at 41.67 ns
    (the bench clock's second edge, a multiple of the step), and ff_cold/900's gate mean had not
    settled within 1.06 us. Kept: T/60 as before, en high 1.25 us as before, 6 cycles after en falls
    (10 before): 51 bench cycles against 55 (sim wake tt/1200 with KLU: stress_wake 0.856, wake 0.452 us;
    the same deck at T/50 without KLU stopped at the same edge).
  - make test gives the core's run one core (-j 1) and the macro's every core (-j nproc).
- The clean-clone CI run of 7261bde (KLU, pa at T/100, wake at T/50, the core on one core) took 4717 s,
  with three scratch simulations beside it for about 25 minutes and seven wake runs cut short by the
  step failure above: still over the issue's hour. Not yet mended; the levers left are the trim lines'
  level shifters (nine of 16 devices each, whose output chain the trim cells' own inverters repeat)
  and the model bench's cell deck at T/100.

- (later) The trim's nine lines now pass lvl_shift_trim: lvl_shift's input stage, latch and vddd-absent
  reset with one output inverter, since each line is static in a burst and drives only the two trim
  cells' local inverters (about 40 fF), not 5 pF: 36 devices fewer in every deck. sim pa
  signoff/mirrortank.toml --corner tt --at band=900 (six points, one after another, -j 1): 587 s for
  six runs, about 98 s a run against 103 s; tt/900 Pout 18.679 dBm, PAE 23.70 %, H2 -40.24, H3 -21.20 dBc,
  stress 0.852.

## 48. Step 6: the ramp logic, and the level through the cascode gate (attempt 1: analysis)
- Built: the sequencer's ramp (rtl/seq.sv): pwr[2:0] and ramp[1:0] latched with the band and frozen
  while active or ramping down; lvl[2:0] a flop; ramp 00 wakes as before; otherwise lvl starts at 0 as
  drv_en rises and steps every 9, 18 or 36 clocks (1.97, 3.94, 7.88 us over seven steps) to pwr, and
  en falling ramps it down to 0 before the enables fall. The flop that holds the state out of reset
  through the ramp down (hold_q) is cleared from the pins alone (en low with ramp 00), so power-up with
  en low and ramp 00 (the condition of use) clears it, and ramp 00 with en low aborts a ramp down at
  once. A first cut fed hold_q to its own clear: a logic loop (the proof did not build) and X after
  power-up (two bench checks failed). The flow's die grew from 70 to 100 um a side (the cells filled
  103 % of the old core). seq_tb: 32673 checks, 0 failed; the proof passes; fault
  seq_ramp_down_skipped caught by seq_failures (3646 on a patched copy).
- Not built: the analog level control that lvl[2:0] should drive. The macro ties pwr 7 and ramp 00 in
  the co-simulated wrapper.
- Attempt 1 (analysis, not kept): an open-loop divider of bias_gen's vcas onto the cascode gate. The
  pa deck with the cascode gate at k times vcas (an ideal source, scratch copies of 7d4f2a6's deck,
  900 MHz), Pout in dBm:
  | k | tt (vcas 2.73 V) | ff_cold (1.97 V) | ss_hot (2.87 V) |
  |---|---|---|---|
  | 1.0 | 18.67 | 19.18 | 16.56 |
  | 0.8 | 18.24 | 16.40 | 16.06 |
  | 0.7 | 17.41 | 13.62 | 15.14 |
  | 0.6 | 15.25 | 9.29 | 13.15 |
  | 0.5 | 11.48 | 1.54 | 9.78 |
  | 0.45 | 8.59 | -4.06 | 7.28 |
  | 0.4 | 4.52 | -7.36 | 3.88 |
  The first step down from full power decides: at tt and ss the cell is held by the supply (the swing
  saturates: k 0.8 costs 0.4-0.5 dB), while at ff_cold vcas is already the bias law's swing limit and
  the cell is held by the cascode's current (k 0.8 costs 2.8 dB). No divider of vcas gives the same
  steps at both; a divider from a fixed voltage does no better at the top (the -2 dB point lies at
  1.78 V at tt, about 1.65 V at ff_cold, about 1.9 V at ss_hot), though lower down the slope is alike
  (about 2 dB per 100 mV at 1.2-1.4 V on all three). The step rows (2 +- 1 dB at the five corners) need
  the level closed on the output: a detector on the port or the drain against a level reference,
  through the cascode gate. Pending (level_control).

## 49. Load mismatch (review R21, step 6)
- Built: benches/mismatch.sp, the pa bench with the port through 50 ohm of line, (ph + 1)/16 of a wave,
  into 150 ohm (VSWR 3:1), and mirrortank.mismatch, which takes the power delivered into the line from
  the fundamentals of the port's voltage and current and refuses a port impedance off the 3:1 circle.
  Rows stress_mismatch and jfwd_mismatch bind at ff_cold and ff_hot, 900 and 1200 MHz, eight phases;
  pout_mismatch prints the delivered power (stretch).
- Failed first: ngspice's lossless T element stopped a run with 'timestep too small' at random instants
  (sim mismatch ff_cold/900, ph 1, at 76.5 ns; the same with the delay moved by 0.1 % and 0.37 % of a
  period: at 90.9 and 294.8 ns). Cause: not found; the line's own breakpoints are the suspect. Fix: a
  lumped line of 48 LC sections (cut-off above 30 f0 at the longest); all 32 runs then finished and the
  port impedance lies on the 3:1 circle (16.69-149.99 ohm).
- Figures (sim mismatch at the four corner-band pairs, eight phases each, scratch runs of this commit's
  deck): stress 0.80-1.0017 at ff_cold 900 MHz, 0.81-1.0314 at ff_cold 1200, 0.77-0.93 at ff_hot 900,
  0.77-0.97 at ff_hot 1200; jfwd_v at most 0.361 V; the delivered power 15.0-19.8 dBm (matched:
  about 19 dBm at ff_cold). Four of 32 points miss, each at the cascode's gate-drain (5.0-5.16 V), with
  the port at 51-150 ohm: the drain swings higher into the larger load. The review's figures (up to 1.045 at
  ff_cold 900 MHz) were of an earlier build.
- Not built: the limit on the drain's swing (pending swing_limiter). At ff_cold the cell is held by the
  cascode's current (vcas 1.97 V), so a lower cascode gate lowers the drain's peak faster than the gate:
  k 0.8 of vcas took the matched stress from 0.935 to 0.858 (design note 48's runs). A detector of the
  gate-drain voltage itself (a compensated divider from the drain to vcas) against the device's rating,
  pulling the cascode gate down while it trips, is the plan; the detector's threshold must not move
  with the corner's Vth, and the matched load must never trip it.

## 50. Step 6: hold_q set on entering CASC (pending ramp_entry_race)
- The race: rst_n = en OR hold_q, and hold_q rose on the edge that entered ON, so en falling within
  hold_q's clock-to-output delay of that edge gave rst_n a runt that could clear only some flops with
  drv_en high. Mended: hold_q is set one state earlier, on the edge that enters CASC with a ramp
  latched, so it is stable when drv_en rises, and through ON and RDN.
- What follows: en falling in CASC with a ramp latched is seen through the en synchroniser; from
  CASC's first two clocks the state goes to IDLE on the third edge after en fell (the fourth on a late
  resolution), drv_en never rising, lvl 0, and hold_q clears on that edge so en low clears the rest.
  Power-down from CASC thus takes 62.5 to 125 ns instead of none. A fall in CASC's last two clocks
  reaches the state in ON: drv_en rises with lvl 0 and the ramp down from 0 follows (N clocks). LOAD
  and BIAS clear at once as before; the abort clears at once everywhere.
- A runt can still occur at CASC's entry. There drv_en, lvl, the ramp counter and the step counter are
  0 before and after the edge, provided CASC counts up from the counter's cleared value: with the
  count down from 3, a runt clearing count bits but not the state could have shortened CASC and let
  drv_en rise early. CASC now counts up, so a partial clear can only put bias_en, fc and cas_en out of
  order for one clock, with drv_en low (rtl/seq.sv, the rst_n comment). Not simulated: the bench and
  the proof take a clear as instantaneous.
- Bench: ramp_case_casc, en falling after each CASC edge (28 draws, 8 of them aborted); seq_tb 34661
  checks, 0 failed (32673 before). Proof: p5c_hold names CASC; p5f_drv_hold (drv_en implies hold_q or
  ramp 00) and p5f_hold_before_drv (drv_en rising with a ramp finds hold_q set the step before) pass;
  on the previous RTL the induction step fails at p5f_hold_before_drv. Fault seq_ramp_down_skipped
  regenerated (its context moved): failures 4406 on a patched copy.

## 51. The secondary's off nodes at ss_cold and 3.6 V
- Failed (found at review): slow silicon at -40 C on a 3.6 V supply, 1200 MHz (both bank bits off, trim
  code 0), the whole macro with drv_en raised from CASC with the drive present: stress 1.020, bank_sec's
  bit-a off switch, its off node xa at 5.14 V against its gate line ag at 0.04 V, 2.85 ns after drv_en;
  5.0 V (0.996) settled. The stress rows had run ss only at 3.0 V, and 3.6 V only with tt and ff models.
- Shown here: the pa bench takes drv_ph, drv_en's delay in eighths of a period, and row
  stress_ss_cold_vdd36 runs it over eight phases in every band at ss_cold with vdd 3.6 V; the wake row
  stress_wake_ss_cold_vdd36 runs every band. On the cells before the fix (scratch runs of sim pa ss_cold
  at 3.6 V, drv_en stepped over the phases): 1.059 at 1200 MHz, drv_ph 3 (xa 5.37 V, ag 0.06 V, 2 ns
  after drv_en; the port 3.83 V in that cycle against 3.38 V settled), 0.997-0.998 at the other seven,
  0.968-0.976 at 700 MHz and 0.983-0.987 at 900 MHz. The phase window is about a quarter period wide
  (steps of 13 ps between drv_ph 1 and 4: over 1.0 from 2.221 to 2.403 ns, peak 1.060 at 2.30 ns). sim
  wake ss_cold at 3.6 V, the bench's own phase: 0.966 / 0.993 at 700 / 1200 MHz, and at drv_en the off
  nodes sit about 0.15-0.19 V under their settled level (vsoff 2.40 V, settling to 2.53 V over about 700
  ns), so the wake start at the worst phase reads lower than the pa bench's, about the review's 5.14 V.
- Cause: the off node sits at vsoff, 0.7 vdd (2.53 V at 3.6 V), and swings with the port through its
  section: 0.73 of the port's swing (4.86 V peak to peak settled at ss_cold 3.6 V, 1200 MHz). When the
  last stage starts early in the drive's rising half, its first pulse is wider (the gate peaks at 2.74 V
  against 2.56 V settled) and the output network rings up to 0.45 V over its settled peak for a cycle.
  The off node's window is its gate rating above the gate line and the junction row (0.4 V) below vss:
  5.4 V, against 4.86 V settled and 0.34 V of overshoot. trim_sec's off steps keep 0.2 of their
  capacitance, so their nodes swing 0.8 of the port (5.0 V settled at 1200 MHz, 5.2 V at 700 MHz) about
  vsofft: the same start read 1.031 on its largest fixed step.
- Fix attempts, each bias_gen's divider ratio alone (vsofft kept at its level), scratch runs of sim pa
  against the same runs of the cells before (PAE at ss_hot 1200 MHz 18.772 %, ff_hot 1200 MHz 19.432 %,
  tt 3.0 V 105 C 1200 MHz 19.235 %: the listed misses that the level reaches):
  1. vsoff 0.59 vdd: bank_sec's switch 0.966 at drv_ph 3, so trim_sec's step (1.032) became the worst
     device; ss_hot 1200 MHz PAE 18.671 % (-0.101 points: over the tenth a listed miss may lose). Left out.
  2. vsoff 0.65 vdd: PAE 18.727 / 19.401 / 19.203 %; bank_sec's switch 1.021 at drv_ph 3. Not kept.
  3. vsoff 0.62 vdd (kept): bank_sec's switch 0.9985 at drv_ph 3 (xa -0.11 to 5.06 V, 4.72 V settled),
     trim_sec's step 1.032; PAE 18.698 / 19.381 / 19.183 % (-0.074 / -0.051 / -0.052 points); tt 900 / 1200
     MHz 18.68 / 18.56 dBm, PAE 23.69 / 22.55 %, stress 0.834 / 0.829; tt -40 C 3.6 V 700 MHz H3 -19.959
     dBc (the listed miss unchanged: no bank_sec bit is off at 700 MHz), 1200 MHz stress 0.944 (0.974
     before); zd at ss_cold and ff_cold 1200 MHz 0.207 / 0.188 and 3.97 / 4.00; sim mismatch ff_cold/1200
     at ph 5, 6, 7: stress 1.030, 0.990, 1.004 (the cascode, as before), jfwd 0.248-0.256 V.
     sim wake ss_cold/1200 at 3.6 V: stress 0.961 (0.993 before), soff_err 52.4 mV (49.0), jfwd 0.252 V;
     sim wake ss_hot/1200: soff_err 70.4 mV (60.4 in the CI run of 5833544; 100 at most), wake 0.507 us.
- Why the ratio: an off node's swing grows with the supply and the level serves two ends. Where the swing
  is small (3.0 V, hot) a lower level costs PAE (attempt 1) and buys nothing; at 3.6 V cold the start's
  overshoot needs the level 0.3 V under 0.7 vdd. A level flat in the supply would serve both, but the
  only flat sources at hand (a diode stack, as at step 1) move with temperature the wrong way: up when
  cold, where the swing is largest.
- Left: trim_sec's off steps. Their nodes swing 0.8 of the port (5.0 V settled at 1200 MHz, 5.2 V at 700
  MHz), so their settled span (-0.16 to 4.84 V at 1200 MHz, -0.26 to 4.89 V at 700 MHz, and -0.35 V in
  the wake run's first cycles at 700 MHz) fills the window, and the start's 0.36 V takes the largest step
  to 1.032 at drv_ph 3: no level of vsofft clears the gate without forward-biasing the junction past the
  row's 0.4 V. What would: an off step that keeps more of its capacitance (a larger switch or a capacitor
  on its node, which moves the trim's step and the network's centring and redraws trim_sec), or a first
  cycle without the overshoot (the driver's start, design note 19). Row stress_ss_cold_vdd36 stays on
  signoff/pending with that figure.
- The clean-clone CI run of a087cc5: stress_ss_cold_vdd36 misses only at 1200 MHz drv_ph 3 (1.032,
  trim_sec's step; 0.962-0.977 at the other 23 points); stress_wake_ss_cold_vdd36 0.968 / 0.959 / 0.961
  at 700 / 900 / 1200 MHz; stress_mismatch's four misses as before (the cascode). soff_err rose most at
  ss_cold 1200 MHz, 77.9 mV against 47.7 (100 at most): at 3.0 V vsoff is now 1.86 V, and the off-node
  inverter's thick-oxide p device, cold, has that much less overdrive.

## 52. CI time, again
- Failed: the CI run of 905b6c0 did not finish in its 7200 s. Its clean-clone run here took 6333 s (the
  macro's spec stage 89 minutes on eight cores, its fault stage 15, the rest 2), and the four clean-clone
  runs of issue 20's commits, the same work, took 4306-6333 s: this machine's speed alone moves a run by
  half.
- Cause, read from the run folders of that clean-clone run (each run's files' times): the spec stage is
  some 700 minutes of one core, packed eight at a time to within 1% of ideal (wake 18 runs 177 minutes,
  pa 57 runs 125, model 21 runs 118 with two ngspice processes each, mismatch 32 runs 86, sleep_late 79,
  sleep 43, wake_long 43, pdn 20). Issue 20's row stress_ss_cold_vdd36 added 21 full pa runs (about 48
  minutes) and two wake runs (20). The fault stage runs each fault's row one point after the other: the
  swapped-bits fault's five pa runs took 14 minutes, against one minute for the two logic faults.
- Fix:
  - tools/merge_fingers.py also merges parallel devices of one gate size whose junctions differ (a row's
    end fingers), with the mean of ad, as, pd and ps (m times it is their sum; BSIM4's junction terms are
    linear in them): 431 MOS devices in the pa deck in place of 486 (the core's 200 to 145). sim pa
    tt/900 (both runs side by side, ngspice alone on each deck): 93.6 s against 106.7 s; Pout 18.68135
    against 18.68129 dBm, PAE 23.6887 against 23.6886 %, H2 -40.339 against -40.342 dBc, H3 -21.2558
    against -21.2559 dBc, stress 0.834090 against 0.834088, jfwd 0.348697 against 0.348685 V.
  - stress_ss_cold_vdd36 judges the driver's start at its eight phases on a new bench, pa_start: the pa
    deck cut to 60 cycles (ncyc, a row's `at`), stress and junctions only (mirrortank.pa --start). Read
    from the 24 full records of the clean-clone run of 905b6c0, the eight phases' stress agrees within
    0.0013 over cycles 20-40, 0.0008 over 40-80, 0.0005 over 80-160 and 0.0001 over 160-320 at each band,
    against 0.0087 / 0.0071 / 0.0741 (700 / 900 / 1200 MHz) over the first 20, where the start's
    overshoot lies; so the settled run is judged once a band, at phase 0, by the new row
    stress_ss_cold_vdd36_settled. signoff sim pa_start --corner ss_cold: the 24 points in 9.3 minutes of
    user time (the 24 full runs: about 50 minutes of one core in the clean-clone run of 905b6c0), the
    same figures (1.0319 at 1200 MHz drv_ph 3, 0.962-0.977 at the other 23).
  - Each circuit fault names a row of one point where it bites, from the fault stage of the clean-clone
    run of 905b6c0: pae_900_ss_hot (15.9 %), h2_900_tt (-22.2 dBc), jfwd_pdn_900 narrowed to ff_cold
    (0.501 V) and psat_tt_105c_3v0_1200 (14.4 dBm). The locked rows and jfwd_pdn still judge every
    point. signoff run --only faults (this machine, the merged netlists above): all four caught in one
    run each (15.86 %, -22.25 dBc, 0.501 V, 14.37 dBm), the stage's fault runs done in 3 minutes.
  - wake_long_900 stands first among the project's rows, so its 40-minute run starts with the first
    project rows and not in the stage's last third (it started at 43 minutes and ended at 86 of 89).
- The clean-clone CI run of b1a941b (the fix above): 4298 s against 6333 s for 905b6c0's, the macro's
  spec stage 4094 s (5379) and its fault stage 141 s (888); its runs' durations sum to 533 minutes of
  one core against 701 (the same reading of the run folders). wake_long ran from 25.6 to 63.8 minutes
  of the 67.5-minute spec stage. The same misses with the same figures to the printed digits (pae_1200
  18.70 / 19.38 %, pae_tt_105c_3v0 19.18 %, h3_tt_m40c_3v6 -19.96 dBc, stress_ss_cold_vdd36 1.032,
  stress_mismatch 1.0005-1.0301), gate_step 187-582 mV with points moved by up to 19 mV (ss_hot 700 MHz
  443 against 462; the merged junctions are the only change to what the wake bench simulates); faults
  6 of 6 caught.
  The machine's own spread (4306-6333 s for one piece of work) is larger than the gain; what the gain
  leaves is about a quarter less work.

## 53. The driver's start at ss_cold and 3.6 V
- Failed (stress_ss_cold_vdd36, after note 51): 1.032 at 1200 MHz, drv_ph 3. Read over every device of
  that record (sim pa_start ss_cold/1200 at 3.6 V, a scratch script on the run's record): at drv_ph 3
  all nine of trim_sec's off switches are over the rating, 1.012-1.032 (f2 1.032, a2 1.029, b1 1.026,
  b0 1.022, b2 1.020, a1 1.020, f1 1.016, a0 1.016, f0 1.012), bank_sec's bit-a switch 0.9985, bit b
  0.980, the cascode 0.976; at the other seven phases the worst is trim_sec's f2 switch at 0.966-0.968.
- Cause: the driver's start. At drv_ph 3 the last stage's header closes as its p device begins a half
  period from the held level (1.3-1.6 V): the driver's output reaches 3.43 V against 3.22 V settled,
  the cell's gate 2.74 V against 2.56, the drain 7.67 V against 6.8, the port 3.82 V against 3.31 and
  trim_sec's f2 node 5.19 V against 4.83. The settled swing leaves the trim's off nodes 0.17 V under
  the rating, so every device that rides the port's swing goes over in that cycle.
- Attempt 1, trim_sec's gate lines let to follow their nodes (inverter 2's n devices at 0.4 and 0.2 of
  their width, on scratch copies of the schematic and the extracted netlist; sim pa_start ss_cold/1200 at
  3.6 V, drv_ph 0 and 3): stress 1.0094 and 0.9998 at drv_ph 3 (0.9465 and 0.9370 at drv_ph 0), but
  the gate lines dip under vss and jfwd reads 0.380 and 0.523 V (0.249 V before, 0.4 at most). Not
  kept.
- Analysis, not run: an off step that keeps more of its capacitance. The a and b steps are off at 1200
  MHz whatever the code, so all nine would change. For the node's swing to fall from 0.8 to 0.72 of the
  port's (what the start's 0.33 V needs) each step must keep 0.28 of its capacitance against 0.2, and
  be scaled up 1.11 times to keep the code step: about 0.98 pF more on the secondary at every code and
  band, which bank_sec's fixed section (about 1.49 pF) would have to give back; for 0.67 of the swing,
  1.77 pF, more than that section holds.
- Attempt 2, the driver's soft start (kept, cells/driver.spice): db's n device 6 um (72 before), so db
  falls from 3.6 to 0.2 V over about 7 ns (eight cycles at 1200 MHz), and the footer's gate dg rises
  through a 12 um p device (360 before) from a fast copy of db of its own (dbf, 8/20 um), so the footer
  comes on with the header; the off direction keeps its 180 um and 72 um devices. The port's envelope
  rises over about four cycles at 1200 MHz and no first pulse is wider than the rest. Figures, scratch
  runs on this machine (signoff sim, extracted core and trim cells):
  - sim pa_start ss_cold at 3.6 V, the row's 24 points: 1200 MHz 0.9666-0.9668 (1.032 at drv_ph 3 and
    0.966-0.968 before), 700 MHz 0.9703-0.9742 (0.970-0.977), 900 MHz 0.9624-0.9626 (0.962-0.967); jfwd
    0.249 / 0.289 / 0.392 V at 1200 / 700 / 900 MHz (0.391 V at 900 MHz, drv_ph 0, on the cells before:
    bank_pri's x1, the settled run's).
  - With 3 / 6 um in place of 6 / 12 um: 0.967 at drv_ph 3 and a start twice as long. With the footer's
    p device smaller (4, 6, 8 um) the header comes on first, the output's mean rises and the first
    cycles overshoot again: drv_ph 0 at 1200 MHz 1.0089, 1.0122, 1.0059 (sim pa_start ss_cold/1200 at
    3.6 V); with it on db (as before, both p devices on one gate) at 20, 60, 180 um: 0.961-1.009 at
    drv_ph 0 and 3. Read from those records (the gate's whole-cycle means in the first 14 cycles after
    drv_en against the mean of the last ten, a scratch script): up to +1.49, +1.09, +0.38 V and +1.63,
    +1.44, +0.44 V, against -0.40 V with 12 um from dbf: the header first lifts the output's mean.
  - sim wake (gate_step, the row's point at the corner's own supply): tt 900 MHz 170.7 mV (412 in the
    clean-clone CI run of b1a941b), ff_cold 1200 MHz 383.6 mV (582), ss_cold 1200 MHz 250.8 mV (198):
    the start's dip now falls within the ramp, 3-5 ns after drv_en; wake 0.456 / 0.452 / 0.469 us;
    stress_wake_ss_cold_vdd36 at 1200 MHz 0.9612 (0.961).
  - sim pa ss_hot/1200: PAE 18.699 % (18.698 in the CI run of b1a941b), Pout 16.089 dBm: the settled
    run does not change. sim pdn ff_cold/900: jfwd 0.342 V, against 0.266 V in the CI run of b1a941b
    (read wrongly at the time as unchanged, against a figure of another run; the CI run below shows the
    rise: the footer node at the power-down edge).
  - sim mismatch ff_cold, ph 5-7: 900 MHz 0.9889 / 0.9996 / 1.0003, 1200 MHz 1.0318 / 0.9893 / 1.0062
    (1.0021 at 900 MHz ph 6, 1.0005 at ph 7, 1.0301 at 1200 MHz ph 5, 1.0040 at ph 7 before): the
    cascode's settled swing, as note 49 has it.
  - sim pa_start at tt, ff_cold, ff_hot and ss_hot at 3.6 V, 700 and 1200 MHz, drv_ph 0: stress
    0.83-0.93, the worst device settled.
- The clean-clone CI run of b27ec5e (4910 s, exit 0; the macro's spec 87 of 92 in 4640 s, faults 6 of
  6): stress_ss_cold_vdd36 0.962-0.974 at its 24 points (met), stress_ss_cold_vdd36_settled
  0.963-0.970, stress_wake_ss_cold_vdd36 0.959-0.968. gate_step 72-514 mV against 187-582 in the CI run
  of b1a941b: lower at 10 of the 15 points (ss_cold 700 MHz 72 against 306, tt 900 MHz 171 against
  412, ff_cold 1200 MHz 384 against 582) and higher at five (ss_hot 1200 MHz 514 against 187, tt 1200
  MHz 396 against 272, ff_hot 1200 MHz 361 against 210, ss_cold 1200 MHz 251 against 198, ss_hot 900
  MHz 349 against 230). Each of those five is a dip of the gate's mean (the wake runs' comment lines)
  in the cycles in which the stage comes on, 3-5 ns after drv_en; at ff_cold the excursions are rises
  (+375 to +396 mV). stress_mismatch: 3 of 32 over (1.0003-1.0318) against 4
  (1.0005-1.0301). The settled rows move by at most the last printed digit (PAE at ss_hot 1200 MHz
  18.699 %). The junction rows hold, but the power-down edge now forward-biases the last stage's n
  device's source (the footer node vs4) further: jfwd_pdn at ff_cold 900 MHz 0.342 V (0.266 before; the
  keeper fault's row, which still catches its fault), jfwd_wake at ss_cold 700 / 900 MHz 0.348 / 0.373 V
  (0.240 / 0.322), against 0.4 at most; other points fell (jfwd_pdn at ss_cold 700 MHz 0.236 against
  0.315). Read from the run's post logs (the worst junction's name); the timing of the footer's
  opening at power-down is the likely lever, not tried: dg's 72 um n device is now driven by dbf, whose
  edge is faster than db's was (in this run's pdn record at ff_cold 900 MHz dbf crosses mid-rail 130 ps
  after drv_en falls, db 296 ps, dg 444 ps; vs4 reaches -0.342 V at 0.72 ns), so the footer's gate may
  fall faster and kick vs4 harder through its gate-drain capacitance.
