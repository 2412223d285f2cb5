"""raw: the ngspice raw format, written and read back, the refusals, and ngspice 45's own files."""

import shutil
import subprocess

import numpy as np
import pytest

from mirrortank.common import MeasureError
from mirrortank.raw import read_raw, stable_name, write_raw


def tran(path, binary=True, **extra):
    t = np.linspace(0, 1e-9, 11)
    vectors = [("time", t), ("v(vout)", np.sin(t * 1e9)), ("i(isup)", t + 1), ("v(xdut.x1.n1)", t * 2)]
    vectors += list(extra.items())
    write_raw(path, "synthetic", "Transient Analysis", vectors, binary=binary)
    return t


@pytest.mark.parametrize("binary", [True, False])
def test_round_trip_real(tmp_path, binary):
    t = tran(tmp_path / "a.raw", binary)
    plot = read_raw(tmp_path / "a.raw")
    assert plot.names == ["time", "v(vout)", "i(isup)", "v(xdut.x1.n1)"]
    assert plot.types == ["time", "voltage", "current", "voltage"]
    assert np.array_equal(plot.time(), t)
    assert np.allclose(plot.vector("vout"), np.sin(t * 1e9), rtol=1e-14)
    assert np.allclose(plot.vector("isup"), t + 1)
    assert np.allclose(plot.voltage("xdut.x1.n1"), t * 2)
    assert plot.voltage("isup") is None           # a current is no node voltage


@pytest.mark.parametrize("binary", [True, False])
def test_round_trip_complex(tmp_path, binary):
    f = np.geomspace(1e6, 1e9, 7)
    write_raw(tmp_path / "b.raw", "synthetic", "AC Analysis",
              [("frequency", f.astype(complex)), ("s11", "s-param", 0.1 + 0.2j * f / 1e9)], binary=binary)
    plot = read_raw(tmp_path / "b.raw")
    assert plot.complex and np.array_equal(plot.frequency(), f)
    assert np.allclose(plot.vector("s11"), 0.1 + 0.2j * f / 1e9, rtol=1e-14)
    with pytest.raises(MeasureError, match="not a transient"):
        plot.time()


def test_size_is_exact(tmp_path):
    tran(tmp_path / "a.raw")
    blob = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "short.raw").write_bytes(blob[:-1])
    with pytest.raises(MeasureError, match="truncated"):
        read_raw(tmp_path / "short.raw")
    (tmp_path / "long.raw").write_bytes(blob + b"\0")
    with pytest.raises(MeasureError, match="oversized"):
        read_raw(tmp_path / "long.raw")
    (tmp_path / "two.raw").write_bytes(blob + blob)
    with pytest.raises(MeasureError, match="more than one plot"):
        read_raw(tmp_path / "two.raw")
    (tmp_path / "head.raw").write_bytes(blob[:60])
    with pytest.raises(MeasureError, match="truncated in its header"):
        read_raw(tmp_path / "head.raw")
    with pytest.raises(MeasureError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")


def test_header_forms_refused(tmp_path):
    tran(tmp_path / "a.raw")
    blob = (tmp_path / "a.raw").read_bytes()
    for old, new, words in ((b"Flags: real", b"Flags: real unpadded", "flags"),
                            (b"No. Points: 11", b"No. Points: 1x", "whole number"),
                            (b"Plotname:", b"Dimensions: 3\nPlotname:", "Dimensions")):
        (tmp_path / "b.raw").write_bytes(blob.replace(old, new))
        with pytest.raises(MeasureError, match=words):
            read_raw(tmp_path / "b.raw")


def test_nan_and_time(tmp_path):
    t = np.linspace(0, 1e-9, 11)
    bad = np.ones(11)
    bad[3] = np.inf
    write_raw(tmp_path / "a.raw", "synthetic", "Transient Analysis", [("time", t), ("v(x)", bad)])
    with pytest.raises(MeasureError, match=r"NaN or inf in v\(x\)"):
        read_raw(tmp_path / "a.raw")
    t[5] = t[3]
    write_raw(tmp_path / "b.raw", "synthetic", "Transient Analysis", [("time", t), ("v(x)", t)])
    with pytest.raises(MeasureError, match="time goes back"):
        read_raw(tmp_path / "b.raw").time()


def test_names(tmp_path):
    assert stable_name("V(XDUT.X1.N1)") == "xdut.x1.n1" and stable_name("s11") == "s11"
    t = np.linspace(0, 1, 3)
    write_raw(tmp_path / "a.raw", "synthetic", "Transient Analysis", [("time", t), ("v(vin)", t), ("i(vin)", t)])
    plot = read_raw(tmp_path / "a.raw")
    with pytest.raises(MeasureError, match="ambiguous"):
        plot.vector("vin")
    assert plot.vector("i(vin)") is not None and plot.voltage("vin") is not None
    with pytest.raises(MeasureError, match="missing vectors vout, isup"):
        plot.require(["vout", "isup", "i(vin)"])


NGSPICE_DECK = """* raw format check
.subckt inner a b
r1 a n1 1k
c1 n1 b 1p
.ends
vin in 0 dc 0 sin(0 1 100meg) ac 1
xdut in 0 inner
rl in 0 50
.save v(in) v(xdut.n1) i(vin)
.control
set num_threads=1
set filetype=binary
tran 0.1n 20n
let vout = v(in)
let isup = -i(vin)
write tran.raw vout isup v(xdut.n1)
write all.raw
ac dec 5 1meg 1g
let zd = v(xdut.n1)
write ac.raw zd
.endc
.end
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_ngspice_files(tmp_path):
    (tmp_path / "deck.sp").write_text(NGSPICE_DECK)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    plot = read_raw(tmp_path / "tran.raw")
    assert plot.names == ["time", "v(vout)", "i(isup)", "v(xdut.n1)"]
    assert plot.voltage("xdut.n1") is not None and plot.time()[-1] == pytest.approx(20e-9)
    assert np.allclose(plot.vector("isup"), -read_raw(tmp_path / "all.raw").vector("i(vin)"))
    every = read_raw(tmp_path / "all.raw")     # only what .save kept, and the let vectors
    assert set(every.names) == {"time", "v(in)", "v(xdut.n1)", "i(vin)", "v(vout)", "i(isup)"}
    ac = read_raw(tmp_path / "ac.raw")
    assert ac.complex and ac.names == ["frequency", "v(zd)"] and len(ac.frequency()) == 16
