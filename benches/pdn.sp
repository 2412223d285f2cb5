* pdn: power-down from full drive, the sequencer's en-low edge alone (review R5, R20). The run starts in
* ON as the pa bench does (bias, cascode and driver enabled, fast charge off, the operating point with the
* drive's 4 dBm applied), runs 120 cycles of f0 (the gate's coupling cap recovers with about 38 ns),
* then drops bias_en, cas_en and drv_en together as the sequencer's asynchronous reset does when en
* falls, and runs 200 ns more (power-down's slowest time constant is about 40 ns). Bank and trim lines
* hold, as the sequencer latches them. The measure (mirrortank.pdn) takes stress and the largest
* junction forward bias over the whole record, and refuses a record whose gate and cascode nodes are
* not down at its end. The wake bench covers the same edge inside its sequence in about six times the
* time; this short one lets the junction row be judged at every corner and band cheaply, and carries
* the keeper fault (bias_keepers_dropped).
.include $ROOT/cells/mirrortank.spice
.include $ROOT/benches/inc/trim.spice
.include $ROOT/benches/inc/trim_lines.spice
.include $ROOT/benches/inc/save_stress.spice

* Defaults for running by hand; the sign-off tool's corner and row parameters come after and win.
.param vdd=3.3 vddd=1.8 band=900
.param f0={band*1e6} tper={1/(band*1e6)} va={band<1000?vddd:0} vb={band<800?vddd:0}
.param toff={120*tper}

Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vbias bias_en 0 pwl(0 {vddd} {toff} {vddd} {toff+0.1n} 0)
Vfc fc 0 0
Vcas cas_en 0 pwl(0 {vddd} {toff} {vddd} {toff+0.1n} 0)
Vdrv drv_en 0 pwl(0 {vddd} {toff} {vddd} {toff+0.1n} 0)
Vba bank_a 0 {va}
Vbb bank_b 0 {vb}
* 4 dBm available: 1 V peak EMF behind 50 ohm.
Vsrc src 0 sin(0 1 {f0})
Rsrc src rfin 50
Xdut rfin rfout vdd vddd 0 bias_en fc cas_en drv_en bank_a bank_b tf0 tf1 tf2 ta0 ta1 ta2 tb0 tb1 tb2 mirrortank
Rload rfout 0 50

.save v(rfout) v(vdd) i(vdd) v(xdut.vgb) v(xdut.vcas) v(bias_en)
* KLU, ngspice's sparse solver for circuits of this size, in place of its default Sparse 1.3 (design
* notes, "CI time"): the pa bench's figures agree to nine digits in 0.88 of the time.
.options klu
.tran {tper/60} {toff+200n} 0 {tper/60}

.control
set num_threads=1
run
set filetype=binary
write pdn.raw
.endc
.end
