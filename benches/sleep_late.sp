* sleep_late: power-up with vddd rising after vdd, en held low, the drive applied and the clock running
* (review R5). The datasheet's condition of use holds en low while vddd rises; this run checks that the
* macro then stays powered down with every device within its rating, and draws its power-down current
* once vddd is up.
* vdd ramps from 0 to its corner value over the first 100 ns; vddd stays at 0 until 500 ns and ramps to
* its value by 700 ns. The logic runs on vddd, so everything it drives or is driven by follows the vddd
* rail here: the sequencer's outputs (ideal sources at 0 or {vddd} in seq_cosim) are scaled by
* v(vddd)/{vddd} before they reach the macro, and so are the bench clock and the band pins. An output
* still unknown (the bank flops before their first clock) is vddd/2 in seq_cosim, so it reaches the level
* shifters as half of the rising rail: the flops waking in no defined code, as review R5 describes.
* The run lasts 128 cycles of the 32 MHz bench clock (4 us); the measurement (mirrortank.sleep --late)
* checks that the record shows vdd up before vddd, takes the supply currents over the last quarter against
* the quarter before (both after vddd is up), and stress over the whole run.
.include $ROOT/cells/mirrortank.spice
.include $ROOT/benches/inc/trim_cosim.spice
.include $ROOT/benches/inc/trim.spice
.include $ROOT/benches/inc/seq_cosim.spice
.include $ROOT/benches/inc/save_stress.spice

.param vdd=3.3 vddd=1.8 band=900
.param f0={band*1e6} tper={1/(band*1e6)} tclk=31.25n
.param vb1={band>1000?vddd:0} vb0={(band>800)&&(band<1000)?vddd:0}

Vdd vdd 0 pwl(0 0 100n {vdd})
Vddd vddd 0 pwl(0 0 500n 0 700n {vddd})
Vclk clk_rail 0 pulse(0 {vddd} {tclk/3} 0.2n 0.2n {tclk/2-0.2n} {tclk})
Bclk clk 0 V = v(clk_rail) * v(vddd) / {vddd}
Ven en 0 0
Bb1 band1 0 V = {vb1} * v(vddd) / {vddd}
Bb0 band0 0 V = {vb0} * v(vddd) / {vddd}
* The trim code from the MIM monitor (trim.spice) on the tune pins, following the vddd rail as the band pins.
Btu2 tune2 0 V = {vddd*tk2} * v(vddd) / {vddd}
Btu1 tune1 0 V = {vddd*tk1} * v(vddd) / {vddd}
Btu0 tune0 0 V = {vddd*tk0} * v(vddd) / {vddd}
Xseq clk en band1 band0 tune2 tune1 tune0 s_bias_en s_fc s_cas_en s_drv_en s_bank_a s_bank_b active s_tf0 s_tf1 s_tf2 s_ta0 s_ta1 s_ta2 s_tb0 s_tb1 s_tb2 vddd 0 seq_cosim
Bbias bias_en 0 V = v(s_bias_en) * v(vddd) / {vddd}
Bfc fc 0 V = v(s_fc) * v(vddd) / {vddd}
Bcas cas_en 0 V = v(s_cas_en) * v(vddd) / {vddd}
Bdrv drv_en 0 V = v(s_drv_en) * v(vddd) / {vddd}
Bba bank_a 0 V = v(s_bank_a) * v(vddd) / {vddd}
Bbb bank_b 0 V = v(s_bank_b) * v(vddd) / {vddd}
Btf0 tf0 0 V = v(s_tf0) * v(vddd) / {vddd}
Btf1 tf1 0 V = v(s_tf1) * v(vddd) / {vddd}
Btf2 tf2 0 V = v(s_tf2) * v(vddd) / {vddd}
Bta0 ta0 0 V = v(s_ta0) * v(vddd) / {vddd}
Bta1 ta1 0 V = v(s_ta1) * v(vddd) / {vddd}
Bta2 ta2 0 V = v(s_ta2) * v(vddd) / {vddd}
Btb0 tb0 0 V = v(s_tb0) * v(vddd) / {vddd}
Btb1 tb1 0 V = v(s_tb1) * v(vddd) / {vddd}
Btb2 tb2 0 V = v(s_tb2) * v(vddd) / {vddd}
Vsrc src 0 sin(0 1 {f0})
Rsrc src rfin 50
Xdut rfin rfout vdd vddd 0 bias_en fc cas_en drv_en bank_a bank_b tf0 tf1 tf2 ta0 ta1 ta2 tb0 tb1 tb2 mirrortank
Rload rfout 0 50

.save v(vdd) v(vddd) i(vdd) i(vddd)
* KLU, ngspice's sparse solver for circuits of this size, in place of its default Sparse 1.3 (design
* notes, "CI time"): the pa bench's figures agree to nine digits in 0.88 of the time.
.options klu
.tran {tper/20} {128*tclk} 0 {tper/20}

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
