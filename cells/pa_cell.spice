* pa_cell: the cascode power cell. Both devices nfet_g5v0d10v5 (gate 5.0 V, drain 10.5 V).
* drain: to the primary and the primary bank; drv: the driver's output; vgb: the bottom gate, DC from
* bias_gen through its large resistor; vcas: the cascode gate, decoupled here.
.subckt pa_cell drain drv vgb vcas vss
* Bottom common-source device: 2.25 mm at L 0.5 um (review R14, corner study candidate D): at 105 C
* the stack's on-resistance doubles, and 1.5 mm bottomed the drain at 1.24 V at ss_hot (10.7-13.1 dBm);
* with an ideal gate drive 2.25 mm gave 17.3 dBm there against 15.9 dBm for 1.5 mm. Three 750 um
* devices (the kit's models stop at 1.01 mm) of 50 fingers of 15 um each keep the gate resistance low.
XM1 mid vgb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=750 l=0.5 nf=50 m=3 ad=109 as=109 pd=765 ps=765
* Common-gate device: the same size, so the stack's on-resistance is shared evenly. The middle node is
* not held low: it swings with the drain up to vcas - Vth (0.4-2.8 V at tt in step 1), so the bottom
* device never sees more than about vcas; the gate sits at vcas, which bias_gen brings down to about
* 2 V at the fast corners, so Vgd stays within 5.0 V at the drain's peak.
XM2 drain vcas mid vss sky130_fd_pr__nfet_g5v0d10v5 w=750 l=0.5 nf=50 m=3 ad=109 as=109 pd=765 ps=765
* Gate coupling cap: 20 pF against about 4.5 pF of gate (2.25 mm), so about 80% of the driver's swing
* reaches the gate.
XCc drv vgb sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
* Cascode gate decoupling: 20 pF holds vcas still against the drain's Cgd kick (about 0.5 pF).
XCd vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
.ends pa_cell
