"""The seq sign-off bench's parsing (mirrortank.seqcheck): what it takes from the Icarus bench and from
SymbiYosys, and what it refuses. The bench and the proof themselves run under signoff (bench seq)."""

import pytest

from mirrortank import seqcheck
from mirrortank.common import MeasureError

GOOD = """checks = 120
model: 90 wakes judged on the envelope, the longest 463.5 ns; 200 power-downs judged
model_wake_ns = 463.500
band changes while active: 0 at the pins, 0 at the banks
failures = 0
band_while_active = 0
seq_signoff_tb done
"""


def test_bench_summary_read():
    assert seqcheck.parse_bench(GOOD) == (0, 0, 463.5)
    failing = "FAIL: x (t = 1 ns, seed 6)\n" + GOOD.replace("failures = 0", "failures = 3").replace(
        "band_while_active = 0", "band_while_active = 7")
    assert seqcheck.parse_bench(failing) == (3, 7, 463.5)


@pytest.mark.parametrize("text", [
    "",                                                              # nothing printed (crash)
    GOOD.replace("seq_signoff_tb done\n", ""),                      # cut short
    GOOD.replace("band_while_active = 0\n", ""),                    # a figure missing
    GOOD.replace("model_wake_ns = 463.500\n", ""),                  # the model's figure missing
    GOOD.replace("463.500", "nan"),                                  # not a time
    GOOD + "failures = 0\n",                                        # two summaries
    GOOD.replace("failures = 0", "failures = -1"),                  # not a count
    "FAIL: x (t = 1 ns, seed 6)\n" + GOOD,                          # a FAIL line but 0 failures
])
def test_bench_summary_refused(text):
    with pytest.raises(MeasureError):
        seqcheck.parse_bench(text)


@pytest.mark.parametrize("text, rc, status", [
    ("SBY 1:00:00 [d] DONE (PASS, rc=0)\n", 0, "PASS"),
    ("SBY 1:00:00 [d] DONE (FAIL, rc=2)\n", 2, "FAIL"),
    ("SBY 1:00:00 [d] DONE (UNKNOWN, rc=1)\n", 1, "UNKNOWN"),
])
def test_proof_verdict_read(text, rc, status):
    assert seqcheck.parse_sby(text, rc) == status


@pytest.mark.parametrize("text, rc", [
    ("", 0),                                      # no verdict printed
    ("SBY [d] DONE (ERROR, rc=16)\n", 16),        # yosys or the solver failed
    ("SBY [d] DONE (PASS, rc=0)\n", 2),           # verdict and exit disagree
    ("SBY [d] DONE (FAIL, rc=2)\n", 0),
])
def test_proof_verdict_refused(text, rc):
    with pytest.raises(MeasureError):
        seqcheck.parse_sby(text, rc)


def test_proof_reads_the_makefile_rtl():
    rtl = seqcheck.seq_rtl(seqcheck.MAKEFILE.read_text())
    assert rtl and all(not f.endswith("_cosim.sv") for f in rtl)
    assert sorted(seqcheck.sby_rtl(seqcheck.SBY.read_text(), seqcheck.SBY.parent, seqcheck.ROOT)) == sorted(rtl)
