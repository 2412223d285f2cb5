* model/gate: the driver into the power cell's gate, drain held at vdd (no network), bias_gen live
* Part of the model bench (mirrortank.model): the gate swing that the driver gives at full drive (4 dBm
* available from 50 ohm), the gate's mean, vcas and vsoff, the cell's current with its drain held at
* vdd (the current that the gate swing gives, before any knee), and the driver's and bias_gen's
* supply power; and, from power-down, how the bias, the cascode and the drive come up. The enables are
* given at vdd level (no level shifters) at the sequencer's times, counted in cycles of its 32 MHz
* clock from tb = 5 ns: bias_en and fc rise at tb (BIAS), fc falls and cas_en rises 6 cycles later
* (CASC), drv_en rises 4 cycles after that (ON). The model bench fits the envelope's time constants to
* vgb in BIAS, vcas in CASC and the cell current's fundamental in ON. Each block has its own supply
* source. The run goes on 1280 ns after drv_en (896 to 1536 RF cycles): the gate's mean recovers from
* its step with up to some 65 ns (ss_hot, 1200 MHz: 200 cycles left it 8.5 mV apart over the last two
* windows, 2 mV allowed), and since step 4's continuous cascode law vcas comes up from its replica
* stack's 23 kohm foot on the cell's 20 pF with a tail of about 190 ns (tt 700 MHz: vcas 2.59 V and
* still rising 26 mV a window 320 ns after drv_en, the cell's current 1.1 % apart over the last two
* windows against 1 % allowed; make model-set); the measure checks the last 20 whole cycles against the
* 20 before them. At ff_cold the continuous law's open replica extension brings vgb back from the
* drive's start with about 150 ns (design notes, "The gate's mean at ff_cold recovers slowly"): 640 ns
* left the gate's mean 2.3-3.3 mV apart over the last two windows at 700 and 900 MHz; 1280 ns settles it.
* mirrortank.model appends the sign-off header (models, corner, temperature), the netlist of the
* blocks, and .param lines for vdd, vddd and band; the defaults here are for running by hand. Its vdd is
* the characterisation supply, the corner's own nominal vdd, whatever supply the run judges the model at
* (review R19); vsup, the cell's supply source, shows the bench that it took.
.param vdd=3.3 vddd=1.8 band=900
.param f0={band*1e6} tper={1/(band*1e6)} va={band<1000?vdd:0}
.param tclk=31.25n tb=5n tc={tb+6*tclk} td={tb+10*tclk}

Vdrvs vdd_drv 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vcell vdd_cell 0 {vdd}
Vben bias_en 0 pwl(0 0 {tb} 0 {tb+0.2n} {vdd})
Vfc fc 0 pwl(0 0 {tb} 0 {tb+0.2n} {vdd} {tc} {vdd} {tc+0.2n} 0)
Vcas cas_en 0 pwl(0 0 {tc} 0 {tc+0.2n} {vdd})
Vdrv drv_en 0 pwl(0 0 {td} 0 {td+0.2n} {vdd})
Vba bank_a 0 {va}
* 4 dBm available: 1 V peak EMF behind 50 ohm.
Vsrc src 0 sin(0 1 {f0})
Rsrc src rfin 50
Xin rfin drv_in 0 in_match
Xdrv drv_in drv_out bias_en cas_en drv_en bank_a vdd_drv 0 driver
Xpa vdd_cell drv_out vgb vcas 0 pa_cell
Xbias vgb vcas vsoff vsofft bias_en fc cas_en vdd_bias 0 bias_gen

.save v(vgb) v(vcas) v(vsoff) v(drv_out) v(vdd_cell) i(vdrvs) i(vbias) i(vcell)
* KLU, ngspice's sparse solver for circuits of this size, in place of its default Sparse 1.3 (design
* notes, "CI time"): the pa bench's figures agree to nine digits in 0.88 of the time.
.options klu
.tran {tper/100} {td+1280n} 0 {tper/100}

.control
set num_threads=1
run
let idrv = -i(vdrvs)
let ibias = -i(vbias)
let icell = -i(vcell)
let vsup = v(vdd_cell)
set filetype=binary
write gate.raw v(vgb) v(vcas) v(vsoff) v(drv_out) idrv ibias icell vsup
.endc
.end
