* mismatch: the pa bench's large-signal transient at full drive, with the port through a 50 ohm line
* into 150 ohm (VSWR 3:1, design review R21) in place of the 50 ohm load. The line is (ph + 1)/16 of a
* wavelength at f0 (ph = 0 to 7, a row's `at`), so the reflection seen at the port turns by 45 degrees a
* step over the whole circle (ph 7: half a wave, the 150 ohm itself). The line is lumped: 48 LC
* sections (cut-off above 30 f0 at the longest), since ngspice's lossless T element stopped runs with
* 'timestep too small' at random instants (sim mismatch ff_cold/900, ph 1, three delays tried).
* A 0 V source at the port reads the current, so the measurement (mirrortank.mismatch) takes the power
* delivered into the line from the fundamentals of the port's voltage and current. The rest is the pa
* bench: ON as the sequencer makes it, drv_en at 2 ns, 320 cycles of f0 at T/100, the last 20 whole
* cycles judged against the 20 before.
.include $ROOT/cells/mirrortank.spice
.include $ROOT/benches/inc/trim.spice
.include $ROOT/benches/inc/trim_lines.spice
.include $ROOT/benches/inc/save_stress.spice

* Defaults for running by hand; the sign-off tool's corner and row parameters come after and win.
.param vdd=3.3 vddd=1.8 band=900 ph=0
.param f0={band*1e6} tper={1/(band*1e6)} va={band<1000?vddd:0} vb={band<800?vddd:0}

Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vbias bias_en 0 {vddd}
Vfc fc 0 0
Vcas cas_en 0 {vddd}
Vdrv drv_en 0 pwl(0 0 2n 0 2.2n {vddd})
Vba bank_a 0 {va}
Vbb bank_b 0 {vb}
* 4 dBm available: 1 V peak EMF behind 50 ohm.
Vsrc src 0 sin(0 1 {f0})
Rsrc src rfin 50
Xdut rfin rfout vdd vddd 0 bias_en fc cas_en drv_en bank_a bank_b tf0 tf1 tf2 ta0 ta1 ta2 tb0 tb1 tb2 mirrortank
* The mismatched load: port probe, (ph + 1)/16 of a wave of 50 ohm line in 48 sections, 150 ohm.
.param tdl={(ph+1)/(16*f0)} lsl={50*tdl/48} csl={tdl/(50*48)}
.subckt lsec a b
L1 a b {lsl}
C1 b 0 {csl}
.ends lsec
Vport rfout n0 0
Xl0 n0 n1 lsec
Xl1 n1 n2 lsec
Xl2 n2 n3 lsec
Xl3 n3 n4 lsec
Xl4 n4 n5 lsec
Xl5 n5 n6 lsec
Xl6 n6 n7 lsec
Xl7 n7 n8 lsec
Xl8 n8 n9 lsec
Xl9 n9 n10 lsec
Xl10 n10 n11 lsec
Xl11 n11 n12 lsec
Xl12 n12 n13 lsec
Xl13 n13 n14 lsec
Xl14 n14 n15 lsec
Xl15 n15 n16 lsec
Xl16 n16 n17 lsec
Xl17 n17 n18 lsec
Xl18 n18 n19 lsec
Xl19 n19 n20 lsec
Xl20 n20 n21 lsec
Xl21 n21 n22 lsec
Xl22 n22 n23 lsec
Xl23 n23 n24 lsec
Xl24 n24 n25 lsec
Xl25 n25 n26 lsec
Xl26 n26 n27 lsec
Xl27 n27 n28 lsec
Xl28 n28 n29 lsec
Xl29 n29 n30 lsec
Xl30 n30 n31 lsec
Xl31 n31 n32 lsec
Xl32 n32 n33 lsec
Xl33 n33 n34 lsec
Xl34 n34 n35 lsec
Xl35 n35 n36 lsec
Xl36 n36 n37 lsec
Xl37 n37 n38 lsec
Xl38 n38 n39 lsec
Xl39 n39 n40 lsec
Xl40 n40 n41 lsec
Xl41 n41 n42 lsec
Xl42 n42 n43 lsec
Xl43 n43 n44 lsec
Xl44 n44 n45 lsec
Xl45 n45 n46 lsec
Xl46 n46 n47 lsec
Xl47 n47 n48 lsec
Rload n48 0 150

* The port's current, and the pa bench's own saves (the gate and the replica node, which
* mirrortank.mismatch does not read; the stress list saves what the stress figure reads).
.save i(vport) v(rfout) v(vdd) v(vddd) i(vdd) i(vddd) i(v.xdut.vprobe_drv) v(xdut.vgb) v(xdut.xbias.vr)
* KLU, ngspice's sparse solver for circuits of this size, in place of its default Sparse 1.3 (design
* notes, "CI time"): the pa bench's figures agree to nine digits in 0.88 of the time.
.options klu
* Step T/100, the coarsest mirrortank.pa takes (its resampling loses under 0.03 dB at H3): against T/200,
* sim pa tt/900 moved Pout 0.001 dB, H3 0.08 dB, PAE 0.02 points and stress 0.0001, in half the time.
.tran {tper/100} {320*tper} 0 {tper/100}

.control
set num_threads=1
run
let vout = v(rfout)
let vsup = v(vdd)
let isup = -i(vdd)
let vsupd = v(vddd)
let isupd = -i(vddd)
let idrv = i(v.xdut.vprobe_drv)
let iport = i(vport)
set filetype=binary
write mismatch.raw
.endc
.end
