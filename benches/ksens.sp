* ksens: the drain impedance's 2 f0 zero and 3 f0 pole with the transformer's coupling k moved by -10%
* and +10% (0.711 and 0.869 against 0.79), amplifier active, no drive; the banks stay as tuned for k 0.79.
* The sweep runs from 0.5 f0 to 4 f0 in steps of 0.005 f0; the measurement refines each extreme.
.include $ROOT/cells/mirrortank.spice
.include $ROOT/benches/inc/trim.spice
.include $ROOT/benches/inc/trim_lines.spice

.param vdd=3.3 vddd=1.8 band=900 kxv=0.79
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
Xdut rfin rfout vdd vddd 0 bias_en fc cas_en drv_en bank_a bank_b tf0 tf1 tf2 ta0 ta1 ta2 tb0 tb1 tb2 mirrortank kx={kxv}
Rload rfout 0 50
Iinj 0 xdut.drain dc 0 ac 1
* KLU, ngspice's sparse solver for circuits of this size, in place of its default Sparse 1.3 (design
* notes, "CI time"): the pa bench's figures agree to nine digits in 0.88 of the time.
.options klu

.ac lin 701 {0.5*f0} {4*f0}

.control
set num_threads=1
set filetype=binary
run
let zd = v(xdut.drain)
write zd_nom.raw zd
alterparam kxv=0.711
reset
run
let zd = v(xdut.drain)
write zd_klow.raw zd
alterparam kxv=0.869
reset
run
let zd = v(xdut.drain)
write zd_khigh.raw zd
.endc
.end
