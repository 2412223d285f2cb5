* zd: small-signal impedance at the power cell's drain, amplifier active (ON state), no drive
* A 1 A AC current is injected into the drain node, so v(drain) is Zd. The source and load stay 50 ohm.
* The sweep runs from 0.5 f0 to 4 f0 in steps of 0.01 f0, so f0, 2 f0 and 3 f0 lie on the grid.
.include $ROOT/cells/mirrortank.spice
.include $ROOT/benches/inc/trim.spice
.include $ROOT/benches/inc/trim_lines.spice

.param vdd=3.3 vddd=1.8 band=900
.param f0={band*1e6} va={band<1000?vddd:0} vb={band<800?vddd:0}

Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vbias bias_en 0 {vddd}
Vfc fc 0 0
Vcas cas_en 0 {vddd}
Vdrv drv_en 0 {vddd}
Vba bank_a 0 {va}
Vbb bank_b 0 {vb}
Rsrc rfin 0 50
Xdut rfin rfout vdd vddd 0 bias_en fc cas_en drv_en bank_a bank_b tf0 tf1 tf2 ta0 ta1 ta2 tb0 tb1 tb2 mirrortank
Rload rfout 0 50
Iinj 0 xdut.drain dc 0 ac 1
* KLU, ngspice's sparse solver for circuits of this size, in place of its default Sparse 1.3 (design
* notes, "CI time"): the pa bench's figures agree to nine digits in 0.88 of the time.
.options klu

.ac lin 351 {0.5*f0} {4*f0}

.control
set num_threads=1
run
let zd = v(xdut.drain)
set filetype=binary
write zd.raw zd
.endc
.end
