* pa: large-signal transient at full drive (4 dBm available from 50 ohm), amplifier active
* The run enters the ON state as the sequencer makes it: bias and cascode are enabled and settled (the
* operating point), fast charge is off, and drv_en rises at 2 ns plus drv_ph eighths of a period (drv_ph 0
* to 7, a row's `at`; 0 by default), so a row can start the driver at every phase of the drive, as
* silicon does, since the sequencer's clock has no phase relation to f0; the bank bits decode the band as the
* sequencer does (700: a and b, 900: a, 1200: none). The run is ncyc cycles of f0, 320 by default:
* the gate's coupling cap starts from the driver's DC operating point and recovers through the bias
* resistor with an effective 38 ns, so the shortest run (267 ns at 1200 MHz) is about seven of those;
* the measurement checks the last 20 whole cycles against the 20 before them (settle_db, and the supply
* current within 1%) and refuses a record that is still moving. The pa_start bench runs this deck with
* ncyc = 60 (a row's `at`) for the driver's start alone: stress and junctions over the first 60 cycles
* (mirrortank.pa --start). The step is held at T/100 for the FFT (below, by the .tran line).
.include $ROOT/cells/mirrortank.spice
.include $ROOT/benches/inc/trim.spice
.include $ROOT/benches/inc/trim_lines.spice
.include $ROOT/benches/inc/save_stress.spice

* Defaults for running by hand; the sign-off tool's corner and row parameters come after and win.
.param vdd=3.3 vddd=1.8 band=900 drv_ph=0 ncyc=320
.param f0={band*1e6} tper={1/(band*1e6)} va={band<1000?vddd:0} vb={band<800?vddd:0}

Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vbias bias_en 0 {vddd}
Vfc fc 0 0
Vcas cas_en 0 {vddd}
.param tdrv={2n+drv_ph*tper/8}
Vdrv drv_en 0 pwl(0 0 {tdrv} 0 {tdrv+0.2n} {vddd})
Vba bank_a 0 {va}
Vbb bank_b 0 {vb}
* 4 dBm available: 1 V peak EMF behind 50 ohm.
Vsrc src 0 sin(0 1 {f0})
Rsrc src rfin 50
Xdut rfin rfout vdd vddd 0 bias_en fc cas_en drv_en bank_a bank_b tf0 tf1 tf2 ta0 ta1 ta2 tb0 tb1 tb2 mirrortank
Rload rfout 0 50

* The gate and the bias mirror's replica node, for the gate's offset (review R9); the stress list saves
* them too, but the offset must not depend on that generated file.
.save v(rfout) v(vdd) v(vddd) i(vdd) i(vddd) i(v.xdut.vprobe_drv) v(xdut.vgb) v(xdut.xbias.vr)
* KLU, ngspice's sparse solver for circuits of this size, in place of its default Sparse 1.3 (design
* notes, "CI time"): the pa bench's figures agree to nine digits in 0.88 of the time.
.options klu
* Step T/100, the coarsest mirrortank.pa takes (its resampling loses under 0.03 dB at H3): against T/200,
* sim pa tt/900 moved Pout 0.001 dB, H3 0.08 dB, PAE 0.02 points and stress 0.0001, in half the time.
.tran {tper/100} {ncyc*tper} 0 {tper/100}

.control
set num_threads=1
run
let vout = v(rfout)
let vsup = v(vdd)
let isup = -i(vdd)
let vsupd = v(vddd)
let isupd = -i(vddd)
let idrv = i(v.xdut.vprobe_drv)
set filetype=binary
write pa.raw
.endc
.end
