#!/usr/bin/env python3
"""Lock transient plot from a loop run's waveform (loop.dat in the run folder).

    python3 scripts/plot_lock.py RUN_FOLDER "caption" [OUT.png]
"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from qlk import loop, measure  # noqa: E402

OUT = Path(__file__).resolve().parents[1] / "doc" / "plots" / "lock_transient.png"


def main():
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    run = Path(sys.argv[1])
    caption = sys.argv[2] if len(sys.argv) > 2 else run.name
    out = Path(sys.argv[3]) if len(sys.argv) > 3 else OUT
    rec = loop.read_record(run / "loop.dat")
    t = rec["time"]
    vdd = float(np.max(rec["v(refck)"]))
    c = loop.cycles(rec, vdd)
    tr = (c["ref"] - c["release"]) * 1e9
    keep = t >= c["release"] - 4e-9
    fig, ax = plt.subplots(4, 1, figsize=(7, 7.5), sharex=True,
                           gridspec_kw={"height_ratios": [3, 2, 2, 1.2]})
    ax[0].plot(tr, c["error"] * 1e12, ".-", ms=3, lw=0.8, label="each cycle")
    ok = np.isfinite(c["error"])
    if np.sum(ok) >= 8:
        ax[0].plot(tr[ok][7:], measure.averaged(c["error"][ok], 8) * 1e12, lw=0.8, color="C3",
                   label="8-cycle mean")
    ax[0].legend(fontsize=7, loc="best")
    window = tr[-min(loop.WINDOW_CYCLES, len(tr))]
    for a in ax:
        a.axvspan(window, tr[-1] + 4, color="0.92", zorder=0)
        a.grid(alpha=0.3)
    ax[0].axhline(0, color="k", lw=0.5)
    ax[0].set_ylabel("phase error (ps)\nDIV_I - REF_I")
    ax[1].plot((t[keep] - c["release"]) * 1e9, (rec["v(xpll.vctrl)"][keep] - rec["v(xpll.vref_lf)"][keep]) * 1e3,
               lw=0.4)
    ax[1].set_ylabel("VCTRL - VREF_LF\n(mV)")
    ax[2].step(tr, c["fine"], where="post", lw=0.8)
    if len(tr) >= 8:
        ax[2].plot(tr[7:], measure.averaged(c["fine"], 8), lw=0.8, color="C3", label="8-cycle mean")
    ax[2].legend(fontsize=7, loc="best")
    ax[2].set_ylabel("fine code")
    ax[3].step(tr, c["level"], where="post", lw=0.8)
    ax[3].set_ylabel("step level")
    ax[3].set_ylim(-0.5, 8.5)
    ax[3].set_yticks([0, 4, 8])
    ax[3].set_xlabel("time after the release (ns); shaded: the 32-cycle window")
    fig.suptitle(f"meiri-quadlock lock transient: {caption}", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    print(out)


if __name__ == "__main__":
    main()
