# ----------------------------------------------------------------------------
# __main__.py    entry point of the command benches
# ----------------------------------------------------------------------------
"""python3 -m gumlock.bench BENCH [--corner tt] [--temp T] [--every-band]

Under signoff the corner comes from the environment and the options are
ignored."""

import argparse
import sys

from .. import measure, spice
from . import common


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gumlock.bench")
    parser.add_argument("bench", choices=["ring_band", "injection", "loop", "model", "pins"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--every-band", action="store_true", help="ring_band: all sixteen bands")
    args = parser.parse_args(argv)

    if args.bench == "ring_band":
        from .ring_band import main as bench
    elif args.bench == "injection":
        from .injection import main as bench
    elif args.bench == "pins":
        from .pins import main as bench
    elif args.bench == "model":
        from .model import main as bench
    else:
        from .loop import main as bench
    options = {"every_band": True} if args.every_band else {}
    from .. import logic_bench, model
    try:
        return bench(args.corner, args.temp, **options)
    except (spice.SimulationError, measure.MeasureError, common.BenchError, model.ModelError,
            logic_bench.LogicBenchError) as error:
        return common.fail(error)


if __name__ == "__main__":
    sys.exit(main())
