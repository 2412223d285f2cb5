* wake_long: one long burst from idle, with the sequencer (rtl/seq.sv) co-simulated, for review R11
* The secondary bank's off nodes sit under vsoff once the drive starts (the off switch conducts at the
* swing's troughs) and creep back over microseconds, so a burst's level may keep moving long after the
* wake bench's 1.25 us of en. Here en is high for 345
* cycles of the 32 MHz bench clock (10.8 us; the ON state, from drv_en, lasts over 10 us): the
* measurement (mirrortank.wake --long) takes the envelope at the end of the burst as the settled level,
* judges the wake-up against it, and refuses a record whose ON state is shorter than 10 us. In the
* clean-clone CI run of step 2 (wake_long tt/900) the off node xb's mean sat 0.29 V under vsoff 20 ns
* after drv_en, 0.20 V under it after 5 us and 0.08 V under it at the end of the burst, and the wake-up
* came out at 0.451 us, as in the wake bench (with step 1's 500 kohm off-node bias the node was still
* 410 mV under vsoff at the end). Times as in the wake deck: en rises at
* 5 tclk, falls at 350 tclk, the run ends 10 cycles later. The drive (4 dBm available) is applied
* throughout.
* Step: ngspice holds trtol at 1 when XSPICE devices are present (the sequencer), so the truncation error,
* not the T/30 cap, sets the step: about T/65 (sim wake_long tt/900, 16.6 minutes). After 1.5 us (the
* wake-up, judged against the 1 us row, is over by then) the control block stops the run, loosens reltol
* from 1e-3 to 4e-3 and resumes: the step then grows to the T/30 cap (35 points a cycle against 68 in a
* 3.4 us trial at tt/900) and the envelope moved by 0.02 dB at the change, against the measure's +-1 dB
* band. Linear resampling at T/30 keeps 99.6% of the fundamental in every cycle, and the envelope is a
* ratio to the settled level, so that loss cancels; the measure refuses a step coarser than T/25.
* The run saves only the port, the enables and the off nodes (no stress: the wake deck covers stress at
* every corner).
.include $ROOT/cells/mirrortank.spice
.include $ROOT/benches/inc/trim_cosim.spice
.include $ROOT/benches/inc/trim.spice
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
* The trim code from the MIM monitor (trim.spice) on the tune pins, held like the band.
Vtu2 tune2 0 {vddd*tk2}
Vtu1 tune1 0 {vddd*tk1}
Vtu0 tune0 0 {vddd*tk0}
Xseq clk en band1 band0 tune2 tune1 tune0 bias_en fc cas_en drv_en bank_a bank_b active tf0 tf1 tf2 ta0 ta1 ta2 tb0 tb1 tb2 vddd 0 seq_cosim
Vsrc src 0 sin(0 1 {f0})
Rsrc src rfin 50
Xdut rfin rfout vdd vddd 0 bias_en fc cas_en drv_en bank_a bank_b tf0 tf1 tf2 ta0 ta1 ta2 tb0 tb1 tb2 mirrortank
Rload rfout 0 50

.save v(rfout) v(en) v(drv_en) v(vddd) v(xdut.vsoff) v(xdut.xbs.xa) v(xdut.xbs.xb)
* KLU, ngspice's sparse solver for circuits of this size, in place of its default Sparse 1.3 (design
* notes, "CI time"): the pa bench's figures agree to nine digits in 0.88 of the time.
.options klu
.tran {tper/30} {360*tclk} 0 {tper/30}

.control
set num_threads=1
stop when time > 1.5u
run
delete all
option reltol=4e-3
resume
let vout = v(rfout)
let ven = v(en)
set filetype=binary
write wake.raw vout ven v(drv_en) v(vddd) v(xdut.vsoff) v(xdut.xbs.xa) v(xdut.xbs.xb)
.endc
.end
