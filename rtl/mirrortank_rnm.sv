// mirrortank_rnm: a real-number model of the mirrortank amplifier macro, for the chip's simulations.
//
// It takes the sequencer's enables and a real supply, and gives the output power, the port's second and
// third harmonics, the supply power and the output envelope (0 to 1 of its settled amplitude). It models
// the band it was characterised at (bank code BANK_A_P, BANK_B_P) and the MIM trim code it was
// characterised at (TRIM_P: the code that the MIM monitor gives at the corner, as production sets it);
// with another bank code, or trim lines that are not that code's decode for its band, it drops valid and
// reports no output. The model bench (mirrortank.model) derives every parameter from
// simulations of the blocks at one corner and band, at the corner's own nominal supply VDD_CHAR (tt 3.3,
// ss 3.0, ff 3.6 V), and writes them as an include file of parameter overrides; the defaults below are
// only placeholders of the right order, and no figure of them is a result. The laws in vdd below carry
// the set to any supply; the bench judges them against the transistors at the other end of the supply
// range (rows model_pout_vdd36 and model_pout_vdd30: 3.6 V at the 3.0 V corners, 3.0 V at the 3.6 V ones,
// both at tt), where nothing was characterised (review R19).
//
// The equations, at supply vdd, with the amplifier on and settled:
//
//   drain fundamental, limited by the knee:     V1v = KAPPA (vdd - Vk),  Vk = RKNEE V1v / |Zd(f0)|
//                                                    = KAPPA vdd / (1 + KAPPA RKNEE / |Zd(f0)|)
//   ... and by the current the gate swing gives: V1i = I1_SAT (vdd / VDD_CHAR) |Zd(f0)|
//                                                V1  = min(V1v, V1i)
//   drain power                                  Pd  = V1^2 / (2 RD)           RD = 1 / Re(1 / Zd(f0))
//   output power                                 Pout = ETA_NET Pd             ETA_NET = |H(f0)|^2 RD / 50
//   harmonics at the port                        Hn  = 20 log10(VDN_REL HVN_REL), n = 2, 3
//                                                (the drain's harmonic content against its fundamental,
//                                                 times the network's transfer H = v(port) / v(drain) at
//                                                 n f0 against that at f0)
//   supply power                                 Pdc = vdd IDC_PER_I1 V1 / |Zd(f0)|      (the cell)
//                                                      + (PDRV_MW + PBIAS_MW) (vdd / VDD_CHAR)^2
//
// KAPPA (the drain waveform's fundamental against its swing below vdd) and the knee come from the cell
// driven at its gate with the driver's waveform into the network: the drain's floor VKNEE there, carried
// as a knee resistance RKNEE = VKNEE |Zd(f0)| / V1 (the stack's on-resistance against the fundamental
// current), since the floor rises with the current the drain swings (a fixed floor overstated the gain
// with supply: sim pa tt/900 and ss_hot/900 at vdd 3.6 V). I1_SAT comes from the cell with its drain held
// at vdd (no knee); the gate swing, and so I1_SAT, is taken to scale with the driver's rail vdd. Zd, RD,
// ETA_NET come from the network's AC response at the drain at f0; the harmonic transfers HV2_REL and HV3_REL
// from the cell's transient into the network (the banks at full swing; their AC response put H2 3.5 dB
// high at 900 MHz, make model-set at tt).
//
// The envelope follows the enables it is given, each node a first-order lag sampled every STEP_NS:
//   b: the gate bias, towards bias_en, with TAU_FC_NS while fc is high, TAU_BIAS_NS else, TAU_BIAS_OFF_NS down;
//   c: the cascode gate, towards cas_en, TAU_CAS_NS up, TAU_CAS_OFF_NS down;
//   d: the drive at the gate, towards drv_en, TAU_DRV_NS up (the driver's last stage starting), TAU_DRV_OFF_NS down;
//   r: the gate's coupling cap, towards drv_en, TAU_REC_NS up, TAU_DRV_OFF_NS down: as the driver starts, the
//      gate's mean steps and recovers, and the drain current's fundamental with it, short of settled by SAG.
//   env = b c d (1 - SAG (1 - r));  pout_dbm = Pout + 20 log10(env), floored at FLOOR_DBM;
//   pdc_mw = b PBIAS + b c vdd ICQ (the cell's quiescent current) + d (the rest of the ON figure).
// The model bench fits TAU_FC_NS, TAU_CAS_NS, TAU_DRV_NS, SAG and TAU_REC_NS to the blocks brought up from
// power-down at the sequencer's times (benches/model/gate.sp); the others are the blocks' design values.
// The sequencer's step lengths enter through the times at which it moves the enables.
//
// Icarus-runnable (iverilog -g2012); the only delay is the envelope's sampling step.

