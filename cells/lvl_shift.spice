* lvl_shift: vddd (1.62-1.98 V) logic level to vdd (3.0-3.6 V) level, non-inverting, drives 5 pF.
* Topology: a vddd inverter makes inb; a cross-coupled pfet latch (a, b) is set by the nfet on in
* (pulls a low) and reset by the nfet on inb (pulls b low); a three-inverter vdd buffer drives out from
* a, so out is high only while a is low. b is also a static inverter of a (XMP2, XMNR), and a weak
* pull-up that conducts only when vddd is absent (XMNDI, XMPG) charges a whenever nothing holds it
* low. Only XMN1, i.e. in actively high, can hold a low, so out is low whenever in is low or vddd is
* absent, and the out-low state is the only DC solution with vddd absent.
* Static current: no path in any state except the sub-threshold current of the weak pull-up into XMN1
* while in is high (under 1 nA); the rest is junction and sub-threshold leakage.
* All devices g5v0d10v5. Nodes stay within the rails but for edge coupling (a few tenths of a volt), so
* |Vgs|, |Vgd| and |Vds| stay below 4.3 V at vdd 3.6 V: inside the 5.0 V gate and 10.5 V drain ratings.
.subckt lvl_shift in out vddd vdd vss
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
* --- output buffer: three inverters from a (a high = out low) ---
* The pfet gates on a couple it up with vdd at power-up, so the latch lands in the out-low state even
* before the weak pull-up can act (vdd below about 2 V).
* Stage 1: small, so a carries little load and XMP1 restores it quickly.
XMN3 c1 a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP3 c1 a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Stage 2 (pre-driver): 2/4 um, a taper of four from stage 1 and six into the output stage.
XMN4 c2 c1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP4 c2 c1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Output stage: 12/24 um drives 5 pF through half the swing in 2 to 3 ns (3.2 ns at ss 105 C,
* vdd 3.0 V), leaving most of the 15 ns budget as margin; the pfet twice the nfet for equal edges.
XMN5 out c2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
XMP5 out c2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
.ends lvl_shift
