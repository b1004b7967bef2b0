# ----------------------------------------------------------------------------
# block.py    standalone run of one block testbench
# ----------------------------------------------------------------------------
"""python3 -m gumlock.block NAME [--corner tt] [--temp T] [--vdd V]
[--res-scale S] [--cap-scale S] [--wire-scale S] [--out FOLDER]

Runs benches/blocks/NAME.sp, whose first line names the leaf blocks it needs
('* cells: refbuf injgen'), with the corner's header, in runs/blocks/NAME
unless --out names the folder. --vdd, --res-scale and --cap-scale replace
the corner's own values, for runs between the corners."""

import argparse
import re
import sys
from pathlib import Path

from . import spice

_VDD = re.compile(r"(?m)^\.param vdd=\S+$")


def set_vdd(ctx, vdd):
    """The context with its corner and header at another supply."""
    head, found = _VDD.subn(f".param vdd={vdd:g}", ctx.header_text)
    if found != 1:
        raise spice.SimulationError(f"the header holds {found} '.param vdd=' lines, one expected")
    ctx.corner.vdd = float(vdd)
    ctx.header_text = head
    return ctx


def scales(args):
    names = {"res_scale": args.res_scale, "cap_scale": args.cap_scale, "wire_scale": args.wire_scale}
    return {name: value for name, value in names.items() if value is not None}


def positive(text):
    value = float(text)
    if not value > 0:
        raise argparse.ArgumentTypeError(f"{text} is not above zero")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gumlock.block")
    parser.add_argument("name")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=positive)
    parser.add_argument("--res-scale", type=positive)
    parser.add_argument("--cap-scale", type=positive)
    parser.add_argument("--wire-scale", type=positive)
    parser.add_argument("--out", type=Path)
    args = parser.parse_args(argv)

    path = spice.ROOT / "benches" / "blocks" / f"{args.name}.sp"
    body = path.read_text()
    found = re.search(r"(?m)^\*\s*cells:\s*(.+)$", body)
    if not found:
        raise SystemExit(f"{path}: no '* cells:' line")
    try:
        ctx = spice.context(found[1].split(), args.corner,
                            spice.ROOT / "runs" / "blocks" / f"{args.name}_{args.corner}",
                            args.temp, **scales(args))
        if args.vdd is not None:
            set_vdd(ctx, args.vdd)
        if args.out is not None:
            ctx.folder = args.out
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
