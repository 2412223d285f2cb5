"""Power-down from full drive, from RUN_DIR/pdn.raw (benches/pdn.sp: bias_en, cas_en and drv_en fall
together, as the sequencer's reset does when en falls).

    stress  = mirrortank.stress over the whole record
    jfwd_v  = the largest junction forward bias over the whole record (mirrortank.stress, review R20)
    vgb_end_v, vcas_end_v = the gate's and the cascode gate's bias at the record's end

Refused when the record shows no fall of bias_en, or when vgb or vcas is still above DOWN_V at its
end: a run that did not reach power-down has not shown the edge's junctions.
"""

from pathlib import Path

import numpy as np

from mirrortank import common, stress
from mirrortank.common import MeasureError
from mirrortank.raw import read_raw

# Down: well under any device's threshold, so nothing conducts from the gates (vcas falls last, through
# bias_gen's >= 20 ns RC paths: 0.104 V 200 ns after the edge at tt 900 MHz).
DOWN_V = 0.3


def measure(plot):
    t = plot.time()
    en = plot.vector("v(bias_en)").real
    if not (en[0] > 0.5 * en.max() > 0 and en[-1] < 0.1 * en.max()):
        raise MeasureError("pdn.raw: bias_en does not fall in the record")
    figures = {}
    for name, node in (("vgb_end_v", "v(xdut.vgb)"), ("vcas_end_v", "v(xdut.vcas)")):
        end = float(plot.vector(node).real[-1])
        if end > DOWN_V:
            raise MeasureError(f"pdn.raw: {node} is {end:.4g} V at {t[-1] * 1e9:.4g} ns, not down (>{DOWN_V} V)")
        figures[name] = end
    return figures


def main(argv=None):
    args = common.parser("power-down figures from RUN_DIR/pdn.raw").parse_args(argv)

    def run():
        plot = read_raw(Path(args.run_dir) / "pdn.raw")
        figures = measure(plot)
        more, words = stress.figures(args.run_dir, plot)
        figures.update(more)
        return figures, words

    common.run(run)


if __name__ == "__main__":
    main()
