* mirrortank: the top level of the analog macro. It wires the leaf cells; every deck includes this file,
* and it is never listed as a cell (the sign-off tool supplies the leaves).
* The sequencer (rtl/seq.sv, at vddd) drives bias_en, fc, cas_en, drv_en, bank_a and bank_b at vddd
* level; each passes a level shifter to vdd level. The transformer is the lumped model xfmr, outside the
* drawn core; kx is its coupling (0.79), which only the k-sensitivity bench moves.
.subckt mirrortank rfin rfout vdd vddd vss bias_en fc cas_en drv_en bank_a bank_b kx=0.79
XLbias bias_en bias_en_h vddd vdd vss lvl_shift
XLfc fc fc_h vddd vdd vss lvl_shift
XLcas cas_en cas_en_h vddd vdd vss lvl_shift
XLdrv drv_en drv_en_h vddd vdd vss lvl_shift
XLba bank_a bank_a_h vddd vdd vss lvl_shift
XLbb bank_b bank_b_h vddd vdd vss lvl_shift
Xin rfin drv_in vss in_match
* A 0 V probe on the driver's supply, so that benches can print the driver's own power (review R2).
Vprobe_drv vdd vdd_drv 0
Xdrv drv_in drv_out bias_en_h cas_en_h drv_en_h bank_a_h vdd_drv vss driver
Xpa drain drv_out vgb vcas vss pa_cell
Xbias vgb vcas vsoff bias_en_h fc_h cas_en_h vdd vss bias_gen
Xbp drain bank_a_h bank_b_h vdd vss bank_pri
Xbs rfout bank_a_h bank_b_h vsoff vdd vss bank_sec
Xt drain vdd rfout vss xfmr k={kx}
.ends mirrortank
