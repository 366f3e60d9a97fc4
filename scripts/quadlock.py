#!/usr/bin/env python3
import argparse
import importlib
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from qlk import common  # noqa: E402

BENCHES = {"ring": "qlk.ring", "loop": "qlk.loop", "deck": "qlk.deck", "rtl": "qlk.rtl",
           "refpath": "qlk.refpath", "detector": "qlk.detector", "divider": "qlk.divider",
           "comparator": "qlk.comparator", "cosim": "qlk.cosim",
           "model": "qlk.model", "standby": "qlk.model", "buffer": "qlk.buffer",
           "mismatch": "qlk.mismatch", "flow": "qlk.flow"}


def main():
    ap = argparse.ArgumentParser(description="Run one meiri-quadlock bench, under signoff or at a corner of its own (build/dev/).")
    ap.add_argument("bench", choices=sorted(BENCHES))
    ap.add_argument("rest", nargs="*")
    ap.add_argument("--corner", help="tt, ss or ff: run outside signoff at this corner")
    ap.add_argument("--temp", type=float, help="temperature (outside signoff)")
    ap.add_argument("--ndiv", type=int, help="28 or 32 (outside signoff)")
    ap.add_argument("--behav", action="store_true", help="loop: behavioural stand-ins (spice/behav)")
    a = ap.parse_args()
    if a.ndiv is not None and a.ndiv not in (28, 32):
        ap.error(f"N={a.ndiv} is not allowed: N is 28 or 32")
    env = os.environ
    if a.corner is not None or "SIGNOFF_HEADER" not in env:
        corner = a.corner or "tt"
        if corner not in common.corners():
            ap.error(f"CORNER={corner} is not allowed: CORNER is one of {', '.join(common.corners())}")
        name = a.bench if a.bench != "deck" or not a.rest else "deck_" + Path(a.rest[0]).stem
        swap = [r for r in a.rest if r.startswith("swap=")]
        if a.bench == "loop":   # one run folder a run: N, and the swapped cells while designing
            name = f"loop_n{a.ndiv or 32}" + ("_" + swap[0][5:].replace(",", "+") if swap else "") + \
                ("_behav" if a.behav else "")
        env = common.dev_env(corner, name=name, temp=a.temp)
    if a.ndiv is not None:
        env = dict(env, SIGNOFF_NDIV=str(a.ndiv))
    mod = importlib.import_module(BENCHES[a.bench])
    bench_env = common.Env(env)
    try:
        return mod.main(bench_env, a) or 0
    except common.SimError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    finally:
        common.ledger_self(bench_env.dir, f"{a.bench} bench")


if __name__ == "__main__":
    sys.exit(main())
