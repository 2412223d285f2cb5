* sp: small-signal S-parameters from 300 kHz to 6 GHz, amplifier active (ON state), no drive
* Port 1 is rfin, port 2 rfout, both 50 ohm. The sweep runs 100 points a decade from f0/10^4 to 7 GHz,
* which covers 300 kHz to 6 GHz and puts f0 itself on the grid, where S11 is read.
.include $ROOT/cells/mirrortank.spice
.include $ROOT/benches/inc/trim.spice
.include $ROOT/benches/inc/trim_lines.spice

.param vdd=3.3 vddd=1.8 band=900
.param va={band<1000?vddd:0} vb={band<800?vddd:0}

Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vbias bias_en 0 {vddd}
Vfc fc 0 0
Vcas cas_en 0 {vddd}
Vdrv drv_en 0 {vddd}
Vba bank_a 0 {va}
Vbb bank_b 0 {vb}
Vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50
Xdut rfin rfout vdd vddd 0 bias_en fc cas_en drv_en bank_a bank_b tf0 tf1 tf2 ta0 ta1 ta2 tb0 tb1 tb2 mirrortank

.sp dec 100 {band*1e6/1e4} 7g
* KLU, ngspice's sparse solver for circuits of this size, in place of its default Sparse 1.3 (design
* notes, "CI time"): the pa bench's figures agree to nine digits in 0.88 of the time.
.options klu

.control
set num_threads=1
run
let s11 = s_1_1
let s21 = s_2_1
let s12 = s_1_2
let s22 = s_2_2
set filetype=binary
write sp.raw s11 s21 s12 s22
.endc
.end
