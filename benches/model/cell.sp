* model/cell: the power cell with an ideal gate drive into the output network (no driver, no bias_gen)
* Part of the model bench (mirrortank.model). The gate is driven straight from sources with the gate
* waveform that model/gate measured: its mean vgm and its first three harmonics (vg1-vg3, phases
* pg2-pg3 against the fundamental, degrees), so the cell sees the driver's swing without the driver.
* vcas comes from an ideal level vcm through 500 ohm (bias_gen's feed at a normal corner) onto the
* cell's own 20 pF; vsoff from an ideal level vsm through 2.1 kohm (its weak divider's Thevenin
* resistance) onto 10 pF, as bias_gen has. The banks' bits are at vdd level, decoded from band as the
* sequencer does (700: a and b, 900: a, 1200: none). A 0 V probe carries the cell's own drain current.
* First the operating point (the cell's quiescent current, the gate at its mean), then an AC analysis
* at f0, 2 f0 and 3 f0 with 1 A into the drain (the gate at its mean: the amplifier active, no drive,
* as the zd bench): Zd and the port's transfer rfout / drain. Then the
* transient: 200 cycles (the banks' off nodes settle in about 0.2 us from their operating point);
* the measure checks the last 20 whole cycles against the 20 before them. Step T/200 for the FFT.
* mirrortank.model appends the header, the netlist and the .param lines (those below are defaults); its
* vdd is the characterisation supply, the corner's own nominal vdd, as model/gate's (review R19); vsup,
* the primary's supply source, shows the bench that it took.
.include $ROOT/benches/inc/trim.spice
.param vdd=3.3 vddd=1.8 band=900
.param vgm=1.05 vg1=1.3 vg2=0 vg3=0 pg2=0 pg3=0 vcm=3.3 vsm=2.3
.param f0={band*1e6} tper={1/(band*1e6)} va={band<1000?vdd:0} vb={band<800?vdd:0}

Vprim vdd_prim 0 {vdd}
Vbank vdd_bank 0 {vdd}
Vba bank_a 0 {va}
Vbb bank_b 0 {vb}
* The MIM trim's nine lines at vdd level, decoded from the monitor's code (trim.spice) and the band as
* the sequencer does (tfK = tune[K], taK = tune[K] and bit a, tbK = tune[K] and bit b).
Vtf0 tf0 0 {vdd*tk0}
Vtf1 tf1 0 {vdd*tk1}
Vtf2 tf2 0 {vdd*tk2}
Vta0 ta0 0 {band<1000?vdd*tk0:0}
Vta1 ta1 0 {band<1000?vdd*tk1:0}
Vta2 ta2 0 {band<1000?vdd*tk2:0}
Vtb0 tb0 0 {band<800?vdd*tk0:0}
Vtb1 tb1 0 {band<800?vdd*tk1:0}
Vtb2 tb2 0 {band<800?vdd*tk2:0}
* The gate: mean and fundamental (a sine from t = 0), then the second and third harmonics in series.
Vg1 vgb ng1 sin({vgm} {vg1} {f0} 0 0 0)
Vg2 ng1 ng2 sin(0 {vg2} {2*f0} 0 0 {pg2})
Vg3 ng2 0 sin(0 {vg3} {3*f0} 0 0 {pg3})
Vcs vcs 0 {vcm}
Rcs vcs vcas 500
Vso vso 0 {vsm}
Rso vso vsoff 2.1k
Cso vsoff 0 10p
Vpd drain drain_c 0
Xpa drain_c 0 vgb vcas 0 pa_cell
Xbp drain bank_a bank_b vdd_bank 0 bank_pri
Xbs rfout bank_a bank_b vsoff vdd_bank 0 bank_sec
Xtp drain tf0 tf1 tf2 ta0 ta1 ta2 tb0 tb1 tb2 vdd_bank 0 trim_pri
* trim_sec's off nodes at bias_gen's vsofft, its weak divider's tap at 0.63 / 0.62 of vsoff (2.3 kohm,
* 5.4 pF).
Vsot vsot 0 {vsm*0.63/0.62}
Rsot vsot vsofft 2.3k
Csot vsofft 0 5.4p
Xts rfout tf0 tf1 tf2 ta0 ta1 ta2 tb0 tb1 tb2 vsofft vdd_bank 0 trim_sec
Xt drain vdd_prim rfout 0 xfmr k=0.79
Rload rfout 0 50
Iinj 0 drain dc 0 ac 1

.save v(drain) v(rfout) v(vdd_prim) i(vpd) i(vprim) i(vbank)
* KLU, ngspice's sparse solver for circuits of this size, in place of its default Sparse 1.3 (design
* notes, "CI time"): the pa bench's figures agree to nine digits in 0.88 of the time.
.options klu
.ac lin 3 {f0} {3*f0}
.tran {tper/200} {200*tper} 0 {tper/200}

.control
set num_threads=1
op
let icq = i(vpd)
set filetype=binary
write cell_op.raw icq
run
setplot ac1
let zd = v(drain)
let vt = v(rfout)
set filetype=binary
write cell_ac.raw zd vt
setplot tran1
let vdrain = v(drain)
let vout = v(rfout)
let icell = i(vpd)
let iprim = -i(vprim)
let ibank = -i(vbank)
let vsup = v(vdd_prim)
write cell.raw vdrain vout icell iprim ibank vsup
.endc
.end
