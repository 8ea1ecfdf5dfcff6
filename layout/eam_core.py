import argparse
import os
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

# LAYERS
ACTIV, GATPOLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2), 5: (67, 2), 6: (126, 2)}

# PAIR ROW
PITCH = 12.6        # npn13G2 Nx=4 units
ORDER = ["q1", "q2", "q2", "q1"]
CENTER = 1.5 * PITCH + 2.775
CASCODE_Y = 9.6
TAIL_Y = -9.6
DAC_Y = -13.5
FINGER = 0.58       # lv finger pitch at l=0.2u


def kit_devices(path):
    """Draw the kit's PCells into one GDS file and return its path."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
    sys.path[:0] = [str(kit), str(kit / "pycell4klayout-api/source/python")]
    import klayout.db as pya
    sys.modules["pya"] = pya
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    layout = pya.Layout()
    layout.dbu = 0.001
    devices = {
        "npn4": ("npn13G2", dict(Nx=4)),
        "npn2": ("npn13G2", dict(Nx=2)),
        "tail": ("nmos", dict(w="270u", l="0.2u", ng=90)),
        "dac1": ("nmos", dict(w="45u", l="0.2u", ng=15)),
        "dac2": ("nmos", dict(w="180u", l="0.2u", ng=60)),
        "dummy": ("nmos", dict(w="6u", l="0.2u", ng=2)),
        "keeper": ("nmos", dict(w="0.3u", l="1u", ng=1)),
        "cascode_hv": ("nmosHV", dict(w="20u", l="0.45u", ng=2)),
        "load": ("rppd", dict(w="10u", l="1.65u")),
        "cmim": ("cmim", dict(w="3u", l="3u")),
        "ptap": ("ptap1", dict(w="0.78u", l="0.78u")),
        "ntap": ("ntap1", dict(w="1u", l="1u")),
        "n050": ("nmos", dict(w="0.5u", l="0.13u", ng=1)),
        "n100": ("nmos", dict(w="1u", l="0.13u", ng=1)),
        "n200": ("nmos", dict(w="2u", l="0.13u", ng=1)),
        "p100": ("pmos", dict(w="1u", l="0.13u", ng=1)),
        "p200": ("pmos", dict(w="2u", l="0.13u", ng=1)),
    }
    top = layout.create_cell("devices")
    for name, (pcell, params) in devices.items():
        variant = layout.create_cell(pcell, "SG13_dev", params)
        wrapper = layout.create_cell("dev_" + name)
        wrapper.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
        top.insert(pya.CellInstArray(wrapper.cell_index(), pya.Trans()))
    layout.write(str(path))
    return path


class Core:
    def __init__(self, library):
        self.cell = gdstk.Cell("eam_core")
        self.devices = {c.name[4:]: c for c in library.cells if c.name.startswith("dev_")}

    # DRAWING PRIMITIVES

    def box(self, layer, x0, y0, x1, y1, cell=None):
        (cell or self.cell).add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                                layer=layer[0], datatype=layer[1]))

    def wire(self, metal, points, width, cell=None):
        (cell or self.cell).add(gdstk.FlexPath(points, width, layer=METAL[metal][0],
                                               datatype=METAL[metal][1], ends="extended",
                                               simple_path=True))

    def place(self, name, x, y, rotation=0, x_reflection=False, cell=None):
        (cell or self.cell).add(gdstk.Reference(self.devices[name], (x, y), rotation=rotation,
                                                x_reflection=x_reflection))

    def via(self, x, y, low, high, columns=1, rows=1, cell=None):
        """Via stack from metal `low` to `high`, pads large enough for the area rules."""
        span_x = columns * 0.41 - 0.22
        span_y = rows * 0.41 - 0.22
        for metal in range(low, high + 1):
            half_x = max(span_x / 2 + 0.11, 0.205)
            half_y = max(span_y / 2 + 0.11, 0.205)
            self.box(METAL[metal], x - half_x, y - half_y, x + half_x, y + half_y, cell)
        for level in range(low, high):
            for i in range(columns):
                for j in range(rows):
                    cx = x - span_x / 2 + 0.095 + 0.41 * i
                    cy = y - span_y / 2 + 0.095 + 0.41 * j
                    self.box(VIA[level], cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095, cell)

    def poly_contact(self, x, y, cell=None, pad=0.13):
        self.box(GATPOLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15, cell)
        self.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08, cell)
        self.box(METAL[1], x - pad, y - pad, x + pad, y + pad, cell)

    def top_via(self, x, y):
        self.box(VIA[5], x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        self.box(METAL[5], x - 0.41, y - 0.41, x + 0.41, y + 0.41)

    def label(self, metal, text, x, y, cell=None):
        (cell or self.cell).add(gdstk.Label(text, (x, y), layer=PIN[metal][0], texttype=PIN[metal][1]))
        self.box(PIN[metal], x - 0.05, y - 0.05, x + 0.05, y + 0.05, cell)

    # PAIR AND CASCODE

    def pair(self):
        b_bus = {"q1": -4.3, "q2": -5.3}
        for k, device in enumerate(ORDER):
            x = k * PITCH
            self.place("npn4", x, 0)

            # base down to its bus
            self.box(METAL[1], x + 1.5, -1.1, x + 2.5, b_bus[device] - 0.3)
            self.via(x + 2.0, b_bus[device], 1, 2, columns=2)

            # emitter down to the tail
            self.via(x + 4.5, 0, 2, 3, 2, 2)
            self.box(METAL[3], x + 4.0, 0.4, x + 5.0, TAIL_Y + 1.1)
            self.via(x + 4.5, TAIL_Y + 1.5, 2, 3, 2, 2)

            # collector up, straight from the strip
            self.via(x, 1.24, 1, 3, columns=2)
            if device == "q1":
                self.box(METAL[3], x - 0.5, 1.24, x + 0.5, CASCODE_Y + 0.4)
                self.via(x, CASCODE_Y, 2, 3, 2, 2)

        # base buses
        self.box(METAL[2], 1.5, -4.6, 3 * PITCH + 2.5, -4.0)
        self.box(METAL[2], 11.7, -5.6, 2 * PITCH + 2.5, -5.0)
        self.label(2, "b1", 3 * PITCH + 2.2, -4.3)
        self.label(2, "b2", 2 * PITCH + 2.2, -5.3)

        # both halves of c1 joined on Metal5
        for x in (0, 3 * PITCH):
            self.via(x, 6.8, 3, 5)
        self.box(METAL[5], 0, 6.55, 3 * PITCH, 7.05)

        # Q2 collectors join at the centre and rise to the output
        for x in (PITCH, 2 * PITCH):
            self.box(METAL[3], x - 0.2, 1.24, x + 0.2, 2.8)
        self.box(METAL[3], PITCH - 0.2, 2.4, 2 * PITCH + 0.2, 2.8)
        self.box(METAL[3], CENTER - 0.25, 2.4, CENTER + 0.25, CASCODE_Y + 1.24)

    def cascodes(self):
        y = CASCODE_Y
        for x in (0, 3 * PITCH):
            self.place("npn4", x, y)
            self.box(METAL[1], x + 4.0, y - 1.1, x + 5.0, 5.5)
            self.via(x + 4.5, 5.75, 1, 2, columns=2)
            self.via(x, y + 1.24, 1, 4, columns=2)
            self.box(METAL[4], x - 0.2, y + 1.24, x + 0.2, 12.0)
        self.box(METAL[2], 4.0, 5.6, 3 * PITCH + 5.0, 5.9)
        self.label(2, "vcas", 3 * PITCH + 4.7, 5.75)

        # DAC2 cascode centred in the row, emitter clear of the OUT2 riser
        x = CENTER - 0.925
        self.place("npn2", x, y)
        self.box(METAL[1], x + 1.75, y - 1.1, x + 2.75, 6.6)
        self.label(1, "vcd2", x + 2.25, 7.0)
        self.via(x + 2.3, y, 2, 4, 2, 2)
        self.box(METAL[4], x + 1.8, y + 0.4, x + 2.8, DAC_Y + 1.1)
        self.via(x + 2.3, DAC_Y + 1.5, 2, 4, 2, 2)
        self.via(CENTER, y + 1.24, 1, 3, columns=2)

        # output bus and its label
        self.box(METAL[4], -0.2, 11.8, 3 * PITCH + 0.2, 12.2)
        self.label(4, "out1", 3 * PITCH, 12.0)
        self.label(3, "out2", CENTER, 12.0)

    def capacitors(self):
        # Cn (OUT1 over B2) and B1's pad mirrored about the centre line
        for side, cx in (("cn", 12.2), ("pad", 2 * CENTER - 12.2)):
            cy = CASCODE_Y
            self.place("cmim", cx - 1.5, cy - 1.5)
            self.via(cx, cy - 1.8, 4, 5)
            bus = -5.3 if side == "cn" else -4.3
            self.via(cx, bus, 2, 4)
            self.box(METAL[4], cx - 0.5, bus, cx + 0.5, cy - 1.8)
            top = 12.9
            self.box(METAL[6], cx - 0.82, cy, cx + 0.82, top + 0.82)
            self.top_via(cx, top)
            if side == "cn":
                self.via(cx, top, 4, 5)
                self.box(METAL[4], cx - 0.205, 12.0, cx + 0.205, top)
            else:
                self.place("ptap", cx - 0.39, top - 0.39)
                self.via(cx, top, 1, 5)

    def loads(self):
        # RL2 straight above the DAC2 cascode, RL1 anywhere along the OUT1 bus
        y = 15.0
        for x, rail, out_x in ((3.6, "vbias1", 8.6), (CENTER - 5.0, "vbias2", CENTER)):
            self.place("load", x, y)
            self.label(1, rail, x + 5.0, y + 1.93)
            self.via(out_x, y - 0.28, 1, 4 if rail == "vbias1" else 3, columns=2)
        self.box(METAL[4], 8.4, 12.0, 8.8, y - 0.28)
        self.box(METAL[3], CENTER - 0.25, CASCODE_Y + 1.24, CENTER + 0.25, y - 0.28)

    def dac1_cascode(self):
        x, y = 1.0, 14.4
        self.place("cascode_hv", x, y)
        # drain (middle strip) down to the collector strip of the cascode below
        self.box(METAL[1], x + 0.9, y + 0.5, x + 1.06, CASCODE_Y + 1.2)
        # sources joined on Metal2 and taken to DAC1 on Metal4
        for strip in (0.15, 1.81):
            self.via(x + strip, y + 9.6, 1, 2)
        self.box(METAL[2], -2.5, y + 9.3, x + 2.1, y + 9.9)
        self.via(-2.0, y + 9.6, 2, 4, 2, 1)
        self.box(METAL[4], -2.5, y + 9.6, -1.5, DAC_Y + 1.1)
        self.via(-2.0, DAC_Y + 1.5, 2, 4, 2, 2)
        # gate
        self.box(GATPOLY, x + 0.34, y + 10.1, x + 1.62, y + 10.47)
        self.poly_contact(x + 0.98, y + 10.32)
        self.box(METAL[1], x + 0.78, y + 10.19, x + 1.18, y + 10.45)
        self.label(1, "vcd1", x + 0.98, y + 10.32)

    # TAIL AND DACS

    def fingers(self, device, x, y, ng, nets, rail_y, gate_nets, gate_tracks=None):
        """Multi-finger lv nmos with a net for each strip; vss strips run to the rail."""
        self.place(device, x, y)
        for j, net in enumerate(nets):
            sx = x + 0.15 + FINGER * j
            if net == "vss":
                self.box(METAL[1], sx - 0.08, y + 3.0, sx + 0.08, rail_y)
        for k, net in enumerate(gate_nets):
            gx = x + 0.44 + FINGER * k
            self.poly_contact(gx, y - 0.33)
            if gate_tracks is not None:
                track = gate_tracks[net]
                self.box(METAL[1], gx - 0.08, y - 0.33, gx + 0.08, track - 0.145)
                self.box(METAL[1], gx - 0.105, track - 0.145, gx + 0.105, track + 0.145)
                self.box(VIA[1], gx - 0.095, track - 0.095, gx + 0.095, track + 0.095)

    def tail(self):
        x, y = CENTER - (FINGER * 90 + 0.3) / 2, TAIL_Y
        rail = (y - 0.6, y - 0.3)
        self.place("tail", x, y)
        for j in range(91):
            sx = x + 0.15 + FINGER * j
            if j % 2:
                self.via(sx, y + 1.5, 1, 2)
            else:
                self.box(METAL[1], sx - 0.08, y, sx + 0.08, rail[0])
        # gate bar over every finger
        self.box(GATPOLY, x + 0.24, y + 3.1, x + 0.64 + FINGER * 89, y + 3.48)
        for k in range(90):
            self.box(CONT, x + 0.36 + FINGER * k, y + 3.25, x + 0.52 + FINGER * k, y + 3.41)
        self.box(METAL[1], -5.5, y + 3.2, x + 0.6 + FINGER * 89, y + 3.46)
        self.label(1, "nb", x + 10.0, y + 3.33)
        self.box(METAL[2], x + 0.0, y + 1.2, 49.0, y + 1.8)
        self.box(METAL[1], -6.6, rail[0], 51.0, rail[1])

        # keeper on the pair emitters
        kx, ky = 48.6, y + 1.35
        self.keeper(kx, ky, "te")

    def keeper(self, x, y, net):
        self.place("keeper", x, y)
        if net == "dn1":
            source, drain = x + 0.15, x + 1.53
        else:
            drain, source = x + 0.15, x + 1.53
        self.box(METAL[1], drain - 0.105, y - 0.075, drain + 0.105, y + 0.375)
        self.box(VIA[1], drain - 0.095, y + 0.055, drain + 0.095, y + 0.245)
        self.box(METAL[1], source - 0.08, y + 0.3, source + 0.08, TAIL_Y - 0.45)
        self.poly_contact(x + 0.84, y + 0.63)
        self.box(METAL[1], x + 0.76, y + 0.63, x + 0.92, y + 1.2)
        self.via(x + 0.84, y + 1.4, 1, 3)

    def dacs(self):
        y = DAC_Y
        rail = TAIL_Y - 0.45
        pattern = [3, 2, 3, 1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, 3]
        tracks = {("dac1", i): y - 1.0 - 0.6 * i for i in range(4)}
        tracks.update({("dac2", i): y - 1.0 - 0.6 * (4 + i) for i in range(4)})
        width = {2: FINGER * 2 + 0.3, 15: FINGER * 15 + 0.3, 60: FINGER * 60 + 0.3}
        x = CENTER - (3 * width[2] + width[15] + width[60] + 2.4) / 2
        self.track_span = {}

        for block, ng in (("dummy", 2), ("dac1", 15), ("dummy", 2), ("dac2", 60), ("dummy", 2)):
            if block == "dummy":
                self.fingers("dummy", x, y, ng, ["vss"] * 3, rail, ["vss"] * 2)
                self.box(METAL[1], x + 0.07, y - 0.46, x + 0.23 + FINGER * 2, y - 0.2)
                for j in range(3):
                    sx = x + 0.15 + FINGER * j
                    self.box(METAL[1], sx - 0.08, y - 0.46, sx + 0.08, y + 3.0)
            else:
                nets = ["vss" if j % 2 == 0 else "dn" for j in range(ng + 1)]
                bits = pattern * (ng // 15)
                gate_tracks = {bit: tracks[(block, bit)] for bit in range(4)}
                self.fingers(block, x, y, ng, nets, rail, bits, gate_tracks)
                for j in range(1, ng + 1, 2):
                    self.via(x + 0.15 + FINGER * j, y + 1.5, 1, 2)
                self.box(METAL[2], x, y + 1.2, x + width[ng], y + 1.8)
                for bit in range(4):
                    self.track_span[(block, bit)] = (x + 0.44, x + 0.44 + FINGER * (ng - 1))
            x += width[ng] + 0.6

        # dn1 bar runs on to its keeper at the left end
        self.box(METAL[2], -4.9, y + 1.2, -1.5, y + 1.8)
        self.keeper(-6.3, y + 1.35, "dn1")
        self.box(METAL[2], 44.0, y + 1.2, 49.0, y + 1.8)
        self.keeper(48.6, y + 1.35, "dn2")
        self.tracks = tracks

    # DAC BIT SWITCHES

    def dacbit_cell(self):
        cell = gdstk.Cell("dacbit")
        put = lambda name, x, y: self.place(name, x, y, cell=cell)
        box = lambda layer, *corners: self.box(layer, *corners, cell=cell)
        put("n050", 0, 1.0)     # mni: vss, tb, gate t
        put("n200", 1.6, 1.0)   # mnp: nb, g, gate t
        put("n100", 3.2, 1.0)   # mnd: g, vss, gate tb
        put("p100", 0, 4.6)     # mpi: vdd12, tb, gate t
        put("p200", 3.2, 4.6)   # mpp: nb, g, gate tb
        put("ntap", 1.6, 4.6)
        put("ptap", 4.9, 1.0)

        # rails and well
        box(METAL[1], -0.4, -0.4, 5.9, -0.1)
        box(METAL[1], -0.4, 7.2, 5.9, 7.5)
        box(NWELL, -0.4, 4.25, 5.9, 7.0)
        box(METAL[1], 0.07, -0.1, 0.23, 1.2)
        box(METAL[1], 3.78, -0.1, 3.94, 1.2)
        box(METAL[1], 5.04, -0.1, 5.54, 1.3)
        box(METAL[1], 0.07, 5.4, 0.23, 7.2)
        box(METAL[1], 1.95, 5.0, 2.25, 7.2)

        # t: both lv inverter gates and the nmos pass gate
        box(GATPOLY, 0.34, 1.6, 0.47, 4.5)
        box(GATPOLY, 0.1, 2.45, 0.47, 2.75)
        self.poly_contact(0.05, 2.6, cell)
        self.via(0.05, 2.6, 1, 2, cell=cell)
        box(GATPOLY, 1.94, 0.6, 2.07, 0.9)
        self.poly_contact(2.005, 0.6, cell)
        self.via(2.005, 0.6, 1, 2, cell=cell)
        self.wire(2, [(0.05, 2.6), (0.05, 0.6), (2.005, 0.6)], 0.3, cell)

        # tb: inverter output to the pmos pass gate and the pull-down
        box(METAL[1], 0.58, 1.0, 0.74, 5.6)
        box(METAL[1], 0.58, 3.2, 4.03, 3.42)
        box(GATPOLY, 3.54, 2.1, 3.67, 4.5)
        box(GATPOLY, 3.54, 3.16, 3.9, 3.46)
        self.poly_contact(3.9, 3.31, cell)

        # nb through the pass gates
        self.via(1.75, 2.5, 1, 2, cell=cell)
        self.via(3.35, 5.2, 1, 2, cell=cell)
        self.wire(2, [(1.75, 2.5), (1.75, 4.0), (3.35, 4.0), (3.35, 5.2)], 0.3, cell)

        # g: pass-gate output and pull-down drain
        box(METAL[1], 2.18, 1.3, 3.43, 1.6)
        self.via(3.86, 6.2, 1, 2, cell=cell)
        self.via(3.35, 1.45, 1, 2, cell=cell)
        self.wire(2, [(3.86, 6.2), (4.6, 6.2), (4.6, 1.45), (3.35, 1.45)], 0.3, cell)
        return cell

    def switches(self):
        cell = self.dacbit_cell()
        x0, y0 = CENTER - 4 * 5.9, DAC_Y - 13.3
        order = [("dac1", 3), ("dac1", 2), ("dac1", 1), ("dac1", 0),
                 ("dac2", 3), ("dac2", 2), ("dac2", 1), ("dac2", 0)]
        for k, (block, bit) in enumerate(order):
            x = x0 + 5.9 * k
            self.cell.add(gdstk.Reference(cell, (x, y0)))
            self.label(2, f"t{block[-1]}_{bit}", x + 0.05, y0 + 1.6)

            # g up to its bit track
            track = self.tracks[(block, bit)]
            gx = x + 4.6
            self.via(gx, y0 + 6.2, 2, 3)
            self.box(METAL[3], gx - 0.25, y0 + 6.2, gx + 0.25, track)
            self.via(gx, track, 2, 3)
            low, high = self.track_span[(block, bit)]
            self.box(METAL[2], min(low, gx) - 0.2, track - 0.15, max(high, gx) + 0.2, track + 0.15)

            # nb bus
            self.via(x + 2.55, y0 + 4.0, 2, 4)

        self.box(METAL[4], x0, y0 + 3.75, x0 + 5.9 * 8 - 1.0, y0 + 4.25)
        self.label(1, "vdd12", x0 + 1.0, y0 + 7.35)
        self.label(1, "vss", x0 + 1.0, y0 - 0.25)

        # nb from the tail gate bar down to the bus
        self.via(-5.2, TAIL_Y + 3.33, 1, 4)
        self.box(METAL[4], -5.45, TAIL_Y + 3.33, -4.95, y0 + 4.25)
        self.box(METAL[4], -5.45, y0 + 3.75, x0, y0 + 4.25)

        # vss of the switches to the tail and DAC rail
        self.box(METAL[1], x0 + 5.9 * 8, y0 - 0.4, 47.6, y0 - 0.1)
        self.via(47.2, y0 - 0.25, 1, 4)
        self.via(47.2, TAIL_Y - 0.45, 1, 4)
        self.box(METAL[4], 46.95, y0 - 0.25, 47.45, TAIL_Y - 0.45)

        # nk: keepers joined below the switch row
        self.box(METAL[3], -5.71, DAC_Y + 2.75, -5.21, y0 - 1.5)
        self.box(METAL[3], 49.19, TAIL_Y + 2.75, 49.69, y0 - 1.5)
        self.box(METAL[3], -5.71, y0 - 2.0, 49.69, y0 - 1.5)
        self.label(3, "nk", 49.44, y0 - 1.75)

    def build(self):
        self.pair()
        self.cascodes()
        self.capacitors()
        self.loads()
        self.dac1_cascode()
        self.tail()
        self.dacs()
        self.switches()
        return self.cell


def plot(cell, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    colours = {ACTIV: "#3cb371", GATPOLY: "#d62728", METAL[1]: "#1f77b4", METAL[2]: "#9467bd",
               METAL[3]: "#17becf", METAL[4]: "#ff7f0e", METAL[5]: "#8c564b", METAL[6]: "#7f7f7f"}
    flat = cell.copy("plot").flatten()
    figure, axes = plt.subplots(figsize=(6, 6.5), dpi=100)
    for layer, colour in colours.items():
        shapes = [p.points for p in flat.polygons if (p.layer, p.datatype) == layer]
        axes.add_collection(PolyCollection(shapes, facecolor=colour, edgecolor="none", alpha=0.35))
    (x0, y0), (x1, y1) = flat.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"eam_core, {x1 - x0:.1f} um x {y1 - y0:.1f} um")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default=str(ROOT / "build/gds/eam_core.gds"))
    parser.add_argument("--plot", default=str(ROOT / "doc/plots/eam_core_layout.png"))
    args = parser.parse_args()

    gds = Path(args.gds)
    gds.parent.mkdir(parents=True, exist_ok=True)
    devices = kit_devices(gds.with_name("eam_core_devices.gds"))
    core = Core(gdstk.read_gds(str(devices)))
    cell = core.build()

    library = gdstk.Library("eam_core", unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    library.write_gds(str(gds))
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"eam_core: {x1 - x0:.2f} um x {y1 - y0:.2f} um, {gds}")
    if args.plot:
        plot(cell, args.plot)


if __name__ == "__main__":
    main()
