import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from measure import eye, modelfit
from measure.common import MeasureError
from measure.spice import run, soutx_without_includes

SOURCE_OHM = 50.0
PHOTOCURRENT_MA = 2.0
DATA_V = 0.1                  # emf each side, as in the PRBS sources
SWEEP_V = 0.6                 # emf each side at the ends of the transfer sweep
LARGE_V = 0.6                 # emf each side that steers the whole tail to one arm
IREF_A = 50e-6                # the bench's reference current (bench/lib/rails.spice)
MID_CODE = 8
DAC_CODES = (0, 1, 2, 4, 8, 15)
AC_TOP_HZ = 150e9             # pole pair fitted up to here
PORT_HZ = (1e9, 30e9)         # port admittances fitted between these, above the bias loops
VALUE = re.compile(r"^(\w+) = (\S+)$", re.M)
EYE_BENCH = "bench/eye40.sp"
MODEL_LIBRARY = "model/soutx_model.spice"


# DECKS

def top_level(header, netlist, root):
    return [f'.include "{header}"',
            f'.include "{netlist}"',
            f'.include "{root / "ip" / "coil.spice"}"',
            soutx_without_includes(root),
            f'.include "{root / "bench" / "lib" / "rails.spice"}"']


def common_lines():
    """Source through 50 Ohm a side, EN high, trims as voltage sources set by alter."""
    return ["ven en 0 {vdd12}",
            f"vip inpe vbias2 dc {DATA_V}",
            f"vin inne vbias2 dc {-DATA_V}",
            f"rip inpe inp {SOURCE_OHM:g}",
            f"rin inne inn {SOURCE_OHM:g}",
            *(f"vt{dac}{bit} t{dac}_{bit} 0 0" for dac in (1, 2) for bit in range(4)),
            "xdut inp inn out1 out2 en t1_3 t1_2 t1_1 t1_0 t2_3 t2_2 t2_1 t2_0 iref vbias1 vbias2 vdd12 0 soutx"]


def trims(code1, code2, high):
    lines = []
    for dac, code in ((1, code1), (2, code2)):
        lines += [f"alter vt{dac}{bit} = {high * ((code >> bit) & 1)}" for bit in range(4)]
    return lines


def data(sign):
    return [f"alter vip = {sign * DATA_V}", f"alter vin = {-sign * DATA_V}"]


