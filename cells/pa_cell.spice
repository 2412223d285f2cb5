* pa_cell: the cascode power cell. Both devices nfet_g5v0d10v5 (gate 5.0 V, drain 10.5 V).
* drain: to the primary and the primary bank; drv: the driver's output; vgb: the bottom gate, DC from
* bias_gen through its large resistor; vcas: the cascode gate, decoupled here.
.subckt pa_cell drain drv vgb vcas vss
* Bottom common-source device: 1.5 mm at L 0.5 um (review R2): about 100 mA at Vgs 1.3 V, so the gate
* needs only about 1 V of swing over vgb; two 750 um devices (the
* kit's models stop at 1.01 mm) of 50 fingers of 15 um each keep the gate resistance low.
XM1 mid vgb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=750 l=0.5 nf=50 m=2 ad=109 as=109 pd=765 ps=765
* Common-gate device: the same size, so the middle node stays low (about 0.3 V) and the bottom device
* never sees the drain swing; its gate sits at vcas, near vdd, so Vgd stays within 5.0 V at a 7.9 V peak.
XM2 drain vcas mid vss sky130_fd_pr__nfet_g5v0d10v5 w=750 l=0.5 nf=50 m=2 ad=109 as=109 pd=765 ps=765
* Gate coupling cap: 20 pF against about 3 pF of gate, so 87% of the driver's swing reaches the gate.
XCc drv vgb sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
* Cascode gate decoupling: 20 pF holds vcas still against the drain's Cgd kick (about 0.5 pF).
XCd vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
.ends pa_cell
