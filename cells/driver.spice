* driver: AC-coupled self-biased inverter and a tapered chain of g5v0d10v5 inverters (L 0.5 um), which
* drives the power cell's gate through the cell's coupling cap. The enables are at vdd level.
* The last stage is sized for edges of about a quarter period into the gate at 1200 MHz (review R1), so
* the gate sees a sine-like swing and the bottom device conducts over a class-AB angle set by vgb.
* Sized for typical silicon at 105 C and 3.0 V at 1200 MHz (review R17, design note 29): there the chain
* ahead of the last stage, not the last stage, set the gate's swing (stage 2's output 1.73 V p-p and
* stage 3's top 2.24 V against a 2.9 V rail, gate 1.36 V p-p, 15.65 dBm, PAE 17.8 %). Figures below are
* `signoff sim signoff/mirrortank.toml pa` runs on the extracted core at tt, 3.0 V, 105 C, 1200 MHz
* unless named otherwise (design note 29).
*
* Start without a kick on the gate. The gate's coupling cap sees the driver output's average; if that
* average stepped when the driver starts (from a clamp at vss to mid-rail), the step would reach vgb and
* overdrive the cell for tens of ns. So the driver follows the sequencer's steps:
*   power-down (bias_en low): every stage off, the output clamped to vss;
*   BIAS (bias_en high, drv_en low): a switched divider holds the output near 0.45 vdd, where its running
*     average will be, while fc pins vgb: the coupling cap charges to its running value;
*   CASC (cas_en high): stages 1-3 are powered and switch; the last stage is held tri-stated (its p
*     device behind a header, its n device above a footer), so the divider keeps the output there;
*   ON (drv_en high): the last stage's header and footer close over several cycles (the soft start,
*     below), the divider opens: the output switches about the level the coupling cap already holds.
* Power-down order (review R5): drv_en low opens the last stage's header and footer within a
* nanosecond, and the clamp takes the output to vss as bias_en falls: a step down, which only speeds the
* fall of vgb that bias_gen already starts.
.subckt driver in out bias_en cas_en drv_en bank_a vdd vss
* Input coupling: 2 pF against the first inverter's 0.4 pF passes about 85% of the input swing (g1
* 0.995 V p-p against 1.026 V with the 8/20 um first stage, design note 29).
XCin in g1 sky130_fd_pr__cap_mim_m3_1 w=30 l=16.4 m=2
* Self-bias: 20 kohm from output to input holds the first inverter at its switching point; with the
* 2 pF coupling cap the corner is 4 MHz, far below the band; it settles within the CASC step.
XRfb g1 o1 vss sky130_fd_pr__res_high_po w=0.35 l=21
* Stage 1, self-biased amplifier: the p device 2.5 times the n to balance the kit's mobilities. 16/40 um
* (twice step 2's) so that it swings the doubled stage 2: with 8/20 um before a 16/40 um stage 2 its
* output fell from 2.49 to 1.86 V p-p (design note 29, attempt 1).
XM1n o1 g1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=33.2 ps=33.2
XM1p o1 g1 vr1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=2 ad=5.8 as=5.8 pd=46 ps=46
* Stage 2: the same size as stage 1, so stage 1 keeps its gain at 1.2 GHz; 16/40 um because at 8/20 um it
* could not swing stage 3 at 105 C (o2 1.73 V p-p; doubled alone: 2.16 V p-p, 15.65 -> 16.09 dBm, PAE
* 17.8 -> 19.2 %; tripled alone: 16.04 dBm, stage 1 then the limit; design note 29, attempt 1).
XM2n o2 o1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=33.2 ps=33.2
XM2p o2 o1 vr2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=2 ad=5.8 as=5.8 pd=46 ps=46
* Stage 3: 72/180 um, a taper of 4.5 from stage 2 and about 4 to the last stage (corner study: scaling
* stage 3 alone by 2 or more collapsed the chain, the first stages could not drive it). With stages 1-2
* doubled, 1.5 times its old 48/120 um gave 16.34 dBm, PAE 19.4 % (stage 2 alone doubled: 16.09, 19.2 %);
* twice, with the last stage 1.5 times, 16.84 dBm but PAE 19.0 % and H2 -27.9 dBc; its p device at
* 240 um (with a 302 um last n device and the tripled header) 16.05 dBm, PAE 19.7 %, o2 loaded; design note
* 29, attempt 1.
XM3n o3 o2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=72 l=0.5 nf=4 ad=10.44 as=10.44 pd=81 ps=81
XM3p o3 o2 vr3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=180 l=0.5 nf=8 ad=26.1 as=26.1 pd=195 ps=195
* Last stage: drives the 2.25 mm cell's gate (about 4.5 pF through the coupling cap) with edges near a
* quarter period at 1200 MHz. The n side is the lever (corner study, finding 3): at ss_hot a weak n
* device and footer could not pull the gate down, so the n device is 216 um, near the p device's 270 um
* (candidate D). A larger n device makes the stage n-strong: the output stays low longer, the gate's
* mean (held by vgb) sits under narrower, taller crests and PAE at 105 C rises, but at ff_cold, where
* the chain swings rail to rail, the same asymmetry raises H2 (design note 29, attempt 3; tripled header and
* footer): n 302 um: tt 3.0 V 105 C 1200 MHz 16.58 dBm, PAE 20.03 %, but ff_cold 700 MHz H2 -24.82 dBc
* (900 MHz -25.73); 259 um: 16.59 dBm, 19.97 %, ff_cold 700 MHz -25.27 dBc; 216 um: 16.58 dBm, 19.81 %,
* ff_cold 700 MHz -25.85 dBc (-25.9 before this change). The p device at 216 um: 15.99 dBm,
* 19.2 % (with the header doubled). Kept at 216 um: the H2 row holds its margin.
XM4n out o3 vs4 vss sky130_fd_pr__nfet_g5v0d10v5 w=216 l=0.5 nf=14 ad=31.3 as=31.3 pd=232 ps=232
XM4p out o3 vr4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=270 l=0.5 nf=18 ad=39.2 as=39.2 pd=290 ps=290
* Rails. Stages 1-2 have rails of their own, apart from the last stage's: on a rail shared with the
* last stage, its current, modulated after three stages of gain, came back into the self-biased first
* stage, and the input showed a negative resistance at low frequency (-370 ohm at 100 kHz, |S11| above
* 1; design note 9). Stage 1 (vr1) and stage 2 (vr2) have a header each (design note 31): on one shared
* rail, stage 2's current (o1 up, its p device's current down, the rail up, stage 1's p device on
* harder, o1 further up) closed a positive loop through stage 1 that the enlarged stages made larger
* than one at ss_cold: Re(Zin) -222 ohm and |S21| 7.6e4 at 116 MHz, K -112 (sim sp ss_cold/900).
* Apart: K 1.5e7 / 9.0e6 / 4.3e6 (sim sp ss_cold/700, 900, 1200), 6.3e6 at tt/900.
* Stage 1's header: 80 um (with 40 um under the doubled stage 2 the shared rail sat at 2.73 V mean
* against 2.81 V, tt 3.0 V 105 C 1200 MHz); now on stage 1 alone, its rail sits at 2.93 V; 4 pF.
XMh1 vr1 cb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 nf=4 ad=11.6 as=11.6 pd=92 ps=92
XCr1 vr1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2
* Stage 2's header: 120 um, 1.5 times stage 1's, since stage 2 swings stage 3's gate and draws about
* 1.75 times stage 1's current: the two rails then sit together (2.930 / 2.917 V mean at tt 3.0 V 105 C
* 1200 MHz), so stage 2 switches at the level stage 1 biases itself to and the chain's duty stays as on
* the shared rail (driver output mean 1.131 V, 1.133 V before). Equal 80 um headers left vr2 53 mV
* under vr1: the output's mean fell to 0.95 V, 16.45 dBm, PAE 19.75 %; 40 um each (the shared 80 um
* split) 0.63 V, 15.73 dBm, 19.13 % (design note 31, scratch copies of the pa deck). With 120 um:
* 16.59 dBm, PAE 19.56 %; ss_hot/1200 15.97 dBm; ff_cold/700 H2 -26.5 dBc; 4 pF.
XMh2 vr2 cb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 nf=6 ad=17.4 as=17.4 pd=138 ps=138
XCr2 vr2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2
* Stage 3's rail: 180 um, scaled with stage 3 (its rail 2.85 V mean at tt 3.0 V 105 C 1200 MHz, 2.83 V
* before with 120 um under 48/120 um); 4 pF.
XMh3 vr3 cb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=180 l=0.5 nf=8 ad=26.1 as=26.1 pd=195 ps=195
XCr3 vr3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2
* Last stage's header: 2700 um of pfet (about 1.7 ohm at 27 C), three instances of 900 um (the kit's
* models stop at 1.01 mm a device); 20 pF on its rail carries the edge currents. Header and footer
* cost 0.5 dB at 1200 MHz (note 12), more at 105 C, where their resistance rises: at 900 um each the
* rail dipped 0.15 V and the footer's node rose 0.1 V at the crests; doubled: 16.34 -> 16.51 dBm, PAE
* 19.4 -> 19.7 %; tripled: 16.58 dBm, 19.8 % (design note 29, attempt 2). They are
* switches held on through ON and carry no signal: they add no driver power.
XMh4a vr4 db vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=900 l=0.5 nf=60 ad=131 as=131 pd=918 ps=918
XMh4b vr4 db vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=900 l=0.5 nf=60 ad=131 as=131 pd=918 ps=918
XMh4c vr4 db vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=900 l=0.5 nf=60 ad=131 as=131 pd=918 ps=918
XCr4 vr4 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
* Last stage's footer: 2700 um of nfet (about 0.8 ohm at 27 C), three instances of 900 um, in series with
* its 216 um n device (10 ohm): it carries the pull-down that the gate needs at ss_hot (corner study,
* finding 3); tripled with the header (above).
XMf4a vs4 dg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=900 l=0.5 nf=60 ad=131 as=131 pd=918 ps=918
XMf4b vs4 dg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=900 l=0.5 nf=60 ad=131 as=131 pd=918 ps=918
XMf4c vs4 dg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=900 l=0.5 nf=60 ad=131 as=131 pd=918 ps=918
* Footer node keeper: 20 um from vs4 to vss in power-down (bb high). When the footer's gate fell at
* power-down, its 2700 um of gate-drain capacitance kicked the floating vs4 0.55 V below vss (review
* R20; sim wake ff_cold/1200). Not on db: held at vss before drv_en, vs4 gave the last stage a harder
* start, and the start's kick took bank_sec's off node to 5.77 V (stress 1.13, sim pa tt/900 at 3.6 V
* and -40 C, against 1.02 without the keeper).
XMk4 vs4 bb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=2.9 pd=23 ps=23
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
* The off switches' inner nodes (nd2, nx1, nx2) float in ON; sby's edge at drv_en kicked them 0.3-0.58 V
* below vss through the switches' gate capacitance (review R20; sim pa tt/900 at 3.6 V and -40 C: nx2
* 0.582 V forward). 32 fF of MIM on each shares the kick.
XCk1 nd2 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCk2 nx1 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCk3 nx2 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* ban = not bank_a
XIan ban bank_a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIap ban bank_a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Power-down clamp: holds the coupling cap's driver side at vss when bias_en is low.
XMcl out bb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
* Enable logic (static CMOS at vdd, no standing current):
* cb = not cas_en (headers of stages 1-3); bb = not bias_en (clamp); sbb = not standby, sby = standby.
XIcn cb cas_en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIcp cb cas_en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
* The last stage's soft start. db = not drv_en (the header's gate) and dg (the footer's gate, from dbf)
* are driven strongly towards off and weakly towards on, so on drv_en's rise db falls and dg rises as
* ramps of several ns: header and footer close together and by degrees, and the last stage's swing and
* the port's envelope rise over several cycles. Whatever the drive's phase at drv_en, no first pulse
* is wider than the rest: a header closed within a nanosecond, as the last stage's p device began a
* half period from the held level, gave a first pulse that rang the output network 0.45 V over its
* settled swing, and the secondary's off switches rode it past their gate rating at ss_cold and 3.6 V
* (design notes, "The driver's start at ss_cold and 3.6 V").
* db: a 6 um n device discharges the three headers' gates: db falls from 3.6 to 0.2 V in about 7 ns,
*   eight cycles at 1200 MHz (sim pa_start ss_cold/1200 at 3.6 V); its 180 um p device opens the
*   header within about a nanosecond when drv_en falls (review R5's power-down order).
* dg: a 12 um p device charges the footer's gates; a p device carries about 2.5 times less current a
*   um, so dg rises about as db falls and the header's onset (db a threshold under vdd) and the
*   footer's (dg a threshold over vss) fall in the same cycle; its 72 um n device opens the footer
*   within about a nanosecond when drv_en falls.
* dbf: 8/20 um, a fast copy of db for dg's inverter alone, so that dg starts with db and does not wait
*   for db's ramp to cross the inverter's threshold (which would close the footer after the header).
XIdn db drv_en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XIdp db drv_en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=180 l=0.5 nf=12 ad=26.1 as=26.1 pd=195.6 ps=195.6
XIfn dbf drv_en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XIfp dbf drv_en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=2.9 pd=23 ps=23
XIgn dg dbf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=72 l=0.5 nf=6 ad=10.44 as=10.44 pd=82.5 ps=82.5
XIgp dg dbf vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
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
