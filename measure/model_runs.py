import json
import math
import re
import resource
import subprocess
import sys
from pathlib import Path

from measure import eye, model, spice
from measure.common import MeasureError

PATTERN = "prbs15"
NOMINAL_PH = 200              # bondwire of the EAM load in every transistor bench
SWEEP_PH = (100, 150, 200, 250, 300)
SWEEP_GBPS = 40
RESULTS = "eyes.json"
GENERATOR = "bench/lib/gen_sources.py"
TITLE = re.compile(r"^\* (?P<pattern>\w+), (?P<bits>\d+) bits at (?P<rate>\d+) Gb/s ")

# bench: [(bit rate in Gb/s, bondwire in pH)]
STEPS = {
    "prbs15": [(40, NOMINAL_PH), (50, NOMINAL_PH)],
    "bondwire": [(SWEEP_GBPS, inductance) for inductance in SWEEP_PH],
}

# bit rate in Gb/s: (time step, largest step), as in the transistor eye benches
STEPPING = {40: ("0.5p", "1p"), 50: ("0.4p", "0.8p")}


def source_name(rate):
    return f"{PATTERN}_{rate}g"


def step_name(rate, inductance):
    return f"{PATTERN}_{rate}g_{inductance}ph"


def bit_count(source, rate):
    """Bits of a generated source, from its title line."""
    try:
        title = Path(source).read_text().split("\n", 2)[1]
    except (OSError, IndexError) as error:
        raise MeasureError(f"{source}: no title line ({error})") from None
    found = TITLE.match(title)
    if not found or found["pattern"] != PATTERN or int(found["rate"]) != rate:
        raise MeasureError(f"{source}: title {title!r} is not {PATTERN} at {rate} Gb/s")
    return int(found["bits"])


# DECK

def deck(root, header, card, source, rate, inductance, raw):
    """The fitted model on the EAM load, as bench/eye40.sp places the transistors."""
    stop_ns = bit_count(source, rate) / rate
    step, largest = STEPPING[rate]
    lines = [f"{step_name(rate, inductance)}: {PATTERN} at {rate} Gb/s across the junction, "
             f"{model.PHOTOCURRENT_MA:g} mA photocurrent, trims at mid code, {inductance} pH bondwires, behavioural model",
             f'.include "{header}"',
             f'.include "{root / model.MODEL_LIBRARY}"',
             f'.include "{card}"',
             f'.include "{root / "bench" / "lib" / "eam_load.spice"}"',
             f'.include "{source}"',
             f'.include "{root / "bench" / "lib" / "rails.spice"}"',
             f'.include "{root / "bench" / "lib" / "mid_code.spice"}"',
             "",
             "ven en 0 {vdd12}",
             f"xsrc inp inn vbias2 src_{source_name(rate)}",
             "xdut inp inn out1 out2 en t1_3 t1_2 t1_1 t1_0 t2_3 t2_2 t2_1 t2_0 iref vbias1 vbias2 vdd12 0 soutx_model",
             f"xload out1 out2 ctl eam_load lbond={inductance}p",
             f"vctl ctl 0 {model.PHOTOCURRENT_MA:g}",
             "",
             ".options method=gear reltol=1e-4",
             ".save v(xload.kc) v(xload.ka)",
             ".control",
             f"tran {step} {stop_ns:.6g}n 0 {largest}",
             "let vj = v(xload.kc) - v(xload.ka)",
             f"write {raw} vj",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


# RUNS

def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def write_sources(root, folder, rates):
    names = [source_name(rate) for rate in rates]
    done = subprocess.run([sys.executable, str(root / GENERATOR), "--out", str(folder), *names],
                          cwd=root, capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError(f"{GENERATOR} stopped: {done.stderr.strip() or done.stdout.strip()}")
    return {rate: folder / f"src_{name}.spice" for rate, name in zip(rates, names)}


def eye_of(folder, root, header, card, source, rate, inductance):
    name = step_name(rate, inductance)
    raw = f"{name}.raw"
    spice.run(folder, name, deck(root, header, card, source, rate, inductance, raw))
    args = eye.parse([str(folder / raw), "--rate", f"{rate}e9", "--pattern", PATTERN])
    _, _, indices, result = eye.measure(args)
    for figure in (result.height, result.width):
        if not math.isfinite(figure):
            raise MeasureError(f"{name}: the eye gave {figure}")
    return {"height_v": float(result.height), "width_ui": float(result.width), "errors": int(result.errors),
            "bits": int(indices.size), "raw": raw}


def run(bench, folder, header, netlist, root, high, rails):
    """Fit at this corner, then every step of the bench; the results as written to eyes.json."""
    results = {"bench": bench, "pattern": PATTERN, "eyes": []}
    start = children_cpu()
    try:
        parameters, residuals, card = model.characterise(folder, header, netlist, root, high, rails)
    except (MeasureError, OSError) as error:
        results["fit"] = {"status": f"fit failed: {error}", "cpu_s": children_cpu() - start}
        return results
    results["fit"] = {"status": "ok", "cpu_s": children_cpu() - start, "card": card.name}
    results |= {"parameters": parameters, "residuals": residuals}

    steps = STEPS[bench]
    try:
        sources = write_sources(root, folder, sorted({rate for rate, _ in steps}))
    except (MeasureError, OSError) as error:
        results["eyes"] = [{"rate_gbps": rate, "bondwire_ph": inductance, "status": f"no source: {error}"}
                           for rate, inductance in steps]
        return results
    for rate, inductance in steps:
        start = children_cpu()
        entry = {"rate_gbps": rate, "bondwire_ph": inductance}
        try:
            entry.update(eye_of(folder, root, header, card, sources[rate], rate, inductance))
            entry["status"] = "ok"
        except (MeasureError, OSError, ValueError) as error:
            entry["status"] = f"run failed: {error}"
        entry["cpu_s"] = children_cpu() - start
        results["eyes"].append(entry)
    return results


def figures(results):
    """The figures printed for signoff, named by the step's rate or bondwire."""
    printed = {"fit_cpu_s": results["fit"]["cpu_s"]}
    sweep = results["bench"] == "bondwire"
    for entry in results["eyes"]:
        key = f"{entry['bondwire_ph']}ph" if sweep else f"{entry['rate_gbps']}g"
        if entry["status"] == "ok":
            printed |= {f"height_{key}_v": entry["height_v"], f"width_{key}_ui": entry["width_ui"],
                        f"errors_{key}": entry["errors"]}
        if "cpu_s" in entry:
            printed[f"cpu_{key}_s"] = entry["cpu_s"]
    return printed


def failures(results):
    if results["fit"]["status"] != "ok":
        return [results["fit"]["status"]]
    return [f"{entry['rate_gbps']} Gb/s, {entry['bondwire_ph']} pH: {entry['status']}"
            for entry in results["eyes"] if entry["status"] != "ok"]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in STEPS:
        print(f"usage: python3 -m measure.model_runs {{{','.join(STEPS)}}}", file=sys.stderr)
        return 2
    bench = argv[0]
    root = Path.cwd()
    try:
        folder, header, netlist, corner, high, rails = model.environment()
    except MeasureError as error:
        print(f"model_runs: {error}", file=sys.stderr)
        return 1

    results = {"corner": corner, **run(bench, folder, header, netlist, root, high, rails)}
    (folder / RESULTS).write_text(json.dumps(results, indent=1) + "\n")
    for name, value in figures(results).items():
        print(f"{name} = {value:.6g}")
    problems = failures(results)
    if problems:
        print(f"model_runs: {'; '.join(problems)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
