"""Wake-up time, from RUN_DIR/wake.raw (transient: en rises, the output settles, en falls, idle).

    A_k      = | (2 / M) sum_m vout_m exp(-j 2 pi m / M) |     fundamental over whole cycle k of f0,
                                                                M = 64 points a cycle, cycles counted
                                                                from the record's start
    t_rise   = first upward crossing of max(ven) / 2;  t_fall = the next downward crossing
    A_set    = median A_k over the last 40 whole cycles before t_fall  (refused if they span > 0.2 dB)
    outside  = | 20 log10(A_k / A_set) | > 1 dB
    wake_us  = end of the last outside cycle that ends in (t_rise, t_fall]  -  t_rise
    stress   = mirrortank.stress over the whole record (wake-up, power-down and idle)

The envelope is known cycle by cycle, so wake_us has one cycle's resolution and errs long. If no
cycle ending after t_rise is outside, the output reached the band within the cycle that straddles
t_rise: this is taken only if the last whole cycle before t_rise lies below -1 dB (the output was
off before en), and wake_us is then that straddling cycle's end - t_rise, at most one cycle, never 0.
Otherwise the output was on before en: refused, as a record that does not show a wake-up.
"""

import math
from pathlib import Path

import numpy as np

from mirrortank import common, stress
from mirrortank.common import MeasureError
from mirrortank.raw import coarse_steps, read_raw, uniform, whole_cycles

SETTLED_CYCLES = 40
SETTLED_SPAN_DB = 0.2
BAND_DB = 1.0
PER_CYCLE = 64
# The envelope is a ratio to the settled level, so the resampling's loss cancels; T/50 keeps its
# cycle-to-cycle wobble under 0.01 dB where the step changes (the deck uses T/100 or finer).
WORST_STEP = 50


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


def measure(plot, f0):
    t = plot.time()
    kinds = {"vout": "voltage", "ven": "voltage"}
    plot.require(kinds, kinds)
    vout, ven = plot.vector("vout", "voltage"), plot.vector("ven", "voltage")
    coarse_steps(t, t[0], t[-1], f0, WORST_STEP)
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

    starts, amp = envelope(t, vout, f0)
    ends = starts + 1 / f0
    slack = 1e-9 / f0    # float slack on cycle edges
    between = np.nonzero((starts >= t_rise - slack) & (ends <= t_fall + slack))[0]
    if len(between) < SETTLED_CYCLES:
        raise MeasureError(f"{len(between)} whole cycles between en's rise and fall; the settled level "
                           f"needs {SETTLED_CYCLES}")
    window = amp[between[-SETTLED_CYCLES:]]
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


def main(argv=None):
    args = common.parser("wake figures from RUN_DIR/wake.raw").parse_args(argv)

    def run():
        f0 = common.band_mhz(args.band) * 1e6
        plot = read_raw(Path(args.run_dir) / "wake.raw")
        figures, comments = measure(plot, f0)
        figures["stress"], worst = stress.measure(args.run_dir, plot)
        return figures, comments + [worst]

    common.run(run)


if __name__ == "__main__":
    main()
