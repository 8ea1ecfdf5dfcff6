import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from matplotlib import colormaps
from matplotlib.ticker import FuncFormatter, LogLocator, NullFormatter
from scipy.optimize import nnls

from measure import raw

from . import extract, figures, mos, ngspice, tables

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = "sizing/mismatch.py"
COMMAND = "python3 -m sizing.mismatch"
TEMPERATURE = 27
DRAWS = 200
SPLIT_DRAWS = 100
SEED = 11
MINIMUM_DRAWS = 20
TARGETS = (8, 10, 12, 15)
FIT_TARGET = 10
VGS_STEP = 0.002
DIFFUSION_LENGTH = 0.3e-6
INDEPENDENCE_LIMIT = 5          # standard errors of a correlation from the pairs at hand
QUADRATURE_TOLERANCE = 0.3
IDENTICAL = 1e-9                # relative spread below which draws count as one value

RESISTOR_WIDTHS = (0.5e-6, 1e-6, 2e-6, 5e-6, 10e-6)
RESISTOR_LENGTHS = (1.65e-6, 5e-6, 16e-6, 48e-6)
RESISTOR_VOLTAGE = 0.1
MULTIPLIERS = (1, 2, 3, 4, 8)
EMITTER_CURRENTS = (0.05e-3, 0.2e-3, 0.4e-3, 1e-3, 3e-3)
COLLECTOR_BASE = 0.1            # VCE = VBE + 0.1 V, about 0.9 to 1.05 V

