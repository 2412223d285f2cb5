* wake: enable edge -> settled envelope -> disable -> idle, with the sequencer (rtl/seq.sv) co-simulated
* Times are counted in cycles of the 32 MHz bench clock (tclk = 31.25 ns), which runs throughout. en is
* low for the first 5 cycles, so the band latch loads in idle, rises at 5 tclk, and falls at 45 tclk,
* 1.25 us later (1.06 us left ff_cold's gate mean 3 mV apart over the settled window's halves, refused:
* clean-clone CI run of 7261bde); the run ends 6 cycles after that (187 ns, more than four of the
* slowest power-down time constants, 40 ns), so stress covers wake-up, power-down and idle. The drive
* (4 dBm available) is applied throughout. The step is held at T/60 of the RF period for the per-cycle
* envelope (T/50 stopped at 1200 MHz with 'timestep too small' on the bench clock's second edge, with
* either solver: design notes, "CI time").
.include $ROOT/cells/mirrortank.spice
.include $ROOT/benches/inc/trim_cosim.spice
.include $ROOT/benches/inc/trim.spice
.include $ROOT/benches/inc/seq_cosim.spice
.include $ROOT/benches/inc/save_stress.spice

.param vdd=3.3 vddd=1.8 band=900
.param f0={band*1e6} tper={1/(band*1e6)} tclk=31.25n
* Band code: 00 for 700 MHz, 01 for 900 MHz, 10 for 1200 MHz.
.param vb1={band>1000?vddd:0} vb0={(band>800)&&(band<1000)?vddd:0}

Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vclk clk 0 pulse(0 {vddd} {tclk/3} 0.2n 0.2n {tclk/2-0.2n} {tclk})
Ven en 0 pwl(0 0 {5*tclk} 0 {5*tclk+0.2n} {vddd} {45*tclk} {vddd} {45*tclk+0.2n} 0)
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

.save v(rfout) v(en) v(active) v(drv_en)
* KLU, ngspice's sparse solver for circuits of this size, in place of its default Sparse 1.3 (design
* notes, "CI time"): the pa bench's figures agree to nine digits in 0.88 of the time.
.options klu
.tran {tper/60} {51*tclk} 0 {tper/60}

.control
set num_threads=1
run
let vout = v(rfout)
let ven = v(en)
set filetype=binary
write wake.raw
.endc
.end
