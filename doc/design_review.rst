mirrortank: second design review
================================

Cases from a second reading of the plan and the specification (no simulation was done by the
reviewer). Each case below held for the plan; each has the run or test that shows it, and its state.
The first review's findings R1 to R8 are in the project's review table, "mirrortank: review table".

1. A band written together with en was lost
-------------------------------------------

The plan loaded the band latch only in IDLE while the synchronised en was low. A band code written in
the same register write as en crosses its two flops in the same clocks as en does, so the latch stopped
loading on the very edge where the new code arrived: the amplifier woke with the old banks. Nothing in
the locked rows would notice, since the banks never changed while active.

Fix (rtl/seq.sv): after the synchronised en rises the sequencer spends two clocks in a LOAD step with
active still low, and the bank flops load once more one clock before active rises. Condition of use,
stated in the RTL and for the datasheet: band is stable from en rising until active rises.

Covered by tests/seq_tb.sv (pytest, in CI): 00 to 10 written with en at 125 clock phases and 40 random
ones, in both orders, and 01 to 10 with the two bits skewed by 0.1 to 0.9 of a cycle; the banks must
show the new band before active rises. The locked sign-off bench of the sequencer (with its proof) is
not built yet and is on the pending list.

State: fixed.

2. Power-added efficiency at ss_hot, 700 MHz
--------------------------------------------

The plan's own budget gave 19.8% against the 20% row, and a 265 degree clipped sine gives less. Run at
step 1 as the case asks (``signoff run signoff/mirrortank.toml``, the first full run of this design):
ss_hot, 700 MHz gave 13.7 dBm and a PAE of 12.8%, with H2 at -22.5 dBc; ss_cold at 3.0 V gave 17.0 dBm
and 20.2% in the same run, so the loss is the heat at the slow corner, not the supply. At 105 C the
inverter driver no longer swings the gate fully (at 1200 MHz its output reached only 0.87-2.54 V, a gate
swing of 1.5 V against 2.6 V at tt) and the power device carries less current at the same bias.

Three attempts at the cause (a stronger driver, a higher bias, a wider cell with both) raised ss_hot to
at most 14.9 dBm and 13.7% at 900 MHz, while the widest of them overdrove ff_cold (H3 -16.6 dBc,
stress 1.15) and took 336 mW at tt. With an ideal gate drive the 1.5 mm cell reaches 15.9 dBm at
ss_hot and a 2.25 mm cell 17.3 dBm: the case holds, and more strongly than the plan's budget said, since
the slow hot corner loses current in the power device itself as well as in the driver.

State: still open, and listed on the pending list. Step 2 built the corner study's candidate (a 2.25 mm
cell, a driver whose n side pulls the gate down at ss_hot, a bias that follows the corners): in its
full sign-off run ss_hot 700 MHz gave 16.5 dBm, PAE 18.0 % and H2 -26.5 dBc, so output power and H2
now hold there and PAE stays 2 points short; three more attempts (the driver's power, the drain load,
the resonance placement) are in the design notes ("PAE at ss_hot with candidate D").
