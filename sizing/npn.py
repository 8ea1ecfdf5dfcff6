import numpy as np
from matplotlib import colormaps

from . import extract, figures, ngspice

MULTIPLIERS = tuple(range(1, 11))
VCE = 1.0
TEMPERATURE = 27
VBE_START = 0.68
VBE_STOP = 1.12
VBE_STEP = 0.005
CURRENT_LOW = 50e-6
CURRENT_HIGH = 30e-3
FREQUENCY_START = 1e8
FREQUENCY_STOP = 1e12
POINTS_PER_DECADE = 10
LOW_SIDE_FRACTION = 0.8


def base_voltages():
    count = int(round((VBE_STOP - VBE_START) / VBE_STEP)) + 1
    return np.round(VBE_START + VBE_STEP * np.arange(count), 6)


def deck():
    voltages = base_voltages()
    lines = ["* npn13G2 fT sweep", ngspice.model_lines(), f".temp {TEMPERATURE}", "",
             "* SOURCES",
             f"vc c 0 dc {VCE}",
             f"vb b 0 dc {VBE_START} ac 1", "",
             "* DEVICES"]
    for multiplier in MULTIPLIERS:
        lines += [f"vsc{multiplier} c c{multiplier} dc 0",
                  f"vsb{multiplier} b b{multiplier} dc 0",
                  f"xq{multiplier} c{multiplier} b{multiplier} 0 0 npn13G2 Nx={multiplier}"]
    probes = " ".join(f"i(vsc{m}) i(vsb{m})" for m in MULTIPLIERS)

    # Self-heating is left on as in the kit, so the DC sweep starts with every device biased.
    lines += ["", ".control",
              f"dc vb {VBE_START} {VBE_STOP} {VBE_STEP}",
              f"wrdata dc.txt {probes}"]
    for index, voltage in enumerate(voltages):
        lines += [f"alter vb dc = {voltage}",
                  f"ac dec {POINTS_PER_DECADE} {FREQUENCY_START:g} {FREQUENCY_STOP:g}",
                  f"wrdata ac{index:03d}.txt {probes}",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def sweep(folder):
    """Per Nx: arrays of VBE, Ic and fT, limited to the tabulated current range."""
    ngspice.run(folder, "npn_ft", deck())
    voltages = base_voltages()
    count = 2 * len(MULTIPLIERS)
    scale, dc = ngspice.read_table(folder / "dc.txt", count, rows=voltages.size)
    if not np.allclose(scale, voltages, atol=1e-6):
        raise ngspice.SimulationError("dc.txt: VBE points differ from the sweep")

    decades = np.log10(FREQUENCY_STOP / FREQUENCY_START)
    rows = int(round(decades * POINTS_PER_DECADE)) + 1
    ft = np.zeros((len(MULTIPLIERS), voltages.size))
    for index in range(voltages.size):
        frequency, ac = ngspice.read_table(folder / f"ac{index:03d}.txt", count,
                                           complex_values=True, rows=rows)
        for row, multiplier in enumerate(MULTIPLIERS):
            collector, base = ac[2 * row], ac[2 * row + 1]
            try:
                ft[row, index] = extract.transit_frequency(frequency, collector / base)
            except extract.ExtractionError as error:
                if CURRENT_LOW <= dc[2 * row][index] <= CURRENT_HIGH:
                    raise extract.ExtractionError(
                        f"Nx={multiplier}, VBE={voltages[index]:.3f} V: {error}") from None
                ft[row, index] = np.nan

    curves = {}
    for row, multiplier in enumerate(MULTIPLIERS):
        collector = dc[2 * row]
        if np.any(np.diff(collector) <= 0):
            raise ngspice.SimulationError(f"Nx={multiplier}: Ic does not rise with VBE")
        if collector[0] > CURRENT_LOW:
            raise ngspice.SimulationError(
                f"Nx={multiplier}: sweep starts at {collector[0]:.3g} A, above {CURRENT_LOW:g} A")

        # The small devices never reach the top current. Their curves end at the last VBE
        # point, far beyond the fT roll-off, and summarize() rejects a peak at the end.
        inside = (collector >= CURRENT_LOW) & (collector <= CURRENT_HIGH)
        curves[multiplier] = {"vbe": voltages[inside], "ic": collector[inside],
                              "ft": ft[row, inside]}
    return curves


def summarize(curves):
    rows = []
    for multiplier, curve in curves.items():
        current, ft, vbe = curve["ic"], curve["ft"], curve["vbe"]
        try:
            peak_current, peak_ft = extract.peak(current, ft)
            low_current = extract.low_side_current(current, ft, LOW_SIDE_FRACTION, peak_ft)
        except extract.ExtractionError as error:
            raise extract.ExtractionError(f"Nx={multiplier}: {error}") from None
        rows.append({"nx": multiplier,
                     "peak_ft_ghz": peak_ft / 1e9,
                     "ic_peak_ma": peak_current * 1e3,
                     "vbe_peak_v": extract.interpolate_log(current, vbe, peak_current),
                     "ic_80_low_ma": low_current * 1e3,
                     "vbe_80_low_v": extract.interpolate_log(current, vbe, low_current)})
    return rows


def plot(curves, rows, path):
    figure, axes = figures.new(6.4, 4.2)
    colors = colormaps["viridis"](np.linspace(0, 0.9, len(curves)))
    for color, (multiplier, curve) in zip(colors, curves.items()):
        axes.semilogx(curve["ic"] * 1e3, curve["ft"] / 1e9, color=color, label=f"Nx={multiplier}")
    for color, row in zip(colors, rows):
        axes.plot(row["ic_peak_ma"], row["peak_ft_ghz"], "o", color=color, markersize=4)
        axes.plot(row["ic_80_low_ma"], 0.8 * row["peak_ft_ghz"], "x", color=color, markersize=5)
    axes.set_xlabel("Collector current Ic (mA)")
    axes.set_ylabel("fT (GHz)")
    axes.set_title(f"npn13G2, VCE = {VCE:g} V, {TEMPERATURE} C, typical (o peak, x 80 % low side)",
                   fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2, loc="upper left")
    figure.tight_layout()
    figures.save(figure, path)
