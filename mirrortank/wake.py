"""Wake-up time, from RUN_DIR/wake.raw (transient: en rises, the output settles, en falls, idle).

    A_k      = | (2 / M) sum_m vout_m exp(-j 2 pi m / M) |     fundamental over whole cycle k of f0,
                                                                M = 64 points a cycle, cycles counted
                                                                from the record's start
    t_rise   = first upward crossing of max(ven) / 2;  t_fall = the next downward crossing
    A_set    = median A_k over the last 40 whole cycles before t_fall  (refused if they span > 0.2 dB)
    outside  = | 20 log10(A_k / A_set) | > 1 dB
    wake_us  = end of the last outside cycle that ends in (t_rise, t_fall]  -  t_rise
    stress   = mirrortank.stress over the whole record (wake-up, power-down and idle)
    jfwd_v   = the largest junction forward bias over the same record (mirrortank.stress, review R20)

The envelope is known cycle by cycle, so wake_us has one cycle's resolution and errs long. If no
cycle ending after t_rise is outside, the output reached the band within the cycle that straddles
t_rise: this is taken only if the last whole cycle before t_rise lies below -1 dB (the output was
off before en), and wake_us is then that straddling cycle's end - t_rise, at most one cycle, never 0.
Otherwise the output was on before en: refused, as a record that does not show a wake-up.

The gate when the driver starts (review R13), and the secondary bank's off nodes (review R11):

    t_drv        = first upward crossing of max(v(drv_en)) / 2 after t_rise (the deck's node, vddd level)
    m_k          = mean of v(xdut.vgb) over whole cycle k (the envelope's cycles)
    m_set        = mean of m_k over the settled window's 40 cycles (refused if its two halves differ
                   by over 2 mV)
    gate_step_mv = 1000 max | m_k - m_set |  over the cycles that end after t_drv and start before
                   t_drv + 150 ns (refused if those 150 ns reach into the settled window)
    soff_err_mv  = 1000 max | <v(off node)> - <v(xdut.vsoff)> |  when drv_en rises, each the mean over
                   the whole cycle of f0 that ends at t_drv (the drive is applied throughout, and its
                   feedthrough swings the off nodes by about 0.35 V p-p before the driver starts, sim
                   wake tt/900: the node's bias is its cycle mean), over the secondary's off bits:
                   bit b (xdut.xbs.xb) at 900 MHz, bits a and b (xa, xb) at 1200 MHz; at 700 MHz no bit
                   is off and the figure is not printed. The band code is the decks' (above 1000 MHz:
                   10, 800-1000: 01, else 00); refused if v(bank_a) or v(bank_b) at t_drv, against
                   v(vddd) / 2, disagrees with it (the latched band is not the band asked).

With --long (the wake_long bench, review R11): the same wake_us, the step may be up to T/25 (the
envelope is a ratio, the deck's step is uniform), and the ON state (t_drv to t_fall) must last 10 us
or more, so that the settled level is that of a long burst (review R11); it prints wake_us and on_us
and, as comments, the off nodes' means against vsoff's over the cycle before t_drv and before t_fall.
No gate or stress figure.
"""

import math
from pathlib import Path

import numpy as np

from mirrortank import common, stress
from mirrortank.common import MeasureError
from mirrortank.raw import coarse_steps, read_raw, uniform, whole_cycles, window_mean

SETTLED_CYCLES = 40
SETTLED_SPAN_DB = 0.2
BAND_DB = 1.0
PER_CYCLE = 64
# The envelope is a ratio to the settled level, so the resampling's loss cancels; T/50 keeps its
# cycle-to-cycle wobble under 0.01 dB where the step changes (the deck uses T/50).
WORST_STEP = 50
LONG_WORST_STEP = 25
LONG_ON = 10e-6
GATE, VSOFF = "xdut.vgb", "xdut.vsoff"
OFF_NODES = {"a": "xdut.xbs.xa", "b": "xdut.xbs.xb"}
STEP_WINDOW = 150e-9
GATE_SETTLE = 2e-3


