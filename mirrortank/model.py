"""The model bench: the real-number model (rtl/mirrortank_rnm.sv) against the transistors, at one corner.

A command bench (signoff/mirrortank.toml, bench model). Two supplies are kept apart (review R19):

  - the characterisation supply: the corner's own nominal vdd (tt 3.3, ss_hot and ss_cold 3.0, ff_cold
    and ff_hot 3.6 V), read from the corner's [[corner]] table in the configuration (signoff/mirrortank.toml
    and the files it includes), keyed by $SIGNOFF_CORNER, since the sign-off tool sets only the run's
    supply ($SIGNOFF_VDD). The block decks (steps 1-2) run at it, so each corner's parameter set is the
    same whatever supply a row judges it at.
  - the judged supply: the run's ($SIGNOFF_VDD, which a row's `at = {vdd = ...}` moves). The model
    (step 3) and the pa deck (step 4) run at it.

At the corner's nominal supply the two coincide (rows model_pout, model_pout_bands); at the other end of
the supply range (rows model_pout_vdd36, model_pout_vdd30) the model's supply law is judged against the
transistors at a point where it was not characterised. For the corner and band it is run at, in RUN_DIR:

  1. model/gate (benches/model/gate.sp): in_match and the driver into the power cell's gate, the drain held
     at vdd, bias_gen live, full drive. Over the last 20 whole cycles: the gate's mean and harmonics,
     vcas, vsoff, the cell's drain current with no knee (I1_SAT), the driver's and bias_gen's power.
  2. model/cell (benches/model/cell.sp): the cell driven at its gate with that waveform (mean and three
     harmonics) into the output network: an operating point (the cell's quiescent current ICQ), AC at f0,
     2 f0 and 3 f0 (Zd, the port's transfer H = v(rfout) / v(drain) at f0), and the transient, whose last 20
     whole cycles give the drain's floor VKNEE, its fundamental (KAPPA = |Vd1| / (vdd_char - VKNEE)), the
     knee resistance RKNEE = VKNEE |Zd| / |Vd1|, its harmonic content, the network's harmonic transfers
     at full swing (HV2_REL, HV3_REL: |Vo / Vd| at n f0 against f0) and the cell's DC current.
     Step 1's run also brings the blocks up from power-down at the sequencer's times: the envelope's
     time constants (measure_env).
     Both decks run at the characterisation supply (each checks its supply source's level in the record).
  3. The parameters (VDD_CHAR: the characterisation supply; TRIM_P: the MIM trim code) go into
     RUN_DIR/mirrortank_rnm_params.svh; Icarus runs rtl/mirrortank_rnm_point.sv at the judged supply (the
     sequencer, given the band and that trim code, wakes the model, which prints its settled figures).
  4. The transistors: the pa bench's deck (benches/pa.sp, without the stress save list, which only the
     stress figure needs), run here at the same corner and the judged supply, measured by mirrortank.pa.
     It runs beside steps 1-2 (two ngspice processes at most).

The MIM trim (step 5, review R22): every run is characterised at the trim code that production's MIM
monitor gives at the corner: benches/model/mim.sp measures the kit's cap_mim_m3_1 unit at the run's
corner and maps it by the fixed table of benches/inc/trim.spice (monitor_code); the code never comes
from the corner's name. The model/cell deck and the pa deck measure their own monitors and print
their codes, which must equal it (a refusal otherwise). The code goes to every deck as .param tune and
to the model as TRIM_P, whose valid flags trim lines that are not that code's decode.

Figures: pout_err_db = |model pout - transistors' pout|, the model's and the transistors' pout_dbm, h2_dbc,
h3_dbc and pdc_mw, vdd_char_v and vdd_v (the two supplies), and the derived parameters. Every deck
includes $SIGNOFF_HEADER (models, corner, temperature, vdd, vddd, band) and $SIGNOFF_NETLIST (the blocks
listed in the bench's cell key); the .param lines appended after them set the deck's vdd (the block
decks': the characterisation supply). A simulation that fails, a record that is not settled or not what
it should be, a corner the configuration does not give or whose process is not $SIGNOFF_PROCESS, or a
model run that prints no figure is a refusal: no figure, non-zero exit.
"""

import cmath
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from mirrortank import common, pa
from mirrortank.common import MeasureError
from mirrortank.seqcheck import kit_sim
from mirrortank.raw import coarse_steps, read_raw, uniform, whole_cycles, window_mean

