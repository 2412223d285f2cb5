* wake_long: one long burst from idle, with the sequencer (rtl/seq.sv) co-simulated, for review R11
* The secondary bank's off nodes charge to vsoff through 500 kohm on 10-15 pF (5-8 us), so a burst's
* level keeps moving long after the wake bench's 1.25 us of en. Here en is high for 345 cycles of the
* 32 MHz bench clock (10.8 us; the ON state, from drv_en, lasts over 10 us), so the envelope at the end
* of the burst is the level with the off nodes charged: the measurement (mirrortank.wake --long) takes it
* as the settled level and judges the wake-up against it, and refuses a record whose ON state is shorter
* than 10 us. Times as in the wake deck: en rises at 5 tclk, falls at 350 tclk, the run ends 10 cycles
* later. The drive (4 dBm available) is applied throughout.
* Step: T/30 of the RF period throughout (T/60 in the wake deck). The envelope is the fundamental over
* each whole cycle, resampled at 64 points; linear resampling at T/30 keeps 99.6% of the fundamental,
* the same in every cycle, and the envelope is a ratio to the settled level, so the loss cancels. The run
* saves only the port, the enables and the off nodes (no stress: the wake deck covers stress at every
* corner); about 8 minutes at tt on one thread.
.include $ROOT/cells/mirrortank.spice
.include $ROOT/benches/inc/seq_cosim.spice

.param vdd=3.3 vddd=1.8 band=900
.param f0={band*1e6} tper={1/(band*1e6)} tclk=31.25n
* Band code: 00 for 700 MHz, 01 for 900 MHz, 10 for 1200 MHz.
.param vb1={band>1000?vddd:0} vb0={(band>800)&&(band<1000)?vddd:0}

Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vclk clk 0 pulse(0 {vddd} {tclk/3} 0.2n 0.2n {tclk/2-0.2n} {tclk})
Ven en 0 pwl(0 0 {5*tclk} 0 {5*tclk+0.2n} {vddd} {350*tclk} {vddd} {350*tclk+0.2n} 0)
Vb1 band1 0 {vb1}
Vb0 band0 0 {vb0}
Xseq clk en band1 band0 bias_en fc cas_en drv_en bank_a bank_b active vddd 0 seq_cosim
Vsrc src 0 sin(0 1 {f0})
Rsrc src rfin 50
Xdut rfin rfout vdd vddd 0 bias_en fc cas_en drv_en bank_a bank_b mirrortank
Rload rfout 0 50

.save v(rfout) v(en) v(drv_en) v(vddd) v(xdut.vsoff) v(xdut.xbs.xa) v(xdut.xbs.xb)
.tran {tper/30} {360*tclk} 0 {tper/30}

.control
set num_threads=1
run
let vout = v(rfout)
let ven = v(en)
set filetype=binary
write wake.raw vout ven v(drv_en) v(vddd) v(xdut.vsoff) v(xdut.xbs.xa) v(xdut.xbs.xb)
.endc
.end
