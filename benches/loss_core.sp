* loss_core: the output network's loss at f0, drain to port, on the drawn core and on its schematic in
* one run (row loss_core of signoff/core.toml). Two copies of the same circuit, each with the amplifier
* active and no drive: the cascode, both banks, the transformer written out as its lumped model (as in
* benches/zd_core.sp: L1 1.9 nH, L2 1.2 nH, k 0.79, each winding R = 2 pi f0 L / 8), bias sources at the
* levels bias_gen gives at tt (vgb 1.055 V; vcas and the bank bits at vdd, vsoff 0.62 vdd) and 50 ohm at
* rfout. A 1 A AC current is injected at each copy's drain. The first copy instantiates the listed
* cells, which signoff supplies extracted (with resistance: signoff/core.toml); the second their
* schematics, renamed CELL_sch by tools/sch_copy.py (`make core-sch`, build/core_sch.spice).
*   loss = 10 log10(P_drain / P_load), P_drain = Re(Zd) / 2 (the power the source puts into the
*   drain node at 1 A), P_load = |V(rfout)|^2 / (2 x 50)
* loss_ext_db (drawn), loss_sch_db (schematic) and loss_extra_db = loss_ext_db - loss_sch_db, what the
* drawn core's wiring (its resistance and capacitance) costs. The cascode's own output conductance is
* in both copies alike.
* The trim cells (trim_pri, trim_sec) are not drawn yet and not here. To add them once drawn: list them
* in signoff/core.toml, add them to CORE_SCH_CELLS in the Makefile, and add to each copy the two
* instance lines below (commented out) with their code lines as sources, code 3 at nominal MIM
* (f0, f1 at vdd, f2 at 0; the a lines as bit a, the b lines as bit b).
.include $ROOT/build/core_sch.spice

* Defaults for running by hand; the sign-off tool's corner and row parameters come after and win.
.param vdd=3.3 vddd=1.8 band=900
.param f0={band*1e6} va={band<1000?vdd:0} vb={band<800?vdd:0}
.param lp=1.9n ls=1.2n k=0.79
.param rp={2*3.14159265*f0*lp/8} rs={2*3.14159265*f0*ls/8}

Vdd vdd 0 {vdd}
Vgb vgb 0 1.055
Vcas vcas 0 {vdd}
Vsoff vsoff 0 {0.62*vdd}
Vba bank_a 0 {va}
Vbb bank_b 0 {vb}
Vdrv drv 0 0

* the drawn core (extracted)
Xpa drain drv vgb vcas 0 pa_cell
Xbp drain bank_a bank_b vdd 0 bank_pri
Xbs rfout bank_a bank_b vsoff vdd 0 bank_sec
* Xtp drain tf0 tf1 tf2 ta0 ta1 ta2 tb0 tb1 tb2 vdd 0 trim_pri
* Xts rfout tf0 tf1 tf2 ta0 ta1 ta2 tb0 tb1 tb2 vsoff vdd 0 trim_sec
Lp drain np {lp}
Rp np vdd {rp}
Ls rfout ns {ls}
Rs ns 0 {rs}
Kps Lp Ls {k}
Rload rfout 0 50
Iinj 0 drain dc 0 ac 1

* the schematic core
Xpa_s drain_s drv vgb vcas 0 pa_cell_sch
Xbp_s drain_s bank_a bank_b vdd 0 bank_pri_sch
Xbs_s rfout_s bank_a bank_b vsoff vdd 0 bank_sec_sch
* Xtp_s drain_s tf0 tf1 tf2 ta0 ta1 ta2 tb0 tb1 tb2 vdd 0 trim_pri_sch
* Xts_s rfout_s tf0 tf1 tf2 ta0 ta1 ta2 tb0 tb1 tb2 vsoff vdd 0 trim_sec_sch
Lp_s drain_s np_s {lp}
Rp_s np_s vdd {rp}
Ls_s rfout_s ns_s {ls}
Rs_s ns_s 0 {rs}
Kps_s Lp_s Ls_s {k}
Rload_s rfout_s 0 50
Iinj_s 0 drain_s dc 0 ac 1
* KLU, ngspice's sparse solver for circuits of this size, in place of its default Sparse 1.3 (design
* notes, "CI time"): the pa bench's figures agree to nine digits in 0.88 of the time.
.options klu

.ac lin 1 {f0} {f0}

.control
set num_threads=1
run
let pin_e = real(v(drain))
let vo_e = mag(v(rfout))
let pin_s = real(v(drain_s))
let vo_s = mag(v(rfout_s))
let loss_e = 10*log10(50*pin_e/(vo_e*vo_e))
let loss_s = 10*log10(50*pin_s/(vo_s*vo_s))
let loss_x = loss_e - loss_s
echo "loss_ext_db = $&loss_e"
echo "loss_sch_db = $&loss_s"
echo "loss_extra_db = $&loss_x"
.endc
.end
