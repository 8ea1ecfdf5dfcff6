import argparse
import itertools
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import raw

NPN = "npn13g2"
LV_MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
TERMINALS = {NPN: ("c", "b", "e", "bn"), "sg13_lv_nmos": ("d", "g", "s", "b"),
             "sg13_lv_pmos": ("d", "g", "s", "b")}
GROUND = "0"
GROUND_NAMES = {"0", "gnd"}
BENCH_INSTANCE = "xdut"
BENCH_GROUND_PORT = "vss"

# Subcircuits that the kit defines. Any other subcircuit must be found in the netlist.
KIT_CELLS = {
    "bondpad", "cap_cmim", "cap_rfcmim", "cparasitic", "dantenna", "ddnwpsub", "diodevdd_2kv",
    "diodevdd_4kv", "diodevss_2kv", "diodevss_4kv", "dpantenna", "dpwdnw", "isolbox", "nmoscl_2",
    "nmoscl_4", "npn13g2", "npn13g2_5t", "npn13g2l", "npn13g2l_5t", "npn13g2v", "npn13g2v_5t",
    "ntap1", "pnpmpa", "ptap1", "rhigh", "rparasitic", "rppd", "rsil", "schottky_nbl1",
    "sg13_hv_nmos", "sg13_hv_pmos", "sg13_hv_svaricap", "sg13_lv_nmos", "sg13_lv_pmos",
}


class NetlistError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    nodes: list
    cell: str
    where: str


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list
    where: str


@dataclass
class Device:
    path: str
    model: str
    nodes: dict          # terminal: bench node


# NETLIST READING

def _strip_comment(text):
    if text.lstrip().startswith("*"):
        return ""
    text = text.split(";", 1)[0]
    return re.split(r"(?:^|(?<=\s))\$", text, maxsplit=1)[0].rstrip()


