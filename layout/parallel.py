"""Merge the parallel fingers of an extracted netlist into single MOS instances with m."""

import argparse
import sys
from pathlib import Path

MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SWAPPED = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}


class NetlistError(ValueError):
    pass


def statements(text):
    """Logical lines, continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def key(words):
    """The same for two fingers that are electrically one device, drain and source either way."""
    drain, gate, source, bulk, model = words[1:6]
    parameters = {}
    for word in words[6:]:
        name, equals, value = word.partition("=")
        if not equals:
            raise NetlistError(f"{words[0]}: parameter without a value: {word}")
        parameters[name.lower()] = value
    if "m" in parameters:
        raise NetlistError(f"{words[0]}: already multiplied")
    swapped = {SWAPPED.get(name, name): value for name, value in parameters.items()}
    return min((drain, gate, source, bulk, model, tuple(sorted(parameters.items()))),
               (source, gate, drain, bulk, model, tuple(sorted(swapped.items()))))


def merge(text):
    """(netlist, fingers, devices) with every group of identical parallel MOS fingers as one."""
    groups = {}
    order = []
    for line in statements(text):
        words = line.split()
        if len(words) > 5 and words[0][:1] in "Xx" and words[5].lower() in MOS:
            group = groups.setdefault(key(words), [])
            if not group:
                order.append(group)
            group.append(line)
        else:
            order.append(line)
    if not groups:
        raise NetlistError("no MOS device")

    out = []
    for item in order:
        if isinstance(item, list):
            out.append(item[0] if len(item) == 1 else f"{item[0]} m={len(item)}")
        else:
            out.append(item)
    return "\n".join(out) + "\n", sum(map(len, groups.values())), len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 layout/parallel.py")
    parser.add_argument("netlist")
    parser.add_argument("out")
    arguments = parser.parse_args(argv)
    try:
        text = Path(arguments.netlist).read_text()
        if ".subckt" not in text.lower():
            raise NetlistError("no subcircuit")
        merged, fingers, devices = merge(text)
    except (NetlistError, OSError) as error:
        print(f"{arguments.netlist}: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(merged)
    print(f"{fingers} MOS fingers as {devices} devices: {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
