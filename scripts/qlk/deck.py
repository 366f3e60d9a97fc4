"""Run a plain bench deck outside signoff: header and cells prepended, as signoff supplies them."""
from pathlib import Path
from . import common


def main(env, args):
    if not args.rest:
        raise common.SimError("deck: name a deck, e.g. benches/refpath.sp")
    deck = Path(args.rest[0])
    text = deck.read_text()
    title, _, body = text.partition("\n")
    full = common.deck_head(env, title.lstrip("* ")) + body
    log = common.run_ngspice(full, env.dir, deck.stem)
    for k, v in common.parse_meas(log).items():
        print(f"{k} = {v}")
    return 0
