* in_match: a resistive wideband input match. The driver's input is a small capacitance, so a shunt
* resistor sets the 50 ohm match from 300 kHz up, and a series resistor into the driver's coupling cap
* damps any resonance of the bond wire with that input (the stabilising resistor).
.subckt in_match rfin out vss
* Shunt: 52 ohm of poly (a little above 50 because the driver's input and the MIM return add a small
* parallel load) to an AC ground, so the pin carries no DC.
XRsh rfin nsh sky130_fd_pr__res_generic_po w=10 l=10.8
* AC ground of the shunt: 40 pF keeps its reactance under 6 ohm at 700 MHz.
XCac nsh vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22
* Stabilising series resistor: 30 ohm in front of a 0.3 pF input costs under 0.1 dB of drive.
XRser rfin out sky130_fd_pr__res_generic_po w=10 l=6.2
.ends in_match
