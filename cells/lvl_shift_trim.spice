* lvl_shift_trim: lvl_shift for a static line into a light load: the MIM trim's nine lines (cells
* trim_pri and trim_sec), which change only in idle and each drive two local inverters (2/5 um in
* trim_pri, 4/10 um in trim_sec: about 21 um of gate, some 40 fF with the wiring), not lvl_shift's
* 5 pF. The same input stage, latch, node capacitor and vddd-absent reset as lvl_shift (every comment
* below is that cell's and holds here), with one output inverter in place of its three-stage buffer:
* out is the first stage's output, high only while a is low, so the cell is non-inverting as
* lvl_shift is and its output is low whenever in is low or vddd is absent.
* Why a cell of its own: the trim's nine shifters were 144 of the decks' 522 devices; this drops 36,
* the two stages that only the 5 pF lines need (design notes, "CI time").
* All devices g5v0d10v5, within their ratings as in lvl_shift.
.subckt lvl_shift_trim in out vddd vdd vss
* --- vddd inverter (its pfet in its own n-well at vddd) ---
* n: minimum-area pull-down; inb only drives the 4 um gate of XMN2, so 0.5 um is ample.
XMNI inb in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* p: 1.5 um, three times the n; at ss -40 C and vddd 1.62 V the pfet has only ~0.65 V of overdrive.
XMPI inb in vddd vddd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* --- latch ---
* Set/reset pull-downs: 4 um so that at Vgs 1.62 V (ss -40 C) each sinks about four times what the
* 0.42 um latch pfet sources at Vgs 3.6 V; the latch flips with margin at the hardest corner.
XMN1 a in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 b inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Cross-coupled pfets: minimum width, so the input nfets win the fight; they only charge a few tens
* of fF (the other pfet's gate and the first buffer stage), which takes about 1 ns.
XMP1 a b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 b a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Node a's capacitor: a pfet (2 x 2 um, gate on a, its diffusions and n-well at vdd), about 12 fF while a
* is low. When in falls, XMN1's gate-drain capacitance kicks a, then held by nothing, below vss: 0.476 V
* on a's own 10 fF or so, forward-biasing XMN1's drain junction (review R20; sim wake tt/1200, every
* shifter). The capacitor shares that kick; it costs a slower rise of a through the 0.42 um XMP1, about
* 1 ns of the 15 ns budget. Its gate is the node, so it adds no junction to a; while a is high
* the device is off (depletion) and adds little.
XCa vdd a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- vddd-absent reset ---
* b's second pull-down, gated by a: with XMP2 it makes b a static inverter of a, so the latch is
* decided by a alone. 2 um against the 0.42 um XMP2 puts that inverter's threshold low (about 1.1 V),
* so a small rise of a flips the latch to out low; it never fights XMP2 in normal switching.
XMNR b a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Weak pull-up of a that works only with vddd absent: a diode-connected nfet from vdd feeding a pfet
* gated by vddd, each 0.42/4 um. The nfet drops vdd to n0 = vdd - Vtn, and its body effect (source
* near 2 V, body at vss) makes that drop grow with n0. With vddd present the pfet sees only
* n0 - vddd, so the pair is sub-threshold: under 1 nA into a (sunk by XMN1 when in is high, ff 105 C,
* vdd 3.6 V, vddd 1.62 V). With vddd absent the pfet is fully on and the pair sources tens of nA into a
* at 1.1 V (ss -40 C, vdd 3.0 V); nothing else holds a low (XMN1 and XMP1 are off), so a rises past the
* threshold of XMP2/XMNR and the latch regenerates to a high, out low: the high output needs in high.
* The long L sets that current; the pfet shares the vdd n-well.
XMNDI vdd vdd n0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPG a vddd n0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- output: one inverter from a (a high = out low) ---
* 0.5/1 um, lvl_shift's first buffer stage, so node a sees the same load and the latch flips as in
* lvl_shift; it charges the two trim inverters' 40 fF in about a nanosecond, in idle only.
XMN3 out a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP3 out a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends lvl_shift_trim
