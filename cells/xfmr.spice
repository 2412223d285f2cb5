* xfmr: the output transformer as a lumped model (not drawn; it sits outside the core and has no corner).
* p1-p2 is the primary L1 (drain to vdd), s1-s2 the secondary L2 (rfout to vss).
* Each winding has the series resistance 2 pi f0 L / 8 of a winding Q of 8 at the band's own fundamental,
* as the specification states; band is the global parameter in MHz that every deck sets.
* L1 1.9 nH with L2 1.2 nH puts the drain load at 35 / 39 / 45 ohm at 700 / 900 / 1200 MHz (review R3;
* `make network`). The banks tune the primary to 1.6 f0 and the secondary to 1.15 f0, not to the
* specification's 1.5 and 1.22 f0: that moves the zero from 2.00 to 1.88 f0 and keeps the poles at 0.98
* and 3.06 f0. The transformer's 2 f0 short carries the drain's 2 f0 current to the load, and at this
* placement the network passes 1-2 dB less of it to the port (design notes, "H2 at the port with the
* plan's network and a full-swing gate"; corner study, finding 6: it is also the optimum of network
* efficiency while that 2 f0 transfer may not rise).
.subckt xfmr p1 p2 s1 s2 k=0.79
.param lp=1.9n ls=1.2n
Lp p1 np {lp}
Rp np p2 {2*3.14159265*band*1e6*lp/8}
Ls s1 ns {ls}
Rs ns s2 {2*3.14159265*band*1e6*ls/8}
Kps Lp Ls {k}
.ends xfmr