def envelope(t, x, f0):
    """(cycle starts, A_k) for every whole cycle of f0 in the record."""
    count = whole_cycles(t, f0)
    samples = uniform(t, x, t[0], count, f0, PER_CYCLE).reshape(count, PER_CYCLE)
    turn = np.exp(-2j * np.pi * np.arange(PER_CYCLE) / PER_CYCLE)
    return t[0] + np.arange(count) / f0, np.abs(samples @ turn) * 2 / PER_CYCLE


def crossing(t, x, level, start, rising):
    """The first time after index start where x crosses level (interpolated), and its index."""
    above = x >= level
    hits = np.nonzero(above[start + 1:] & ~above[start:-1] if rising else ~above[start + 1:] & above[start:-1])[0]
    if len(hits) == 0:
        return None, None
    i = start + hits[0]
    return t[i] + (level - x[i]) * (t[i + 1] - t[i]) / (x[i + 1] - x[i]), i + 1


def enable_edges(plot):
    """(t_rise, index after it, t_fall) of ven, checked."""
    t = plot.time()
    ven = plot.vector("ven", "voltage")
    high = float(ven.max())
    if high < 0.5:
        raise MeasureError(f"ven never rises: its highest level is {high:.3g} V")
    half = high / 2
    if ven[0] >= half:
        raise MeasureError(f"ven starts high ({ven[0]:.3g} V): the record shows no enable edge")
    t_rise, i_rise = crossing(t, ven, half, 0, rising=True)
    t_fall, _ = crossing(t, ven, half, i_rise, rising=False)
    if t_fall is None:
        raise MeasureError(f"ven rises at {t_rise * 1e9:.4g} ns and never falls: the record lacks the "
                           "power-down that closes the settled window")
    return t_rise, i_rise, t_fall


def settled_cycles(starts, f0, t_rise, t_fall):
    """Indices of the settled window: the last SETTLED_CYCLES whole cycles between t_rise and t_fall."""
    ends = starts + 1 / f0
    slack = 1e-9 / f0    # float slack on cycle edges
    between = np.nonzero((starts >= t_rise - slack) & (ends <= t_fall + slack))[0]
    if len(between) < SETTLED_CYCLES:
        raise MeasureError(f"{len(between)} whole cycles between en's rise and fall; the settled level "
                           f"needs {SETTLED_CYCLES}")
    return between[-SETTLED_CYCLES:]


def measure(plot, f0, long=False):
    t = plot.time()
    kinds = {"vout": "voltage", "ven": "voltage"}
    plot.require(kinds, kinds)
    vout = plot.vector("vout", "voltage")
    coarse_steps(t, t[0], t[-1], f0, LONG_WORST_STEP if long else WORST_STEP)
    t_rise, _, t_fall = enable_edges(plot)

    starts, amp = envelope(t, vout, f0)
    ends = starts + 1 / f0
    slack = 1e-9 / f0    # float slack on cycle edges
    window = amp[settled_cycles(starts, f0, t_rise, t_fall)]
    settled = float(np.median(window))
    if settled < 1e-3:
        raise MeasureError(f"vout carries no RF while en is high (settled envelope {settled:.3g} V)")
    span = 20 * math.log10(window.max() / window.min()) if window.min() > 0 else math.inf
    if span > SETTLED_SPAN_DB:
        raise MeasureError(f"not settled: the envelope spans {span:.3g} dB over the last "
                           f"{SETTLED_CYCLES} cycles before en falls (at most {SETTLED_SPAN_DB} dB)")

    with np.errstate(divide="ignore"):
        level = 20 * np.log10(amp / settled)
    outside = np.abs(level) > BAND_DB
    searched = np.nonzero((ends > t_rise + slack) & (ends <= t_fall + slack))[0]
    late = searched[outside[searched]]
    if len(late):
        done, how = ends[late[-1]], "end of the last cycle outside +-1 dB"
    else:
        before = np.nonzero(ends <= t_rise + slack)[0]
        if len(before) == 0:
            raise MeasureError("no whole cycle before en rises, so the record cannot show the output was off")
        if level[before[-1]] >= -BAND_DB:
            raise MeasureError(f"vout is already within 1 dB of its settled level before en rises "
                               f"({level[before[-1]]:.2f} dB): output on before en?")
        done, how = ends[searched[0]], "within the first cycle after en rose; its end bounds it"
    wake = done - t_rise
    figures = {"wake_us": wake * 1e6}
    comments = [f"wake: en rises at {t_rise * 1e9:.5g} ns, falls at {t_fall * 1e9:.5g} ns; settled envelope "
                f"{settled:.4g} V (span {span:.3f} dB); settled at {done * 1e9:.5g} ns, {how}"]
    return figures, comments


