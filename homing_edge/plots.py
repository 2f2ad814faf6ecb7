# ============================================================================
# plots.py : plots of doc/ from converter bench runs
# ============================================================================
"""Writes the plots of doc/ from bench runs.

    python3 -m homing_edge.plots [cycles.csv] [label]
    python3 -m homing_edge.plots corners [spec/converter folder] [label]
    python3 -m homing_edge.plots model [spec/model/tt folder] [label]

The first writes doc/skew_per_cycle.png from a converter run, by default the
stand-alone typical run of `make converter`. The second writes
doc/skew_corners.png from the converter runs of a sign-off, and the third
doc/delay_curve.png and doc/model_startup.png from a model bench run, by
default those of the last `signoff run signoff/homing_edge.toml`.
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent


def pyplot():
    """matplotlib's pyplot without a display."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def skew_per_cycle(csv, label, out):
    plt = pyplot()

    # the first cycle starts the IP from zero and is left out
    data = np.genfromtxt(csv, delimiter=",", names=True)[1:]
    cycle = data["cycle"]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    top.plot(cycle, data["lead_on_ns"], "o-", ms=3, label="turn-on")
    top.plot(cycle, data["lead_off_ns"], "s-", ms=3, label="turn-off")
    top.axhline(0, color="0.6", lw=0.8)
    top.axvline(0.5, color="0.6", lw=0.8, ls="--")
    top.set_ylabel("S4 lead (ns)")
    top.legend(loc="upper right", fontsize=8)
    top.set_title(label, fontsize=9)
    bottom.plot(cycle, data["qcop_nc"], "o-", ms=3, color="C2")
    bottom.axhline(2.5, color="C3", lw=0.8, ls=":")
    bottom.axhline(-2.5, color="C3", lw=0.8, ls=":")
    bottom.axvline(0.5, color="0.6", lw=0.8, ls="--")
    bottom.set_ylabel("C_OP charge (nC)")
    bottom.set_xlabel("cycle after release")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


CORNER_RUNS = (("tt", "tt"), ("ss_cold", "ss_cold"), ("ff_hot", "ff_hot"))


def skew_corners(folder, label, out):
    plt = pyplot()

    figure, axes = plt.subplots(3, 1, figsize=(6.4, 6.4), sharex=True)
    for (corner, run), marker in zip(CORNER_RUNS, "o^s"):
        csv = folder / run / "cycles.csv"
        if not csv.exists():
            sys.exit(f"plots: {csv} is missing")
        data = np.genfromtxt(csv, delimiter=",", names=True)[1:]
        for axis, name in zip(axes, ("lead_on_ns", "lead_off_ns", "qcop_nc")):
            axis.plot(data["cycle"], data[name], marker + "-", ms=3, label=corner)
    for axis, text in zip(axes, ("turn-on lead (ns)", "turn-off lead (ns)", "C_OP charge (nC)")):
        axis.axhline(0, color="0.6", lw=0.8)
        axis.axvline(0.5, color="0.6", lw=0.8, ls="--")
        axis.set_ylabel(text)
    axes[2].axhline(2.5, color="C3", lw=0.8, ls=":")
    axes[2].axhline(-2.5, color="C3", lw=0.8, ls=":")
    axes[0].legend(loc="upper right", fontsize=8)
    axes[0].set_title(label, fontsize=9)
    axes[2].set_xlabel("cycle after release")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def delay_curve(run_log, label, out):
    plt = pyplot()

    points = [[float(word) for word in line.split()[1:]]
              for line in run_log.read_text().splitlines() if line.startswith("delay_point")]
    if len(points) < 20:
        sys.exit(f"plots: {run_log} holds {len(points)} delay points")
    table = np.array(points)
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.plot(table[:, 0], table[:, 1], "o-", ms=2, label="rising edge (V_ON)")
    axis.plot(table[:, 0], table[:, 2], "s-", ms=2, label="falling edge (V_OFF)")
    axis.set_xlabel("control voltage (V)")
    axis.set_ylabel("command delay (ns)")
    axis.legend(loc="upper left", fontsize=8)
    axis.set_title(label, fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def model_startup(csv, label, out):
    plt = pyplot()

    data = np.genfromtxt(csv, delimiter=",", names=True)
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for edge, marker in (("on", "o"), ("off", "s")):
        axis.plot(data["cycle"], data[f"transistor_lead_{edge}_ns"], marker, ms=4, mfc="none",
                  label=f"turn-{edge}, transistors")
        axis.plot(data["cycle"], data[f"model_lead_{edge}_ns"], "-", lw=1.2,
                  label=f"turn-{edge}, model")
    axis.axhline(0, color="0.6", lw=0.8)
    axis.set_xlabel("cycle after release")
    axis.set_ylabel("S4 lead (ns)")
    axis.legend(loc="upper right", fontsize=8)
    axis.set_title(label, fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main():
    if len(sys.argv) > 1 and sys.argv[1] == "model":
        folder = Path(sys.argv[2]) if len(sys.argv) > 2 else (
            ROOT / "build" / "signoff" / "homing_edge" / "spec" / "model" / "tt")
        label = sys.argv[3] if len(sys.argv) > 3 else "model bench, signoff run, tt"
        for path in (folder / "model_vcdl" / "run.log", folder / "model_cycles.csv"):
            if not path.exists():
                sys.exit(f"plots: {path} is missing")
        delay_curve(folder / "model_vcdl" / "run.log", label, ROOT / "doc" / "delay_curve.png")
        model_startup(folder / "model_cycles.csv", label, ROOT / "doc" / "model_startup.png")
        return
    if len(sys.argv) > 1 and sys.argv[1] == "corners":
        folder = Path(sys.argv[2]) if len(sys.argv) > 2 else (
            ROOT / "build" / "signoff" / "homing_edge" / "spec" / "converter")
        label = sys.argv[3] if len(sys.argv) > 3 else "converter bench, signoff run, 100 mA"
        skew_corners(folder, label, ROOT / "doc" / "skew_corners.png")
        return
    csv = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "converter_tt" / "cycles.csv"
    label = sys.argv[2] if len(sys.argv) > 2 else "converter bench, schematic, tt, 3.7 V, 100 mA"
    if not csv.exists():
        sys.exit(f"plots: {csv} is missing; run the converter bench first")
    skew_per_cycle(csv, label, ROOT / "doc" / "skew_per_cycle.png")


if __name__ == "__main__":
    main()
