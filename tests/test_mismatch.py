"""mismatch: the power into the line and the port's impedance from a synthetic record, and the refusals.

The records are written here into the test's temporary folder by make_cases' writer (synthetic, not a
simulation): vout = V1 cos(w t), iport = (V1 / |Z|) cos(w t - angle Z), steps between T/200 and T/300.
"""

import math

import numpy as np
import pytest

import make_cases
from mirrortank import mismatch
from mirrortank.common import MeasureError
from mirrortank.raw import read_raw

F0 = 900e6


def record(folder, z=complex(150, 0), pout_dbm=15.5, sign=1.0, cycles=42.3, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(1 / 300, 1 / 200, int(cycles * 260)) / F0
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t <= cycles / F0]
    w = 2 * np.pi * F0
    # Delivered P = |V1|^2 cos(angle) / (2 |Z|): the amplitude that gives pout_dbm.
    v1 = math.sqrt(2 * abs(z) * 10 ** (pout_dbm / 10) * 1e-3 / math.cos(np.angle(z)))
    vectors = [
        ("time", t),
        ("v(vout)", v1 * np.cos(w * t) + 1e-3),
        ("i(iport)", sign * v1 / abs(z) * np.cos(w * t - np.angle(z))),
        ("v(vsup)", np.full_like(t, 3.3)),
        ("i(isup)", np.full_like(t, 0.1)),
        ("v(vsupd)", np.full_like(t, 1.8)),
        ("i(isupd)", np.full_like(t, 1e-3)),
    ]
    make_cases._raw(folder / "mismatch.raw", f"mismatch at {F0 / 1e6:g} MHz into {z} ohm", "Transient Analysis",
                    vectors)
    return read_raw(folder / "mismatch.raw")


@pytest.mark.parametrize("z", [complex(150, 0), complex(16.667, 0), complex(30, 40), complex(50, -70)])
def test_power_and_impedance(tmp_path, z):
    """Delivered power within 0.01 dB and |Z| within 0.5 %, resistive and reactive loads of a 3:1 circle."""
    figures, _ = mismatch.measure(record(tmp_path, z=z), F0)
    assert figures["pout_dbm"] == pytest.approx(15.5, abs=0.01)
    assert figures["zport_ohm"] == pytest.approx(abs(z), rel=5e-3)
    assert figures["pdc_mw"] == pytest.approx(3.3 * 100 + 1.8 * 1, rel=1e-3)


def test_reversed_probe_refused(tmp_path):
    with pytest.raises(MeasureError, match="not positive"):
        mismatch.measure(record(tmp_path, sign=-1.0), F0)


def test_load_outside_the_circle_refused(tmp_path):
    """300 ohm is no 3:1 mismatch of 50 ohm: the bench's line or load is not what it should be."""
    with pytest.raises(MeasureError, match="3:1"):
        mismatch.measure(record(tmp_path, z=complex(300, 0)), F0)


def test_too_few_cycles_refused(tmp_path):
    with pytest.raises(MeasureError, match="whole cycles"):
        mismatch.measure(record(tmp_path, cycles=39.5), F0)