ROOT = Path(__file__).resolve().parents[1]
WINDOW = 20
PORT_OHM = 50.0
SETTLE = 0.01            # fundamentals and DC currents of the two last windows within 1 %
MEAN_MATCH = 2e-3        # gate mean within 2 mV between the two windows
RTL = ("rtl/mirrortank_rnm_point.sv", "rtl/mirrortank_rnm.sv", "rtl/seq.sv")
PARAMS_FILE = "mirrortank_rnm_params.svh"
CONFIG = ROOT / "signoff" / "mirrortank.toml"   # its includes hold the corners (signoff/mirrortank.limits.toml)
SUPPLY_MATCH = 1e-6      # a block deck's supply source within 1 uV of the characterisation supply
# The sequencer's times in benches/model/gate.sp (rtl/seq.sv: BIAS 6 and CASC 4 cycles of the 32 MHz clock).
TB_S = 5e-9
TCLK_S = 31.25e-9
BIAS_CYCLES = 6
CASC_CYCLES = 4
FC_CURRENT_RATIO = 4.0   # bias_gen's fast charge: a fourfold current into a fourfold replica (review R9)
SAG_FLOOR = 0.003        # a drive sag under 0.3 % of the settled fundamental is taken as none
RECOVERY_START_CYCLES = 4
ENV_RISE = 1 - math.exp(-1)
# The MIM trim (cells/trim_pri.spice, trim_sec.spice): codes 0 to 7, printed by the monitor of
# benches/inc/trim.spice as "trim_code = N".
TRIM_CODES = 8
_TRIM_LINE = re.compile(r"^trim_code\s*=\s*(\S+)\s*$", re.M)
_LOG_FAULT = re.compile(r"error|timestep too small|aborted|singular matrix|no convergence", re.I)


def env(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise MeasureError(f"${name} is not set (the sign-off tool sets it for a command bench)")
    return value


def env_float(name):
    text = env(name)
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"${name} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"${name} = {text!r} is not finite")
    return value


def config_corners(config=CONFIG, seen=None):
    """Every [[corner]] table of a configuration and the files it includes (paths from the project's root)."""
    seen = set() if seen is None else seen
    path = Path(config).resolve()
    if path in seen:
        raise MeasureError(f"{config}: included twice")
    seen.add(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"cannot read {config}: {error}") from None
    included = data.get("include", [])
    corners = list(data.get("corner", []))
    for name in [included] if isinstance(included, str) else included:
        corners += config_corners(ROOT / name, seen)
    return corners


def corner_table(corner, config=CONFIG):
    """The corner's [[corner]] table; a corner given other than once is a refusal."""
    tables = [c for c in config_corners(config) if c.get("name") == corner]
    if len(tables) != 1:
        raise MeasureError(f"corner {corner!r} is given {len(tables)} times in {Path(config).name} and its includes")
    return tables[0]


def corner_supply(corner, process, config=CONFIG):
    """The corner's nominal vdd, the characterisation supply: its [[corner]] table's vdd, which a row's
    `at = {vdd = ...}` does not move (the sign-off tool sets only the run's supply, $SIGNOFF_VDD).
    A corner not given once, or given with another process than $SIGNOFF_PROCESS, is a refusal."""
    table = corner_table(corner, config)
    if table.get("process") != process:
        raise MeasureError(f"corner {corner!r} has process {table.get('process')!r} in the configuration, "
                           f"$SIGNOFF_PROCESS is {process!r}")
    vdd = table.get("vdd")
    if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not 0 < vdd < 10:
        raise MeasureError(f"corner {corner!r} gives vdd {vdd!r}, not a supply in volts")
    return float(vdd)


def logged_code(log):
    """The trim code a deck's monitor printed in its log ("trim_code = N", one code)."""
    text = Path(log).read_text(errors="replace")
    codes = set()
    for word in _TRIM_LINE.findall(text):
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"{Path(log).name}: trim_code {word!r} is not a number") from None
        if value != int(value) or not 0 <= value < TRIM_CODES:
            raise MeasureError(f"{Path(log).name}: trim code {word} is not 0 to {TRIM_CODES - 1}")
        codes.add(int(value))
    if len(codes) != 1:
        raise MeasureError(f"{Path(log).name}: {len(codes)} trim codes printed, one expected")
    return codes.pop()


