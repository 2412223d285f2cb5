"""Shared plumbing of the measures: the refusal, the band, and the figure lines.

A measure either prints every figure of its bench, each as `name = value`, or refuses: then it prints
no figure at all, one line `error: ...` on stderr, and exits non-zero. The sign-off tool reads any
line `name = number` as a figure, and it merges stderr into stdout; so every other line printed,
warnings and tracebacks too, starts with `#` (a warning's echo of its source line, `x = ...`, would
otherwise read as a figure).
"""

import argparse
import math
import os
import sys
import traceback
import warnings


class MeasureError(Exception):
    """A record, netlist or request that the measure cannot trust, with the reason in words."""


def band_mhz(given):
    """The band in MHz: --band if given, else $SIGNOFF_BAND (the sign-off tool sets it)."""
    text = given if given is not None else os.environ.get("SIGNOFF_BAND")
    if text is None or str(text).strip() == "":
        raise MeasureError("no band: give --band MHZ or set SIGNOFF_BAND")
    try:
        band = float(text)
    except ValueError:
        raise MeasureError(f"band {text!r} is not a number of MHz") from None
    if not math.isfinite(band) or band <= 0:
        raise MeasureError(f"band {text!r} is not a positive number of MHz")
    return band


def parser(description, band=True):
    """The common command line: RUN_DIR, the folder where ngspice ran, and the band."""
    p = argparse.ArgumentParser(description=description)
    p.add_argument("run_dir", metavar="RUN_DIR", help="the folder where ngspice ran")
    if band:
        p.add_argument("--band", help="band in MHz (default: $SIGNOFF_BAND)")
    return p


def figure_lines(figures):
    """`name = value` lines; a figure that is not a finite number is a refusal, never a printed nan."""
    lines = []
    for name, value in figures.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"figure {name} came out as {value!r}")
        lines.append(f"{name} = {value:.9g}")
    return lines


def run(measure):
    """Run measure() -> (figures, comments); print them all, or refuse with nothing on stdout."""
    try:
        with warnings.catch_warnings(record=True) as caught:
            warnings.simplefilter("always")
            figures, comments = measure()
        lines = figure_lines(figures)
    except MeasureError as error:
        refuse(str(error))
    except Exception as error:     # a fault of the measure itself: no figure, and no bare traceback
        for line in traceback.format_exc().splitlines():
            print("# " + line, file=sys.stderr)
        refuse(f"internal fault of the measure: {type(error).__name__}: {error}", code=3)
    comments = comments + [f"warning: {w.category.__name__}: {w.message}" for w in caught]
    for comment in comments:
        print("# " + " ".join(comment.split()))
    for line in lines:
        print(line)


def refuse(message, code=2):
    print("error: " + " ".join(message.split()), file=sys.stderr)     # one line, whatever the cause held
    sys.exit(code)
