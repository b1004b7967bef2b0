# ----------------------------------------------------------------------------
# block.py    standalone run of one block testbench
# ----------------------------------------------------------------------------
"""python3 -m gumlock.block NAME [--corner tt] [--temp T] [--wire-scale 2]

Runs benches/blocks/NAME.sp, whose first line names the leaf blocks it needs
('* cells: refbuf injgen'), with the corner's header, in runs/blocks/NAME."""

import argparse
import re
import sys

from . import spice


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gumlock.block")
    parser.add_argument("name")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--wire-scale", type=float)
    args = parser.parse_args(argv)

    path = spice.ROOT / "benches" / "blocks" / f"{args.name}.sp"
    body = path.read_text()
    found = re.search(r"(?m)^\*\s*cells:\s*(.+)$", body)
    if not found:
        raise SystemExit(f"{path}: no '* cells:' line")
    extra = {} if args.wire_scale is None else {"wire_scale": args.wire_scale}
    ctx = spice.context(found[1].split(), args.corner,
                        spice.ROOT / "runs" / "blocks" / f"{args.name}_{args.corner}",
                        args.temp, **extra)
    try:
        folder, text = spice.run(ctx, args.name, body)
    except spice.SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    for line in text.splitlines():
        if re.match(r"^\s*\w+\s*=\s*\S", line):
            print(line.strip())
    print(f"folder {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