def _tokens(text):
    """Words of a line, keeping braces, quotes and parentheses whole and 'key = value' as one word."""
    words = []
    current = ""
    depth = 0
    quote = None
    for char in text:
        if quote:
            current += char
            if char == quote:
                quote = None
        elif char in "'\"":
            quote = char
            current += char
        elif char in "({":
            depth += 1
            current += char
        elif char in ")}":
            depth -= 1
            current += char
        elif char.isspace() and depth <= 0:
            if current:
                words.append(current)
            current = ""
        else:
            current += char
    if current:
        words.append(current)
    joined = []
    for word in words:
        if joined and (word.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += word
        else:
            joined.append(word)
    return joined


def _logical_lines(path, stack, seen):
    """(where, text) for every statement of a file, includes expanded in place, continuations joined."""
    path = path.resolve()
    if path in stack:
        raise NetlistError(f"{path}: included from itself")

    # A file included twice would define its subcircuits twice, so it is read once.
    if path in seen:
        return []
    seen.add(path)

    try:
        physical = path.read_text(encoding="latin-1").splitlines()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None
    statements = []
    for number, line in enumerate(physical, 1):
        text = _strip_comment(line)
        if not text.strip():
            continue
        if text.lstrip().startswith("+"):
            if not statements:
                raise NetlistError(f"{path}:{number}: continuation with nothing to continue")
            where, previous = statements[-1]
            statements[-1] = (where, previous + " " + text.lstrip()[1:])
        else:
            statements.append((f"{path}:{number}", text.strip()))

    lines = []
    in_control = False
    for where, text in statements:
        word = text.split()[0].lower()
        if in_control:
            in_control = word != ".endc"
            continue
        if word == ".control":
            in_control = True
        elif word == ".end":
            break
        elif word in (".include", ".inc"):
            parts = text.split(None, 1)
            if len(parts) < 2:
                raise NetlistError(f"{where}: include without a file")
            target = path.parent / parts[1].strip().strip("'\"")
            lines.extend(_logical_lines(target, stack + [path], seen))
        else:
            lines.append((where, text))
    return lines


def read_netlist(path):
    """{name: Subcircuit} and the set of global nets of a netlist and everything it includes."""
    subcircuits = {}
    global_nets = set(GROUND_NAMES)
    current = None
    for where, text in _logical_lines(Path(path), [], set()):
        words = _tokens(text.lower())
        head = words[0]
        if head == ".subckt":
            if current:
                raise NetlistError(f"{where}: .subckt inside {current.name} is not supported")
            if len(words) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            ports = []
            for word in words[2:]:
                if "=" in word or word == "params:":
                    break
                ports.append(word)
            current = Subcircuit(words[1], ports, [], where)
        elif head == ".ends":
            if not current:
                raise NetlistError(f"{where}: .ends without .subckt")
            if current.name in subcircuits:
                raise NetlistError(f"{where}: {current.name} defined twice, "
                                   f"at {subcircuits[current.name].where} and {current.where}")
            subcircuits[current.name] = current
            current = None
        elif head == ".global":
            global_nets.update(words[1:])
        elif head.startswith("x") and current:
            names = [word for word in words[1:] if "=" not in word and word != "params:"]
            if len(names) < 2:
                raise NetlistError(f"{where}: instance {head} without nodes and cell")
            current.instances.append(Instance(head, names[:-1], names[-1], where))
    if current:
        raise NetlistError(f"{current.where}: {current.name} has no .ends")
    return subcircuits, global_nets


# HIERARCHY

def find_devices(path, top="soutx", drawn=()):
    """Every npn13G2 and lv MOS below the top cell, with its terminals named as in a bench's raw file.

    A drawn cell is simulated as its flat extracted netlist, where a net of a subcircuit inside it
    is named by the instance path joined with underscores (x1/n becomes x1_n).
    """
    subcircuits, global_nets = read_netlist(path)
    top = top.lower()
    if top not in subcircuits:
        raise NetlistError(f"{path}: no subcircuit {top}")
    drawn = {cell.lower() for cell in drawn}
    unknown = sorted(drawn - set(subcircuits))
    if unknown:
        raise NetlistError(f"{path}: no subcircuit {', '.join(unknown)} to take as drawn")
    ports = subcircuits[top].ports
    bench_nets = {port: GROUND if port == BENCH_GROUND_PORT else port for port in ports}
    devices = []
    _walk(subcircuits, global_nets, subcircuits[top], BENCH_INSTANCE, bench_nets, devices, [top], drawn)
    for kind, models in (("npn13G2", (NPN,)), ("lv MOS", LV_MOS)):
        if not any(device.model in models for device in devices):
            raise NetlistError(f"{path}: no {kind} below {top}")
    return devices


def _walk(subcircuits, global_nets, cell, prefix, nets, devices, stack, drawn, flat=None):

    def net(name):
        if name in GROUND_NAMES:
            return GROUND
        if name in nets:
            return nets[name]
        if name in global_nets:
            return name
        if flat:
            base, inner = flat
            return f"{base}." + "_".join(inner + [name])
        return f"{prefix}.{name}"

    for instance in cell.instances:
        path = f"{prefix}.{instance.name}"
        if instance.cell in TERMINALS:
            terminals = TERMINALS[instance.cell]
            if len(instance.nodes) != len(terminals):
                raise NetlistError(f"{instance.where}: {instance.cell} needs {len(terminals)} nodes, "
                                   f"{instance.name} has {len(instance.nodes)}")
            nodes = {terminal: net(node) for terminal, node in zip(terminals, instance.nodes)}
            devices.append(Device(path, instance.cell, nodes))
        elif instance.cell in subcircuits:
            child = subcircuits[instance.cell]
            if instance.cell in stack:
                raise NetlistError(f"{instance.where}: {instance.cell} instantiates itself")
            if len(instance.nodes) != len(child.ports):
                raise NetlistError(f"{instance.where}: {instance.name} has {len(instance.nodes)} nodes, "
                                   f"{child.name} has {len(child.ports)} ports")
            child_nets = {port: net(node) for port, node in zip(child.ports, instance.nodes)}
            if flat:
                child_flat = (flat[0], flat[1] + [instance.name])
            elif child.name in drawn:
                child_flat = (path, [])
            else:
                child_flat = None
            _walk(subcircuits, global_nets, child, path, child_nets, devices, stack + [child.name],
                  drawn, child_flat)
        elif instance.cell not in KIT_CELLS:
            raise NetlistError(f"{instance.where}: subcircuit {instance.cell} of {instance.name} "
                               "is neither defined nor a kit cell")


def probe_nodes(devices):
    return sorted({node for device in devices for node in device.nodes.values()} - {GROUND})


# STRESS

def stress(devices, plot, source="", from_ns=None, to_ns=None, before_end_ns=None):
    """{figure: (value, device path, detail, time in s)} over the record from from_ns to to_ns.

    before_end_ns, when given, also leaves out the record's last before_end_ns.
    """
    if "time" not in plot:
        raise raw.RawError(f"{source}: no time vector")
    time = plot["time"]
    keep = np.ones(len(time), bool)
    if from_ns is not None:
        keep &= time >= from_ns * 1e-9
    if to_ns is not None:
        keep &= time <= to_ns * 1e-9
    if before_end_ns is not None and len(time):
        keep &= time <= time[-1] - before_end_ns * 1e-9
    if not keep.any():
        raise raw.RawError(f"{source}: no point from {from_ns} to {to_ns} ns"
                           + (f", {before_end_ns} ns before the end" if before_end_ns is not None else ""))
    missing = sorted(set(probe_nodes(devices)) - {name[2:-1] for name in plot if name.startswith("v(")})
    if missing:
        shown = ", ".join(missing[:8]) + (" ..." if len(missing) > 8 else "")
        raise raw.RawError(f"{source}: {len(missing)} device nodes were not saved: {shown}")
    time = time[keep]

    def voltage(device, terminal):
        node = device.nodes[terminal]
        return np.zeros(len(time)) if node == GROUND else plot[f"v({node})"][keep]

    candidates = {"vce_max_v": [], "vcb_fwd_max_v": [], "lv_max_v": []}
    for device in devices:
        if device.model == NPN:
            collector, base, emitter = (voltage(device, terminal) for terminal in "cbe")
            candidates["vce_max_v"].append((device, "c-e", collector - emitter))
            candidates["vcb_fwd_max_v"].append((device, "b-c", base - collector))
        elif device.model in LV_MOS:
            for first, second in itertools.combinations(TERMINALS[device.model], 2):
                difference = np.abs(voltage(device, first) - voltage(device, second))
                candidates["lv_max_v"].append((device, f"{first}-{second}", difference))

    figures = {}
    for figure, entries in candidates.items():
        if not entries:
            raise NetlistError(f"no device for {figure}")
        best = None
        for device, detail, values in entries:
            index = int(np.argmax(values))
            if best is None or values[index] > best[0]:
                best = (float(values[index]), device.path, detail, float(time[index]))
        figures[figure] = best
    return figures


# COMMANDS

def write_probes(devices, top, out, drawn=()):
    nodes = probe_nodes(devices)
    options = "".join(f" --drawn {cell}" for cell in drawn)
    lines = [f"* Generated by python3 -m measure.devices probes --top {top}{options}; do not edit."]
    lines += [f".save v({node})" for node in nodes]
    Path(out).write_text("\n".join(lines) + "\n")
    return nodes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.devices")
    commands = parser.add_subparsers(dest="command", required=True)
    probes = commands.add_parser("probes", help="write .save lines for every device terminal")
    probes.add_argument("--top", default="ip/soutx.spice")
    probes.add_argument("--out", default="bench/lib/probes.spice")
    probes.add_argument("--drawn", action="append", default=[], metavar="CELL",
                        help="a cell simulated as its flat extracted netlist")
    peaks = commands.add_parser("stress", help="print peak device voltages of a transient")
    peaks.add_argument("raw")
    peaks.add_argument("--top", default="ip/soutx.spice")
    peaks.add_argument("--from-ns", type=float, default=None)
    peaks.add_argument("--to-ns", type=float, default=None)
    peaks.add_argument("--before-end-ns", type=float, default=None, metavar="NS",
                       help="leave out the last NS of the record")
    peaks.add_argument("--prefix", default="", help="put before each figure's name")
    peaks.add_argument("--drawn", action="append", default=[], metavar="CELL",
                       help="a cell simulated as its flat extracted netlist")
    arguments = parser.parse_args(argv)

    try:
        devices = find_devices(arguments.top, drawn=arguments.drawn)
        if arguments.command == "probes":
            nodes = write_probes(devices, arguments.top, arguments.out, arguments.drawn)
            npn = sum(device.model == NPN for device in devices)
            print(f"{npn} npn13G2, {len(devices) - npn} lv MOS, {len(nodes)} nodes: {arguments.out}")
            return 0
        figures = stress(devices, raw.read(arguments.raw), arguments.raw, arguments.from_ns, arguments.to_ns,
                         arguments.before_end_ns)
    except (NetlistError, raw.RawError, OSError) as error:
        print(f"measure.devices: {error}", file=sys.stderr)
        return 1

    for figure, (value, path, detail, time) in figures.items():
        print(f"{arguments.prefix}{figure} = {value:.4f}")
        print(f"  worst {path} {detail} at {time * 1e9:.3f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
