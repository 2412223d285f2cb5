"""The datasheet's main curves, drawn from the records of the last full sign-off run.

    python3 tools/plots.py [RUN]      RUN: build/signoff/mirrortank (the default), where
                                      `signoff run signoff/mirrortank.toml` leaves spec/BENCH/POINT/

Writes doc/img/zd_tt.png (drain impedance in each band), doc/img/pa_tt_900.png (drain, gate and port
waveforms over the last two cycles), doc/img/wake_tt_900.png (the per-cycle output envelope through
wake-up and power-down) and doc/img/pout_pae_corners.png (output power and PAE in each band at each
corner, from the run's spec/values.csv) and doc/img/mismatch.png (stress and delivered power over the
VSWR 3:1 load's eight phases at the fast corners, rows stress_mismatch and pout_mismatch). Each plot's title names the run and the corner it comes from. The PNGs are
committed with this generator; rerun it after a run that moves the figures (needs matplotlib).
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from mirrortank.raw import read_raw  # noqa: E402
from mirrortank.wake import envelope  # noqa: E402

OUT = ROOT / "doc" / "img"
RUN_NAME = "signoff run signoff/mirrortank.toml"


def zd_plot(run):
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for band in (700, 900, 1200):
        plot = read_raw(run / "spec" / "zd" / f"tt_band_{band}" / "zd.raw")
        f = plot.frequency()
        z = np.abs(plot.vector("zd"))
        ax.semilogy(f / 1e9, z, label=f"{band} MHz")
        ax.plot([band * n / 1e3 for n in (1, 2, 3)], np.interp([band * n * 1e6 for n in (1, 2, 3)], f, z),
                "k.", ms=5)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("|Zd| (ohm)")
    ax.set_title(f"Drain impedance, amplifier active, tt (zd bench, {RUN_NAME})", fontsize=8)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(OUT / "zd_tt.png")
    plt.close(fig)


def pa_plot(run, band=900):
    plot = read_raw(run / "spec" / "pa" / f"tt_band_{band}" / "pa.raw")
    t = plot.time()
    keep = t >= t[-1] - 2 / (band * 1e6)
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for name, label in (("v(xdut.drain)", "drain"), ("v(xdut.vgb)", "gate (vgb)"), ("vout", "port (50 ohm)"),
                        ("v(xdut.drv_out)", "driver output")):
        ax.plot((t[keep] - t[keep][0]) * 1e9, plot.vector(name)[keep], label=label, lw=1)
    ax.set_xlabel("time (ns), last two cycles of the run")
    ax.set_ylabel("V")
    ax.set_title(f"Full drive, {band} MHz, tt (pa bench, {RUN_NAME})", fontsize=8)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(OUT / f"pa_tt_{band}.png")
    plt.close(fig)


def wake_plot(run, band=900):
    plot = read_raw(run / "spec" / "wake" / f"tt_band_{band}" / "wake.raw")
    t = plot.time()
    starts, amp = envelope(t, plot.vector("vout", "voltage"), band * 1e6)
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    ax.plot(starts * 1e6, amp, lw=1, label="output envelope (per cycle)")
    ax.plot(t * 1e6, plot.vector("ven", "voltage"), lw=1, label="en")
    ax.plot(t * 1e6, plot.vector("v(drv_en)"), lw=1, label="drv_en (sequencer)")
    ax.set_xlabel("time (us)")
    ax.set_ylabel("V")
    ax.set_title(f"Wake-up and power-down, {band} MHz, tt (wake bench, {RUN_NAME})", fontsize=8)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(OUT / f"wake_tt_{band}.png")
    plt.close(fig)


def corners_plot(run):
    import csv
    corners = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
    got = {}
    with open(run / "spec" / "values.csv") as f:
        for r in csv.DictReader(f):
            if r["row"] in {f"{k}_{b}" for k in ("psat", "pae") for b in (700, 900, 1200)}:
                got[(r["row"], r["where"].split()[0])] = float(r["value"])
    fig, axs = plt.subplots(1, 2, figsize=(8.0, 3.2), dpi=100)
    x = np.arange(len(corners))
    for ax, kind, limit, unit in ((axs[0], "psat", 16.0, "Pout (dBm)"), (axs[1], "pae", 20.0, "PAE (%)")):
        for i, band in enumerate((700, 900, 1200)):
            vals = [got.get((f"{kind}_{band}", c), np.nan) for c in corners]
            if any(np.isnan(vals)):
                raise SystemExit(f"plots: the run has no {kind}_{band} at every corner")
            ax.bar(x + (i - 1) * 0.27, vals, width=0.27, label=f"{band} MHz")
        ax.axhline(limit, color="k", lw=0.8, ls="--")
        ax.set_xticks(x, corners, fontsize=8)
        ax.set_ylabel(unit)
        ax.set_ylim(limit * 0.6, None)
    axs[0].legend(fontsize=7)
    fig.suptitle(f"Output power and PAE at full drive over the corners ({RUN_NAME})", fontsize=8)
    fig.tight_layout()
    fig.savefig(OUT / "pout_pae_corners.png")
    plt.close(fig)


def mismatch_plot(run):
    import csv
    import re
    got = {}
    with open(run / "spec" / "values.csv") as f:
        for r in csv.DictReader(f):
            if r["row"] in ("stress_mismatch", "pout_mismatch"):
                band = re.search(r"band=([0-9.]+)", r["where"])
                ph = re.search(r"ph=([0-9.]+)", r["where"])
                if not (band and ph):
                    raise SystemExit(f"plots: {r['row']} at '{r['where']}' names no band or phase")
                key = (r["where"].split()[0], int(float(band.group(1))))
                got.setdefault((r["row"], key), {})[int(float(ph.group(1)))] = float(r["value"])
    pairs = [(c, b) for c in ("ff_cold", "ff_hot") for b in (900, 1200)]
    fig, axs = plt.subplots(1, 2, figsize=(8.0, 3.2), dpi=100)
    for ax, row, limit, unit in ((axs[0], "stress_mismatch", 1.0, "stress (of the ratings)"),
                                 (axs[1], "pout_mismatch", 16.0, "delivered power (dBm)")):
        for corner, band in pairs:
            pts = got.get((row, (corner, band)), {})
            if sorted(pts) != list(range(8)):
                raise SystemExit(f"plots: the run has not {row} at all eight phases at {corner} {band} MHz")
            # The line turns the load's reflection by -2 x (ph + 1) x 22.5 degrees.
            xy = sorted(((-45 * (k + 1)) % 360, pts[k]) for k in range(8))
            ax.plot([x for x, _ in xy], [y for _, y in xy], "o-", ms=3, lw=1, label=f"{corner} {band} MHz")
        ax.axhline(limit, color="k", lw=0.8, ls="--")
        ax.set_xlabel("reflection phase at the port (deg)")
        ax.set_ylabel(unit)
        ax.grid(True, lw=0.3)
    axs[0].legend(fontsize=7)
    fig.suptitle(f"Full drive into a VSWR 3:1 load (mismatch bench, {RUN_NAME})", fontsize=8)
    fig.tight_layout()
    fig.savefig(OUT / "mismatch.png")
    plt.close(fig)


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "mirrortank"
    OUT.mkdir(parents=True, exist_ok=True)
    zd_plot(run)
    pa_plot(run)
    wake_plot(run)
    corners_plot(run)
    mismatch_plot(run)
    print(f"# wrote {', '.join(p.name for p in sorted(OUT.glob('*.png')))} from {run}")


if __name__ == "__main__":
    main()
