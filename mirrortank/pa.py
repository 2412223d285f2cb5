"""Large-signal figures at full drive, from RUN_DIR/pa.raw (transient).

Over the last 20 whole cycles of f0 = band, resampled at M = 256 points a cycle (N = 20 M):

    Vn        = (2 / N) sum_k vout_k exp(-j 2 pi n k / M)          harmonic n of the port voltage
    pout_dbm  = 10 log10(|V1|^2 / (2 x 50 ohm) / 1 mW)
    hn_dbc    = 20 log10(|Vn| / |V1|),  n = 2, 3
    pdc_mw    = < vsup isup + vsupd isupd >                         every supply of the macro
    pdrv_mw   = < vsup idrv >                                       the driver's share of it
    pae_pct   = 100 (Pout - Pavail) / Pdc,  Pavail = 4 dBm = 2.512 mW
    settle_db = | 20 log10(|V1| / |V1 of the 20 cycles before|) |   refused over 0.1 dB
    stress    = mirrortank.stress over the whole record
    jfwd_v    = the largest junction forward bias over the whole record (mirrortank.stress, review R20)

With --start (the pa_start bench: the pa deck cut to its first 60 cycles), only stress and jfwd_v, over
a record of at least 40 whole cycles from 0 (steps no coarser than T/100, steady supplies, RF at the
port in its last 20 cycles): the driver's start, which the full run's settling checks would refuse.

The power cell's gate against the bias mirror's replica (review R9), over the same last window:

    vgb_mean_v    = < v(xdut.vgb) >,   vr_mean_v = < v(xdut.xbias.vr) >     (resampled, whole cycles)
    vgb_offset_mv = 1000 (vgb_mean_v - vr_mean_v)     what a rectifying path moves the gate's mean by
    vgb_pp_v      = max - min of v(xdut.vgb) over the window's samples      the gate's swing

Refused: fewer than 40 whole cycles, steps coarser than T/100, supply current of the two windows
apart by over 1%, and vectors whose contents are not what their names say (a swapped column):
vsup and vsupd must be supplies (mean 1-5 V, under 5% rms AC), vout must carry RF (|V1| over
0.05 V or over 10 |mean|) with a mean under 0.2 |V1|, isup must average positive, idrv no more
than isup. For the gate: vgb must carry the drive (over 0.1 V p-p) and vr must be the quiet replica
(its p-p under a quarter of vgb's: swapped nodes?) at a positive bias (mean over 0.2 V), and the offset
must have moved by at most 2 mV between the two windows (not settled).
"""

import math
from pathlib import Path

import numpy as np

from mirrortank import common, stress
from mirrortank.common import MeasureError
from mirrortank.raw import coarse_steps, read_raw, uniform, whole_cycles

WINDOW = 20                           # cycles in each FFT window
PORT_OHM = 50.0
AVAILABLE_W = 10 ** (4 / 10) * 1e-3   # 4 dBm available drive
SETTLE_DB = 0.1
CURRENT_MATCH = 0.01
VECTORS = ("vout", "vsup", "isup", "vsupd", "isupd", "idrv")
KINDS = {name: "voltage" if name[0] == "v" else "current" for name in VECTORS}
GATE, REPLICA = "xdut.vgb", "xdut.xbias.vr"
GATE_SWING_MIN = 0.1
REPLICA_SHARE = 0.25
REPLICA_MIN = 0.2
OFFSET_MATCH = 2e-3
# --start: the driver's start transient is over within 20 cycles: over cycles 20-40 the eight drv_ph
# records' stress agree within 0.0013, over 40-80 within 0.0008 (ss_cold 3.6 V, every band, the pa
# records of the clean-clone CI run of 905b6c0), against 0.074 over the first 20
START_CYCLES = 40


def harmonics(x, cycles, orders=(1, 2, 3)):
    """(mean, {n: phasor Vn}) of x resampled over `cycles` whole cycles; Vn sits in bin n x cycles."""
    spectrum = np.fft.rfft(x) * 2 / len(x)
    return spectrum[0].real / 2, {n: spectrum[n * cycles] for n in orders}


def check_supply(name, x):
    """A supply pin is steady: its mean lies within 1-5 V and it wavers by under 5% rms."""
    mean, ripple = float(np.mean(x)), float(np.std(x))
    if not 1.0 <= mean <= 5.0:
        raise MeasureError(f"{name} is not a supply: mean {mean:.4g} V, not within 1-5 V (swapped vectors?)")
    if ripple > 0.05 * mean:
        raise MeasureError(f"{name} is not a steady supply: {ripple:.4g} V rms of AC on a mean of "
                           f"{mean:.4g} V (swapped vectors?)")


