# ============================================================================
# plots.py : plots of doc/ from converter bench runs
# ============================================================================
"""Writes doc/skew_per_cycle.png from a converter run's cycles.csv.

    python3 -m homing_edge.plots [cycles.csv] [label]

The default is the stand-alone typical run of `make converter`.
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent


def skew_per_cycle(csv, label, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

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


def main():
    csv = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "converter_tt" / "cycles.csv"
    label = sys.argv[2] if len(sys.argv) > 2 else "converter bench, schematic, tt, 3.7 V, 100 mA"
    if not csv.exists():
        sys.exit(f"plots: {csv} is missing; run the converter bench first")
    skew_per_cycle(csv, label, ROOT / "doc" / "skew_per_cycle.png")


if __name__ == "__main__":
    main()