def monitor_code(run_dir, header, netlist):
    """Production's reading: the MIM monitor deck (benches/model/mim.sp) at the run's corner."""
    write_deck(ROOT / "benches/model/mim.sp", Path(run_dir) / "mim.sp", header, netlist, {})
    finish(*start(Path(run_dir) / "mim.sp", run_dir), Path(run_dir) / "mim.sp")
    return logged_code(Path(run_dir) / "mim.log")


def check_supply(plot, name, vdd_char, deck):
    """The block deck's supply source sat at the characterisation supply (the appended .param took)."""
    level = plot.vector(name).real
    if np.max(np.abs(level - vdd_char)) > SUPPLY_MATCH:
        raise MeasureError(f"{deck}: the supply ran at {level.min():.6g} to {level.max():.6g} V, not the "
                           f"characterisation supply {vdd_char:.6g} V")


def write_deck(template, path, header, netlist, params):
    """The template (a plain deck ending in .end) with the header, the netlist and .param lines last."""
    lines = Path(template).read_text().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines or lines[-1].strip().lower() != ".end":
        raise MeasureError(f"{template}: does not end in .end")
    body = [line.replace("$ROOT", str(ROOT)) for line in lines[:-1]]
    tail = [f".include {header}", f".include {netlist}"]
    tail += [f".param {name}={value:.9g}" for name, value in params.items()]
    Path(path).write_text("\n".join(body + tail + [".end"]) + "\n")


def pa_deck(path, header, netlist, params):
    """benches/pa.sp as the pa bench runs it, less the stress save list (not needed for these figures)."""
    template = ROOT / "benches" / "pa.sp"
    lines = [line for line in template.read_text().splitlines() if "save_stress" not in line]
    stripped = Path(path).with_suffix(".template")
    stripped.write_text("\n".join(lines) + "\n")
    write_deck(stripped, path, header, netlist, params)


def start(deck, run_dir):
    log = open(Path(run_dir) / (Path(deck).stem + ".log"), "w")
    return subprocess.Popen(["ngspice", "-b", str(deck)], cwd=run_dir, stdout=log, stderr=subprocess.STDOUT), log


def finish(proc, log, deck):
    code = proc.wait()
    log.close()
    text = Path(log.name).read_text(errors="replace")
    faults = [line.strip() for line in text.splitlines() if _LOG_FAULT.search(line)]
    if code != 0 or faults:
        shown = "; ".join(faults[:3]) or f"exit status {code}"
        raise MeasureError(f"ngspice {Path(deck).name} failed: {shown} (see {Path(log.name).name})")


def spectrum(t, x, start, f0, orders=(1, 2, 3)):
    mean, phasors = pa.harmonics(uniform(t, x, start, WINDOW, f0), WINDOW, orders)
    return mean, phasors


def windows(plot, f0, need_cycles):
    t = plot.time()
    cycles = whole_cycles(t, f0)
    if cycles < need_cycles:
        raise MeasureError(f"{plot.path.name}: {cycles} whole cycles, {need_cycles} expected (cut short?)")
    end = t[-1]
    last, before = end - WINDOW / f0, end - 2 * WINDOW / f0
    coarse_steps(t, before, end, f0)
    return t, last, before, end


def settled(what, now, then, share=SETTLE):
    if abs(now - then) > share * max(abs(now), abs(then)):
        raise MeasureError(f"not settled: {what} is {then:.5g} and then {now:.5g} over the last two windows "
                           f"(at most {share:.0%} apart)")


