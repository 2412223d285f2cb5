"""bias: the quiescent current and the gates of a record that settles, and the refusals."""

import pytest

import make_cases
from make_cases import assert_refused, run_measure


def test_known_bias(tmp_path):
    make_cases.bias_case(tmp_path)
    done, figures = run_measure("bias", tmp_path)
    assert done.returncode == 0, done.stderr
    # The last 100 ns start 14 tau after the start: the decay is under 1e-6 of its step there.
    assert figures["idq_ma"] == pytest.approx(make_cases.BIAS_IDQ_MA, abs=1e-4)
    assert figures["idrv_ma"] == pytest.approx(make_cases.BIAS_IDRV_MA, abs=1e-9)
    assert figures["icell_ma"] == pytest.approx(make_cases.BIAS_IDQ_MA - make_cases.BIAS_IDRV_MA, abs=1e-4)
    assert figures["vgb_v"] == pytest.approx(make_cases.BIAS_VGB, abs=1e-5)
    assert figures["vcas_v"] == pytest.approx(make_cases.BIAS_VCAS, abs=1e-9)


@pytest.mark.parametrize("options, words", [
    ({"tau": 150e-9}, ("not settled", "isup")),
    ({"span": 150e-9}, ("150 ns", "200 ns")),
    ({"swap": ("isup", "idrv")}, ("idrv", "more than isup")),
    ({"swap": ("vsup", "vgb")}, ("vsup", "not a supply")),
    ({"ripple": 0.05}, ("xdut.vgb", "swings", "p-p")),
    ({"gate_drift": 0.02}, ("not settled", "xdut.vgb")),
])
def test_refused(tmp_path, options, words):
    make_cases.bias_case(tmp_path, **options)
    done, figures = run_measure("bias", tmp_path)
    assert_refused(done, figures, *words)