def drv_rise(plot, i_rise, t_fall):
    """t_drv: drv_en's first rise after en's, before en falls."""
    t = plot.time()
    plot.require(("drv_en",), {"drv_en": "voltage"})
    drv = plot.vector("drv_en", "voltage")
    half = float(drv.max()) / 2
    if half < 0.25:
        raise MeasureError(f"drv_en never rises: its highest level is {2 * half:.3g} V")
    if drv[i_rise] >= half:
        raise MeasureError("drv_en is already high when en rises: the record shows no driver start")
    t_drv, _ = crossing(t, drv, half, i_rise, rising=True)
    if t_drv is None or t_drv >= t_fall:
        raise MeasureError("drv_en does not rise while en is high")
    return t_drv


def node(plot, name):
    x = plot.voltage(name)
    if x is None:
        raise MeasureError(f"{plot.path.name}: node voltage v({name}) is missing (the deck must save it)")
    return x


def gate_step(plot, f0, t_rise, t_fall, t_drv):
    """gate_step_mv: vgb's per-cycle mean after the driver starts against its settled mean (R13)."""
    t = plot.time()
    vgb = node(plot, GATE)
    count = whole_cycles(t, f0)
    means = uniform(t, vgb, t[0], count, f0, PER_CYCLE).reshape(count, PER_CYCLE).mean(axis=1)
    starts = t[0] + np.arange(count) / f0
    ends = starts + 1 / f0
    settled = settled_cycles(starts, f0, t_rise, t_fall)
    half = SETTLED_CYCLES // 2
    early, late = float(np.mean(means[settled[:half]])), float(np.mean(means[settled[half:]]))
    if abs(early - late) > GATE_SETTLE:
        raise MeasureError(f"not settled: vgb's mean is {early:.5g} V and then {late:.5g} V over the two halves "
                           f"of the settled window (at most {GATE_SETTLE * 1e3:g} mV apart)")
    level = float(np.mean(means[settled]))
    slack = 1e-9 / f0
    stop = t_drv + STEP_WINDOW
    if stop > starts[settled[0]] + slack:
        raise MeasureError(f"the {STEP_WINDOW * 1e9:g} ns after drv_en rises ({t_drv * 1e9:.5g} ns) reach into the "
                           f"settled window, which starts at {starts[settled[0]] * 1e9:.5g} ns (en falls too soon)")
    after = np.nonzero((ends > t_drv + slack) & (starts < stop - slack))[0]
    k = after[np.argmax(np.abs(means[after] - level))]
    figures = {"gate_step_mv": 1e3 * abs(means[k] - level)}
    comments = [f"gate: drv_en rises at {t_drv * 1e9:.5g} ns; vgb settled mean {level:.4g} V; the largest "
                f"excursion {1e3 * (means[k] - level):+.4g} mV in the cycle {starts[k] * 1e9:.5g}-{ends[k] * 1e9:.5g} ns"]
    return figures, comments


def off_bits(band):
    """The secondary bank's bits that are off in a band, by the decks' band code."""
    if band > 1000:
        return ("a", "b")
    if 800 < band < 1000:
        return ("b",)
    return ()