def measure_gate(run_dir, f0, vdd_char):
    plot = read_raw(Path(run_dir) / "gate.raw")
    names = ("vgb", "vcas", "vsoff", "idrv", "ibias", "icell")
    plot.require(names + ("vsup",))
    check_supply(plot, "vsup", vdd_char, "gate.sp")
    t, last, before, _ = windows(plot, f0, 2 * WINDOW + 100)
    x = {n: plot.vector(n).real for n in names}
    mean_g, vg = spectrum(t, x["vgb"], last, f0)
    mean_g0, vg0 = spectrum(t, x["vgb"], before, f0)
    if abs(vg[1]) < 0.1:
        raise MeasureError(f"the gate carries {abs(vg[1]):.4g} V of fundamental: the driver does not drive it")
    settled("the gate's fundamental", abs(vg[1]), abs(vg0[1]))
    if abs(mean_g - mean_g0) > MEAN_MATCH:
        raise MeasureError(f"not settled: the gate's mean moved from {mean_g0:.5g} to {mean_g:.5g} V")
    means = {n: float(np.mean(uniform(t, x[n], last, WINDOW, f0))) for n in names}
    means0 = {n: float(np.mean(uniform(t, x[n], before, WINDOW, f0))) for n in names}
    for n in ("idrv", "ibias", "icell"):
        if means[n] <= 0:
            raise MeasureError(f"{n} averages {means[n] * 1e3:.4g} mA: a supply current is positive")
        settled(f"{n}'s mean", means[n], means0[n])
    if not 0.5 <= means["vcas"] <= vdd_char + 0.05:
        raise MeasureError(f"vcas averages {means['vcas']:.4g} V, outside 0.5 V to vdd")
    if not 0.4 * vdd_char <= means["vsoff"] <= 0.9 * vdd_char:
        raise MeasureError(f"vsoff averages {means['vsoff']:.4g} V, not near 0.62 vdd")
    _, icell = spectrum(t, x["icell"], last, f0)
    _, icell0 = spectrum(t, x["icell"], before, f0)
    settled("the cell current's fundamental", abs(icell[1]), abs(icell0[1]))
    # The gate waveform for model/cell: harmonics 2 and 3 as sine phases against a fundamental sin(w t).
    theta1 = math.degrees(cmath.phase(vg[1]))
    phase = {n: (math.degrees(cmath.phase(vg[n])) - n * (theta1 + 90.0) + 90.0) % 360.0 for n in (2, 3)}
    return {
        "vgm": mean_g, "vg1": abs(vg[1]), "vg2": abs(vg[2]), "vg3": abs(vg[3]), "pg2": phase[2], "pg3": phase[3],
        "vcm": means["vcas"], "vsm": means["vsoff"], "i1_sat": abs(icell[1]),
        "pdrv_mw": 1e3 * vdd_char * means["idrv"], "pbias_mw": 1e3 * vdd_char * means["ibias"],
    }