def check_port(name, mean, v1):
    """The port voltage carries RF and no DC of its own (a transformer or a block sits before it)."""
    if not (v1 > 0.05 or v1 > 10 * abs(mean)):
        raise MeasureError(f"{name} carries no RF: fundamental {v1:.4g} V against a mean of {mean:.4g} V")
    if abs(mean) > 0.2 * v1:
        raise MeasureError(f"{name} is not a port voltage: mean {mean:.4g} V against a fundamental of "
                           f"{v1:.4g} V (swapped vectors?)")


def measure(plot, f0):
    t = plot.time()
    plot.require(VECTORS, KINDS)
    cycles = whole_cycles(t, f0)
    if cycles < 2 * WINDOW:
        raise MeasureError(f"{plot.path.name}: {cycles} whole cycles of {f0 / 1e6:g} MHz; the measure "
                           f"needs {2 * WINDOW} (two windows of {WINDOW}) to judge that they settled")
    end = t[-1]
    last, before = end - WINDOW / f0, end - 2 * WINDOW / f0
    coarse_steps(t, before, end, f0)
    vec = {name: plot.vector(name, KINDS[name]) for name in VECTORS}

    def take(name, start):
        return uniform(t, vec[name], start, WINDOW, f0)

    check_supply("vsup", take("vsup", last))
    check_supply("vsupd", take("vsupd", last))
    mean, v = harmonics(take("vout", last), WINDOW)
    v1 = abs(v[1])
    check_port("vout", mean, v1)
    isup, isup_before = float(np.mean(take("isup", last))), float(np.mean(take("isup", before)))
    if isup <= 0:
        raise MeasureError(f"isup averages {isup * 1e3:.4g} mA: a supply current into the macro is "
                           "positive (swapped vectors, or the wrong sign in the deck's let?)")
    idrv = float(np.mean(take("idrv", last)))
    if idrv > isup * (1 + 1e-3):
        raise MeasureError(f"idrv averages {idrv * 1e3:.4g} mA, more than isup's {isup * 1e3:.4g} mA, "
                           "of which it is part (swapped vectors?)")

    _, v_before = harmonics(take("vout", before), WINDOW, (1,))
    settle = abs(20 * math.log10(v1 / abs(v_before[1]))) if abs(v_before[1]) > 0 else math.inf
    if settle > SETTLE_DB:
        raise MeasureError(f"not settled: the fundamental moved {settle:.3g} dB between the last two "
                           f"windows of {WINDOW} cycles (at most {SETTLE_DB} dB)")
    if abs(isup - isup_before) > CURRENT_MATCH * abs(isup):
        raise MeasureError(f"not settled: isup averages {isup_before * 1e3:.5g} mA and then "
                           f"{isup * 1e3:.5g} mA over the last two windows (at most 1% apart)")

    pout = v1 ** 2 / (2 * PORT_OHM)
    pdc = float(np.mean(take("vsup", last) * take("isup", last) + take("vsupd", last) * take("isupd", last)))
    pdrv = float(np.mean(take("vsup", last) * take("idrv", last)))
    if pdc <= 0:
        raise MeasureError(f"supply power {pdc * 1e3:.4g} mW is not positive")
    figures = {
        "pout_dbm": 10 * math.log10(pout / 1e-3),
        "h2_dbc": 20 * math.log10(abs(v[2]) / v1),
        "h3_dbc": 20 * math.log10(abs(v[3]) / v1),
        "pdc_mw": pdc * 1e3,
        "pdrv_mw": pdrv * 1e3,
        "pae_pct": 100 * (pout - AVAILABLE_W) / pdc,
        "settle_db": settle,
    }
    gate, comment = gate_figures(plot, t, f0, last, before, end)
    figures.update(gate)
    comments = [f"pa: f0 {f0 / 1e6:g} MHz, {cycles} whole cycles, windows {before * 1e9:.4g}-"
                f"{last * 1e9:.4g}-{end * 1e9:.4g} ns, vout fundamental {v1:.4g} V, isup {isup * 1e3:.4g} mA",
                comment]
    return figures, comments


