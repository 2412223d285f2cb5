* driver: AC-coupled self-biased inverter and a tapered chain of g5v0d10v5 inverters (L 0.5 um), which
* drives the power cell's gate through the cell's coupling cap. The enables are at vdd level.
* The last stage is sized for edges of about a quarter period into the gate at 1200 MHz (review R1), so
* the gate sees a sine-like swing and the bottom device conducts over a class-AB angle set by vgb.
*
* Start without a kick on the gate. The gate's coupling cap sees the driver output's average; if that
* average stepped when the driver starts (from a clamp at vss to mid-rail), the step would reach vgb and
* overdrive the cell for tens of ns. So the driver follows the sequencer's steps:
*   power-down (bias_en low): every stage off, the output clamped to vss;
*   BIAS (bias_en high, drv_en low): a switched divider holds the output near 0.45 vdd, where its running
*     average will be, while fc pins vgb: the coupling cap charges to its running value;
*   CASC (cas_en high): stages 1-3 are powered and switch; the last stage is held tri-stated (its p
*     device behind a header, its n device above a footer), so the divider keeps the output there;
*   ON (drv_en high): the last stage's header and footer close, the divider opens: the output switches
*     about the level the coupling cap already holds.
* Power-down order (review R5): drv_en low opens the last stage's header and footer within a
* nanosecond, and the clamp takes the output to vss as bias_en falls: a step down, which only speeds the
* fall of vgb that bias_gen already starts.
.subckt driver in out bias_en cas_en drv_en bank_a vdd vss
* Input coupling: 2 pF against the first inverter's 0.2 pF passes 90% of the input swing.
XCin in g1 sky130_fd_pr__cap_mim_m3_1 w=30 l=16.4 m=2
* Self-bias: 20 kohm from output to input holds the first inverter at its switching point; with the
* 2 pF coupling cap the corner is 4 MHz, far below the band; it settles within the CASC step.
XRfb g1 o1 vss sky130_fd_pr__res_high_po w=0.35 l=21
* Stage 1, self-biased amplifier: the p device 2.5 times the n to balance the kit's mobilities.
XM1n o1 g1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
XM1p o1 g1 vr1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=2.9 pd=23 ps=23
* Stage 2: the same size, so stage 1 sees a light load and keeps its small-signal gain at 1.2 GHz.
XM2n o2 o1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
XM2p o2 o1 vr1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=2.9 pd=23 ps=23
* Stage 3: taper of 6 (1.5 times step 1's, with the last stage; corner study: scaling stage 3 by 2 or
* more collapsed the chain, the first stages could not drive it).
XM3n o3 o2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=0.5 nf=4 ad=6.96 as=6.96 pd=54 ps=54
XM3p o3 o2 vr3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 nf=8 ad=17.4 as=17.4 pd=130 ps=130
* Last stage: drives the 2.25 mm cell's gate (about 4.5 pF through the coupling cap) with edges near a
* quarter period at 1200 MHz. The n side is the lever (corner study, finding 3): at ss_hot a weak n
* device and footer could not pull the gate down, so the n device is 216 um, three times step 1's and
* near the p device's 270 um (1.5 times); in the clean-clone CI run of step 2 the gate swings 1.84 V
* p-p at 900 MHz and 1.22 V at 1200 MHz at ss_hot (the corner study asked 1.9 and 1.3 V), with 29-33 mW
* of driver there, 41-55 mW at tt and 49-75 mW at ff_cold.
XM4n out o3 vs4 vss sky130_fd_pr__nfet_g5v0d10v5 w=216 l=0.5 nf=14 ad=31.3 as=31.3 pd=232 ps=232
XM4p out o3 vr4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=270 l=0.5 nf=18 ad=39.2 as=39.2 pd=290 ps=290
* Rails. Stages 1-2 have a rail of their own (vr1): on a rail shared with the last stage, its current,
* modulated after three stages of gain, came back into the self-biased first stage, and the input showed
* a negative resistance at low frequency (-370 ohm at 100 kHz, |S11| above 1). 40 um (about 120 ohm)
* carries their 1-2 mA; 4 pF decouples it.
XMh1 vr1 cb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=46 ps=46
XCr1 vr1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2
* Stage 3's rail: 120 um (about 40 ohm) for its 3-5 mA; 4 pF.
XMh3 vr3 cb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 nf=8 ad=17.4 as=17.4 pd=130 ps=130
XCr3 vr3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2
* Last stage's header: 900 um of pfet (about 5 ohm), scaled with the p device; 20 pF on its rail
* carries the edge currents.
XMh4 vr4 db vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=900 l=0.5 nf=60 ad=131 as=131 pd=918 ps=918
XCr4 vr4 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
* Last stage's footer: 900 um of nfet (about 2.5 ohm), in series with its 216 um n device (10 ohm): it
* carries the pull-down that the gate needs at ss_hot (corner study, finding 3).
XMf4 vs4 dg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=900 l=0.5 nf=60 ad=131 as=131 pd=918 ps=918
* Hold divider, on in BIAS and CASC only (standby = bias_en and not drv_en): 3.33 k over 2.73 k from vdd
* (0.45 vdd, Thevenin 1.5 k; 0.54 mA for at most 10 clocks) moves the output and the 20 pF coupling cap
* with 1.5 k x 20 pF = 30 ns, well inside the 187 ns BIAS step. It holds the output at its running
* average in ON (review R13). The running average falls with vdd and at ss_cold: 1.195 / 1.549 V at
* ss_cold/1200 3.0 / 3.6 V, 1.395 / 1.577 V at tt/900 3.3 / 3.6 V (sim wake, extracted core), about
* 0.42 vdd; the tri-stated last stage, its rails floating, pumps 30-100 uA out of the held node, which
* the Thevenin 1.5 k turns into 45-150 mV: so 0.45 vdd. The 5.5 k + 6.5 k divider (0.54 vdd, 3 k) held
* 1.535 / 1.70 V and 1.53 / 1.65 V there, 135-350 mV above the running average.
XRdp nd1 out vss sky130_fd_pr__res_high_po w=1.41 l=14.1
* Switches of 40 and 20 um (about 100-150 ohm) keep the ratio within about 2 % over the corners.
XMdp nd1 sbb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=46 ps=46
XRdn out nd2 vss sky130_fd_pr__res_high_po w=1.41 l=11.45
XMdn nd2 sby vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=2.9 pd=23 ps=23
* Band tap (the bank code's bit a, low at 1200 MHz only): 23 k more under the divider, in standby at
* 1200 MHz, lowers the held level to 0.423 vdd. The running average is lower at 1200 MHz, where the
* last stage swings less: 1.352 V at tt/1200 against 1.394 V at tt/900, and the 0.45 vdd divider held
* 1.449 V and 1.444 V there (sim wake tt, extracted core): 97 mV above at 1200 MHz, 50 mV at 900 MHz.
XRx out nx1 vss sky130_fd_pr__res_high_po w=0.35 l=23.3
XMx1 nx1 sby nx2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMx2 nx2 ban vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ban = not bank_a
XIan ban bank_a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIap ban bank_a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Power-down clamp: holds the coupling cap's driver side at vss when bias_en is low.
XMcl out bb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
* Enable logic (static CMOS at vdd, no standing current):
* cb = not cas_en (headers of stages 1-3); db = not drv_en (last stage's header): its 60 um p device
* opens that header within a nanosecond; bb = not bias_en (clamp); sbb = not standby, sby = standby.
XIcn cb cas_en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIcp cb cas_en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XIdn db drv_en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=2 ad=3.5 as=3.5 pd=27.5 ps=27.5
XIdp db drv_en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 nf=4 ad=8.7 as=8.7 pd=65.2 ps=65.2
* dg = not db (the footer's gate), the mirror of db's inverter (its p device charges the footer's 2 pF
* as db's n device discharges the header's): header and footer close together. With the footer on
* drv_en itself it closed about 1 ns before the header, the output fell to vss for a cycle and the gate
* dipped to -0.39 V (sim wake tt/900: one cycle's mean of vgb 1.1 V low, review R13's figure).
XIgn dg db vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=2 ad=3.5 as=3.5 pd=27.5 ps=27.5
XIgp dg db vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 nf=4 ad=8.7 as=8.7 pd=65.2 ps=65.2
XIbn bb bias_en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIbp bb bias_en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* sbb = nand(bias_en, db)
XNa1 sbb bias_en nn1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNa2 nn1 db vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNp1 sbb bias_en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNp2 sbb db vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIsn sby sbb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIsp sby sbb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends driver
