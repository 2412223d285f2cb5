* wake: enable edge -> settled envelope -> disable -> idle, with the sequencer (rtl/seq.sv) co-simulated
* The 32 MHz bench clock runs throughout. en is low for the first 150 ns, so the band latch loads in idle,
* rises at 150 ns, and falls at 1400 ns, 1.25 us later; the run ends 300 ns after that (more than seven
* of the slowest power-down time constants, 40 ns), so stress covers wake-up, power-down and idle.
* The drive (4 dBm available) is applied throughout. The step is held at T/60 for the per-cycle envelope.
.include $ROOT/cells/mirrortank.spice
.include $ROOT/benches/inc/seq_cosim.spice
.include $ROOT/benches/inc/save_stress.spice

.param vdd=3.3 vddd=1.8 band=900
.param f0={band*1e6} tper={1/(band*1e6)}
* Band code: 00 for 700 MHz, 01 for 900 MHz, 10 for 1200 MHz.
.param vb1={band>1000?vddd:0} vb0={(band>800)&&(band<1000)?vddd:0}

Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vclk clk 0 pulse(0 {vddd} 10n 0.2n 0.2n 15.425n 31.25n)
Ven en 0 pwl(0 0 150n 0 150.2n {vddd} 1400n {vddd} 1400.2n 0)
Vb1 band1 0 {vb1}
Vb0 band0 0 {vb0}
Xseq clk en band1 band0 bias_en fc cas_en drv_en bank_a bank_b active vddd 0 seq_cosim
Vsrc src 0 sin(0 1 {f0})
Rsrc src rfin 50
Xdut rfin rfout vdd vddd 0 bias_en fc cas_en drv_en bank_a bank_b mirrortank
Rload rfout 0 50

.save v(rfout) v(en) v(active) v(drv_en)
.tran {tper/60} 1700n 0 {tper/60}

.control
set num_threads=1
run
let vout = v(rfout)
let ven = v(en)
set filetype=binary
write wake.raw
.endc
.end
