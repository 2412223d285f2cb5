* xfmr: the output transformer as a lumped model (not drawn; it sits outside the core and has no corner).
* p1-p2 is the primary L1 (drain to vdd), s1-s2 the secondary L2 (rfout to vss).
* Each winding has the series resistance 2 pi f0 L / 8 of a winding Q of 8 at the band's own fundamental,
* as the specification states; band is the global parameter in MHz that every deck sets.
* L1 1.9 nH with L2 1.5 nH puts the drain load near 32-44 ohm (review R3) and gives the secondary the
* 2 f0 current split of the plan (output network table, L2 1.5 nH).
.subckt xfmr p1 p2 s1 s2 k=0.79
.param lp=1.9n ls=1.2n
Lp p1 np {lp}
Rp np p2 {2*3.14159265*band*1e6*lp/8}
Ls s1 ns {ls}
Rs ns s2 {2*3.14159265*band*1e6*ls/8}
Kps Lp Ls {k}
.ends xfmr