NOMINAL_LIBRARIES = (("cornerHBT.lib", "hbt_typ"), ("cornerMOSlv.lib", "mos_tt"),
                     ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"))

# Kit parameters set to zero in each run. The kit's cards draw dL and dW once an instance
# besides the area terms of threshold and mobility, so each part is also sampled alone.
VARIANTS = {"total": (), "area": ("dl_mm", "dw_mm"), "dldw": ("delvto_mm", "factuo_mm")}
VARIANT_DRAWS = {"total": DRAWS, "area": SPLIT_DRAWS, "dldw": SPLIT_DRAWS}
VARIANT_TITLES = {"total": "every term", "area": "threshold and mobility terms only",
                  "dldw": "dL and dW terms only"}

# Sparse 1.3 spends most of an operating point reordering the matrix of thousands of separate
# devices, so the sampled decks use KLU.
SAMPLED_OPTIONS = (".option klu",)


class MismatchError(ValueError):
    pass


@dataclass(frozen=True)
class Flavor:
    name: str
    cell: str
    library: str
    polarity: int
    widths: tuple
    lengths: tuple
    vds: float
    vgs_stop: float


WIDTHS = (0.3e-6, 1e-6, 3e-6, 10e-6)
FLAVORS = (
    Flavor("lv_nmos", "sg13_lv_nmos", "cornerMOSlv.lib", 1, WIDTHS,
           (0.13e-6, 0.2e-6, 0.5e-6, 1e-6, 2e-6), 0.6, 1.2),
    Flavor("lv_pmos", "sg13_lv_pmos", "cornerMOSlv.lib", -1, WIDTHS,
           (0.13e-6, 0.2e-6, 0.5e-6, 1e-6, 2e-6), 0.6, 1.2),
    Flavor("hv_nmos", "sg13_hv_nmos", "cornerMOShv.lib", 1, WIDTHS, (0.45e-6, 1e-6, 2e-6), 1.2, 3.3),
    Flavor("hv_pmos", "sg13_hv_pmos", "cornerMOShv.lib", -1, WIDTHS, (0.45e-6, 1e-6, 2e-6), 1.2, 3.3),
)
FLAVOR = {flavor.name: flavor for flavor in FLAVORS}


@dataclass(frozen=True)
class Geometry:
    flavor: str
    width: float
    length: float
    fingers: int = 1


@dataclass(frozen=True)
class Case:
    name: str
    geometry: Geometry
    current: float = 0.0        # whole group's nominal current; zero biases at FIT_TARGET
    multiplier: int = 1         # m of each instance
    parallel: int = 1           # separate instances on one drain


CASES = (
    Case("tail and DAC unit", Geometry("lv_nmos", 3e-6, 0.2e-6), current=100e-6),
    Case("NK master", Geometry("lv_nmos", 1.5e-6, 0.2e-6), current=50e-6),
    Case("NK master at L = 1 um", Geometry("lv_nmos", 1.5e-6, 1e-6), current=50e-6),
    Case("NK master at L = 2 um", Geometry("lv_nmos", 1.5e-6, 2e-6), current=50e-6),
    Case("one instance", Geometry("lv_nmos", 3e-6, 0.2e-6)),
    Case("one instance with m = 4", Geometry("lv_nmos", 3e-6, 0.2e-6), multiplier=4),
    Case("four separate instances", Geometry("lv_nmos", 3e-6, 0.2e-6), parallel=4),
    Case("one instance four times as wide", Geometry("lv_nmos", 12e-6, 0.2e-6, 2)),
    Case("0.3 mA mirror at L = 1 um", Geometry("hv_pmos", 100e-6, 1e-6, 10), current=300e-6),
    Case("0.3 mA mirror at L = 2 um", Geometry("hv_pmos", 100e-6, 2e-6, 10), current=300e-6),
    Case("one instance", Geometry("hv_pmos", 3e-6, 0.45e-6)),
    Case("one instance with m = 4", Geometry("hv_pmos", 3e-6, 0.45e-6), multiplier=4),
    Case("four separate instances", Geometry("hv_pmos", 3e-6, 0.45e-6), parallel=4),
    Case("one instance four times as wide", Geometry("hv_pmos", 12e-6, 0.45e-6, 2)),
)


@dataclass(frozen=True)
class Group:
    label: str
    geometry: Geometry
    vgs: tuple                  # one gate voltage per sweep point
    multiplier: int = 1
    parallel: int = 1


# STATISTICS

def _checked_draws(values):
    values = np.asarray(values, dtype=float)
    if values.ndim == 0 or values.shape[0] < MINIMUM_DRAWS:
        raise MismatchError(f"{values.shape[0] if values.ndim else 0} draws, "
                            f"at least {MINIMUM_DRAWS} needed")
    if not np.all(np.isfinite(values)):
        raise MismatchError("draws that are not finite")
    return values


def sigma(values):
    """Sample standard deviation over the draws (axis 0)."""
    values = _checked_draws(values)
    spread = values.std(axis=0, ddof=1)
    scale = np.maximum(np.abs(values.mean(axis=0)), np.abs(spread))
    if np.any(spread <= IDENTICAL * scale):
        raise MismatchError("every draw gives the same value, so the instances share one draw")
    return spread


def relative_sigma(values):
    """Standard deviation over the draws relative to their mean, per column."""
    values = _checked_draws(values)
    mean = values.mean(axis=0)
    if np.any(mean <= 0):
        raise MismatchError("mean of the draws is not positive")
    return sigma(values) / mean


def pair_sigma(values):
    """Standard deviation of the difference of draws 2k and 2k + 1."""
    values = _checked_draws(values)
    half = values.shape[0] // 2
    return sigma(values[0:2 * half:2] - values[1:2 * half:2])


def neighbour_correlation(groups):
    """Correlation of draws 2k and 2k + 1, pooled over groups of one value per draw, and the
    number of pairs."""
    products = []
    for values in groups:
        values = _checked_draws(values)
        if values.ndim != 1:
            raise MismatchError("one value per draw expected")
        scaled = (values - values.mean()) / sigma(values)
        half = values.size // 2
        products.append(scaled[0:2 * half:2] * scaled[1:2 * half:2])
    if not products:
        raise MismatchError("no draws to correlate")
    products = np.concatenate(products)
    return float(np.mean(products)), products.size


def check_independent(groups, label):
    """Correlation of neighbouring draws in standard errors, failing beyond the limit."""
    correlation, pairs = neighbour_correlation(groups)
    score = correlation * np.sqrt(pairs)
    if abs(score) > INDEPENDENCE_LIMIT:
        raise MismatchError(f"{label}: neighbouring instances correlate by {correlation:.3f} over "
                            f"{pairs} pairs, so their draws are not independent")
    return score


def sigma_uncertainty(draws):
    """Relative standard error of a sample sigma from normal draws."""
    return 1 / np.sqrt(2 * (draws - 1))


# FIT

TERMS = ("area", "length", "width")


def _basis(term, width, length, multiplier):
    if term == "area":
        return 1 / (width * length * multiplier)
    if term == "length":
        return 1 / length ** 2
    if term == "width":
        return 1 / width ** 2
    raise ValueError(f"unknown term {term}")


def fit(width, length, sigma_values, terms=TERMS, multiplier=1):
    """Coefficients A, B, C of sigma^2 = (A^2 / (W L m) + B^2 / L^2 + C^2 / W^2), as relative
    least squares in sigma^2 with every coefficient at zero or above."""
    width, length, sigma_values = (np.asarray(value, dtype=float)
                                   for value in (width, length, sigma_values))
    if sigma_values.size < len(terms) or np.any(sigma_values <= 0):
        raise MismatchError("a fit needs more positive sigmas than terms")
    basis = np.column_stack([_basis(term, width, length, multiplier) for term in terms])
    weight = 1 / sigma_values ** 2
    solution, _ = nnls(basis * weight[:, None], np.ones(sigma_values.size))
    return dict(zip(terms, np.sqrt(solution)))


def predict(coefficients, width, length, multiplier=1, parallel=1):
    """Sigma of the summed current of parallel separate instances of m copies each."""
    variance = sum(coefficients.get(term, 0.0) ** 2 * _basis(term, width, length, multiplier)
                   for term in TERMS)
    return np.sqrt(variance / parallel)


# DECKS

def _geometry_text(geometry, multiplier=1):
    flavor = FLAVOR[geometry.flavor]
    junctions = mos.junctions(geometry.width, geometry.fingers, DIFFUSION_LENGTH)
    return (f"{flavor.cell} w={geometry.width:.4g} l={geometry.length:.4g} ng={geometry.fingers} "
            f"m={multiplier} " + " ".join(f"{key}={value:.4g}" for key, value in junctions.items()))


def grid_geometries(flavor):
    return [Geometry(flavor.name, width, length) for length in flavor.lengths
            for width in flavor.widths]


def nominal_geometries():
    geometries = [geometry for flavor in FLAVORS for geometry in grid_geometries(flavor)]
    for case in CASES:
        if case.geometry not in geometries:
            geometries.append(case.geometry)
    return geometries


def nominal_deck(geometries):
    lines = ["* nominal curves and values for the mismatch draws",
             ngspice.model_lines(NOMINAL_LIBRARIES), f".temp {TEMPERATURE}"]
    control = [".control"]
    for flavor in FLAVORS:
        members = [geometry for geometry in geometries if geometry.flavor == flavor.name]
        lines += ["", f"* {flavor.name.upper()}",
                  f"vd_{flavor.name} d_{flavor.name} 0 dc {flavor.polarity * flavor.vds:g}",
                  f"vg_{flavor.name} g_{flavor.name} 0 dc 0"]
        for index, geometry in enumerate(members):
            drain = f"d_{flavor.name}{index}"
            lines += [f"vs_{flavor.name}{index} d_{flavor.name} {drain} dc 0",
                      f"xm_{flavor.name}{index} {drain} g_{flavor.name} 0 0 {_geometry_text(geometry)}"]
        step = flavor.polarity * VGS_STEP
        control += [f"dc vg_{flavor.name} 0 {flavor.polarity * flavor.vgs_stop:g} {step:g}",
                    f"write nominal_{flavor.name}.raw", "destroy all"]

    lines += ["", "* RPPD", f"va a 0 dc {RESISTOR_VOLTAGE:g}"]
    for index, (width, length) in enumerate(resistor_grid()):
        lines += [f"vr{index} a a{index} dc 0", f"xr{index} a{index} 0 0 rppd w={width:.4g} l={length:.4g}"]
    lines += ["", "* NPN13G2", f"vc c 0 dc {COLLECTOR_BASE:g}"]
    for index, (multiplier, current) in enumerate(npn_grid()):
        lines += [f"ie{index} e{index} 0 dc {current:.4g}", f"xq{index} c 0 e{index} 0 npn13G2 Nx={multiplier}"]
    control += ["op", "write nominal_op.raw"]
    lines += ["", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def sampled_mos_deck(flavor, variant, groups, seed):
    name = run_name(flavor, variant)
    lines = [f"* {flavor.cell} mismatch draws, {VARIANT_TITLES[variant]}",
             ngspice.model_lines(((flavor.library, "mos_tt_mismatch"),))]

    # held terms: a .param after the .lib line replaces the kit's value
    lines += [f".param sg13g2_{flavor.name}_{parameter} = 0" for parameter in VARIANTS[variant]]
    lines += [*SAMPLED_OPTIONS, f".option seed={seed}", f".temp {TEMPERATURE}", "",
              f"vd d 0 dc {flavor.polarity * flavor.vds:g}", "vindex index 0 dc 0"]
    for number, group in enumerate(groups):
        points = ", ".join(f"{index}, {flavor.polarity * value:.6f}"
                           for index, value in enumerate(group.vgs))
        lines += ["", f"* {group.label}", f"bg{number} g{number} 0 v=pwl(v(index), {points})"]
        text = _geometry_text(group.geometry, group.multiplier)
        for draw in range(VARIANT_DRAWS[variant]):
            drain = f"d{number}_{draw}"
            lines.append(f"vs{number}_{draw} d {drain} dc 0")
            lines += [f"xm{number}_{draw}_{copy} {drain} g{number} 0 0 {text}"
                      for copy in range(group.parallel)]
    lines += ["", ".control", f"dc vindex 0 {len(TARGETS) - 1} 1", f"write {name}.raw",
              ".endc", ".end", ""]
    return "\n".join(lines)


def resistor_grid():
    return [(width, length) for length in RESISTOR_LENGTHS for width in RESISTOR_WIDTHS]


def npn_grid():
    return [(multiplier, current) for multiplier in MULTIPLIERS for current in EMITTER_CURRENTS]


def sampled_passive_deck(seed):
    lines = ["* rppd and npn13G2 mismatch draws",
             ngspice.model_lines((("cornerRES.lib", "res_typ_mismatch"),
                                  ("cornerHBT.lib", "hbt_typ_mismatch"))),
             *SAMPLED_OPTIONS, f".option seed={seed}", f".temp {TEMPERATURE}", "",
             "* RPPD", f"va a 0 dc {RESISTOR_VOLTAGE:g}"]
    for number, (width, length) in enumerate(resistor_grid()):
        for draw in range(DRAWS):
            lines += [f"vr{number}_{draw} a a{number}_{draw} dc 0",
                      f"xr{number}_{draw} a{number}_{draw} 0 0 rppd w={width:.4g} l={length:.4g}"]
    lines += ["", "* NPN13G2", f"vc c 0 dc {COLLECTOR_BASE:g}"]
    for number, (multiplier, current) in enumerate(npn_grid()):
        for draw in range(DRAWS):
            emitter = f"e{number}_{draw}"
            lines += [f"ie{number}_{draw} {emitter} 0 dc {current:.4g}",
                      f"xq{number}_{draw} c 0 {emitter} 0 npn13G2 Nx={multiplier}"]
    lines += ["", ".control", "op", "write passives.raw", ".endc", ".end", ""]
    return "\n".join(lines)


def run_name(flavor, variant):
    return f"{flavor.name}_{variant}"


# RESULTS

def read_plot(path):
    try:
        return raw.read(path)
    except raw.RawError as error:
        raise ngspice.SimulationError(str(error)) from None


def read_vector(plot, name, path, points):
    try:
        values = raw.vector(plot, name, path)
    except raw.RawError as error:
        raise ngspice.SimulationError(str(error)) from None
    if values.size != points:
        raise ngspice.SimulationError(f"{path}: {name} has {values.size} points, expected {points}")
    return values


def nominal_curves(folder, geometries):
    """Per geometry: |VGS| and the drain current of the typical device."""
    curves = {}
    for flavor in FLAVORS:
        path = folder / f"nominal_{flavor.name}.raw"
        plot = read_plot(path)
        points = int(round(flavor.vgs_stop / VGS_STEP)) + 1
        vgs = np.abs(read_vector(plot, "v-sweep", path, points))
        members = [geometry for geometry in geometries if geometry.flavor == flavor.name]
        for index, geometry in enumerate(members):
            current = flavor.polarity * read_vector(plot, f"i(vs_{flavor.name}{index})", path, points)
            if np.any(current <= 0):
                raise ngspice.SimulationError(f"{path}: {describe(geometry)} drain current not positive")
            curves[geometry] = {"vgs": vgs, "id": current}
    return curves


def describe(geometry):
    return f"{FLAVOR[geometry.flavor].cell} W={geometry.width * 1e6:g}um L={geometry.length * 1e6:g}um"


def bias_at_gm_id(curve, target):
    """|VGS| and ID where gm/ID falls through target."""
    gm = np.gradient(curve["id"], curve["vgs"])
    vgs, current = extract.gm_id_crossing(gm / curve["id"], (curve["vgs"], curve["id"]), target)
    return vgs, current


def bias_at_current(curve, current):
    """|VGS| and gm/ID at a drain current."""
    drain = curve["id"]
    if np.any(np.diff(drain) <= 0):
        raise extract.ExtractionError("drain current does not rise with VGS")
    if not drain[0] < current < drain[-1]:
        raise extract.ExtractionError(f"{current:.3g} A lies outside the sweep")
    vgs = np.interp(np.log(current), np.log(drain), curve["vgs"])
    gm_id = np.gradient(drain, curve["vgs"]) / drain
    return vgs, np.interp(vgs, curve["vgs"], gm_id)


def cases_of(flavor):
    return [case for case in CASES if case.geometry.flavor == flavor.name]


def groups_for(flavor, curves):
    """Grid groups biased at each gm/ID target, then the cases that the grid does not hold,
    and the group and sweep point of every case."""
    grid = grid_geometries(flavor)
    groups = []
    for geometry in grid:
        try:
            biases = [bias_at_gm_id(curves[geometry], target)[0] for target in TARGETS]
        except extract.ExtractionError as error:
            raise extract.ExtractionError(f"{describe(geometry)}: {error}") from None
        groups.append(Group(describe(geometry), geometry, tuple(biases)))

    places = []
    for case in cases_of(flavor):
        single = case.multiplier == 1 and case.parallel == 1
        if single and not case.current and case.geometry in grid:
            places.append((grid.index(case.geometry), TARGETS.index(FIT_TARGET)))
            continue
        curve = curves[case.geometry]
        try:
            if case.current:
                vgs = bias_at_current(curve, case.current / (case.multiplier * case.parallel))[0]
            else:
                vgs = bias_at_gm_id(curve, FIT_TARGET)[0]
        except extract.ExtractionError as error:
            raise extract.ExtractionError(f"{case.name}, {describe(case.geometry)}: {error}") from None
        groups.append(Group(case.name, case.geometry, (vgs,) * len(TARGETS), case.multiplier,
                            case.parallel))
        places.append((len(groups) - 1, 0))
    return groups, places


def sampled_currents(path, flavor, groups, draws):
    """Per group, the drain currents as draws x sweep points."""
    plot = read_plot(path)
    scale = read_vector(plot, "v-sweep", path, len(TARGETS))
    if not np.allclose(scale, np.arange(len(TARGETS))):
        raise ngspice.SimulationError(f"{path}: sweep points differ from the deck")
    currents = []
    for number, group in enumerate(groups):
        values = np.array([flavor.polarity * read_vector(plot, f"i(vs{number}_{draw})", path, len(TARGETS))
                           for draw in range(draws)])
        if np.any(values <= 0):
            raise ngspice.SimulationError(f"{path}: {group.label}: drain current not positive")
        currents.append(values)
    return currents


def sample_mos(folder, curves):
    """Per flavor: its groups, the places of its cases and, per variant, the relative sigma (%)
    of every group at every sweep point."""
    results = {}
    seed = SEED
    for flavor in FLAVORS:
        groups, places = groups_for(flavor, curves)
        sigmas, correlations = {}, {}
        for variant, draws in VARIANT_DRAWS.items():
            name = run_name(flavor, variant)
            run = folder / name
            ngspice.run(run, name, sampled_mos_deck(flavor, variant, groups, seed))
            currents = sampled_currents(run / f"{name}.raw", flavor, groups, draws)
            correlations[variant] = check_independent([values[:, 0] for values in currents], name)
            sigmas[variant] = [100 * relative_sigma(values) for values in currents]
            seed += 1
        results[flavor.name] = {"groups": groups, "places": places, "sigma": sigmas,
                                "correlation": correlations}
    return results


def sample_passives(folder, seed):
    run = folder / "passives"
    ngspice.run(run, "passives", sampled_passive_deck(seed))
    path = run / "passives.raw"
    plot = read_plot(path)
    resistances = [np.array([RESISTOR_VOLTAGE / read_vector(plot, f"i(vr{number}_{draw})", path, 1)[0]
                             for draw in range(DRAWS)]) for number in range(len(resistor_grid()))]
    vbe = [np.array([-read_vector(plot, f"e{number}_{draw}", path, 1)[0] for draw in range(DRAWS)])
           for number in range(len(npn_grid()))]
    correlations = [check_independent(resistances, "rppd"), check_independent(vbe, "npn13G2")]
    return resistances, vbe, correlations


def nominal_passives(folder):
    path = folder / "nominal_op.raw"
    plot = read_plot(path)
    resistances = [RESISTOR_VOLTAGE / read_vector(plot, f"i(vr{index})", path, 1)[0]
                   for index in range(len(resistor_grid()))]
    vbe = [-read_vector(plot, f"e{index}", path, 1)[0] for index in range(len(npn_grid()))]
    return resistances, vbe


# TABLES

def mos_rows(results, curves):
    rows = []
    for flavor in FLAVORS:
        sigmas = results[flavor.name]["sigma"]
        for number, geometry in enumerate(grid_geometries(flavor)):
            for point, target in enumerate(TARGETS):
                total, area, dldw = (sigmas[variant][number][point] for variant in VARIANTS)
                combined = np.hypot(area, dldw)
                if abs(combined / total - 1) > QUADRATURE_TOLERANCE:
                    raise MismatchError(f"{describe(geometry)} at gm/ID {target}: the parts add to "
                                        f"{combined:.3g} %, every term together gives {total:.3g} %")
                vgs, current = bias_at_gm_id(curves[geometry], target)
                rows.append({"device": flavor.cell, "w_um": geometry.width * 1e6,
                             "l_um": geometry.length * 1e6, "vds_v": flavor.vds,
                             "gm_id_per_v": target, "id_w_ua_per_um": current / geometry.width,
                             "vgs_v": vgs, "sigma_id_pct": total, "sigma_area_pct": area,
                             "sigma_dldw_pct": dldw})
    return rows


def fits(rows):
    """Per flavor and gm/ID target: A from the area-only draws, B and C from the dL/dW-only draws."""
    result = []
    for flavor in FLAVORS:
        for target in TARGETS:
            chosen = [row for row in rows if row["device"] == flavor.cell and row["gm_id_per_v"] == target]
            width = np.array([row["w_um"] for row in chosen])
            length = np.array([row["l_um"] for row in chosen])
            coefficients = fit(width, length, np.array([row["sigma_area_pct"] for row in chosen]), ("area",))
            coefficients.update(fit(width, length, np.array([row["sigma_dldw_pct"] for row in chosen]),
                                    ("length", "width")))
            total = np.array([row["sigma_id_pct"] for row in chosen])
            error = predict(coefficients, width, length) / total - 1
            worst = int(np.argmax(np.abs(error)))
            result.append({"device": flavor.cell, "gm_id_per_v": target,
                           "a_pct_um": coefficients["area"], "b_pct_um": coefficients["length"],
                           "c_pct_um": coefficients["width"], "worst_error_pct": 100 * error[worst],
                           "worst_w_um": width[worst], "worst_l_um": length[worst]})
    return result


def coefficients_at(fit_rows, flavor, target=FIT_TARGET):
    row = next(row for row in fit_rows if row["device"] == flavor.cell and row["gm_id_per_v"] == target)
    return {"area": row["a_pct_um"], "length": row["b_pct_um"], "width": row["c_pct_um"]}


def case_rows(results, curves, fit_rows):
    rows = []
    for flavor in FLAVORS:
        sigmas = results[flavor.name]["sigma"]
        coefficients = coefficients_at(fit_rows, flavor)
        for case, (number, point) in zip(cases_of(flavor), results[flavor.name]["places"]):
            geometry = case.geometry
            copies = case.multiplier * case.parallel
            if case.current:
                vgs, gm_id = bias_at_current(curves[geometry], case.current / copies)
                current, fitted = case.current, ""
            else:
                vgs, current = bias_at_gm_id(curves[geometry], FIT_TARGET)
                gm_id, current = FIT_TARGET, current * copies
                fitted = predict(coefficients, geometry.width * 1e6, geometry.length * 1e6,
                                 case.multiplier, case.parallel)
            rows.append({"device": flavor.cell, "case": case.name, "w_um": geometry.width * 1e6,
                         "l_um": geometry.length * 1e6, "ng": geometry.fingers, "m": case.multiplier,
                         "instances": case.parallel, "vds_v": flavor.vds, "id_ua": current * 1e6,
                         "vgs_v": vgs, "gm_id_per_v": gm_id,
                         "sigma_id_pct": sigmas["total"][number][point],
                         "sigma_area_pct": sigmas["area"][number][point],
                         "sigma_dldw_pct": sigmas["dldw"][number][point], "fit_pct": fitted})
    return rows


def resistor_rows(resistances, nominal):
    rows = []
    for (width, length), values, reference in zip(resistor_grid(), resistances, nominal):
        rows.append({"w_um": width * 1e6, "l_um": length * 1e6, "area_um2": width * length * 1e12,
                     "r_ohm": reference, "sigma_r_pct": 100 * relative_sigma(values),
                     "mean_shift_pct": 100 * (values.mean() / reference - 1)})
    return rows


def npn_rows(vbe, nominal):
    rows = []
    for (multiplier, current), values, reference in zip(npn_grid(), vbe, nominal):
        rows.append({"nx": multiplier, "ie_ma": current * 1e3, "vbe_v": reference,
                     "sigma_vbe_mv": 1e3 * sigma(values), "sigma_dvbe_mv": 1e3 * pair_sigma(values)})
    return rows


def write(path, note, columns, rows):
    tables.write_csv(path, note, columns, rows, generator=GENERATOR, command=COMMAND)


def write_tables(folder, mos_table, fit_rows, cases, resistors, transistors):
    draws = (f"{DRAWS} draws a point, so a sigma is known to "
             f"{100 * sigma_uncertainty(DRAWS):.0f} % (1 sigma)")
    split = (f"sigma_area_pct with dL and dW held and sigma_dldw_pct with threshold and mobility held, "
             f"{SPLIT_DRAWS} draws each ({100 * sigma_uncertainty(SPLIT_DRAWS):.0f} %)")
    write(folder / "mos_mismatch.csv",
          f"one instance of ng = 1 at VGS for each gm/ID on the typical device, VSB = 0, {TEMPERATURE} C, "
          f"kit mismatch models (mos_tt_mismatch), {draws}; {split}",
          ("device", "w_um", "l_um", "vds_v", "gm_id_per_v", "id_w_ua_per_um", "vgs_v", "sigma_id_pct",
           "sigma_area_pct", "sigma_dldw_pct"), mos_table)
    write(folder / "mos_mismatch_fit.csv",
          "sigma_id_pct = sqrt((A / sqrt(W L m))^2 + (B / L)^2 + (C / W)^2) for one instance of m copies, "
          "W and L in um; A from the draws with dL and dW held, B and C from those with threshold and "
          "mobility held; worst error against the draws of every term",
          ("device", "gm_id_per_v", "a_pct_um", "b_pct_um", "c_pct_um", "worst_error_pct", "worst_w_um",
           "worst_l_um"), fit_rows)
    write(folder / "mos_mismatch_cases.csv",
          f"sigma of the whole current of each case (separate instances on one drain), {TEMPERATURE} C, "
          f"kit mismatch models, {draws}; {split}; fit_pct from mos_mismatch_fit.csv for the cases "
          f"at gm/ID {FIT_TARGET}",
          ("device", "case", "w_um", "l_um", "ng", "m", "instances", "vds_v", "id_ua", "vgs_v",
           "gm_id_per_v", "sigma_id_pct", "sigma_area_pct", "sigma_dldw_pct", "fit_pct"), cases)
    write(folder / "rppd_mismatch.csv",
          f"rppd at {RESISTOR_VOLTAGE:g} V, {TEMPERATURE} C, r_ohm typical (res_typ), draws from "
          f"res_typ_mismatch, {draws}; mean_shift_pct is the mean of the draws against r_ohm",
          ("w_um", "l_um", "area_um2", "r_ohm", "sigma_r_pct", "mean_shift_pct"), resistors)
    write(folder / "npn_mismatch.csv",
          f"npn13G2, emitter current forced, base at 0 V, VCB = {COLLECTOR_BASE:g} V, {TEMPERATURE} C, "
          f"self-heating on, vbe_v typical (hbt_typ), draws from hbt_typ_mismatch, {draws}; "
          f"sigma_dvbe_mv from {DRAWS // 2} pairs of separate instances "
          f"({100 * sigma_uncertainty(DRAWS // 2):.0f} %)",
          ("nx", "ie_ma", "vbe_v", "sigma_vbe_mv", "sigma_dvbe_mv"), transistors)


# PLOT

def plot(mos_table, fit_rows, resistors, transistors, path):
    figure, axes = figures.new(10.5, 6.4, nrows=2, ncols=3)
    panels = {"lv_nmos": axes[0, 0], "lv_pmos": axes[0, 1], "hv_nmos": axes[1, 0], "hv_pmos": axes[1, 1]}
    for flavor in FLAVORS:
        panel = panels[flavor.name]
        coefficients = coefficients_at(fit_rows, flavor)
        colors = colormaps["viridis"](np.linspace(0, 0.85, len(flavor.widths)))
        lengths = np.geomspace(min(flavor.lengths), max(flavor.lengths), 40) * 1e6
        for color, width in zip(colors, flavor.widths):
            points = [row for row in mos_table if row["device"] == flavor.cell and
                      row["gm_id_per_v"] == FIT_TARGET and np.isclose(row["w_um"], width * 1e6)]
            panel.loglog([row["l_um"] for row in points], [row["sigma_id_pct"] for row in points], "o-",
                         color=color, markersize=3, label=f"W = {width * 1e6:g} um")
            panel.loglog(lengths, predict(coefficients, width * 1e6, lengths), "--", color=color,
                         linewidth=0.8)
        panel.set_xticks([length * 1e6 for length in flavor.lengths])
        panel.set_title(f"{flavor.cell}, gm/ID = {FIT_TARGET} /V, VDS = {flavor.vds:g} V", fontsize=8)
        panel.set_xlabel("L (um)", fontsize=8)
        panel.set_ylabel("sigma(ID)/ID (%)", fontsize=8)
        panel.legend(fontsize=6)

    resistor_panel = axes[0, 2]
    colors = colormaps["plasma"](np.linspace(0, 0.8, len(RESISTOR_LENGTHS)))
    for color, length in zip(colors, RESISTOR_LENGTHS):
        points = [row for row in resistors if np.isclose(row["l_um"], length * 1e6)]
        resistor_panel.loglog([row["area_um2"] for row in points], [row["sigma_r_pct"] for row in points],
                              "o-", color=color, markersize=3, label=f"L = {length * 1e6:g} um")
    resistor_panel.set_title("rppd, W from 0.5 to 10 um", fontsize=8)
    resistor_panel.set_xlabel("W L (um^2)", fontsize=8)
    resistor_panel.set_ylabel("sigma(R)/R (%)", fontsize=8)
    resistor_panel.legend(fontsize=6)

    npn_panel = axes[1, 2]
    colors = colormaps["viridis"](np.linspace(0, 0.85, len(MULTIPLIERS)))
    for color, multiplier in zip(colors, MULTIPLIERS):
        points = [row for row in transistors if row["nx"] == multiplier]
        npn_panel.semilogx([row["ie_ma"] for row in points], [row["sigma_vbe_mv"] for row in points],
                           "o-", color=color, markersize=3, label=f"Nx = {multiplier}")
    npn_panel.set_title(f"npn13G2, VCB = {COLLECTOR_BASE:g} V", fontsize=8)
    npn_panel.set_xlabel("IE (mA)", fontsize=8)
    npn_panel.set_ylabel("sigma(VBE) (mV)", fontsize=8)
    npn_panel.legend(fontsize=6)

    plain = FuncFormatter(lambda value, _: f"{value:g}")
    for panel in axes.flat:
        for axis in (panel.xaxis, panel.yaxis):
            if axis.get_scale() == "log":
                if axis is panel.yaxis:
                    axis.set_major_locator(LogLocator(subs=(1, 2, 5)))
                axis.set_major_formatter(plain)
                axis.set_minor_formatter(NullFormatter())
        panel.grid(True, which="both", alpha=0.3)
        panel.tick_params(labelsize=7)
    figure.suptitle(f"Kit mismatch models, {DRAWS} draws a point, {TEMPERATURE} C, typical "
                    "(dashed: fit)", fontsize=9)
    figure.tight_layout()
    figures.save(figure, path)


# SUMMARY

def summary(fit_rows, cases, resistors, transistors, correlations):
    lines = [f"Mismatch, {DRAWS} draws a point (sigma known to {100 * sigma_uncertainty(DRAWS):.0f} %), "
             f"{TEMPERATURE} C, kit mismatch models",
             f"neighbouring instances correlate within {max(abs(value) for value in correlations):.1f} "
             f"standard errors of zero (limit {INDEPENDENCE_LIMIT:g})",
             f"sigma(ID)/ID = sqrt((A/sqrt(W L m))^2 + (B/L)^2 + (C/W)^2) at gm/ID {FIT_TARGET}, W and L in um",
             f"{'device':<14} {'A (% um)':>9} {'B (% um)':>9} {'C (% um)':>9} {'worst error':>12}"]
    for row in fit_rows:
        if row["gm_id_per_v"] == FIT_TARGET:
            lines.append(f"{row['device']:<14} {row['a_pct_um']:>9.3f} {row['b_pct_um']:>9.3f} "
                         f"{row['c_pct_um']:>9.3f} {row['worst_error_pct']:>11.1f}%")
    lines += ["", f"{'device':<14} {'case':<32} {'W x L (um)':>11} {'ID (uA)':>8} {'gm/ID':>6} "
                  f"{'sigma %':>8} {'area %':>7} {'dL/dW %':>8} {'fit %':>6}"]
    for row in cases:
        size = f"{row['w_um']:g} x {row['l_um']:g}"
        lines.append(f"{row['device']:<14} {row['case']:<32} {size:>11} {row['id_ua']:>8.1f} "
                     f"{row['gm_id_per_v']:>6.1f} {row['sigma_id_pct']:>8.2f} {row['sigma_area_pct']:>7.2f} "
                     f"{row['sigma_dldw_pct']:>8.2f} {_optional(row['fit_pct']):>6}")
    lines += ["", f"{'rppd W x L (um)':<16} {'R (Ohm)':>9} {'sigma %':>8} {'mean shift %':>13}"]
    for row in resistors:
        size = f"{row['w_um']:g} x {row['l_um']:g}"
        lines.append(f"{size:<16} {row['r_ohm']:>9.1f} {row['sigma_r_pct']:>8.3f} {row['mean_shift_pct']:>13.3f}")
    lines += ["", f"{'npn13G2 Nx':<11} {'IE (mA)':>8} {'VBE (V)':>8} {'sigma VBE (mV)':>15} {'sigma dVBE (mV)':>16}"]
    for row in transistors:
        lines.append(f"{row['nx']:<11} {row['ie_ma']:>8.2f} {row['vbe_v']:>8.4f} {row['sigma_vbe_mv']:>15.2f} "
                     f"{row['sigma_dvbe_mv']:>16.2f}")
    return "\n".join(lines)


def _optional(value):
    return "" if value == "" else f"{value:.2f}"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Mismatch tables from the kit's mismatch models.")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "mismatch",
                        help="run folder for the ngspice decks and raw files")
    parser.add_argument("--tables", type=Path, default=ROOT / "sizing" / "tables", help="folder of the CSV tables")
    parser.add_argument("--plots", type=Path, default=ROOT / "doc" / "plots", help="folder of the plot")
    options = parser.parse_args(arguments)

    # NOMINAL CURVES AND DRAWS
    try:
        geometries = nominal_geometries()
        ngspice.run(options.build / "nominal", "nominal", nominal_deck(geometries))
        curves = nominal_curves(options.build / "nominal", geometries)
        results = sample_mos(options.build, curves)
        mos_table = mos_rows(results, curves)
        fit_rows = fits(mos_table)
        cases = case_rows(results, curves, fit_rows)
        resistances, vbe, correlations = sample_passives(options.build, SEED + len(FLAVORS) * len(VARIANTS))
        nominal_resistances, nominal_vbe = nominal_passives(options.build / "nominal")
        resistors = resistor_rows(resistances, nominal_resistances)
        transistors = npn_rows(vbe, nominal_vbe)
    except (ngspice.SimulationError, extract.ExtractionError, MismatchError, OSError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1

    # TABLES AND PLOT
    try:
        options.tables.mkdir(parents=True, exist_ok=True)
        options.plots.mkdir(parents=True, exist_ok=True)
        write_tables(options.tables, mos_table, fit_rows, cases, resistors, transistors)
        plot(mos_table, fit_rows, resistors, transistors, options.plots / "sizing_mismatch.png")
    except OSError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1

    correlations += [value for flavor in FLAVORS for value in results[flavor.name]["correlation"].values()]
    print(summary(fit_rows, cases, resistors, transistors, correlations))
    return 0


if __name__ == "__main__":
    sys.exit(main())
