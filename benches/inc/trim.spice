* trim: the MIM monitor and the trim code, as production sets them (design review R22; architecture,
* "Why the trim"). Every deck that holds the banks includes this file before its own control block.
* Its control block runs first: a short AC run measures one cap_mim_m3_1 unit (w 30, l 30) at the
* deck's corner, the fixed table below maps that capacitance to the code, and alterparam and reset
* put the code into {tcode} before the deck's own analysis. The code never comes from the corner's
* name. The AC run takes the whole circuit's operating point first (a few seconds); decks that
* co-simulate the sequencer read the unit's instance instead (see the control block).
*
* The table (design notes, "The MIM trim"). Each code step adds 3.4 % of a section's nominal MIM and
* an off step keeps beta of its capacitance (about 0.15 in trim_pri, 0.2 in trim_sec), so a band whose
* MIM is m times nominal sits at m (K + c sigma) + (7 - c) beta sigma of its nominal network, with
* sigma the unit (0.040 of nominal in trim_pri, 0.042 in trim_sec) and K = 1 - sigma (3 + 4 beta) the
* re-centred banks' mean; code 3 gives 1 at m = 1. The thresholds sit where two codes are equally far
* from 1, times the unit's typical capacitance, 1.8198 pF (ngspice on the kit's tt models, the unit
* alone, 100 MHz; cap_high gave 2.0404 pF, +12.1 %, and cap_low 1.6060 pF, -11.75 %; temperature does
* not move it); trim_pri's and trim_sec's thresholds differ by under 1.1 fF, and the table is their mean:
*   code   monitor C (pF)      code   monitor C (pF)
*   0      above 1.9968        4      1.7305 - 1.7888
*   1      1.9212 - 1.9968     5      1.6766 - 1.7305
*   2      1.8521 - 1.9212     6      1.6267 - 1.6766
*   3      1.7888 - 1.8521     7      1.6267 and below
* So the typical die takes code 3, cap_high code 0 and cap_low code 7, each within 0.3 % of its nominal
* network (by the equation above).
*
* {tcode} is the code; tk0-tk2 its bits (tune[0] - tune[2]). The default 3 is only for running a deck
* by hand without this file's control block; the block always overwrites it.
.param tcode=3
.param tk0={tcode-2*floor(tcode/2)} tk1={floor(tcode/2)-2*floor(tcode/4)} tk2={floor(tcode/4)}

* The monitor: one unit at 0 V DC, 1 V AC.
Vmim_mon mim_mon 0 dc 0 ac 1
XCmim_mon mim_mon 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1

.control
set num_threads=1
if $?trim_cosim
* A deck that co-simulates the sequencer (trim_cosim.spice sets trim_cosim) can't run an analysis
* before its own: Icarus's VVP runs once, and an AC run here would start it ("This VVP simulation has
* already run and can not be reused" at the deck's run). There the unit's capacitance is read from
* the kit's capacitor instance, which its corner's parameters set at load: 1.81805 pF at tt against
* the AC run's 1.8198 pF, under 0.1 %, far inside the table's 3.4 % steps.
  let mim_c = @c.xcmim_mon.c1[capacitance]
else
* The deck's own .save list may leave the monitor's current out: save it for this run alone.
  save i(vmim_mon)
  ac lin 1 100meg 100meg
  let mim_c = abs(imag(i(vmim_mon))) / (2 * pi * 1e8)
  delete all
end
let code = 0
if mim_c le 1.9968e-12
  let code = 1
end
if mim_c le 1.9212e-12
  let code = 2
end
if mim_c le 1.8521e-12
  let code = 3
end
if mim_c le 1.7888e-12
  let code = 4
end
if mim_c le 1.7305e-12
  let code = 5
end
if mim_c le 1.6766e-12
  let code = 6
end
if mim_c le 1.6267e-12
  let code = 7
end
let mim_pf = mim_c * 1e12
echo "mim_monitor_pf = $&mim_pf"
echo "trim_code = $&code"
alterparam tcode = $&code
* The monitor's plot goes, so the deck's own analyses keep their usual names (ac1, tran1).
destroy all
reset
.endc
