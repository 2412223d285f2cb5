"""wake: an envelope set cycle by cycle, with a known last cycle outside +-1 dB."""

import math

import pytest

import make_cases
from make_cases import CASES, WAKE_PER, assert_refused, run_measure
from mirrortank import wake
from mirrortank.common import MeasureError
from mirrortank.raw import read_raw

T = 1 / 900e6


STRESS = max(2.0 / 10.5, 1.8 / 5, (1.8 + 2.0 * 10 ** (1.3 / 20)) / 5)
FULL = {"gate": True, "fall_cycle": 240, "total": 251}


def test_known_settling_time():
    figures, _ = wake.measure(read_raw(CASES / "wake_known" / "wake.raw"), 900e6)
    # Cycle 17 overshoots by 1.3 dB and is the last outside: wake ends with it, at 18 T.
    assert figures["wake_us"] == pytest.approx((18 - make_cases.WAKE_RISE_CYCLES) * T * 1e6, rel=1e-8)
    assert figures["wake_us"] == pytest.approx(make_cases.WAKE_US_900, rel=1e-8)


def test_named_case_lacks_the_gate():
    # The named case holds only vout and ven (it stays small): the bench's measure refuses it, naming drv_en.
    done, figures = run_measure("wake", CASES / "wake_known")
    assert_refused(done, figures, "drv_en")


@pytest.mark.parametrize("band, soff", [("900", make_cases.WAKE_XB_MV), ("1200", make_cases.WAKE_XA_MV), ("700", None)])
def test_every_figure(tmp_path, band, soff):
    """wake_us, and the gate step (R13) and the off nodes (R11), known by construction, in each band."""
    make_cases.wake_case(tmp_path, band=float(band), **FULL)
    done, figures = run_measure("wake", tmp_path, band=band)
    assert done.returncode == 0, done.stderr
    f0 = float(band) * 1e6
    assert figures["wake_us"] == pytest.approx((18 - make_cases.WAKE_RISE_CYCLES) / f0 * 1e6, rel=1e-8)
    assert figures["stress"] == pytest.approx(STRESS, rel=1e-3)
    # Cycle 14 is the largest excursion inside the 150 ns; cycles 10 (before drv_en) and 195 (after) are not.
    assert figures["gate_step_mv"] == pytest.approx(make_cases.WAKE_GATE_STEP_MV, abs=1e-6)
    if soff is None:
        assert "soff_err_mv" not in figures
        assert "no bit of the secondary is off at 700 MHz" in done.stdout
    else:
        # The cycle mean, not the instant: the feedthrough (0.3 V peak) would move the instant by up to 300 mV.
        assert figures["soff_err_mv"] == pytest.approx(abs(soff), abs=1e-6)


def test_gate_window_edge(tmp_path):
    # An excursion in the last cycle that starts inside the 150 ns counts; the next cycle's does not.
    t_drv_cycles = (make_cases.WAKE_DRV_SAMPLE + 0.5) / WAKE_PER
    last_inside = int(math.ceil(t_drv_cycles + 150e-9 * 900e6)) - 1
    for cycle, step in ((last_inside, 250.0), (last_inside + 1, 0.0)):
        make_cases.wake_case(tmp_path, gate_mv={cycle: 250.0}, **FULL)
        done, figures = run_measure("wake", tmp_path)
        assert figures["gate_step_mv"] == pytest.approx(step, abs=1e-6), cycle


@pytest.mark.parametrize("options, band, words", [
    ({"gate_tail_mv": 3.0}, "900", ("not settled", "vgb")),
    ({"fall_cycle": 150, "total": 161}, "900", ("150 ns after drv_en", "settled window")),
    ({"drv_sample": 5 * WAKE_PER}, "900", ("drv_en is already high",)),
    ({"drv_sample": 300 * WAKE_PER}, "900", ("drv_en never rises",)),
    ({"banks": (1.8, 0.0)}, "1200", ("bank_a", "off at 1200 MHz", "not the band asked")),
    ({"banks": (1.8, 1.8)}, "900", ("bank_b", "off at 900 MHz")),
])
def test_gate_and_off_node_refusals(tmp_path, options, band, words):
    make_cases.wake_case(tmp_path, band=float(band), **{**FULL, **options})
    done, figures = run_measure("wake", tmp_path, band=band)
    assert_refused(done, figures, *words)


def test_long_burst(tmp_path):
    """--long: wake_us and on_us from a burst of over 10 us (100 MHz keeps the record short)."""
    make_cases.wake_case(tmp_path, band=100.0, gate=True, fall_cycle=1100, total=1111)
    done, figures = run_measure("wake", tmp_path, "--long", band="100")
    assert done.returncode == 0, done.stderr
    assert set(figures) == {"wake_us", "on_us"}
    assert figures["wake_us"] == pytest.approx((18 - make_cases.WAKE_RISE_CYCLES) / 100e6 * 1e6, rel=1e-8)
    t_drv = (make_cases.WAKE_DRV_SAMPLE + 0.5) / (WAKE_PER * 100e6)
    t_fall = (1100 * WAKE_PER + 32.5) / (WAKE_PER * 100e6)
    assert figures["on_us"] == pytest.approx((t_fall - t_drv) * 1e6, rel=1e-9)


def test_long_burst_too_short(tmp_path):
    make_cases.wake_case(tmp_path, band=100.0, gate=True, fall_cycle=900, total=911)
    done, figures = run_measure("wake", tmp_path, "--long", band="100")
    assert_refused(done, figures, "ON state lasts", "10 us")


def test_long_burst_accepts_t25_only(tmp_path):
    make_cases.wake_case(tmp_path, band=100.0, gate=True, fall_cycle=1100, total=1111)
    plot = read_raw(tmp_path / "wake.raw")
    plot.data = plot.data[::2]     # 32 points a cycle: refused by the wake bench, taken by the long one
    with pytest.raises(MeasureError, match="T/50"):
        wake.measure(plot, 100e6)
    assert wake.measure(plot, 100e6, long=True)[0]["wake_us"] > 0
    plot.data = plot.data[::2]     # 16 points a cycle: refused by both
    with pytest.raises(MeasureError, match="T/25"):
        wake.measure(plot, 100e6, long=True)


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
