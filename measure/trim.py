import csv
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from measure import spice
from measure.common import MeasureError
from measure.spice import soutx_without_includes

CODES = range(16)
PHOTOCURRENT_MA = 2.0
DATA_V = 0.1                # each side of the source, as in the static benches
LINE = re.compile(r"^point (\d+) (one|zero) = (.*)$", re.M)


@dataclass(frozen=True)
class Point:
    photocurrent_ma: float
    trim1: int
    trim2: int


REFERENCE = Point(0.0, 0, 0)


# SEARCH

def first_pass():
    """The reference and DAC2 swept with DAC1 at 0, at full photocurrent."""
    return [REFERENCE] + [Point(PHOTOCURRENT_MA, 0, code) for code in CODES]


def second_pass(target, results):
    """DAC1 swept at the lowest DAC2 code that reaches the target and at the next one.

    DAC2 raises the reverse bias and DAC1 lowers it, so DAC1 trims down from the first DAC2 code
    that lands at or above the target. When no DAC2 code reaches it, nothing more is simulated.
    """
    reached = [code for code in CODES if mean(results, Point(PHOTOCURRENT_MA, 0, code)) >= target]
    if not reached:
        return []
    candidates = [code for code in (reached[0], reached[0] + 1) if code in CODES]
    return [Point(PHOTOCURRENT_MA, trim1, trim2) for trim2 in candidates for trim1 in CODES if trim1 > 0]


def mean(results, point):
    """Mean of the static '1' and '0' levels, which stands for the mean under balanced data."""
    if point not in results:
        raise MeasureError(f"no result for photocurrent {point.photocurrent_ma} mA, codes {point.trim1}/{point.trim2}")
    one, zero = results[point]
    return (one + zero) / 2


def best(target, results):
    """The photocurrent point closest to the target; ties go to the lower DAC2, then DAC1 code."""
    points = [point for point in results if point.photocurrent_ma == PHOTOCURRENT_MA]
    if not points:
        raise MeasureError("no result at full photocurrent")
    return min(points, key=lambda point: (abs(mean(results, point) - target), point.trim2, point.trim1))


def search(simulate):
    """Codes that restore the mean junction bias, from simulate([Point]) -> {Point: (one, zero)}."""
    results = dict(simulate(first_pass()))
    target = mean(results, REFERENCE)
    results.update(simulate(second_pass(target, results)))
    return target, best(target, results), results


# NGSPICE

def deck(points, header, netlist, root, high):
    lines = [f"trim search, {len(points)} points",
             f'.include "{header}"',
             f'.include "{netlist}"',
             f'.include "{root / "ip" / "coil.spice"}"',
             soutx_without_includes(root),
             f'.include "{root / "bench" / "lib" / "eam_load.spice"}"',
             f'.include "{root / "bench" / "lib" / "rails.spice"}"',
             "ven en 0 {vdd12}",
             f"vip inpe vbias2 dc {DATA_V}",
             f"vin inne vbias2 dc {-DATA_V}",
             "rip inpe inp 50",
             "rin inne inn 50",
             *(f"vt{dac}{bit} t{dac}_{bit} 0 0" for dac in (1, 2) for bit in range(4)),
             "xdut inp inn out1 out2 en t1_3 t1_2 t1_1 t1_0 t2_3 t2_2 t2_1 t2_0 iref vbias1 vbias2 vdd12 0 soutx",
             "xload out1 out2 ctl eam_load",
             "vctl ctl 0 0",
             ".control"]
    for index, point in enumerate(points):
        lines.append(f"alter vctl = {point.photocurrent_ma}")  # 1 mA/V
        for dac, code in ((1, point.trim1), (2, point.trim2)):
            lines += [f"alter vt{dac}{bit} = {high * ((code >> bit) & 1)}" for bit in range(4)]
        for level, sign in (("one", 1), ("zero", -1)):
            lines += [f"alter vip = {sign * DATA_V}", f"alter vin = {-sign * DATA_V}", "op",
                      "let vj = v(xload.kc) - v(xload.ka)", f'echo "point {index} {level} = $&vj"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(text, points):
    values = {}
    for match in LINE.finditer(text):
        index, level = int(match[1]), match[2]
        try:
            values[index, level] = float(match[3])
        except ValueError:
            raise MeasureError(f"point {index}: unreadable junction voltage {match[3].strip()!r}") from None
        if not math.isfinite(values[index, level]):
            raise MeasureError(f"point {index}: junction voltage is not finite")
    results = {}
    for index, point in enumerate(points):
        if (index, "one") not in values or (index, "zero") not in values:
            raise MeasureError(f"point {index} (codes {point.trim1}/{point.trim2}) has no result")
        results[point] = (values[index, "one"], values[index, "zero"])
    return results


def simulator(folder, header, netlist, root, high):
    count = 0

    def simulate(points):
        nonlocal count
        if not points:
            return {}
        count += 1
        return parse(spice.run(folder, f"trim_{count}", deck(points, header, netlist, root, high)), points)

    return simulate


# TABLE

def write_table(path, target, results):
    with open(path, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["photocurrent_ma", "trim1", "trim2", "vj_one_v", "vj_zero_v", "vj_mean_v", "error_mv"])
        for point, (one, zero) in results.items():
            table.writerow([point.photocurrent_ma, point.trim1, point.trim2, f"{one:.6f}", f"{zero:.6f}",
                            f"{(one + zero) / 2:.6f}", f"{1e3 * ((one + zero) / 2 - target):.3f}"])


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        high = float(os.environ["SIGNOFF_VDD12"])
    except (KeyError, ValueError) as error:
        print(f"trim: the sign-off environment is incomplete ({error})", file=sys.stderr)
        return 1
    try:
        target, chosen, results = search(simulator(folder, header, netlist, Path.cwd(), high))
        write_table(folder / "trim.csv", target, results)
    except (MeasureError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    error_mv = 1e3 * (mean(results, chosen) - target)
    print(f"target {target:.4f} V, {len(results)} points, table {folder / 'trim.csv'}")
    print(f"trim1_code = {chosen.trim1}")
    print(f"trim2_code = {chosen.trim2}")
    print(f"error_mv = {error_mv:.4g}")
    print(f"residual_mv = {abs(error_mv):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
