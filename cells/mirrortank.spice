* mirrortank: the top level of the analog macro. It wires the leaf cells; every deck includes this file,
* and it is never listed as a cell (the sign-off tool supplies the leaves).
* The sequencer (rtl/seq.sv, at vddd) drives bias_en, fc, cas_en, drv_en, bank_a, bank_b and the trim's
* nine lines tf0-tf2, ta0-ta2, tb0-tb2 (tune[K], tune[K] and bit a, tune[K] and bit b) at vddd
* level; each passes a level shifter to vdd level. The transformer is the lumped model xfmr, outside the
* drawn core; kx is its coupling (0.79), which only the k-sensitivity bench moves.
.subckt mirrortank rfin rfout vdd vddd vss bias_en fc cas_en drv_en bank_a bank_b
+ tf0 tf1 tf2 ta0 ta1 ta2 tb0 tb1 tb2 kx=0.79
XLbias bias_en bias_en_h vddd vdd vss lvl_shift
XLfc fc fc_h vddd vdd vss lvl_shift
XLcas cas_en cas_en_h vddd vdd vss lvl_shift
XLdrv drv_en drv_en_h vddd vdd vss lvl_shift
XLba bank_a bank_a_h vddd vdd vss lvl_shift
XLbb bank_b bank_b_h vddd vdd vss lvl_shift
* The MIM trim's nine band-qualified lines (review R22): one shifter each, the light lvl_shift_trim
* (static lines into the trim cells' own inverters).
XLtf0 tf0 tf0_h vddd vdd vss lvl_shift_trim
XLtf1 tf1 tf1_h vddd vdd vss lvl_shift_trim
XLtf2 tf2 tf2_h vddd vdd vss lvl_shift_trim
XLta0 ta0 ta0_h vddd vdd vss lvl_shift_trim
XLta1 ta1 ta1_h vddd vdd vss lvl_shift_trim
XLta2 ta2 ta2_h vddd vdd vss lvl_shift_trim
XLtb0 tb0 tb0_h vddd vdd vss lvl_shift_trim
XLtb1 tb1 tb1_h vddd vdd vss lvl_shift_trim
XLtb2 tb2 tb2_h vddd vdd vss lvl_shift_trim
Xin rfin drv_in vss in_match
* A 0 V probe on the driver's supply, so that benches can print the driver's own power (review R2).
Vprobe_drv vdd vdd_drv 0
Xdrv drv_in drv_out bias_en_h cas_en_h drv_en_h bank_a_h vdd_drv vss driver
Xpa drain drv_out vgb vcas vss pa_cell
Xbias vgb vcas vsoff vsofft bias_en_h fc_h cas_en_h vdd vss bias_gen
Xbp drain bank_a_h bank_b_h vdd vss bank_pri
Xbs rfout bank_a_h bank_b_h vsoff vdd vss bank_sec
* The trim steps beside each bank (cells trim_pri and trim_sec), on the same nine shifted lines;
* trim_sec's off nodes sit at vsofft (0.63 vdd), beside bank_sec's vsoff (0.62 vdd; bias_gen).
Xtp drain tf0_h tf1_h tf2_h ta0_h ta1_h ta2_h tb0_h tb1_h tb2_h vdd vss trim_pri
Xts rfout tf0_h tf1_h tf2_h ta0_h ta1_h ta2_h tb0_h tb1_h tb2_h vsofft vdd vss trim_sec
Xt drain vdd rfout vss xfmr k={kx}
.ends mirrortank
