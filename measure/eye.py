import sys

import numpy as np

from measure import common, patterns
from measure.common import MeasureError


def parse(argv):
    parser = common.parser("eye", "Eye height, width and bit errors of a transient.")
    parser.add_argument("--pattern", default="prbs7", choices=sorted(patterns.PATTERNS))
    parser.add_argument("--discard", type=int, default=patterns.PRBS7_PERIOD, help="leading bits left out")
    parser.add_argument("--plot", metavar="FILE.png", help="draw the folded eye")
    return parser.parse_args(argv)


def measure(args):
    if args.discard < 0:
        raise MeasureError("the discarded bit count cannot be negative")
    ui, time, values, _ = common.waveform(args)

    indices = common.usable_bits(time, args.t0, ui, first=args.discard)
    needed = patterns.EYE_BITS[args.pattern]
    if indices.size < needed:
        raise MeasureError(f"{indices.size} bits left after the first {args.discard}, "
                           f"at least {needed} are needed")
    levels = patterns.pattern(args.pattern, indices[-1] + 1)
    eye = common.measure_eye(time, values, levels, indices, args.t0, ui)
    return time, values, indices, eye


def plot(path, time, values, indices, eye, args, title=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import LineCollection

    ui = 1 / args.rate
    offsets = np.linspace(-1, 1, 2 * common.STEPS + 1)
    centres = common.bit_times(indices, eye.centre, args.t0, ui)
    traces = common.sample(time, values, centres[:, None] + offsets[None, :] * ui)
    top = eye.samples[eye.levels == 1].min()
    bottom = eye.samples[eye.levels == 0].max()
    where = (eye.phase - eye.centre) / ui

    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    lines = LineCollection([np.column_stack([offsets, trace]) for trace in traces],
                           colors="tab:blue", linewidths=0.6, alpha=0.25, antialiased=False)
    axes.add_collection(lines)
    axes.set_xlim(-1, 1)
    margin = 0.08 * (traces.max() - traces.min())
    axes.set_ylim(traces.min() - margin, traces.max() + margin)

    # height marker
    axes.annotate("", xy=(where, top), xytext=(where, bottom),
                  arrowprops=dict(arrowstyle="<->", color="tab:red", lw=1.2))
    axes.hlines([bottom, top], where - 0.15, where + 0.15, colors="tab:red", lw=0.8)
    axes.text(where + 0.18, (top + bottom) / 2, f"{eye.height * 1e3:.0f} mV",
              color="tab:red", va="center", fontsize=9,
              bbox=dict(facecolor="white", edgecolor="none", pad=1))

    axes.set_xlabel("Time (UI)")
    axes.set_ylabel(f"{args.vector} (V)")
    axes.set_title(title or f"Eye at {args.rate / 1e9:g} Gb/s, {args.pattern}", fontsize=10)
    axes.grid(True, lw=0.3, alpha=0.5)
    figure.tight_layout()
    common.save_figure(figure, path)


def main(argv=None):
    try:
        args = parse(argv)
        time, values, indices, eye = measure(args)
        if args.plot:
            plot(args.plot, time, values, indices, eye, args)
        ui = 1 / args.rate
        print(f"delay {round(eye.centre / ui, 3) + 0:.3f} UI to the eye centre, "
              f"best phase {round((eye.phase - eye.centre) / ui, 3) + 0:+.3f} UI "
              f"from it, mid level {eye.mid:.4f} V")
        common.report({"height_v": eye.height, "width_ui": eye.width, "errors": eye.errors})
    except (MeasureError, ValueError) as error:
        return common.fail("eye", error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
