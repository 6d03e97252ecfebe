"""Run a hand-written deck at one corner: python3 -m dasher.sim DECK --corner tt."""

import argparse
import resource
import sys
from pathlib import Path

from . import corners, ngspice


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--at", default="", help="overrides such as wirescale=2,vdd=0.7")
    parser.add_argument("--folder", help="run folder, default build/sim/DECK-CORNER")
    args = parser.parse_args(argv)

    overrides = {}
    for item in filter(None, args.at.split(",")):
        key, _, value = item.partition("=")
        overrides[key.strip()] = float(value)
    deck_path = Path(args.deck).resolve()
    folder = Path(args.folder or corners.ROOT / "build" / "sim" / f"{deck_path.stem}-{args.corner}")
    text = deck_path.read_text()
    title, _, body = text.partition("\n")
    body = body.replace("$ROOT", str(corners.ROOT))
    deck = f"{title}\n{corners.header(args.corner, overrides)}{body}"

    print(f"sim: {deck_path.name} at {args.corner} in {folder}", file=sys.stderr)
    start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    try:
        log = ngspice.run(deck, folder, name=deck_path.stem)
    except ngspice.SimulationError as error:
        print(f"sim: {error}", file=sys.stderr)
        return 1
    for name, value in ngspice.measures(log).items():
        print(f"{name} = {value:.6g}")
    print(f"sim: done in {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start:.1f} s of child CPU", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
