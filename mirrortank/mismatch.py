"""Full drive into a mismatched load (design review R21), from RUN_DIR/mismatch.raw (transient).

benches/mismatch.sp is the pa bench with the port through a 50 ohm line ((ph + 1)/16 of a wave, in 48
LC sections) into 150 ohm: VSWR 3:1, the reflection turned by 45 degrees a step of ph. Over the last
20 whole cycles of f0 = band, resampled at M = 256 points a cycle, as mirrortank.pa:

    Vn, In     = harmonic n of the port voltage v(rfout) and of the current into the line i(vport)
    pout_dbm   = 10 log10(Re(V1 conj(I1)) / 2 / 1 mW)      the fundamental's power delivered into the line
    zport_ohm  = |V1 / I1|                                  the load the macro's port sees
    pdc_mw     = < vsup isup + vsupd isupd >
    settle_db  = | 20 log10(|V1| / |V1 of the 20 cycles before|) |   refused over 0.1 dB
    stress     = mirrortank.stress over the whole record, jfwd_v its junction figure (review R20)

Refused, as in mirrortank.pa: too few whole cycles, steps coarser than T/100, the supply current of
the two windows apart by over 1%, a supply that is not one, a port voltage without RF, a delivered
power that is not positive (a swapped probe), and a port impedance outside what a 3:1 mismatch of
50 ohm can give (16.7-150 ohm, with 2% for the resampling): the line or the load is not the bench's.
"""

import math
from pathlib import Path

import numpy as np

from mirrortank import common, stress
from mirrortank.common import MeasureError
from mirrortank.pa import CURRENT_MATCH, SETTLE_DB, WINDOW, check_port, check_supply, harmonics
from mirrortank.raw import coarse_steps, read_raw, uniform, whole_cycles

VECTORS = ("vout", "iport", "vsup", "isup", "vsupd", "isupd")
KINDS = {name: "voltage" if name[0] == "v" else "current" for name in VECTORS}
Z0, VSWR = 50.0, 3.0
Z_SPREAD = 0.02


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
    mean, v = harmonics(take("vout", last), WINDOW, (1,))
    _, i = harmonics(take("iport", last), WINDOW, (1,))
    v1, i1 = v[1], i[1]
    check_port("vout", mean, abs(v1))
    if abs(i1) == 0:
        raise MeasureError("iport carries no fundamental: the port probe is not in the load's path")
    p1 = 0.5 * (v1 * np.conj(i1)).real
    if p1 <= 0:
        raise MeasureError(f"the power into the line is {p1 * 1e3:.4g} mW, not positive (the port probe "
                           "reversed, or swapped vectors?)")
    zport = abs(v1 / i1)
    lo, hi = Z0 / VSWR * (1 - Z_SPREAD), Z0 * VSWR * (1 + Z_SPREAD)
    if not lo <= zport <= hi:
        raise MeasureError(f"the port sees {zport:.4g} ohm, outside {lo:.4g}-{hi:.4g} ohm: not a 3:1 "
                           "mismatch of 50 ohm (the line or the load is not the bench's)")
    _, v_before = harmonics(take("vout", before), WINDOW, (1,))
    settle = abs(20 * math.log10(abs(v1) / abs(v_before[1]))) if abs(v_before[1]) > 0 else math.inf
    if settle > SETTLE_DB:
        raise MeasureError(f"not settled: the fundamental moved {settle:.3g} dB between the last two "
                           f"windows of {WINDOW} cycles (at most {SETTLE_DB} dB)")
    isup, isup_before = float(np.mean(take("isup", last))), float(np.mean(take("isup", before)))
    if isup <= 0:
        raise MeasureError(f"isup averages {isup * 1e3:.4g} mA: a supply current into the macro is positive")
    if abs(isup - isup_before) > CURRENT_MATCH * abs(isup):
        raise MeasureError(f"not settled: isup averages {isup_before * 1e3:.5g} mA and then "
                           f"{isup * 1e3:.5g} mA over the last two windows (at most 1% apart)")
    pdc = float(np.mean(take("vsup", last) * take("isup", last) + take("vsupd", last) * take("isupd", last)))
    figures = {
        "pout_dbm": 10 * math.log10(p1 / 1e-3),
        "zport_ohm": zport,
        "pdc_mw": pdc * 1e3,
        "settle_db": settle,
    }
    comment = (f"mismatch: f0 {f0 / 1e6:g} MHz, {cycles} whole cycles, port |V1| {abs(v1):.4g} V, "
               f"|I1| {abs(i1) * 1e3:.4g} mA, angle {math.degrees(np.angle(v1 / i1)):.4g} deg")
    return figures, [comment]


def main(argv=None):
    args = common.parser("mismatched-load figures from RUN_DIR/mismatch.raw").parse_args(argv)

    def run():
        f0 = common.band_mhz(args.band) * 1e6
        plot = read_raw(Path(args.run_dir) / "mismatch.raw")
        figures, comments = measure(plot, f0)
        more, words = stress.figures(args.run_dir, plot)
        figures.update(more)
        return figures, comments + words

    common.run(run)


if __name__ == "__main__":
    main()
