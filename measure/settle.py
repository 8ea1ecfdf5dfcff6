import math
import sys

import numpy as np

from measure import common, patterns
from measure.common import MeasureError

PERIOD = patterns.PRBS7_PERIOD
LIMIT = 0.05  # of the final eye height


def parse(argv):
    parser = common.parser("settle", "Time from enable to a settled eye.")
    parser.add_argument("--enable", default="en")
    return parser.parse_args(argv)


def measure(args):
    ui, time, values, vectors = common.waveform(args, [args.enable])
    enabled = common.rising_crossing(time, vectors[args.enable])
    if enabled is None:
        raise MeasureError(f"{args.enable} has no rising edge")

    # delay and phase
    # The search period must keep every candidate delay inside the record, so it can end
    # one period before the last full one.
    last = math.floor(((time[-1] - args.t0) / ui - common.HIGH - 0.5 - (PERIOD - 1)) / PERIOD)
    if last < 0 or args.t0 + (last * PERIOD + common.LOW) * ui < max(enabled, time[0]):
        raise MeasureError("the record holds no full PRBS7 period after enable")
    levels = patterns.pattern("prbs7", (last + 1) * PERIOD)
    eye = common.measure_eye(time, values, levels, last * PERIOD + np.arange(PERIOD), args.t0, ui)

    # final values
    last = math.floor((time[-1] - args.t0 - eye.phase) / (PERIOD * ui)) - 1
    final_bits = last * PERIOD + np.arange(PERIOD)
    final = common.sample(time, values, common.bit_times(final_bits, eye.phase, args.t0, ui))
    ones = patterns.prbs7() == 1
    height = final[ones].min() - final[~ones].max()
    if not height > 0:
        raise MeasureError(f"the final eye is closed ({height:.4f} V)")

    # last late bit after enable
    count = math.floor((time[-1] - args.t0 - eye.phase) / ui - 0.5) + 1
    bits = np.arange(count)
    centres = common.bit_times(bits, eye.phase, args.t0, ui)
    keep = (centres > enabled) & (centres >= time[0])
    bits, centres = bits[keep], centres[keep]
    error = np.abs(common.sample(time, values, centres) - final[bits % PERIOD])
    late = np.flatnonzero(error > LIMIT * height)
    settle = centres[late[-1]] - enabled if late.size else 0.0
    return enabled, height, settle


def main(argv=None):
    try:
        args = parse(argv)
        enabled, height, settle = measure(args)
        print(f"enable at {enabled * 1e9:.4f} ns, final eye height {height:.4f} V")
        common.report({"settle_ns": settle * 1e9})
    except (MeasureError, ValueError) as error:
        return common.fail("settle", error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
