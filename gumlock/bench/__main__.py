# ----------------------------------------------------------------------------
# __main__.py    entry point of the command benches
# ----------------------------------------------------------------------------
"""python3 -m gumlock.bench BENCH [--corner tt] [--temp T] [--every-band]
[--held] [--vdd V] [--res-scale S] [--cap-scale S] [--out FOLDER]

Under signoff the corner comes from the environment and the options are
ignored. --vdd, --res-scale and --cap-scale replace the corner's own values,
for runs between the corners, and --out names the run folder."""

import argparse
import sys
from pathlib import Path

from .. import measure, spice
from ..block import positive, set_vdd
from . import common


def between_corners(context, vdd=None, folder=None, **params):
    """common.context with the options' supply, passives and folder."""
    if vdd is None and folder is None and not params:
        return context

    def build(name, corner_name="tt", temp=None, **more):
        ctx = context(name, corner_name, temp, **(params | more))
        if vdd is not None:
            set_vdd(ctx, vdd)
        if folder is not None:
            ctx.folder = Path(folder)
        return ctx

    return build


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gumlock.bench")
    parser.add_argument("bench", choices=["ring_band", "ring_band_mismatch", "bias_mismatch", "injection", "loop",
                                          "model", "pins", "sampler"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--every-band", action="store_true", help="ring_band: all sixteen bands")
    parser.add_argument("--held", action="store_true", help="model: the held runs' fits (make held)")
    parser.add_argument("--vdd", type=positive)
    parser.add_argument("--res-scale", type=positive)
    parser.add_argument("--cap-scale", type=positive)
    parser.add_argument("--out", type=Path)
    args = parser.parse_args(argv)

    if args.bench == "ring_band":
        from .ring_band import main as bench
    elif args.bench == "ring_band_mismatch":
        from .ring_band_mismatch import main as bench
    elif args.bench == "bias_mismatch":
        from .bias_mismatch import main as bench
    elif args.bench == "injection":
        from .injection import main as bench
    elif args.bench == "pins":
        from .pins import main as bench
    elif args.bench == "model":
        from .model import main as bench
    elif args.bench == "sampler":
        from .sampler import main as bench
    else:
        from .loop import main as bench
    options = {"every_band": True} if args.every_band else {}
    if args.held:
        if args.bench != "model":
            parser.error("--held serves the model bench only")
        options = {"held_runs": True}
    from .. import logic_bench, model
    scales = {name: value for name, value in (("res_scale", args.res_scale), ("cap_scale", args.cap_scale))
              if value is not None}
    # The benches build their contexts through common.context, which takes no
    # supply or folder, so it is replaced for this run only.
    original = common.context
    common.context = between_corners(original, args.vdd, args.out, **scales)
    try:
        return bench(args.corner, args.temp, **options)
    except (spice.SimulationError, measure.MeasureError, common.BenchError, model.ModelError,
            logic_bench.LogicBenchError) as error:
        return common.fail(error)
    finally:
        common.context = original


if __name__ == "__main__":
    sys.exit(main())
