import argparse
import sys

import numpy as np

from measure import common
from measure.common import MeasureError

SMALLEST_PEAK = 1e-5  # V; below this the step moved nothing and the share is undefined


def overshoot(time, values, step, settle):
    """Overshoot in percent of a response to a step at time step; the final value is the mean after settle.

    The step first moves the node by I*Rout and the loop then pulls it back towards its final
    value, so the figure is the excursion beyond the final value on the side opposite the initial
    peak, as a share of the initial peak's distance from the final value. A monotonic return reads
    0 %.
    """
    before = (time < step) & (time >= step - 1e-9)
    after = time >= step
    if not before.any() or not after.any() or settle <= step or not (time >= settle).any():
        raise MeasureError("the record does not cover the step and its settling")
    initial = values[before].mean()
    final = values[time >= settle].mean()
    response = values[after]
    peak = np.argmax(np.abs(response - initial))
    kick = response[peak] - initial
    if abs(kick) < SMALLEST_PEAK:
        raise MeasureError(f"the step moved the node by {abs(kick):.2e} V only")
    # a loop that only creeps towards its final value has no peak beyond it: then the step's
    # own size is the reference, as in the usual definition
    side = np.sign(kick)
    distance = side * (response[peak] - final)
    reference = distance if distance > SMALLEST_PEAK else abs(kick)
    beyond = -side * (response[peak:] - final)
    return 100 * max(beyond.max(), 0.0) / reference


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bloop", description="Overshoot of the pair-base common mode after a current step.")
    parser.add_argument("raw", help="ngspice raw file")
    parser.add_argument("--vector", default="bcm")
    parser.add_argument("--step", type=float, required=True, help="time of the step, s")
    parser.add_argument("--settle", type=float, required=True, help="time after which the node has settled, s")
    args = parser.parse_args(argv)
    try:
        time, vectors = common.load(args.raw, [args.vector])
        figure = overshoot(time, vectors[args.vector], args.step, args.settle)
    except MeasureError as error:
        print(f"bloop: {error}", file=sys.stderr)
        return 1
    print(f"overshoot_pct = {figure:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
