# mirrortank: datasheet

<!-- The template of the datasheet; tools/datasheet.py fills the marked parts from one sign-off run. -->

mirrortank is a class-F transmit amplifier hard macro for a SKY130 industrial wireless sensor chip: at
least 16 dBm into 50 ohm at 700, 900 or 1200 MHz from one tunable transformer network, a sequenced
wake-up under 1 us and a microamp power-down. A transformer-based fourth-order resonator (L1 1.9 nH,
L2 1.2 nH, k 0.79, winding Q 8; a lumped model outside the drawn core) with a switched cap_mim_m3_1
bank on each winding puts the drain impedance's poles at f0 and 3 f0 and its zero near 2 f0 in every
band.

{{RUN}}

## Block diagram and pins

```
            vdd (3.0-3.6 V)                                  vdd
              |                                                |
rfin -[in_match]--[driver]--Cc--+--[pa_cell]--drain--)||(------+  primary L1 1.9 nH
      52 ohm shunt,  4 inverters |  cascode        |   )||(        (xfmr, k 0.79, outside the core)
      30 ohm series  tri-state   |  2 x 2.25 mm    [bank_pri]  )||(-- rfout (50 ohm; secondary L2 1.2 nH
                     last stage  vgb   vcas          |    )||(       to vss, [bank_sec] across it)
                                 |      |           vss
                              [bias_gen]  vgb (replica mirror), vcas, vsoff 0.62 vdd
                                            [trim_pri] beside bank_pri, [trim_sec] beside bank_sec
                                 |
   en, band[1:0], tune[2:0], clk --[seq]--[lvl_shift x 15]--> bias_en fc cas_en drv_en bank_a bank_b,
                                                       tf[2:0] ta[2:0] tb[2:0] (the trim steps)
        (vddd 1.8 V)    active <--
```

| pin | dir | supply | function |
|---|---|---|---|
| rfin | in | - | RF drive from a 50 ohm source, 4 dBm available |
| rfout | out | - | 50 ohm output port (a board filter follows) |
| vdd | supply | 3.0-3.6 V | the amplifier, driver, bias and level shifters; the primary's RF current returns through it, so it must be held by a low-impedance supply and decoupled to vss at the macro (conditions of use) |
| vddd | supply | 1.8 V +-10 % | the sequencer (the kit's 1.8 V standard cells) |
| vss | ground | - | |
| en | in | vddd | enable; low = power-down (the sequencer resets asynchronously) |
| band[1:0] | in | vddd | 00 = 700 MHz, 01 = 900 MHz, 10 = 1200 MHz, 11 reserved (acts as 10) |
| tune[2:0] | in | vddd | the MIM trim code, set per die from production's MIM monitor (table below); latched with the band in IDLE and LOAD, never applied while active |
| clk | in | vddd | the chip's 32 MHz crystal reference, the sequencer's clock |
| active | out | vddd | high from BIAS through ON; the band is never applied while it is high |
| pwr[2:0], ramp[1:0] | in | vddd | (step 6, the sequencer only) output level (7 full) and burst ramp (00 none; 01, 10, 11: 1.97, 3.94, 7.88 us); latched with the band, frozen while active; the sequencer's level code lvl[2:0] drives no analog level control yet, so the macro runs at full power with no ramp |

## Operating conditions and conditions of use

- vdd 3.0 to 3.6 V, vddd 1.8 V +-10 %, -40 to 105 C; clk 32 MHz.
- vdd held at the macro's pins by a low-impedance supply: every figure of this datasheet holds so (every
  bench drives vdd from an ideal source at the pin). The macro holds no decoupling between vdd and vss and
  the primary winding's RF current returns through vdd, so vdd must be decoupled to vss at the macro; fed
  through bond wires without that decoupling, the amplifier fails its PAE and harmonic rows.
- band[1:0] and tune[2:0] stable from en rising until active rises; a code written together with en
  is taken.
- tune[2:0] from production's MIM monitor: one cap_mim_m3_1 unit of 30 x 30 um measured at test, mapped
  by this table (the design notes, "The MIM trim"; every bench of this datasheet measures such a unit at
  its corner first and sets the code by the same table):

  | code | monitor C (pF) | code | monitor C (pF) |
  |---|---|---|---|
  | 0 | above 1.9968 | 4 | 1.7305 - 1.7888 |
  | 1 | 1.9212 - 1.9968 | 5 | 1.6766 - 1.7305 |
  | 2 | 1.8521 - 1.9212 | 6 | 1.6267 - 1.6766 |
  | 3 | 1.7888 - 1.8521 | 7 | 1.6267 and below |

  Each code adds about 3.4 % of the banks' nominal MIM; code 3 is the typical die's (1.818 pF), the
  kit's cap_high corner reads 2.040 pF (code 0) and cap_low 1.608 pF (code 7).
- en low while vddd rises (the bank flops have no reset), and ramp[1:0] at 00 (en low with ramp 00
  clears the ramp-down hold; with a ramp set, en falling ramps the level down before power-down, and
  ramp set to 00 with en low stops that at once). With a ramp set, en falling in CASC powers down
  three or four clock edges later (62.5-125 ns), through the en synchroniser, not at once.
- Wake-up: IDLE, LOAD (2 cycles), BIAS (6), CASC (4), ON, after a 2-3 cycle synchroniser: drv_en
  about 440-470 ns after en; the driver's last stage then comes on over several cycles (a soft start)
  and the output envelope settles within the 1 us budget.
- In power-down the sequencer's clock gate stops every flop once the banks show the band; the logic's
  power-down current comes from the flow's power report (below), not from the co-simulation, whose
  logic draws a modelled zero.

## Every row at every corner (drawn core extracted)

{{RESULTS}}

## The schematic core

{{SCHEMATIC}}

## Model, sequencer and flow

The real-number model (rtl/mirrortank_rnm.sv; rtl/mirrortank_rnm_bands.sv holds the three bands) takes
the sequencer's enables, the bank bits and a real supply, and gives the output power, H2, H3, the supply
power and the output envelope. Its parameters come from block simulations at each corner and band (the
model bench). The envelope's time constants are fitted to the blocks brought up from power-down at the
sequencer's times. The sequencer's sign-off bench drives it with the tt parameter sets
(model/tt/mirrortank_rnm_set.svh, `make model-set`). The model's H2 reads the drain's 2 f0 of a cell
driven by ideal gate sources. At tt 700 MHz it comes out 4.1 dB below the transistors; at the other
points it lies within 1.6 dB (the table below; design notes, "The model's envelope, its H2, and the
three bands"). No row reads the model's H2.

{{LOGIC}}

## The drawn core

{{AREAS}}

![The drawn core: pa_cell, bank_pri, bank_sec](img/core.png)

## Main curves

![Output power and PAE over the corners](img/pout_pae_corners.png)
![Drain impedance in each band, tt](img/zd_tt.png)
![Full drive at 900 MHz, tt](img/pa_tt_900.png)
![Wake-up and power-down at 900 MHz, tt](img/wake_tt_900.png)
![Stress and delivered power into a VSWR 3:1 load over its phase, fast corners](img/mismatch.png)

The curves are drawn by `make plots` (tools/plots.py) from the records of the run named above.

## What stays unmet

{{PENDING}}