def crossing(t, x, start, stop, level, what):
    """The first time in [start, stop] at which x reaches level (rising), by linear interpolation."""
    inside = np.nonzero((t >= start) & (t <= stop) & (x >= level))[0]
    if len(inside) == 0 or inside[0] == 0:
        raise MeasureError(f"{what} does not reach {level:.4g} between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    i = inside[0]
    return float(t[i - 1] + (level - x[i - 1]) * (t[i] - t[i - 1]) / (x[i] - x[i - 1]))


def measure_env(run_dir, f0):
    """The envelope's time constants from model/gate, the blocks brought up from power-down.

    b: vgb in BIAS (fc high) from its level before bias_en to its level at the end of BIAS: TAU_FC is
    the time to 1 - 1/e of that step. c: vcas in CASC likewise, TAU_CAS. d: the cell current's
    fundamental in ON over a sliding one-cycle window, against its settled value (the last 20 cycles):
    TAU_DRV is the time to 1 - 1/e (the window adds up to one RF cycle). The rest of the way is the
    coupling cap's recovery: the shortfall 1 - a/a_settled over whole cycles from the fifth on (before
    them the drive is starting; at 1200 MHz it dips for two cycles and then overshoots), fitted from
    its largest as SAG exp(-t / TAU_REC) with t from drv_en (a shortfall that changes sign or falls
    under a tenth of its largest ends the fit; one under SAG_FLOOR at its largest is no sag). A
    negative SAG is an overshoot."""
    plot = read_raw(Path(run_dir) / "gate.raw")
    plot.require(("vgb", "vcas", "icell"))
    t = plot.time()
    vgb, vcas, icell = (plot.vector(n).real for n in ("vgb", "vcas", "icell"))
    tc = TB_S + BIAS_CYCLES * TCLK_S
    td = tc + CASC_CYCLES * TCLK_S
    period = 1 / f0
    lead = 3e-9
    b0, b1 = window_mean(t, vgb, 0.2e-9, TB_S - 0.2e-9), window_mean(t, vgb, tc - lead, tc - 0.2e-9)
    c0, c1 = window_mean(t, vcas, tc - lead, tc - 0.2e-9), window_mean(t, vcas, td - lead, td - 0.2e-9)
    if b1 - b0 < 0.3:
        raise MeasureError(f"vgb moves {b1 - b0:.4g} V in BIAS ({b0:.4g} to {b1:.4g} V): bias_en does not start the bias")
    if c1 - c0 < 0.3:
        raise MeasureError(f"vcas moves {c1 - c0:.4g} V in CASC ({c0:.4g} to {c1:.4g} V): cas_en does not start it")
    tau_fc = crossing(t, vgb, TB_S, tc, b0 + ENV_RISE * (b1 - b0), "vgb") - TB_S
    tau_cas = crossing(t, vcas, tc, td, c0 + ENV_RISE * (c1 - c0), "vcas") - tc
    # The drain current's fundamental, settled: the last 20 whole cycles.
    _, i_last = spectrum(t, icell, t[-1] - WINDOW / f0, f0)
    a_inf = abs(i_last[1])
    grid = td + np.arange(0, int(40 * period / (period / 32))) * period / 32   # 40 cycles in 1/32 cycle steps
    amp = np.array([abs(pa.harmonics(uniform(t, icell, g - period, 1, f0), 1, (1,))[1][1]) for g in grid])
    tau_drv = crossing(grid, amp / a_inf, td, grid[-1], ENV_RISE, "the cell current's fundamental") - td
    # The recovery: whole cycles k = START_CYCLES, ... after drv_en (before them the drive is starting).
    shortfall = []
    for k in range(RECOVERY_START_CYCLES, int((t[-1] - td) * f0) - WINDOW):
        _, ik = pa.harmonics(uniform(t, icell, td + k * period, 1, f0), 1, (1,))
        shortfall.append((td + (k + 0.5) * period, 1 - abs(ik[1]) / a_inf))
    peak = max(range(len(shortfall)), key=lambda i: abs(shortfall[i][1]))
    sag_peak = shortfall[peak][1]
    taus = {"TAU_FC_NS": 1e9 * tau_fc, "TAU_CAS_NS": 1e9 * tau_cas, "TAU_DRV_NS": 1e9 * tau_drv,
            "vgb_bias_v": b1, "vcas_casc_v": c1}
    if abs(sag_peak) < SAG_FLOOR:
        return {**taus, "SAG": 0.0, "TAU_REC_NS": 1e9 * tau_drv}
    used = []
    for tk, e in shortfall[peak:]:
        if e * sag_peak <= 0 or abs(e) < max(SAG_FLOOR / 3, 0.1 * abs(sag_peak)):
            break
        used.append((tk - td, math.log(abs(e))))
    if len(used) < 4:
        raise MeasureError(f"the drive's recovery gives {len(used)} cycles to fit (shortfall {sag_peak:.4g} at its "
                           f"largest)")
    x, y = np.array(used).T
    slope, intercept = np.polyfit(x, y, 1)
    if slope >= 0:
        raise MeasureError(f"the drive's shortfall does not recover (shortfall {sag_peak:.4g} at its largest, growing)")
    return {**taus, "SAG": math.copysign(math.exp(intercept), sag_peak), "TAU_REC_NS": -1e9 / slope}


def measure_cell(run_dir, f0, vdd_char):
    op = read_raw(Path(run_dir) / "cell_op.raw")
    op.require(["icq"])
    icq = float(op.vector("icq").real[0])
    if not 0 < icq < 1.0:
        raise MeasureError(f"the cell's quiescent current is {icq * 1e3:.4g} mA (0 to 1 A expected)")
    ac = read_raw(Path(run_dir) / "cell_ac.raw")
    f = ac.frequency()
    if len(f) != 3 or np.any(np.abs(f / (f0 * np.arange(1, 4)) - 1) > 1e-6):
        raise MeasureError(f"cell_ac.raw: frequencies {f} are not f0, 2 f0, 3 f0")
    zd, vt = ac.vector("zd"), ac.vector("vt")
    if (1 / zd[0]).real <= 0:
        raise MeasureError(f"Zd(f0) = {zd[0]:.4g} ohm has no positive real part")
    h = vt / zd
    plot = read_raw(Path(run_dir) / "cell.raw")
    names = ("vdrain", "vout", "icell")
    plot.require(names + ("vsup",))
    check_supply(plot, "vsup", vdd_char, "cell.sp")
    t, last, before, end = windows(plot, f0, 2 * WINDOW + 100)
    x = {n: plot.vector(n).real for n in names}
    mean_d, vd = spectrum(t, x["vdrain"], last, f0)
    _, vd0 = spectrum(t, x["vdrain"], before, f0)
    settled("the drain's fundamental", abs(vd[1]), abs(vd0[1]))
    _, vo = spectrum(t, x["vout"], last, f0)
    idc = float(np.mean(uniform(t, x["icell"], last, WINDOW, f0)))
    idc0 = float(np.mean(uniform(t, x["icell"], before, WINDOW, f0)))
    if idc <= 0:
        raise MeasureError(f"the cell's drain current averages {idc * 1e3:.4g} mA")
    settled("the cell's DC current", idc, idc0)
    if not 0.8 * vdd_char <= mean_d <= 1.02 * vdd_char:
        raise MeasureError(f"the drain averages {mean_d:.4g} V against vdd {vdd_char:.4g} V (not the drain?)")
    inside = (t >= last) & (t <= end)
    vmin = float(x["vdrain"][inside].min())
    if not -0.5 < vmin < vdd_char:
        raise MeasureError(f"the drain's floor is {vmin:.4g} V")
    v1 = abs(vd[1])
    return {
        "icq": icq, "zd": zd, "h": h, "v1": v1, "vknee": vmin, "kappa": v1 / (vdd_char - vmin),
        "vd2_rel": abs(vd[2]) / v1, "vd3_rel": abs(vd[3]) / v1, "idc": idc,
        # The network's harmonic transfer in the transient (the banks' switches and varactor-free caps at
        # full swing), against its transfer at f0: |Vo(n f0) / Vd(n f0)| / |Vo(f0) / Vd(f0)|.
        "hv2_ls": (abs(vo[2]) / abs(vd[2])) / (abs(vo[1]) / v1), "hv3_ls": (abs(vo[3]) / abs(vd[3])) / (abs(vo[1]) / v1),
        "pout_cell_dbm": 10 * math.log10(abs(vo[1]) ** 2 / (2 * PORT_OHM) / 1e-3),
    }


def model_params(gate, cell, envelope, vdd_char, band, trim):
    """The model's parameters from the block decks run at the characterisation supply vdd_char and the
    MIM trim code trim."""
    if isinstance(trim, bool) or not isinstance(trim, int) or not 0 <= trim < TRIM_CODES:
        raise MeasureError(f"trim code {trim!r} is not 0 to {TRIM_CODES - 1}")
    zd1 = cell["zd"][0]
    rd = 1 / (1 / zd1).real
    h = cell["h"]
    return {
        "BANK_A_P": band < 1000, "BANK_B_P": band < 800, "TRIM_P": trim, "F0_MHZ": float(band),
        "VDD_CHAR": float(vdd_char),
        "VKNEE": cell["vknee"], "RKNEE": cell["vknee"] * abs(zd1) / cell["v1"], "KAPPA": cell["kappa"],
        "I1_SAT": gate["i1_sat"],
        "VD2_REL": cell["vd2_rel"], "VD3_REL": cell["vd3_rel"],
        "ZD_MAG": abs(zd1), "RD": rd, "ETA_NET": abs(h[0]) ** 2 * rd / PORT_OHM,
        "HV2_REL": cell["hv2_ls"], "HV3_REL": cell["hv3_ls"],
        "IDC_PER_I1": cell["idc"] / (cell["v1"] / abs(zd1)), "ICQ": cell["icq"],
        "PDRV_MW": gate["pdrv_mw"], "PBIAS_MW": gate["pbias_mw"],
        "TAU_FC_NS": envelope["TAU_FC_NS"], "TAU_BIAS_NS": FC_CURRENT_RATIO * envelope["TAU_FC_NS"],
        "TAU_CAS_NS": envelope["TAU_CAS_NS"], "TAU_DRV_NS": envelope["TAU_DRV_NS"],
        "SAG": envelope["SAG"], "TAU_REC_NS": envelope["TAU_REC_NS"],
    }


def band_code(band):
    return "2'b00" if band < 800 else ("2'b01" if band < 1000 else "2'b10")


def write_params(path, params, vdd_char, vdd, band, corner, tune=None):
    """The parameter overrides as `MIRRORTANK_RNM_PARAMS (for rtl/mirrortank_rnm_point.sv) and, the same, as
    `MIRRORTANK_RNM_PARAMS_<band> (tools/rnm_set.py gathers three bands' into one set for
    rtl/mirrortank_rnm_bands.sv); `MIRRORTANK_RNM_VDD, the characterisation supply (the set's own, which
    tools/rnm_set.py carries), `MIRRORTANK_RNM_RUN_VDD, the judged supply the point bench runs the
    model at, and `MIRRORTANK_RNM_TUNE, the trim code the point bench gives the sequencer (the set's
    TRIM_P unless tune is given)."""
    def value(k, v):
        if k == "TRIM_P":
            return f"3'd{int(v)}"
        return f"1'b{int(v)}" if isinstance(v, bool) else f"{float(v):.9g}"
    if float(params["VDD_CHAR"]) != float(vdd_char):
        raise MeasureError(f"VDD_CHAR {params['VDD_CHAR']} is not the characterisation supply {vdd_char}")
    tune = params["TRIM_P"] if tune is None else tune
    if isinstance(tune, bool) or not isinstance(tune, int) or not 0 <= tune < TRIM_CODES:
        raise MeasureError(f"trim code {tune!r} is not 0 to {TRIM_CODES - 1}")
    overrides = ", \\\n    ".join(f".{k}({value(k, v)})" for k, v in params.items())
    Path(path).write_text(
        f"// Written by the model bench (mirrortank.model) at corner {corner}, band {band:g} MHz; not committed.\n"
        f"// Characterised at vdd {vdd_char:g} V (the corner's own); the model runs at vdd {vdd:g} V.\n"
        f"`define MIRRORTANK_RNM_PARAMS \\\n    {overrides}\n"
        f"`define MIRRORTANK_RNM_PARAMS_{band:.0f} \\\n    {overrides}\n"
        f"`define MIRRORTANK_RNM_BAND {band_code(band)}\n"
        f"`define MIRRORTANK_RNM_TUNE 3'd{tune}\n"
        f"`define MIRRORTANK_RNM_VDD {vdd_char:.9g}\n"
        f"`define MIRRORTANK_RNM_RUN_VDD {vdd:.9g}\n")


def run_model(run_dir):
    vvp = Path(run_dir) / "mirrortank_rnm_point.vvp"
    # seq.sv instantiates the kit's clock gate: its simulation view and defines as mk/seq.mk gives them.
    kit_files, kit_defines = kit_sim(ROOT)
    build = subprocess.run(["iverilog", "-g2012"] + kit_defines + ["-s", "mirrortank_rnm_point", "-I", str(run_dir),
                            "-o", str(vvp)] + [str(ROOT / r) for r in RTL] + kit_files,
                           capture_output=True, text=True)
    if build.returncode != 0 or not vvp.exists():
        raise MeasureError(f"iverilog failed: {' '.join((build.stdout + build.stderr).split())[:400]}")
    run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=run_dir)
    Path(run_dir, "mirrortank_rnm_point.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasureError(f"vvp exited {run.returncode}")
    figures = {}
    for line in run.stdout.splitlines():
        if not line.startswith("rnm:"):
            continue
        if line.startswith("rnm: error"):
            raise MeasureError(f"the model run says: {line[5:].strip()}")
        match = re.fullmatch(r"rnm: (\w+) = (\S+)", line.strip())
        if not match:
            raise MeasureError(f"model run: unparsed line {line!r}")
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            raise MeasureError(f"model run: {line!r} holds no number") from None
    missing = [n for n in ("pout_dbm", "h2_dbc", "h3_dbc", "pdc_mw", "wake_ns") if n not in figures]
    if missing:
        raise MeasureError(f"the model run printed no {', '.join(missing)} (see mirrortank_rnm_point.log)")
    return figures


def main(argv=None):
    args = common.parser("the real-number model against the transistors, in RUN_DIR").parse_args(argv)

    def run():
        run_dir = Path(args.run_dir).resolve()
        band = common.band_mhz(args.band)
        f0 = band * 1e6
        header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
        vdd, vddd = env_float("SIGNOFF_VDD"), env_float("SIGNOFF_VDDD")
        corner = env("SIGNOFF_CORNER")
        vdd_char = corner_supply(corner, env("SIGNOFF_PROCESS"))
        for path in (header, netlist):
            if not Path(path).is_file():
                raise MeasureError(f"{path} does not exist")
        trim = monitor_code(run_dir, header, netlist)
        # The pa deck at the judged supply (the run's); the block decks at the characterisation supply.
        judged = {"vdd": vdd, "vddd": vddd, "band": band, "tune": trim}
        char = {"vdd": vdd_char, "vddd": vddd, "band": band, "tune": trim}
        pa_deck(run_dir / "pa.sp", header, netlist, judged)
        write_deck(ROOT / "benches/model/gate.sp", run_dir / "gate.sp", header, netlist, char)
        transistors = start(run_dir / "pa.sp", run_dir)
        try:
            finish(*start(run_dir / "gate.sp", run_dir), run_dir / "gate.sp")
            gate = measure_gate(run_dir, f0, vdd_char)
            envelope = measure_env(run_dir, f0)
            drive = {k: gate[k] for k in ("vgm", "vg1", "vg2", "vg3", "pg2", "pg3", "vcm", "vsm")}
            write_deck(ROOT / "benches/model/cell.sp", run_dir / "cell.sp", header, netlist, {**char, **drive})
            finish(*start(run_dir / "cell.sp", run_dir), run_dir / "cell.sp")
            if logged_code(run_dir / "cell.log") != trim:
                raise MeasureError(f"cell.sp's monitor gave trim code {logged_code(run_dir / 'cell.log')}, "
                                   f"the monitor deck {trim}")
            cell = measure_cell(run_dir, f0, vdd_char)
        except BaseException:
            transistors[0].kill()      # our own child, by its handle
            transistors[0].wait()
            transistors[1].close()
            raise
        params = model_params(gate, cell, envelope, vdd_char, band, trim)
        write_params(run_dir / PARAMS_FILE, params, vdd_char, vdd, band, corner)
        model = run_model(run_dir)
        finish(*transistors, run_dir / "pa.sp")
        if logged_code(run_dir / "pa.log") != trim:
            raise MeasureError(f"pa.sp's monitor gave trim code {logged_code(run_dir / 'pa.log')}, the "
                               f"monitor deck {trim}")
        tr, _ = pa.measure(read_raw(run_dir / "pa.raw"), f0)
        figures = {
            "pout_err_db": abs(model["pout_dbm"] - tr["pout_dbm"]),
            "model_pout_dbm": model["pout_dbm"], "tr_pout_dbm": tr["pout_dbm"],
            "model_h2_dbc": model["h2_dbc"], "tr_h2_dbc": tr["h2_dbc"],
            "model_h3_dbc": model["h3_dbc"], "tr_h3_dbc": tr["h3_dbc"],
            "model_pdc_mw": model["pdc_mw"], "tr_pdc_mw": tr["pdc_mw"],
            "model_wake_ns": model["wake_ns"],
            "vdd_char_v": vdd_char, "vdd_v": vdd, "trim_code": trim,
            "cell_pout_dbm": cell["pout_cell_dbm"],
            "vknee_v": params["VKNEE"], "kappa": params["KAPPA"], "i1_sat_ma": 1e3 * params["I1_SAT"],
            "rknee_ohm": params["RKNEE"],
            "v1i_v": params["I1_SAT"] * (vdd / vdd_char) * params["ZD_MAG"],
            "v1v_v": params["KAPPA"] * vdd / (1 + params["KAPPA"] * params["RKNEE"] / params["ZD_MAG"]),
            "zd_ohm": params["ZD_MAG"], "rd_ohm": params["RD"], "eta_net": params["ETA_NET"],
            "gate_v1_v": gate["vg1"], "gate_mean_v": gate["vgm"], "vcas_v": gate["vcm"],
            "tau_fc_ns": params["TAU_FC_NS"], "tau_cas_ns": params["TAU_CAS_NS"], "tau_drv_ns": params["TAU_DRV_NS"],
            "sag": params["SAG"], "tau_rec_ns": params["TAU_REC_NS"],
        }
        limit = "current" if figures["v1i_v"] < figures["v1v_v"] else "knee"
        comments = [f"model: corner {corner}, {band:g} MHz, characterised at vdd {vdd_char:g} V and MIM trim code {trim}, "
                    f"judged at vdd {vdd:g} V: "
                    f"the drain fundamental is {limit}-limited "
                    f"(knee {figures['v1v_v']:.4g} V, current {figures['v1i_v']:.4g} V); parameters in {PARAMS_FILE}"]
        return figures, comments

    common.run(run)


if __name__ == "__main__":
    main()
