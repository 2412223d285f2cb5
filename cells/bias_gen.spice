* bias_gen: (draft)
.subckt bias_gen vgb vcas vsoff bias_en fc cas_en vdd vss
* Enable inverters.
XIbn bb bias_en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIbp bb bias_en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIcn cb cas_en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIcp cb cas_en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIfn fcn fc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIfp fcn fc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
*
* ---- reference: a pfet diode from vdd into a poly resistor
XMP1 pg pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRref pg nref vss sky130_fd_pr__res_high_po w=0.35 l=52
XNen nref bias_en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPoff pg bias_en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- buffered bias line pg2: five times the core current
XMPb nb pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNB nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNB2 pg2 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPB2 pg2 pg2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
XPoff2 pg2 bias_en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNoff2 nb bb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- cold-fast detector
XMPq e3 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=2 ad=0.244 as=0.244 pd=2.26 ps=2.26
XQ3 vss vss e3 sky130_fd_pr__pnp_05v5_W3p40L3p40
XMS c e3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPth c pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.28 l=2 ad=0.371 as=0.371 pd=3.14 ps=3.14
XNc c bb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIkn cfn c vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIkp cfn c vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
*
* ---- replica
XMPm vr pg2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=300 l=2 nf=10 ad=43.5 as=43.5 pd=305.8 ps=305.8
XMPfm nfm pg2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=300 l=2 nf=10 m=4 ad=43.5 as=43.5 pd=305.8 ps=305.8
XSfm vr gfm nfm vdd sky130_fd_pr__pfet_g5v0d10v5 w=300 l=0.5 nf=10 m=2 ad=43.5 as=43.5 pd=305.8 ps=305.8
* fcc = fc and c
XIqn fcc gfm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIqp fcc gfm vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gfm = nand(fc, c)
XGn1 gfm fc ng1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGn2 ng1 c vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGp1 gfm fc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGp2 gfm c vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrc vr gcf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=10 m=4 ad=29 as=29 pd=205.8 ps=205.8
XMcp vr cfn gcf vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcd gcf c vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr vr vr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMrf vr gfc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=152 l=0.5 nf=10 ad=22.04 as=22.04 pd=157.8 ps=157.8
XMgp vr fcc gfc vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMgd gfc gfm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRg vr vgb vss sky130_fd_pr__res_high_po w=1.41 l=3.4
XCr vr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3
XMpg vr bb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
*
* ---- supply comparator
XPdv ndv bb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRfa ndv vfx vss sky130_fd_pr__res_high_po w=0.35 l=300
XRfb vfx vss vss sky130_fd_pr__res_high_po w=0.35 l=88
XMD2 c2 vfx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPth2 c2 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3.34 l=2 ad=0.969 as=0.969 pd=7.26 ps=7.26
XNc2 c2 bb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ffm = nand(c, c2): high at a fast corner; f = not ffm
XFn1 ffm c nf1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFn2 nf1 c2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFp1 ffm c vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFp2 ffm c2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIgn f ffm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIgp f ffm vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* up_n = nand(cas_en, f); st_n = nand(cas_en, ffm); st = not st_n
XNu1 upn cas_en nu vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNu2 nu f vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPu1 upn cas_en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPu2 upn f vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNs1 stn cas_en ns vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNs2 ns ffm vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPs1 stn cas_en vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPs2 stn ffm vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIsn st stn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIsp st stn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
*
* ---- cascode gate
XPc nc1 upn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=11.6 as=11.6 pd=90 ps=90
XRc nc1 vcas vss sky130_fd_pr__res_high_po w=1.41 l=2
XMPv1 nv1 pg2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=152 l=2 nf=10 ad=22.04 as=22.04 pd=157.8 ps=157.8
XSv1 vcas stn nv1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=76 l=0.5 nf=10 ad=11.02 as=11.02 pd=81.8 ps=81.8
XMPv2 nv2 pg2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=500 l=2 nf=10 ad=72.5 as=72.5 pd=505.8 ps=505.8
XSv2 vcas gv2 nv2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=250 l=0.5 nf=10 ad=36.25 as=36.25 pd=255.8 ps=255.8
* gv2 = nand(st, c)
XHn1 gv2 st nh1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHn2 nh1 c vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHp1 gv2 st vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHp2 gv2 c vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS1 vcas vcas m1 vss sky130_fd_pr__nfet_g5v0d10v5 w=160 l=0.5 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64
XMS2 m1 m1 m2 vss sky130_fd_pr__nfet_g5v0d10v5 w=160 l=0.5 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64
XMSw m2 st vss vss sky130_fd_pr__nfet_g5v0d10v5 w=160 l=0.5 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64
XMpc nc2 cb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XRpc vcas nc2 vss sky130_fd_pr__res_high_po w=1.41 l=8.3
*
* vsoff (unchanged)
XPs ns1 bb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRs ns1 vsoff vss sky130_fd_pr__res_high_po w=0.35 l=96
XD1 d1 d1 vsoff vsoff sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XD2 vss vss d1 d1 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XCs vsoff vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2
.ends bias_gen

