from dataclasses import dataclass

import numpy as np

from . import extract, figures, ngspice

WIDTH = 10e-6
FINGERS = 4
DIFFUSION_LENGTH = 0.3e-6
TEMPERATURE = 27
VGS_STEP = 0.001
TARGETS = (5, 10, 15, 20)
CURRENT_FLOOR = 1e-3            # uA/um, low end of the plots and the gm check
GM_AGREEMENT = 0.02


@dataclass(frozen=True)
class Flavor:
    name: str
    cell: str
    lengths: tuple
    vds: float
    vgs_stop: float


FLAVORS = (Flavor("lv_nmos", "sg13_lv_nmos", (0.13e-6, 0.5e-6), 0.6, 1.2),
           Flavor("hv_nmos", "sg13_hv_nmos", (0.45e-6, 1.0e-6), 1.2, 3.3))


def junctions(width=WIDTH, fingers=FINGERS, length=DIFFUSION_LENGTH):
    """Source and drain areas and perimeters over fingers + 1 strips, sources outermost."""
    finger = width / fingers
    drains = (fingers + 1) // 2
    sources = fingers + 1 - drains
    area = finger * length
    perimeter = 2 * (finger + length)
    return {"as": sources * area, "ad": drains * area,
            "ps": sources * perimeter, "pd": drains * perimeter}


def instance(flavor, index):
    return f"n.xm{flavor.name}{index}.n{flavor.cell}"


def deck():
    geometry = junctions()
    lines = ["* NMOS gm/ID sweep", ngspice.model_lines(), f".temp {TEMPERATURE}"]
    control = [".control"]
    for flavor in FLAVORS:
        lines += ["", f"* {flavor.name.upper()}",
                  f"vd_{flavor.name} d_{flavor.name} 0 dc {flavor.vds}",
                  f"vg_{flavor.name} g_{flavor.name} 0 dc 0"]
        saves = []
        for index, length in enumerate(flavor.lengths):
            sense = f"vs_{flavor.name}{index}"
            drain = f"d_{flavor.name}{index}"
            lines += [f"{sense} d_{flavor.name} {drain} dc 0",
                      f"xm{flavor.name}{index} {drain} g_{flavor.name} 0 0 {flavor.cell} "
                      f"w={WIDTH:.4g} l={length:.4g} ng={FINGERS} "
                      + " ".join(f"{key}={value:.4g}" for key, value in geometry.items())]
            device = instance(flavor, index)
            saves += [f"i({sense})", f"@{device}[gm]", f"@{device}[vdss]"]
        control += [f"save {' '.join(saves)}",
                    f"dc vg_{flavor.name} 0 {flavor.vgs_stop} {VGS_STEP}",
                    f"wrdata {flavor.name}.txt {' '.join(saves)}",
                    "destroy all"]
    lines += ["", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def sweep(folder):
    """Per flavor and length: VGS, ID/W (uA/um), gm/ID and VDSAT."""
    ngspice.run(folder, "mos_gmid", deck())
    curves = {}
    for flavor in FLAVORS:
        rows = int(round(flavor.vgs_stop / VGS_STEP)) + 1
        vgs, vectors = ngspice.read_table(folder / f"{flavor.name}.txt", 3 * len(flavor.lengths),
                                          rows=rows)
        for index, length in enumerate(flavor.lengths):
            current, gm, vdsat = vectors[3 * index:3 * index + 3]
            label = f"{flavor.cell} L={length * 1e6:g}um"
            if np.any(current <= 0):
                raise ngspice.SimulationError(f"{label}: drain current not positive")

            # A wrong operating-point name reads back as a constant, so the model gm is checked
            # against the slope of the drain current.
            slope = np.gradient(current, vgs)
            density = current / WIDTH
            checked = density >= CURRENT_FLOOR
            checked[[0, -1]] = False
            if not np.any(checked):
                raise ngspice.SimulationError(f"{label}: ID/W stays below {CURRENT_FLOOR:g} uA/um")
            mismatch = np.max(np.abs(gm[checked] / slope[checked] - 1))
            if mismatch > GM_AGREEMENT:
                raise ngspice.SimulationError(
                    f"{label}: model gm and dID/dVGS differ by {mismatch:.1%}")
            curves[(flavor.name, length)] = {"vgs": vgs, "id_w": density,
                                             "gm_id": gm / current, "vdsat": vdsat}
    return curves


def summarize(curves):
    rows = []
    for flavor in FLAVORS:
        for length in flavor.lengths:
            curve = curves[(flavor.name, length)]
            for target in TARGETS:
                try:
                    id_w, vgs, vdsat = extract.gm_id_crossing(
                        curve["gm_id"], (curve["id_w"], curve["vgs"], curve["vdsat"]), target)
                except extract.ExtractionError as error:
                    raise extract.ExtractionError(
                        f"{flavor.cell} L={length * 1e6:g}um: {error}") from None
                rows.append({"device": flavor.cell, "flavor": flavor.name,
                             "l_um": length * 1e6, "vds_v": flavor.vds, "gm_id_per_v": target,
                             "id_w_ua_per_um": id_w, "vgs_v": vgs, "vdsat_v": vdsat})
    return rows


def plot(flavor, curves, rows, path):
    figure, (left, right) = figures.new(7.6, 3.6, ncols=2, sharey=True)
    for length, color in zip(flavor.lengths, ("tab:blue", "tab:red")):
        curve = curves[(flavor.name, length)]
        shown = curve["id_w"] >= CURRENT_FLOOR
        label = f"L = {length * 1e6:g} um"
        left.semilogx(curve["id_w"][shown], curve["gm_id"][shown], color=color, label=label)
        right.plot(curve["vgs"][shown], curve["gm_id"][shown], color=color, label=label)
        points = [row for row in rows if row["flavor"] == flavor.name and
                  np.isclose(row["l_um"], length * 1e6)]
        left.plot([row["id_w_ua_per_um"] for row in points],
                  [row["gm_id_per_v"] for row in points], "o", color=color, markersize=3)
        right.plot([row["vgs_v"] for row in points],
                   [row["gm_id_per_v"] for row in points], "o", color=color, markersize=3)
    left.set_xlabel("ID/W (uA/um)")
    left.set_ylabel("gm/ID (1/V)")
    right.set_xlabel("VGS (V)")
    for axes in (left, right):
        axes.grid(True, which="both", alpha=0.3)
    right.legend(fontsize=8)
    figure.suptitle(f"{flavor.cell}, W = {WIDTH * 1e6:g} um, ng = {FINGERS}, "
                    f"VDS = {flavor.vds:g} V, {TEMPERATURE} C, typical", fontsize=9)
    figure.tight_layout()
    figures.save(figure, path)