def gate_figures(plot, t, f0, last, before, end):
    """The gate's mean against the replica's, and its swing, over the last window (review R9)."""
    nodes = {GATE: plot.voltage(GATE), REPLICA: plot.voltage(REPLICA)}
    missing = [n for n, x in nodes.items() if x is None]
    if missing:
        raise MeasureError(f"{plot.path.name}: missing node voltages {', '.join('v(' + n + ')' for n in missing)} "
                           "(the deck must save them)")
    vgb, vr = nodes[GATE], nodes[REPLICA]
    inside = (t >= last) & (t <= end)
    swing = {n: float(x[inside].max() - x[inside].min()) for n, x in nodes.items()}
    if swing[GATE] < GATE_SWING_MIN:
        raise MeasureError(f"v({GATE}) swings {swing[GATE]:.4g} V p-p over the last window: it does not carry "
                           f"the drive (at least {GATE_SWING_MIN} V; swapped nodes?)")
    if swing[REPLICA] > REPLICA_SHARE * swing[GATE]:
        raise MeasureError(f"v({REPLICA}) swings {swing[REPLICA]:.4g} V p-p against the gate's {swing[GATE]:.4g} V: "
                           "not the decoupled replica (swapped nodes?)")
    means = {}
    for name, start in (("last", last), ("before", before)):
        means[name] = (float(np.mean(uniform(t, vgb, start, WINDOW, f0))),
                       float(np.mean(uniform(t, vr, start, WINDOW, f0))))
    gate_mean, replica_mean = means["last"]
    if replica_mean < REPLICA_MIN:
        raise MeasureError(f"v({REPLICA}) averages {replica_mean:.4g} V: the replica is off, or this is not it")
    offset = gate_mean - replica_mean
    offset_before = means["before"][0] - means["before"][1]
    if abs(offset - offset_before) > OFFSET_MATCH:
        raise MeasureError(f"not settled: vgb's offset from the replica is {offset_before * 1e3:.4g} mV and then "
                           f"{offset * 1e3:.4g} mV over the last two windows (at most {OFFSET_MATCH * 1e3:g} mV apart)")
    figures = {"vgb_mean_v": gate_mean, "vr_mean_v": replica_mean, "vgb_offset_mv": offset * 1e3,
               "vgb_pp_v": swing[GATE]}
    comment = (f"gate: vgb {vgb[inside].min():.4g} to {vgb[inside].max():.4g} V, replica p-p "
               f"{swing[REPLICA] * 1e3:.4g} mV, offset {offset_before * 1e3:.4g} mV in the window before")
    return figures, comment


def measure_start(plot, f0):
    """The driver's start alone (--start, the pa_start bench): the record runs from drv_en low through at
    least START_CYCLES whole cycles, at steps no coarser than T/100, and its last window carries RF at the
    port from steady supplies. Only stress and jfwd_v are figures: the record is not settled."""
    t = plot.time()
    plot.require(VECTORS, KINDS)
    cycles = whole_cycles(t, f0)
    if t[0] != 0 or cycles < START_CYCLES:
        raise MeasureError(f"{plot.path.name}: {cycles} whole cycles of {f0 / 1e6:g} MHz from "
                           f"{t[0] * 1e9:.4g} ns; the start needs {START_CYCLES} from 0")
    end = t[-1]
    coarse_steps(t, 0.0, end, f0)
    last = end - WINDOW / f0
    for name in ("vsup", "vsupd"):
        check_supply(name, uniform(t, plot.vector(name, "voltage"), last, WINDOW, f0))
    mean, v = harmonics(uniform(t, plot.vector("vout", "voltage"), last, WINDOW, f0), WINDOW, (1,))
    check_port("vout", mean, abs(v[1]))
    return [f"pa --start: f0 {f0 / 1e6:g} MHz, {cycles} whole cycles from 0 to {end * 1e9:.4g} ns, "
            f"vout fundamental {abs(v[1]):.4g} V over the last {WINDOW}"]


def main(argv=None):
    p = common.parser("pa figures from RUN_DIR/pa.raw")
    p.add_argument("--start", action="store_true",
                   help="the driver's start alone (the pa_start bench): stress and jfwd_v only")
    args = p.parse_args(argv)

    def run():
        f0 = common.band_mhz(args.band) * 1e6
        plot = read_raw(Path(args.run_dir) / "pa.raw")
        if args.start:
            figures, comments = {}, measure_start(plot, f0)
        else:
            figures, comments = measure(plot, f0)
        more, words = stress.figures(args.run_dir, plot)
        figures.update(more)
        return figures, comments + words

    common.run(run)


if __name__ == "__main__":
    main()
