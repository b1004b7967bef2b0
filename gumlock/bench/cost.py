# ----------------------------------------------------------------------------
# cost.py    CPU per simulated ns of the top by block group
# ----------------------------------------------------------------------------
"""Short open-loop runs of the whole analog top, repeated with each block
group taken out, so that the group's share of the CPU time is the difference.
The ring group is what remains with every other group out. Each variant runs
to two stop times, and the cost a ns is taken from the difference, so that
the start, where the ring is kicked and every node settles, does not count."""

import argparse
import sys

from .. import spice
from . import common, loop

STOPS = (1e-9, 5e-9)

# Each group lists its instances and the sources that hold the nets it drives
# for the blocks that stay.
GROUPS = {
    "reference path": {
        "Vref":     [],
        "Xrefdrv":  [],
        "Xrefbuf":  [],
        "Xrefcopy": [],
        "Xrefdiv2": ["Vhold_ref2 ref2 vss 0", "Vhold_ref2_n ref2_n vss {vdd}"],
        "Xinjgen":  ["Vhold_inj_a inj_a vss 0", "Vhold_inj_b inj_b vss 0", "Vhold_inj_clk inj_clk vss 0"],
    },
    "divider": {
        "Xdivider": ["Vhold_fdiv fdiv vss 0"],
    },
    "PFD and pump": {
        "Xpfd":        [],
        "Xchargepump": [],
    },
    "serializer load": {f"Xser{index}": [] for index in range(4)} | {"Vser_d": []},
}


def present(text, instance):
    return any(line.split()[:1] == [instance] for line in text.splitlines())


def cpu_seconds(ctx, name, left_out, band, code, vctrl, stop):
    body = loop.deck(band, code, vctrl, 0.0, 1.0e-9, stop, stop, stop, False)
    # A source left without its load would leave a node that only the source
    # touches, which KLU cannot give an initial condition, so it goes too.
    for instance in (name for name in left_out if name.startswith("X")):
        if not (present(body, instance) or present(ctx.netlist_text, instance)):
            raise common.BenchError(f"{name}: no instance {instance} to take out")
    kept = common.without(body, left_out)
    analog = common.with_netlist(ctx, common.without(ctx.netlist_text, left_out))
    _, text = loop.run_top(analog, name, vctrl, kept)
    return spice.cpu_seconds(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gumlock.bench.cost")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--band", type=int, default=6)
    parser.add_argument("--code", type=int, default=2)
    parser.add_argument("--vctrl", type=float, default=0.3858)
    args = parser.parse_args(argv)
    ctx = common.context("cost", args.corner)

    everything = {instance: holds for group in GROUPS.values() for instance, holds in group.items()}
    runs = {"whole top": {}, "ring group": everything}
    runs |= {f"without {group}": members for group, members in GROUPS.items()}
    jobs = [(name, stop) for name in runs for stop in STOPS]
    seconds = dict(zip(jobs, common.parallel(
        lambda job: cpu_seconds(ctx, f"{job[0].replace(' ', '_')}_{job[1] * 1e9:g}ns", runs[job[0]],
                                args.band, args.code, args.vctrl, job[1]), jobs)))
    costs = {name: (seconds[name, STOPS[1]] - seconds[name, STOPS[0]]) / ((STOPS[1] - STOPS[0]) * 1e9)
             for name in runs}

    whole = costs["whole top"]
    shares = {"ring with bands and buffers": costs["ring group"]}
    shares |= {group: whole - costs[f"without {group}"] for group in GROUPS}
    print(f"{'Block group':<30} {'CPU s/ns':>9}")
    for group, value in shares.items():
        print(f"{group:<30} {value:9.2f}")
    print(f"{'sum of groups':<30} {sum(shares.values()):9.2f}")
    print(f"{'whole top':<30} {whole:9.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, common.BenchError) as error:
        sys.exit(common.fail(error))
