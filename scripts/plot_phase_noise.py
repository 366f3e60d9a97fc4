#!/usr/bin/env python3
import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import budget  # noqa: E402
from qlk import common  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

OUT = common.ROOT / "doc" / "plots" / "phase_noise.png"


def main():
    ap = argparse.ArgumentParser(description="Phase noise at the output by source (the jitter budget's "
                                 "estimate): doc/plots/phase_noise.png.")
    ap.add_argument("--corner", default="tt", choices=sorted(budget.TYPED))
    ap.add_argument("--ndiv", type=int, default=32, choices=(28, 32))
    a = ap.parse_args()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=common.ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    env, loop, res = budget.run_corner(a.corner, a.ndiv, name=f"plot_phase_noise_n{a.ndiv}")
    spec = res["spectra"]
    f = spec["frequency"]

    fig, ax = plt.subplots(figsize=(7, 4.4))
    for k in budget.SOURCES:
        ax.semilogx(f, 10 * np.log10(spec[k] / 2 + 1e-30), lw=1.2,
                    label=f"{k.replace('_', '-')}: {res[k + '_ps']:.2f} ps")
    total = sum(spec[k] for k in budget.SOURCES)
    ax.semilogx(f, 10 * np.log10(total / 2), "k", lw=2, label=f"total: {res['total_ps']:.2f} ps rms")
    ax.set_xlim(budget.F_LOW, budget.F_HIGH)
    ax.set_ylim(-160, -70)
    ax.set_xlabel("offset from the carrier (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title(f"phase noise at {a.ndiv * budget.F_REF / 1e9:.1f} GHz by source, estimate "
                 f"({a.corner}, {env.temp:g} C)", fontsize=10)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="lower left")
    fig.text(0.99, 0.01, f"scripts/plot_phase_noise.py at commit {commit}: the budget's estimate "
             f"(build/dev/plot_phase_noise_n{a.ndiv}_{a.corner}_{env.temp:g}), jitter 10 kHz to 100 MHz",
             ha="right", va="bottom", fontsize=6, color="grey")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    OUT.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(OUT, dpi=100)
    print(f"wrote {OUT} from the run in {env.dir} (commit {commit})", file=sys.stderr)
    for k in budget.SOURCES:
        print(f"jitter_{k}_ps = {res[k + '_ps']:.4f}")
    print(f"jitter_rms_ps = {res['total_ps']:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except common.SimError as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
