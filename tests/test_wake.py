"""wake: an envelope set cycle by cycle, with a known last cycle outside +-1 dB."""

import pytest

import make_cases
from make_cases import CASES, WAKE_PER, assert_refused, run_measure
from mirrortank import wake
from mirrortank.common import MeasureError
from mirrortank.raw import read_raw

T = 1 / 900e6


def test_known_settling_time():
    done, figures = run_measure("wake", CASES / "wake_known")
    assert done.returncode == 0, done.stderr
    # Cycle 17 overshoots by 1.3 dB and is the last outside: wake ends with it, at 18 T.
    assert figures["wake_us"] == pytest.approx((18 - make_cases.WAKE_RISE_CYCLES) * T * 1e6, rel=1e-8)
    assert figures["wake_us"] == pytest.approx(make_cases.WAKE_US_900, rel=1e-8)
    assert figures["stress"] == pytest.approx(max(2.0 / 10.5, 1.8 / 5, (1.8 + 2.0 * 10 ** (1.3 / 20)) / 5), rel=1e-3)


def test_envelope_is_the_cycle_amplitude():
    plot = read_raw(CASES / "wake_known" / "wake.raw")
    starts, amp = wake.envelope(plot.time(), plot.vector("vout"), 900e6)
    assert len(starts) == 76
    assert amp[30] == pytest.approx(make_cases.WAKE_AMP, rel=1e-8)
    assert amp[17] == pytest.approx(make_cases.WAKE_AMP * 10 ** (1.3 / 20), rel=1e-8)
    assert amp[5] == 0


def test_within_the_first_cycle(tmp_path):
    # The output is in band from the cycle that straddles the rise: wake is that cycle's end, never 0.
    make_cases.wake_case(tmp_path, straddle_db=0.0, steps_db=[])
    figures, comments = wake.measure(read_raw(tmp_path / "wake.raw"), 900e6)
    assert figures["wake_us"] == pytest.approx((11 - make_cases.WAKE_RISE_CYCLES) * T * 1e6, rel=1e-8)
    assert 0 < figures["wake_us"] <= T * 1e6
    assert "bounds" in comments[0]


@pytest.mark.parametrize("options, words", [
    ({"before_db": 0.0, "straddle_db": 0.0, "steps_db": []}, ("already within 1 dB", "before en")),
    ({"no_fall": True}, ("never falls",)),
    ({"wobble_db": 0.15}, ("not settled", "spans 0.3")),
    ({"fall_cycle": 45}, ("whole cycles between", "40")),
])
def test_refused(tmp_path, options, words):
    make_cases.wake_case(tmp_path, **options)
    done, figures = run_measure("wake", tmp_path)
    assert_refused(done, figures, *words)


def test_coarse_steps_refused(tmp_path):
    make_cases.wake_case(tmp_path)
    plot = read_raw(tmp_path / "wake.raw")
    plot.data = plot.data[::2]     # WAKE_PER / 2 = 32 points a cycle, coarser than T/50
    assert WAKE_PER // 2 < 50
    with pytest.raises(MeasureError, match="T/50"):
        wake.measure(plot, 900e6)