def operating_deck(header, netlist, root, high):
    """The IP on its EAM load with 2 mA of photocurrent at mid code, static '1' and '0'."""
    lines = ["model: operating point on the EAM load", *top_level(header, netlist, root),
             f'.include "{root / "bench" / "lib" / "eam_load.spice"}"',
             *common_lines(),
             "xload out1 out2 ctl eam_load",
             f"vctl ctl 0 {PHOTOCURRENT_MA}",
             ".options method=gear reltol=1e-4",
             ".control", *trims(MID_CODE, MID_CODE, high)]
    for level, sign in (("one", 1), ("zero", -1)):
        lines += [*data(sign), "op",
                  *(f'echo "{level}_{name} = $&{name}"' for name in ("out1", "out2", "iref")),
                  "let supply1 = -i(vdd)", "let supply2 = -i(vb2)", "let supply12 = -i(v12)",
                  *(f'echo "{level}_{name} = $&{name}"' for name in ("supply1", "supply2", "supply12"))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def signal_deck(header, netlist, root, high, out1, out2):
    """The IP with its outputs held at their mean levels: transfer, DACs and port admittances."""
    lines = ["model: signal path, DACs and ports with the outputs held", *top_level(header, netlist, root),
             *common_lines(),
             f"vh1 out1 0 dc {out1:.6f}",
             f"vh2 out2 0 dc {out2:.6f}",
             ".options method=gear reltol=1e-4",
             ".control",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
             *trims(MID_CODE, MID_CODE, high),
             # transfer
             "alter vin = 0",
             f"dc vip {-SWEEP_V} {SWEEP_V} {SWEEP_V / 60:g}",
             "let vid = v(inp) - v(inn)",
             "let held1 = i(vh1)", "let held2 = i(vh2)",
             "wrdata transfer.txt vid held1 held2"]
    # DAC1 with the tail steered to OUT2 and DAC2 with the tail steered to OUT1
    for dac, sign in ((1, 1), (2, -1)):
        lines += [f"alter vip = {sign * LARGE_V}", f"alter vin = {-sign * LARGE_V}"]
        for code in DAC_CODES:
            code1, code2 = (code, MID_CODE) if dac == 1 else (MID_CODE, code)
            lines += [*trims(code1, code2, high), "op",
                      f"let dac = i(vh{dac})", f'echo "dac{dac}_{code} = $&dac"']
    lines += [*trims(MID_CODE, MID_CODE, high), "alter vip = 0", "alter vin = 0", "op",
              "let held1 = i(vh1)", "let held2 = i(vh2)", "let out1_held = v(out1)", "let out2_held = v(out2)",
              *(f'echo "{name} = $&{name}"'
                for name in ("held1", "held2", "out1_held", "out2_held")),
              # small signal: input, then each output alone
              "alter @vip[acmag] = 0.5", "alter @vin[acmag] = 0.5", "alter @vin[acphase] = 180",
              "ac dec 20 100meg 200g",
              "let vid = v(inp) - v(inn)",
              "let gr = real((i(vh2) - i(vh1)) / vid)", "let gi = imag((i(vh2) - i(vh1)) / vid)",
              f"let yr = real((v(inpe) - v(inp)) / {SOURCE_OHM:g} / v(inp))",
              f"let yi = imag((v(inpe) - v(inp)) / {SOURCE_OHM:g} / v(inp))",
              "wrdata input.txt gr gi yr yi",
              "alter @vip[acmag] = 0", "alter @vin[acmag] = 0"]
    for side in (1, 2):
        other = 3 - side
        lines += [f"alter @vh{side}[acmag] = 1", f"alter @vh{other}[acmag] = 0",
                  "ac dec 20 100meg 200g",
                  f"let yr = real(-i(vh{side}))", f"let yi = imag(-i(vh{side}))",
                  f"wrdata out{side}.txt yr yi"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def eye_deck(root, header, netlist, behavioural, parameters=None):
    """The sign-off's eye40 deck with the transistors, or with the model swapped in."""
    text = (root / EYE_BENCH).read_text()
    if "\n.include ip/soutx.spice\n" not in text or " soutx\n" not in text:
        raise MeasureError(f"{EYE_BENCH} no longer includes ip/soutx.spice and instantiates soutx")
    lines = text.splitlines()
    title, body = lines[0], "\n".join(lines[1:])
    body = re.sub(r"(?m)^\.include (bench/\S+)$", lambda m: f'.include "{root / m[1]}"', body)
    if behavioural:
        body = body.replace(".include ip/soutx.spice",
                            f'.include "{root / MODEL_LIBRARY}"\n.include "{parameters}"')
        body = re.sub(r"(?m)^(xdut .*) soutx$", r"\1 soutx_model", body)
        return f"{title}, behavioural model\n.include \"{header}\"\n{body}\n"
    body = body.replace(".include ip/soutx.spice", "\n".join(top_level(header, netlist, root)[1:4]))
    return f'{title}\n.include "{header}"\n{body}\n'


# RESULTS

def values(text, names, where):
    found = {match[1]: match[2] for match in VALUE.finditer(text)}
    result = {}
    for name in names:
        if name not in found:
            raise MeasureError(f"{where}: no value for {name}")
        try:
            result[name] = float(found[name])
        except ValueError:
            raise MeasureError(f"{where}: unreadable {name} = {found[name]!r}") from None
        if not math.isfinite(result[name]):
            raise MeasureError(f"{where}: {name} is not finite")
    return result


def table(path, columns):
    """Columns of a wrdata file written with a single scale and vector names."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, {len(header)} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable number") from None
    if not rows:
        raise MeasureError(f"{path}: no data")
    data = np.array(rows)
    return [data[:, 0]] + [data[:, header.index(name)] for name in columns]


# PARAMETERS

PARAMETERS = {
    "rin": ("Ohm", "input termination per side to VBIAS2"),
    "cin": ("F", "input capacitance per side"),
    "gm": ("A/V", "small-signal transconductance of the signal path"),
    "itail": ("A", "limit of the differential output current"),
    "voff": ("V", "input offset"),
    "fn": ("Hz", "natural frequency of the pole pair"),
    "q": ("", "quality factor of the pole pair"),
    "rl1": ("Ohm", "OUT1 port resistance to VBIAS1"),
    "rl2": ("Ohm", "OUT2 port resistance to VBIAS2"),
    "cout1": ("F", "OUT1 port capacitance"),
    "cout2": ("F", "OUT2 port capacitance"),
    "idac1": ("A", "OUT1 sink at code 0 besides the pair"),
    "lsb1": ("A", "DAC1 step"),
    "idac2": ("A", "OUT2 sink at code 0 besides the pair"),
    "lsb2": ("A", "DAC2 step"),
    "iq1": ("A", "VBIAS1 current besides the OUT1 port"),
    "iq2": ("A", "VBIAS2 current besides the OUT2 port"),
    "iq12": ("A", "VDD12 current"),
    "riref": ("Ohm", "IREF pin resistance"),
}


PRINTED = {"Ohm": ("_ohm", 1), "F": ("_ff", 1e15), "A/V": ("_ma_per_v", 1e3), "A": ("_ma", 1e3),
           "V": ("_mv", 1e3), "Hz": ("_ghz", 1e-9), "": ("", 1)}


def fit(folder, operating, signal, rails):
    """Model parameters from the block results; also the fits' residuals.

    A held output's current is its load's current less what the IP sinks there, so the sinks
    rise as the held currents fall.
    """
    vid, held1, held2 = table(folder / "transfer.txt", ["vid", "held1", "held2"])[1:]
    transfer = modelfit.limiting(vid, held1 - held2)

    freq, gr, gi, yr, yi = table(folder / "input.txt", ["gr", "gi", "yr", "yi"])
    poles = modelfit.pole_pair(freq, gr + 1j * gi, top=AC_TOP_HZ)
    inport = modelfit.admittance(freq, yr + 1j * yi, bottom=PORT_HZ[0], top=PORT_HZ[1])
    ports = []
    for side in (1, 2):
        freq, yr, yi = table(folder / f"out{side}.txt", ["yr", "yi"])
        ports.append(modelfit.admittance(freq, yr + 1j * yi, bottom=PORT_HZ[0], top=PORT_HZ[1]))
    dacs = [modelfit.line(DAC_CODES, [-signal[f"dac{dac}_{code}"] for code in DAC_CODES]) for dac in (1, 2)]

    vdd, vbias2 = rails
    rl1, rl2 = 1 / ports[0]["conductance"], 1 / ports[1]["conductance"]
    itail, gm, voff = transfer["limit"], transfer["gm"], transfer["voff"]
    balance = math.tanh(-gm * voff / itail)
    out1 = (operating["one_out1"] + operating["zero_out1"]) / 2
    out2 = (operating["one_out2"] + operating["zero_out2"]) / 2
    held_out1, held_out2 = signal["out1_held"], signal["out2_held"]
    supply = {name: (operating[f"one_{name}"] + operating[f"zero_{name}"]) / 2
              for name in ("supply1", "supply2", "supply12")}
    parameters = {
        "rin": 1 / inport["conductance"], "cin": inport["capacitance"],
        "gm": gm, "itail": itail, "voff": voff,
        "fn": poles["fn"], "q": poles["q"],
        "rl1": rl1, "rl2": rl2, "cout1": ports[0]["capacitance"], "cout2": ports[1]["capacitance"],
        # the sinks at code 0 that give the held outputs their currents at balance and mid code
        "idac1": (vdd - held_out1) / rl1 - signal["held1"] - itail / 2 * (1 - balance) - MID_CODE * dacs[0]["lsb"],
        "lsb1": dacs[0]["lsb"],
        "idac2": (vbias2 - held_out2) / rl2 - signal["held2"] - itail / 2 * (1 + balance) - MID_CODE * dacs[1]["lsb"],
        "lsb2": dacs[1]["lsb"],
        "iq1": supply["supply1"] - (vdd - out1) / rl1,
        "iq2": supply["supply2"] - (vbias2 - out2) / rl2,
        "iq12": supply["supply12"],
        "riref": (operating["one_iref"] + operating["zero_iref"]) / 2 / IREF_A,
    }
    for name in ("iq1", "iq2", "iq12"):
        if parameters[name] < 0:
            raise MeasureError(f"{name} = {parameters[name]:.6g} A is negative")
    residuals = {"transfer_residual_a": transfer["residual"], "transfer_offset_a": transfer["offset"],
                 "poles_gain_a_per_v": poles["gain"], "poles_delay_s": poles["delay"],
                 "poles_residual_a_per_v": poles["residual"], "input_residual": inport["residual"],
                 "out1_residual": ports[0]["residual"], "out2_residual": ports[1]["residual"],
                 "dac1_residual_lsb": dacs[0]["residual"], "dac2_residual_lsb": dacs[1]["residual"]}
    return parameters, residuals


def model_card(parameters):
    fields = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    return ("* Written by python3 -m measure.model from the block benches of one corner.\n"
            f".model soutx_fit soutx_va {fields}\n")


# MAIN

def eye_height(folder, name, text, raw="eye40.raw", rate="40e9", pattern="prbs7"):
    run(folder, name, text)
    args = eye.parse([str(folder / raw), "--rate", rate, "--pattern", pattern])
    _, _, _, result = eye.measure(args)
    return result


def environment():
    """Run folder, header, netlist, corner, VDD12 and the two bias rails from the sign-off."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD12"]),
                (float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VBIAS2"])))
    except (KeyError, ValueError) as error:
        raise MeasureError(f"the sign-off environment is incomplete ({error})") from None


def characterise(folder, header, netlist, root, high, rails):
    """Block benches of one corner, fitted; returns the parameters, the fits and the model card."""
    text = run(folder, "operating", operating_deck(header, netlist, root, high))
    names = [f"{level}_{name}" for level in ("one", "zero")
             for name in ("out1", "out2", "iref", "supply1", "supply2", "supply12")]
    operating = values(text, names, "operating point")
    out1 = (operating["one_out1"] + operating["zero_out1"]) / 2
    out2 = (operating["one_out2"] + operating["zero_out2"]) / 2
    text = run(folder, "signal", signal_deck(header, netlist, root, high, out1, out2))
    names = [f"dac{dac}_{code}" for dac in (1, 2) for code in DAC_CODES]
    signal = values(text, names + ["held1", "held2", "out1_held", "out2_held"], "signal path")
    parameters, residuals = fit(folder, operating, signal, rails)
    card = folder / "model_params.spice"
    card.write_text(model_card(parameters))
    return parameters, residuals, card


def print_parameters(parameters):
    for name, value in parameters.items():
        unit, scale = PRINTED[PARAMETERS[name][0]]
        print(f"{name}{unit} = {value * scale:.6g}")


def main():
    root = Path.cwd()
    try:
        folder, header, netlist, corner, high, rails = environment()
        parameters, residuals, card = characterise(folder, header, netlist, root, high, rails)
        behavioural = eye_height(folder, "eye_model", eye_deck(root, header, netlist, True, card))
        transistors = eye_height(folder, "eye_transistors", eye_deck(root, header, netlist, False))
    except (MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    error_pct = 100 * abs(behavioural.height - transistors.height) / transistors.height
    record = {"corner": corner,
              "parameters": {name: {"value": value, "unit": PARAMETERS[name][0], "about": PARAMETERS[name][1]}
                             for name, value in parameters.items()},
              "fit": residuals,
              "model_height_v": behavioural.height, "transistor_height_v": transistors.height,
              "model_width_ui": behavioural.width, "transistor_width_ui": transistors.width,
              "eye_err_pct": error_pct}
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")
    print_parameters(parameters)
    print(f"model_height_v = {behavioural.height:.6g}")
    print(f"transistor_height_v = {transistors.height:.6g}")
    print(f"eye_err_pct = {error_pct:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
