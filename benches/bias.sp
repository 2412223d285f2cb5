* bias: the power cell at no drive with bias_gen live, entered as the sequencer enters it
* From power-down (every enable low: bias_gen's reference off), bias_en and fc rise at 5 ns (BIAS, 6
* clocks of 32 MHz), fc falls and cas_en rises at 5 ns + 6 tclk (CASC, 4 clocks), and drv_en rises at
* 5 ns + 10 tclk (ON). So the record shows the reference starting from its off state, the gate charged
* within the BIAS step and the cascode gate within the CASC step. The run ends 500 ns into ON; the
* measurement takes the quiescent figures over its last 100 ns (refused if they still move against the
* 100 ns before). No drive: the source is a 50 ohm termination. Bank bits decode the band as in pa.
.include $ROOT/cells/mirrortank.spice

.param vdd=3.3 vddd=1.8 band=900
.param tclk=31.25n t0=5n tbias={t0+6*tclk} ton={t0+10*tclk} tend={t0+10*tclk+500n}
.param va={band<1000?vddd:0} vb={band<800?vddd:0}

Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vbias bias_en 0 pwl(0 0 {t0} 0 {t0+0.2n} {vddd})
Vfc fc 0 pwl(0 0 {t0} 0 {t0+0.2n} {vddd} {tbias} {vddd} {tbias+0.2n} 0)
Vcas cas_en 0 pwl(0 0 {tbias} 0 {tbias+0.2n} {vddd})
Vdrv drv_en 0 pwl(0 0 {ton} 0 {ton+0.2n} {vddd})
Vba bank_a 0 {va}
Vbb bank_b 0 {vb}
Rsrc rfin 0 50
Xdut rfin rfout vdd vddd 0 bias_en fc cas_en drv_en bank_a bank_b mirrortank
Rload rfout 0 50

.save v(vdd) v(xdut.vgb) v(xdut.vcas) v(xdut.xbias.vr) i(l.xdut.xt.lp) v(fc) v(cas_en) v(drv_en)
.tran 0.1n {tend} 0 0.1n

.control
set num_threads=1
run
let vsup = v(vdd)
let vgb = v(xdut.vgb)
let vcas = v(xdut.vcas)
let vrep = v(xdut.xbias.vr)
* The primary's current flows from the drain to vdd through Lp: the cell draws it as a negative one.
let idrain = -i(l.xdut.xt.lp)
set filetype=binary
write bias.raw vsup vgb vcas vrep idrain fc cas_en drv_en
.endc
.end
