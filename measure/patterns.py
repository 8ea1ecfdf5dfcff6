import numpy as np

PRBS7_PERIOD = 127
PRBS15_PERIOD = 32767
RUN = 31


def prbs7(count=PRBS7_PERIOD):
    """PRBS7 from x^7 + x^6 + 1, register seeded with all ones."""
    register = [1] * 7
    bits = []
    for _ in range(count):
        new = register[6] ^ register[5]
        bits.append(register[6])
        register = [new] + register[:6]
    return np.array(bits, dtype=int)


def prbs15(count=PRBS15_PERIOD):
    """PRBS15 from x^15 + x^14 + 1, register seeded with all ones."""
    register = (1 << 15) - 1
    bits = np.empty(count, dtype=int)
    for index in range(count):
        bits[index] = (register >> 14) & 1
        new = ((register >> 14) ^ (register >> 13)) & 1
        register = ((register << 1) | new) & 0x7FFF
    return bits


def runs():
    """One PRBS7 period, 31 ones, 31 zeros, then PRBS7 again for 16 bits."""
    period = prbs7()
    return np.concatenate([period, np.ones(RUN, int), np.zeros(RUN, int), period[:16]])


def run_starts():
    """Index of the first bit of each long run in runs()."""
    return [PRBS7_PERIOD, PRBS7_PERIOD + RUN]


def repeat(bits, count):
    """bits repeated and cut to count."""
    return np.resize(np.asarray(bits, dtype=int), count)


PATTERNS = {"prbs7": lambda count: repeat(prbs7(), count),
            "prbs15": lambda count: repeat(prbs15(), count),
            "runs": lambda count: repeat(runs(), count)}
# The enable bench sends PRBS7 only inside these windows of bit indices (start included, stop
# excluded), with a balanced input between them, so that it reaches 250 ns after EN at the cost of
# the windows. Bit 0 starts at 0 s, EN rises at 1.5 ns.
ENABLE_WINDOWS = ((240, 1040), (10060, 10460))
EYE_BITS = {"prbs7": PRBS7_PERIOD, "prbs15": PRBS15_PERIOD, "runs": PRBS7_PERIOD}  # fewest bits an eye folds


def pattern(name, count):
    try:
        return PATTERNS[name](count)
    except KeyError:
        raise ValueError(f"unknown pattern {name}; known: {', '.join(PATTERNS)}") from None
