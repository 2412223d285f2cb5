"""The CLI plumbing: figures, comments, refusals and faults in forms the sign-off tool reads right."""

import math
import warnings

import numpy as np
import pytest

from make_cases import FIGURE
from mirrortank import common
from mirrortank.common import MeasureError


def outcome(capsys, measure):
    code = 0
    try:
        common.run(measure)
    except SystemExit as leaving:
        code = leaving.code
    out, err = capsys.readouterr()
    return code, out, err


def test_figures_and_comments(capsys):
    def measure():
        warnings.warn("x = 1 looks like a figure")
        return {"pout_dbm": np.float64(16.25), "stress": 0.5}, ["worst device: xdut.xm1 (vgd 2 V / 5 V)"]
    code, out, err = outcome(capsys, measure)
    assert code == 0 and err == ""
    lines = out.splitlines()
    assert [l for l in lines if FIGURE.match(l)] == ["pout_dbm = 16.25", "stress = 0.5"]
    assert all(l.startswith("# ") for l in lines if not FIGURE.match(l))
    assert "# warning: UserWarning: x = 1 looks like a figure" in lines


@pytest.mark.parametrize("measure, code, words", [
    (lambda: (_ for _ in ()).throw(MeasureError("vsup is not a supply\nat all")), 2, "error: vsup is not a supply at all"),
    (lambda: ({"h2_dbc": -math.inf}, []), 2, "error: figure h2_dbc came out as -inf"),
    (lambda: ({"a": 1.0, "b": math.nan}, []), 2, "error: figure b came out as nan"),
    (lambda: 1 / 0, 3, "error: internal fault of the measure: ZeroDivisionError"),
])
def test_refusals_print_no_figure(capsys, measure, code, words):
    got, out, err = outcome(capsys, measure)
    assert got == code and out == ""
    assert words in err.splitlines()[-1]
    assert not any(FIGURE.match(l) for l in err.splitlines())


def test_band(monkeypatch):
    monkeypatch.setenv("SIGNOFF_BAND", "700")
    assert common.band_mhz(None) == 700 and common.band_mhz("1200") == 1200
    monkeypatch.delenv("SIGNOFF_BAND")
    for bad in (None, "", "-5", "nan", "fast"):
        with pytest.raises(MeasureError, match="band"):
            common.band_mhz(bad)
