* driver: AC-coupled self-biased inverter and a tapered chain of g5v0d10v5 inverters (L 0.5 um), which
* drives the power cell's gate through the cell's coupling cap. A header pfet on drv_en powers the
* chain; with drv_en low the chain's rail collapses and the output is held at vss.
* The last stage is sized for edges of about a quarter period into the gate (review R1), so the gate
* sees a sine-like swing and the bottom device conducts over a class-AB angle set by vgb.
.subckt driver in out drv_en vdd vss
* Input coupling: 2 pF against the first inverter's 0.2 pF passes 90% of the input swing.
XCin in g1 sky130_fd_pr__cap_mim_m3_1 w=30 l=16.4 m=2
* Self-bias: 20 kohm from output to input holds the first inverter at its switching point; with the
* 2 pF coupling cap the corner is 4 MHz, far below the band, and the bias settles in about 40 ns.
XRfb g1 o1 vss sky130_fd_pr__res_high_po w=0.35 l=21
* Stage 1, self-biased amplifier: the p device 2.5 times the n to balance the kit's mobilities.
XM1n o1 g1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
XM1p o1 g1 vr1 vr1 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=2.9 pd=23 ps=23
* Stage 2: the same size, so stage 1 sees a light load and keeps its small-signal gain at 1.2 GHz.
XM2n o2 o1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
XM2p o2 o1 vr1 vr1 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=2.9 pd=23 ps=23
* Stage 3: taper of 4.
XM3n o3 o2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=0.5 nf=2 ad=4.64 as=4.64 pd=36 ps=36
XM3p o3 o2 vr vr sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 nf=4 ad=11.6 as=11.6 pd=86 ps=86
* Last stage: 72/180 um drive the gate (about 3 pF through the coupling cap) with edges near a quarter
* period at 1200 MHz, so the gate still swings about 2.6 V there; at 48/120 um the 1200 MHz gate swing
* fell to 1.9 V and Pout to 15.5 dBm. At 700 MHz the squarer gate raises the drain's second harmonic
* (review R1), which that band's network passes least (-14 dB to the port).
XM4n out o3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=72 l=0.5 nf=6 ad=10.4 as=10.4 pd=80 ps=80
XM4p out o3 vr vr sky130_fd_pr__pfet_g5v0d10v5 w=180 l=0.5 nf=12 ad=26 as=26 pd=190 ps=190
* Header: 600 um of pfet (about 8 ohm) feeds the last two stages' rail vr from vdd while drv_en is high.
XMh vr enb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=600 l=0.5 nf=40 ad=87 as=87 pd=612 ps=612
* Small-signal header: the first two stages have a rail of their own (vr1), fed straight from vdd. On a
* shared rail the last stage's current, modulated after three stages of gain, moved the rail through the
* header's 8 ohm and came back into the self-biased first stage: the input showed a negative resistance
* (-370 ohm at 100 kHz, |S11| above 1 and K below 1). 40 um (about 120 ohm) carries their 1-2 mA.
XMh1 vr1 enb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=46 ps=46
* Its decoupling: 4 pF.
XCr1 vr1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2
* Rail decoupling: 20 pF carries the last stage's edge current, so the header sees its average.
XCr vr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
* Output clamp: holds the gate's coupling cap at vss when the driver is off, so the power cell's gate
* rests at vgb (it falls with vgb in power-down).
XMcl out enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
* drv_en inverter (vdd level in, from its level shifter): a slowed start and a hard stop. The weak long
* n device slows the headers' turn-on, so the rail reaches 2.6 V after about 13 ns rather than at once;
* this took the 1200 MHz start-up stress at tt from 0.949 to 0.932 (the start still kicks vgb: see the
* design notes, "Drive start kick"). The strong p device stops the driver within a nanosecond.
XMin enb drv_en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMip enb drv_en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 nf=4 ad=8.7 as=8.7 pd=65.2 ps=65.2
.ends driver
