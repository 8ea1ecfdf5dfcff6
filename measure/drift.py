import sys

import numpy as np

from measure import common, patterns
from measure.common import MeasureError

FIRST, LAST = 4, 31  # bits of a run looked at, 1-based


def parse(argv):
    return common.parser("drift", "Level drift over the long runs of the runs pattern.").parse_args(argv)


def measure(args):
    ui, time, values, _ = common.waveform(args)

    # Every usable bit goes into the correlation, because the PRBS7 period that opens
    # the pattern is what pins the delay between the long runs.
    indices = common.usable_bits(time, args.t0, ui)
    length = patterns.runs().size
    if indices.size < length:
        raise MeasureError(f"{indices.size} usable bits, at least one pattern of {length} is needed")
    levels = patterns.pattern("runs", indices[-1] + 1)
    eye = common.measure_eye(time, values, levels, indices, args.t0, ui)

    # runs of every repetition that lies wholly in the record
    drifts = []
    for repetition in range(int((time[-1] - args.t0) / (length * ui)) + 1):
        begin = args.t0 + repetition * length * ui + eye.phase
        if begin < time[0] or begin + length * ui > time[-1]:
            continue
        for start in patterns.run_starts():
            bits = repetition * length + start + np.arange(FIRST - 1, LAST)
            run = common.sample(time, values, common.bit_times(bits, eye.phase, args.t0, ui))
            drifts.append(run.max() - run.min())
    if not drifts:
        raise MeasureError("no repetition of the runs pattern lies wholly in the record")
    return eye, len(drifts), max(drifts)


def main(argv=None):
    try:
        args = parse(argv)
        eye, count, drift = measure(args)
        print(f"{count} runs, delay {round(eye.centre * args.rate, 3) + 0:.3f} UI to the eye centre, "
              f"eye height {eye.height:.4f} V")
        common.report({"drift_mv": drift * 1e3})
    except (MeasureError, ValueError) as error:
        return common.fail("drift", error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
