* sleep: power-down with the drive applied, the band latched as given, the bench clock running
* en is held low, so the sequencer (co-simulated) holds every enable low and the band latch follows the
* band code in idle. The run lasts 64 cycles of the 32 MHz bench clock (2 us); the measurement takes the
* supply currents over the last quarter and checks them against the quarter before (a record still
* settling is refused).
.include $ROOT/cells/mirrortank.spice
.include $ROOT/benches/inc/trim_cosim.spice
.include $ROOT/benches/inc/trim.spice
.include $ROOT/benches/inc/seq_cosim.spice
.include $ROOT/benches/inc/save_stress.spice

.param vdd=3.3 vddd=1.8 band=900
.param f0={band*1e6} tper={1/(band*1e6)} tclk=31.25n
.param vb1={band>1000?vddd:0} vb0={(band>800)&&(band<1000)?vddd:0}

Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vclk clk 0 pulse(0 {vddd} {tclk/3} 0.2n 0.2n {tclk/2-0.2n} {tclk})
Ven en 0 0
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

.save v(vdd) v(vddd) i(vdd) i(vddd)
* KLU, ngspice's sparse solver for circuits of this size, in place of its default Sparse 1.3 (design
* notes, "CI time"): the pa bench's figures agree to nine digits in 0.88 of the time.
.options klu
.tran {tper/20} {64*tclk} 0 {tper/20}

.control
set num_threads=1
run
let vsup = v(vdd)
let isup = -i(vdd)
let vsupd = v(vddd)
let isupd = -i(vddd)
set filetype=binary
write sleep.raw
.endc
.end
