* zd_core: small-signal impedance at the drain of the drawn core alone (pa_cell, bank_pri, bank_sec),
* amplifier active, no drive. The transformer is written here as the lumped model it is (L1 1.9 nH,
* L2 1.2 nH, k 0.79, each winding R = 2 pi f0 L / 8), not as a cell, so this bench holds only drawn
* blocks. The core's bias comes from sources at the levels bias_gen gives at tt (vgb 1.055 V; vcas and
* the bank bits at vdd, vsoff 0.62 vdd): the drain impedance depends on them only through the devices'
* capacitances. A 1 A AC current is injected into the drain node, so v(drain) is Zd. Three points, f0,
* 2 f0 and 3 f0, the ones the row reads: since the core is extracted with resistance (step 5), a
* 351-point sweep did not finish in the 30 minutes a run may take while the macro ran beside it (the
* clean-clone CI run of step 5, tt 900 MHz).
.param vdd=3.3 vddd=1.8 band=900
.param f0={band*1e6} va={band<1000?vdd:0} vb={band<800?vdd:0}
.param lp=1.9n ls=1.2n

Vdd vdd 0 {vdd}
Vgb vgb 0 1.055
Vcas vcas 0 {vdd}
Vsoff vsoff 0 {0.62*vdd}
Vba bank_a 0 {va}
Vbb bank_b 0 {vb}
Vdrv drv 0 0
Xpa drain drv vgb vcas 0 pa_cell
Xbp drain bank_a bank_b vdd 0 bank_pri
Xbs rfout bank_a bank_b vsoff vdd 0 bank_sec
Lp drain np {lp}
Rp np vdd {2*3.14159265*f0*lp/8}
Ls rfout ns {ls}
Rs ns 0 {2*3.14159265*f0*ls/8}
Kps Lp Ls 0.79
Rload rfout 0 50
Iinj 0 drain dc 0 ac 1
* KLU, ngspice's sparse solver for circuits of this size, in place of its default Sparse 1.3 (design
* notes, "CI time"): the pa bench's figures agree to nine digits in 0.88 of the time.
.options klu

.ac lin 3 {f0} {3*f0}

.control
set num_threads=1
run
let zd = v(drain)
set filetype=binary
write zd.raw zd
.endc
.end
