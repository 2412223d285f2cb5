* seq_cosim: the mirrortank wake-up sequencer (rtl/seq.sv) for analog decks, run by Icarus inside
* ngspice through the XSPICE d_cosim model (ngspice 45, simulation "ivlng").
*
* Needs build/seq.vvp (make build/seq.vvp, mk/seq.mk): its top is rtl/seq_cosim.sv, which has one
* input vector and one output vector, because d_cosim binds its node lists to the top module's ports
* by direction and position. The node lists below follow that wrapper's bit order exactly:
*   inputs  clk en band1 band0 tune2 tune1 tune0
*   outputs bias_en fc cas_en drv_en bank_a bank_b active tf0 tf1 tf2 ta0 ta1 ta2 tb0 tb1 tb2
* tune2-tune0 is the MIM trim code (step 5), latched with the band; tfK, taK, tbK are the nine
* band-qualified trim lines (tune[K], tune[K] and bank bit a, tune[K] and bank bit b), each a flop.
* $ROOT is replaced by the project root when sign-off reads this file.
*
* Needs a global .param vddd (sign-off sets it per corner: 1.62 / 1.8 / 1.98 V). The subcircuit does
* not define its own default, since that would shadow the corner's value.
*
* Bridges: inputs switch at vddd/2 measured from vss; outputs are ideal voltage sources between each
* output node and vss, at 0 or vddd, that feed the level shifters. The vddd pin is therefore not
* used electrically (the logic's supply current is not modelled): it is a port so that the deck
* wires the sequencer to the logic supply like the real macro, and its level enters through {vddd}.
* Delays are set here rather than left at the XSPICE default of 1 ns: 100 ps through each bridge and
* through d_cosim, 100 ps output edges, so an en fall reaches the enables about 0.3 ns later.
* An unknown output (the bank and trim flops before their first IDLE clock, vddd rising with en low)
* shows as vddd/2, so a deck that starts with en high at time 0 cannot mistake it for a tuned bank.

.subckt seq_cosim clk en band1 band0 tune2 tune1 tune0 bias_en fc cas_en drv_en bank_a bank_b active
+ tf0 tf1 tf2 ta0 ta1 ta2 tb0 tb1 tb2 vddd vss

aseq_in [%vd(clk vss) %vd(en vss) %vd(band1 vss) %vd(band0 vss) %vd(tune2 vss) %vd(tune1 vss)
+ %vd(tune0 vss)]
+ [d_clk d_en d_band1 d_band0 d_tune2 d_tune1 d_tune0] seq_in_bridge
.model seq_in_bridge adc_bridge in_low={vddd/2} in_high={vddd/2}
+ rise_delay=100p fall_delay=100p

aseq_core [d_clk d_en d_band1 d_band0 d_tune2 d_tune1 d_tune0]
+ [d_bias_en d_fc d_cas_en d_drv_en d_bank_a d_bank_b d_active
+ d_tf0 d_tf1 d_tf2 d_ta0 d_ta1 d_ta2 d_tb0 d_tb1 d_tb2] seq_core
.model seq_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq.vvp"] delay=100p

aseq_out [d_bias_en d_fc d_cas_en d_drv_en d_bank_a d_bank_b d_active
+ d_tf0 d_tf1 d_tf2 d_ta0 d_ta1 d_ta2 d_tb0 d_tb1 d_tb2]
+ [%vd(bias_en vss) %vd(fc vss) %vd(cas_en vss) %vd(drv_en vss) %vd(bank_a vss) %vd(bank_b vss)
+ %vd(active vss) %vd(tf0 vss) %vd(tf1 vss) %vd(tf2 vss) %vd(ta0 vss) %vd(ta1 vss) %vd(ta2 vss)
+ %vd(tb0 vss) %vd(tb1 vss) %vd(tb2 vss)] seq_out_bridge
.model seq_out_bridge dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ input_load=1f t_rise=100p t_fall=100p

.ends seq_cosim
