import sys

import numpy as np

from measure import common, patterns
from measure.common import MeasureError

PERIOD = patterns.PRBS7_PERIOD
LIMIT = 0.05  # of the final eye height
SETTLE_BITS = 8  # bits at the start of a window whose history is the balanced input


def parse(argv):
    parser = common.parser("settle", "Time from enable until the eye of every PRBS7 period stays within 5 % of the final one.")
    parser.add_argument("--enable", default="en")
    parser.add_argument("--window", action="append", metavar="START:STOP",
                        help="bits sent, start included and stop excluded (default: the enable bench's windows)")
    return parser.parse_args(argv)


def windows_of(texts):
    if not texts:
        return [tuple(window) for window in patterns.ENABLE_WINDOWS]
    windows = []
    for text in texts:
        try:
            start, stop = (int(part) for part in text.split(":"))
        except ValueError:
            raise MeasureError(f"window {text!r} is not START:STOP in bits") from None
        if not 0 <= start < stop:
            raise MeasureError(f"window {text!r} is empty or negative")
        windows.append((start, stop))
    if any(later[0] < earlier[1] for earlier, later in zip(windows, windows[1:])):
        raise MeasureError("the windows must be in order and apart")
    return windows


def heights(time, values, levels, starts, centre, t0, ui):
    """Eye height of the period of bits starting at each of starts, at its own best phase."""
    return np.array([common.best_phase(time, values, levels[start:start + PERIOD], np.arange(start, start + PERIOD),
                                       t0, ui, centre)[1] for start in starts])


def measure(args):
    ui, time, values, vectors = common.waveform(args, [args.enable])
    windows = windows_of(args.window)
    enabled = common.rising_crossing(time, vectors[args.enable])
    if enabled is None:
        raise MeasureError(f"{args.enable} has no rising edge")
    usable = common.usable_bits(time, args.t0, ui)
    if usable.size == 0:
        raise MeasureError("the record holds no whole bit")
    levels = patterns.pattern("prbs7", windows[-1][1])

    # final eye: the last whole period of the last window, with its history of at least one period
    start, stop = windows[-1]
    final = min(stop, usable[-1] + 1) - PERIOD
    if final < start + PERIOD:
        raise MeasureError("the last window holds no PRBS7 period after a period of history")
    if args.t0 + final * ui < enabled:
        raise MeasureError("the last window ends before EN rises")
    eye = common.measure_eye(time, values, levels, np.arange(final, final + PERIOD), args.t0, ui)

    # each period that starts after EN, from a few bits into a window, and in the last window
    # from one period in, so that its bits have a period of history
    readable = []
    for index, (start, stop) in enumerate(windows):
        first = max(start + (PERIOD if index == len(windows) - 1 else SETTLE_BITS), usable[0])
        while args.t0 + first * ui + eye.delay < enabled:
            first += 1
        last = min(stop, usable[-1] + 1) - PERIOD
        if last >= first:
            readable.append(np.arange(first, last + 1))
    if len(readable) < 2 or readable[-1][-1] != final:
        raise MeasureError("no PRBS7 period after EN before the last window")
    starts = np.concatenate(readable)
    found = np.concatenate([heights(time, values, levels, chunk, eye.centre, args.t0, ui)
                            for chunk in readable])
    height = found[-1]
    if not height > 0:
        raise MeasureError(f"the final eye is closed ({height:.4f} V)")
    outside = np.flatnonzero(np.abs(found / height - 1) > LIMIT)

    # the first instant from which every later period stays within the band
    moment = starts[outside[-1] + 1] if outside.size else starts[0]
    settle = args.t0 + moment * ui + eye.delay - enabled
    first_window = readable[0]
    late = found[:first_window.size]
    return {
        "enabled": enabled,
        "final": height,
        "errors": eye.errors,
        "settle": settle,
        "read_from": args.t0 + first_window[0] * ui + eye.delay - enabled,
        "read_to": args.t0 + first_window[-1] * ui + eye.delay - enabled,
        "last_early_pct": 100 * (late[-1] / height - 1),
        "final_spread_pct": 100 * np.ptp(found[-readable[-1].size:]) / height,
    }


def main(argv=None):
    try:
        args = parse(argv)
        result = measure(args)
        print(f"enable at {result['enabled'] * 1e9:.4f} ns, final eye height {result['final']:.4f} V "
              f"with {result['errors']} bit errors, periods read from {result['read_from'] * 1e9:.3f} to "
              f"{result['read_to'] * 1e9:.3f} ns after EN and in the last window")
        common.report({"settle_ns": result["settle"] * 1e9, "final_height_v": result["final"],
                       "final_errors": result["errors"], "last_early_pct": result["last_early_pct"],
                       "final_spread_pct": result["final_spread_pct"]})
    except (MeasureError, ValueError) as error:
        return common.fail("settle", error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