`timescale 1ns / 1ps

module mirrortank_rnm #(
    // The band this parameter set describes, as the sequencer decodes it into the bank bits.
    parameter bit  BANK_A_P        = 1'b1,
    parameter bit  BANK_B_P        = 1'b0,
    // The MIM trim code of the characterisation (step 5, review R22). The nine trim lines must read its
    // band-qualified decode: tf = TRIM_P, ta = TRIM_P where bit a is in, tb = TRIM_P where bit b is in.
    // The default, 3, is the code of nominal MIM (tt); a parameter set from the model bench gives its own.
    parameter bit [2:0] TRIM_P     = 3'd3,
    parameter real F0_MHZ          = 900.0,
    parameter real VDD_CHAR        = 3.3,      // supply of the characterisation, the corner's nominal (V)
    // Drain
    parameter real VKNEE           = 0.3,      // the drain's floor at VDD_CHAR (V), for the record
    parameter real RKNEE           = 3.3,      // knee resistance: floor / fundamental current (ohm)
    parameter real KAPPA           = 1.1,      // drain fundamental / (vdd - VKNEE)
    parameter real I1_SAT          = 0.2,      // drain current fundamental, drain at vdd (A peak)
    parameter real VD2_REL         = 0.01,     // |Vd(2 f0)| / |Vd(f0)|
    parameter real VD3_REL         = 0.2,      // |Vd(3 f0)| / |Vd(f0)|
    // Network at the drain
    parameter real ZD_MAG          = 37.0,     // |Zd(f0)| (ohm)
    parameter real RD              = 38.0,     // 1 / Re(1 / Zd(f0)) (ohm)
    parameter real ETA_NET         = 0.6,      // output power / drain power at f0
    parameter real HV2_REL         = 1.0,      // |H(2 f0)| / |H(f0)|, at full swing
    parameter real HV3_REL         = 0.5,      // |H(3 f0)| / |H(f0)|, at full swing
    // Supply
    parameter real IDC_PER_I1      = 0.7,      // the cell's DC current / its fundamental V1 / |Zd|
    parameter real ICQ             = 0.03,     // the cell's quiescent current, no drive (A)
    parameter real PDRV_MW         = 45.0,     // driver at full drive, at VDD_CHAR (mW)
    parameter real PBIAS_MW        = 4.0,      // bias_gen, at VDD_CHAR (mW)
    // Envelope (ns)
    parameter real TAU_FC_NS       = 25.0,
    parameter real TAU_BIAS_NS     = 23.0,
    parameter real TAU_BIAS_OFF_NS = 23.0,
    parameter real TAU_CAS_NS      = 10.0,
    parameter real TAU_CAS_OFF_NS  = 40.0,
    parameter real TAU_DRV_NS      = 38.0,
    parameter real TAU_DRV_OFF_NS  = 1.0,
    parameter real SAG             = 0.03,     // 1 - drain fundamental / settled, as the drive starts
    parameter real TAU_REC_NS      = 23.0,     // the coupling cap's recovery
    parameter real STEP_NS         = 0.5,
    parameter real FLOOR_DBM       = -150.0
) (
    input  logic bias_en,
    input  logic fc,
    input  logic cas_en,
    input  logic drv_en,
    input  logic bank_a,
    input  logic bank_b,
    input  logic [2:0] tf,    // the trim lines, as the sequencer drives them (rtl/seq.sv)
    input  logic [2:0] ta,
    input  logic [2:0] tb,
    input  real  vdd,
    output real  pout_dbm,    // output power now (dBm into the 50 ohm port)
    output real  psat_dbm,    // output power once settled in ON at this vdd
    output real  h2_dbc,
    output real  h3_dbc,
    output real  pdc_mw,      // power from the supplies now
    output real  env,         // output envelope, 0 to 1 of settled
    output logic valid        // the bank code is the band of this parameter set, the trim lines its code
);

  // ---- Settled ON figures at this supply
  real v1v, v1i, v1, pd_w, pout_w, idc_a, pon_mw, prest_mw, scale2;

  always @(*) begin
    v1v      = KAPPA * vdd / (1.0 + KAPPA * RKNEE / ZD_MAG);
    v1i      = I1_SAT * (vdd / VDD_CHAR) * ZD_MAG;
    v1       = (v1v < v1i) ? v1v : v1i;
    if (v1 < 0.0) v1 = 0.0;
    pd_w     = v1 * v1 / (2.0 * RD);
    pout_w   = ETA_NET * pd_w;
    idc_a    = IDC_PER_I1 * v1 / ZD_MAG;
    scale2   = (vdd / VDD_CHAR) * (vdd / VDD_CHAR);
    pon_mw   = 1e3 * vdd * idc_a + (PDRV_MW + PBIAS_MW) * scale2;
    prest_mw = pon_mw - PBIAS_MW * scale2 - 1e3 * vdd * ICQ;
    valid    = (bank_a === BANK_A_P) && (bank_b === BANK_B_P) && (tf === TRIM_P) &&
               (ta === (BANK_A_P ? TRIM_P : 3'b000)) && (tb === (BANK_B_P ? TRIM_P : 3'b000));
  end

  // ---- Envelope: first-order lags on the enables
  real b, c, d, r;

  function automatic real lag(input real x, input real target, input real tau_ns);
    lag = target + (x - target) * $exp(-STEP_NS / tau_ns);
  endfunction

  initial begin
    b = 0.0;
    c = 0.0;
    d = 0.0;
    r = 0.0;
  end

  always #(STEP_NS) begin
    b = lag(b, bias_en ? 1.0 : 0.0, bias_en ? (fc ? TAU_FC_NS : TAU_BIAS_NS) : TAU_BIAS_OFF_NS);
    c = lag(c, cas_en ? 1.0 : 0.0, cas_en ? TAU_CAS_NS : TAU_CAS_OFF_NS);
    d = lag(d, drv_en ? 1.0 : 0.0, drv_en ? TAU_DRV_NS : TAU_DRV_OFF_NS);
    r = lag(r, drv_en ? 1.0 : 0.0, drv_en ? TAU_REC_NS : TAU_DRV_OFF_NS);
  end

  always @(*) begin
    env = valid ? b * c * d * (1.0 - SAG * (1.0 - r)) : 0.0;
    psat_dbm = (valid && pout_w > 0.0) ? 10.0 * $log10(pout_w / 1e-3) : FLOOR_DBM;
    if (env * env * pout_w > 1e-3 * $pow(10.0, FLOOR_DBM / 10.0))
      pout_dbm = 10.0 * $log10(env * env * pout_w / 1e-3);
    else
      pout_dbm = FLOOR_DBM;
    h2_dbc = 20.0 * $log10(VD2_REL * HV2_REL);
    h3_dbc = 20.0 * $log10(VD3_REL * HV3_REL);
    pdc_mw = b * PBIAS_MW * scale2 + b * c * 1e3 * vdd * ICQ + d * prest_mw;
  end

endmodule
