* bias: the power cell at no drive with bias_gen live: the quiescent supply current, vgb and vcas
* The run enters the ON state as the pa bench does (bias and cascode enabled and settled at the operating
* point, fast charge off, drv_en rising at 2 ns) with the source's 50 ohm and no signal. The operating
* point is not the figure (a failed one silently becomes a transient one): when drv_en rises, the
* driver's last stage leaves the mid-rail divider for its static output and drags vgb down through the
* coupling cap (to 0.2 V, sim bias tt/900), which recovers over about 40 ns; the run lasts 600 ns and
* the measurement takes the means over the last 100 ns, checked against the 100 ns before them (a record
* still moving is refused). With mismatch on (signoff's samples) each device line draws its own
* mismatch: the bias mirror's replica is a line of its own, the cell's bottom device one line of three
* copies (m=3), which share one draw.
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
Vdrv drv_en 0 pwl(0 0 2n 0 2.2n {vddd})
Vba bank_a 0 {va}
Vbb bank_b 0 {vb}
Rsrc rfin 0 50
Xdut rfin rfout vdd vddd 0 bias_en fc cas_en drv_en bank_a bank_b tf0 tf1 tf2 ta0 ta1 ta2 tb0 tb1 tb2 mirrortank
Rload rfout 0 50

.save v(vdd) i(vdd) i(v.xdut.vprobe_drv) v(xdut.vgb) v(xdut.vcas) v(xdut.xbias.vr)
* KLU, ngspice's sparse solver for circuits of this size, in place of its default Sparse 1.3 (design
* notes, "CI time"): the pa bench's figures agree to nine digits in 0.88 of the time.
.options klu
.tran 0.1n 600n 0 0.2n

.control
set num_threads=1
run
let vsup = v(vdd)
let isup = -i(vdd)
let idrv = i(v.xdut.vprobe_drv)
set filetype=binary
write bias.raw vsup isup idrv v(xdut.vgb) v(xdut.vcas) v(xdut.xbias.vr)
.endc
.end