def soff_error(plot, band, t_drv):
    """soff_err_mv: the secondary's off nodes against vsoff when drv_en rises (R11); {} if no bit is off."""
    t = plot.time()
    bits = off_bits(band)
    if not bits:
        return {}, [f"soff: no bit of the secondary is off at {band:g} MHz, so soff_err_mv is not printed"]
    level = float(np.interp(t_drv, t, node(plot, "vddd")))
    for bit in ("a", "b"):
        control = float(np.interp(t_drv, t, node(plot, "bank_" + bit)))
        if (control > level / 2) == (bit in bits):
            raise MeasureError(f"bank_{bit} is {control:.3g} V when drv_en rises (vddd {level:.3g} V): bit {bit} "
                               f"should be {'off' if bit in bits else 'on'} at {band:g} MHz; the latched band "
                               "is not the band asked")
    start = t_drv - 1 / (band * 1e6)
    if start < t[0]:
        raise MeasureError("drv_en rises within the record's first cycle: no cycle before it to average")
    vsoff = window_mean(t, node(plot, VSOFF), start, t_drv)
    errors = {bit: window_mean(t, node(plot, OFF_NODES[bit]), start, t_drv) - vsoff for bit in bits}
    worst = max(errors, key=lambda bit: abs(errors[bit]))
    figures = {"soff_err_mv": 1e3 * abs(errors[worst])}
    comments = [f"soff: over the cycle before {t_drv * 1e9:.5g} ns vsoff {vsoff:.4g} V; " +
                ", ".join(f"{OFF_NODES[b]} {errors[b] * 1e3:+.4g} mV" for b in bits)]
    return figures, comments


def long_burst(plot, band, t_drv, t_fall):
    """on_us, refused under 10 us, and a comment on the off nodes at t_drv and t_fall."""
    on = t_fall - t_drv
    if on < LONG_ON:
        raise MeasureError(f"the ON state lasts {on * 1e6:.4g} us (drv_en to en's fall); the long burst needs "
                           f"{LONG_ON * 1e6:g} us for the off nodes to charge")
    t, words = plot.time(), []
    bits = off_bits(band)
    period = 1 / (band * 1e6)
    if bits and all(plot.voltage(n) is not None for n in [VSOFF] + [OFF_NODES[b] for b in bits]):
        for when, at in (("the cycle before drv_en", t_drv), ("the cycle before en falls", t_fall)):
            vsoff = window_mean(t, plot.voltage(VSOFF), at - period, at)
            words.append(f"{when}: " + ", ".join(
                f"{OFF_NODES[b]} {1e3 * (window_mean(t, plot.voltage(OFF_NODES[b]), at - period, at) - vsoff):+.4g} mV"
                for b in bits) + f" from vsoff {vsoff:.4g} V")
    return {"on_us": on * 1e6}, (["long burst, off-node means: " + "; ".join(words)] if words else [])


def main(argv=None):
    p = common.parser("wake figures from RUN_DIR/wake.raw")
    p.add_argument("--long", action="store_true", help="the long burst (wake_long): wake_us and on_us only")
    args = p.parse_args(argv)

    def run():
        band = common.band_mhz(args.band)
        f0 = band * 1e6
        plot = read_raw(Path(args.run_dir) / "wake.raw")
        figures, comments = measure(plot, f0, long=args.long)
        t_rise, i_rise, t_fall = enable_edges(plot)
        t_drv = drv_rise(plot, i_rise, t_fall)
        parts = [long_burst(plot, band, t_drv, t_fall)] if args.long else [
            gate_step(plot, f0, t_rise, t_fall, t_drv), soff_error(plot, band, t_drv)]
        for more, words in parts:
            figures.update(more)
            comments += words
        if not args.long:
            more, words = stress.figures(args.run_dir, plot)
            figures.update(more)
            comments += words
        return figures, comments

    common.run(run)


if __name__ == "__main__":
    main()
