import re
from pathlib import Path
from . import common

DEFINED = re.compile(r"^\s*(?:\.?(?:meas(?:ure)?\s+\w+|let)\s+|echo\s+\"?)([A-Za-z_]\w*)", re.M | re.I)


def main(env, args):
    if not args.rest:
        raise common.SimError("deck: name a deck, e.g. benches/bias_start.sp")
    deck = Path(args.rest[0])
    text = deck.read_text()
    title, _, body = text.partition("\n")
    full = common.deck_head(env, title.lstrip("* ")) + body
    log = common.run_ngspice(full, env.dir, deck.stem)
    names = {n.lower() for n in DEFINED.findall(body)}
    meas = common.parse_meas(log)
    out = {k: v for k, v in meas.items() if k in names}
    bad = [k for k, v in out.items() if v is None]
    if bad:
        raise common.SimError(f"failed measure(s): {', '.join(sorted(bad))}")
    for k, v in out.items():
        print(f"{k} = {v}")
    return 0
