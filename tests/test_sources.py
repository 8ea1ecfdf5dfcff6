import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import patterns, raw  # noqa: E402

LIBRARY = ROOT / "bench" / "lib"
SOURCES = {  # name: (bits, UI in ps, edge in ps)
    "prbs7_40g": (patterns.pattern("prbs7", 508), 25, 10),
    "prbs7_50g": (patterns.pattern("prbs7", 508), 20, 8),
    "runs_40g": (patterns.runs(), 25, 10),
    "prbs7_40g_long": (patterns.pattern("prbs7", 1320), 25, 10),
    "runs_40g_long": (patterns.pattern("runs", 2380)[100:], 25, 10),
}


def generator():
    spec = importlib.util.spec_from_file_location("gen_sources", LIBRARY / "gen_sources.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def value(word):
    scale = {"p": 1e-12, "n": 1e-9}.get(word[-1], 1.0)
    return float(word[:-1] if word[-1] in "pn" else word) * scale


def read_pwl(path):
    """{source name: (times in s, volts)} of every PWL source in a generated file."""
    statements = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        if line.startswith("+"):
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)
    sources = {}
    for statement in statements:
        match = re.fullmatch(r"(\w+) \w+ vcm pwl\(([^)]*)\)", statement.strip())
        if match:
            numbers = [value(word) for word in match.group(2).split()]
            sources[match.group(1)] = (np.array(numbers[0::2]), np.array(numbers[1::2]))
    return sources


def run_ngspice(directory, deck):
    (directory / "check.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=directory, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return raw.read(directory / "check.raw")


@pytest.mark.parametrize("name", sorted(SOURCES))
def test_bits_land_at_bit_centres(name):
    bits, unit_ps, edge_ps = SOURCES[name]
    sources = read_pwl(LIBRARY / f"src_{name}.spice")
    assert sorted(sources) == ["vemfn", "vemfp"]
    times, positive = sources["vemfp"]
    negative_times, negative = sources["vemfn"]

    assert times[0] == 0
    assert np.all(np.diff(times) > 0)
    assert np.array_equal(times, negative_times)
    assert np.array_equal(negative, -positive)
    assert set(np.round(positive, 12)) == {-0.1, 0.1}

    centres = (np.arange(len(bits)) + 0.5) * unit_ps * 1e-12
    assert np.array_equal(np.interp(centres, times, positive) > 0, bits.astype(bool))
    assert np.allclose(np.abs(np.interp(centres, times, positive)), 0.1)

    # Every change of bit is one straight edge centred on the boundary
    changes = np.flatnonzero(np.diff(bits)) + 1
    boundaries = changes * unit_ps * 1e-12
    assert len(times) == 1 + 2 * len(changes)
    assert np.allclose(times[1::2], boundaries - edge_ps / 2 * 1e-12)
    assert np.allclose(times[2::2], boundaries + edge_ps / 2 * 1e-12)
    assert np.allclose(np.interp(boundaries, times, positive), 0, atol=1e-12)


def test_a_few_bits_by_hand():
    times, positive = read_pwl(LIBRARY / "src_runs_40g.spice")["vemfp"]

    def emf(bit, fraction=0.5):
        return np.interp((bit + fraction) * 25e-12, times, positive)

    # PRBS7 seeded with ones starts with seven ones, then a zero
    assert [round(emf(bit), 3) for bit in range(9)] == [0.1] * 7 + [-0.1, -0.1]
    assert emf(7, -0.2) == pytest.approx(0.1)
    assert emf(7, 0.0) == pytest.approx(0.0, abs=1e-12)
    assert emf(7, 0.2) == pytest.approx(-0.1)

    # the long runs start at bit 127 and 158
    assert all(emf(bit) > 0 for bit in range(127, 158))
    assert all(emf(bit) < 0 for bit in range(158, 189))
    assert emf(189) > 0

    # the stress source starts 100 bits in, so its long runs start at bit 27 and 58
    times_long, positive_long = read_pwl(LIBRARY / "src_runs_40g_long.spice")["vemfp"]

    def stress_emf(bit):
        return np.interp((bit + 0.5) * 25e-12, times_long, positive_long)

    assert stress_emf(26) < 0
    assert all(stress_emf(bit) > 0 for bit in range(27, 58))
    assert all(stress_emf(bit) < 0 for bit in range(58, 89))
    assert stress_emf(89) > 0

    times_50g, positive_50g = read_pwl(LIBRARY / "src_prbs7_50g.spice")["vemfp"]
    assert times_50g[1:3] == pytest.approx([136e-12, 144e-12])
    assert positive_50g[1:3] == pytest.approx([0.1, -0.1])


# LARGE SOURCES, WRITTEN AT RUN TIME

def read_behavioural(path):
    """{source name: (times in s, volts)} of every B source with pwl(time, ...) in a generated file."""
    text = path.read_text().replace("\n+", " ")
    sources = {}
    for match in re.finditer(r"^(\w+) \w+ vcm v = pwl\(time,([^)]*)\)", text, re.M):
        numbers = [value(word.strip()) for word in match.group(2).split(",")]
        sources[match.group(1)] = (np.array(numbers[0::2]), np.array(numbers[1::2]))
    return sources


@pytest.mark.parametrize("name, unit_ps, edge_ps", [("prbs15_40g", 25, 10), ("prbs15_50g", 20, 8)])
def test_prbs15_sources_in_their_own_folder(tmp_path, name, unit_ps, edge_ps):
    module = generator()
    module.main(["--out", str(tmp_path), name])
    assert [path.name for path in tmp_path.iterdir()] == [f"src_{name}.spice"]
    assert not (LIBRARY / f"src_{name}.spice").exists()

    sources = read_behavioural(tmp_path / f"src_{name}.spice")
    assert sorted(sources) == ["bemfn", "bemfp"]
    times, positive = sources["bemfp"]
    assert np.array_equal(times, sources["bemfn"][0])
    assert np.array_equal(sources["bemfn"][1], -positive)
    assert np.all(np.diff(times) > 0)

    bits = patterns.pattern("prbs15", patterns.PRBS15_PERIOD + 160)
    centres = (np.arange(bits.size) + 0.5) * unit_ps * 1e-12
    assert np.array_equal(np.interp(centres, times, positive) > 0, bits.astype(bool))
    assert np.allclose(np.abs(np.interp(centres, times, positive)), 0.1)

    # pwl() extends its last segment, so the last level must be held by a point at the end
    assert times[-1] == pytest.approx(bits.size * unit_ps * 1e-12)
    assert positive[-1] == positive[-2]
    assert times[2] - times[1] == pytest.approx(edge_ps * 1e-12)


def test_unknown_source_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        generator().main(["--out", str(tmp_path), "prbs31_40g"])
    assert not list(tmp_path.iterdir())


# ON NGSPICE

def test_source_levels_at_matched_pins(tmp_path):
    plot = run_ngspice(tmp_path, f"""source levels into matched pins
.include {LIBRARY / 'src_runs_40g.spice'}
vcm vcm 0 1.7
rtp inp vcm 50
rtn inn vcm 50
xsrc inp inn vcm src_runs_40g
.control
set num_threads=1
tran 1p 5.2n
set filetype=ascii
write check.raw v(inp) v(inn)
.endc
.end
""")
    bits = patterns.runs()
    centres = (np.arange(len(bits)) + 0.5) * 25e-12
    inp = np.interp(centres, plot["time"], plot["v(inp)"])
    inn = np.interp(centres, plot["time"], plot["v(inn)"])
    assert np.allclose(inp, np.where(bits, 1.75, 1.65), atol=1e-4)
    assert np.allclose(inn, np.where(bits, 1.65, 1.75), atol=1e-4)
    assert np.ptp(inp - inn) == pytest.approx(0.2, abs=1e-4)


def on_matched_pins(tmp_path, source, name, stop):
    """v(inp) and v(inn) of a source into 50 Ohm pins at 1.7 V, and the time."""
    plot = run_ngspice(tmp_path, f"""{name} source into matched pins
.include {source}
vcm vcm 0 1.7
rtp inp vcm 50
rtn inn vcm 50
xsrc inp inn vcm src_{name}
.control
set num_threads=1
tran 1p {stop} 0 1p
set filetype=ascii
write check.raw v(inp) v(inn)
.endc
.end
""")
    return plot["time"], plot["v(inp)"], plot["v(inn)"]


def test_prbs15_source_on_ngspice(tmp_path):
    generator().main(["--out", str(tmp_path), "prbs15_40g"])
    time, inp, inn = on_matched_pins(tmp_path, tmp_path / "src_prbs15_40g.spice", "prbs15_40g", "5n")
    bits = patterns.prbs15(200)
    centres = (np.arange(bits.size) + 0.5) * 25e-12
    assert np.allclose(np.interp(centres, time, inp), np.where(bits, 1.75, 1.65), atol=1e-4)
    assert np.allclose(np.interp(centres, time, inn), np.where(bits, 1.65, 1.75), atol=1e-4)


def test_repeating_source_file():
    text = (LIBRARY / "src_prbs7_40g_repeat.spice").read_text().replace("\n+", " ")
    found = re.findall(r"^(vemf[pn]) emf[pn] vcm pwl\(([^)]*)\) r=3175p$", text, re.M)
    assert [name for name, _ in found] == ["vemfp", "vemfn"]
    (_, positive_text), (_, negative_text) = found
    numbers = np.array([value(word) for word in positive_text.split()])
    times, positive = numbers[0::2], numbers[1::2]
    assert np.array_equal(np.array([value(word) for word in negative_text.split()])[1::2], -positive)
    assert np.all(np.diff(times) > 0)

    # the repeat point and the end are breakpoints with the same level, two periods apart
    period = patterns.PRBS7_PERIOD * 25e-12
    assert times[0] == 0 and positive[0] == 0
    assert times[-1] == pytest.approx(2 * period)
    at_repeat = np.flatnonzero(np.isclose(times, period, rtol=0, atol=1e-16))
    assert at_repeat.size == 1
    assert positive[at_repeat[0]] == positive[-1]


def test_repeating_source_on_ngspice(tmp_path):
    time, inp, inn = on_matched_pins(tmp_path, LIBRARY / "src_prbs7_40g_repeat.spice", "prbs7_40g_repeat", "30n")
    # balanced at the operating point
    assert inp[0] == pytest.approx(1.7, abs=1e-6) and inn[0] == pytest.approx(1.7, abs=1e-6)
    # nine periods and more: every bit at its centre, and the middle of each edge on its boundary
    bits = patterns.pattern("prbs7", 1190)
    centres = (np.arange(bits.size) + 0.5) * 25e-12
    assert np.allclose(np.interp(centres, time, inp), np.where(bits, 1.75, 1.65), atol=1e-4)
    assert np.allclose(np.interp(centres, time, inn), np.where(bits, 1.65, 1.75), atol=1e-4)
    changes = np.flatnonzero(np.diff(bits)) + 1
    assert np.allclose(np.interp(changes * 25e-12, time, inp), 1.7, atol=1e-4)


def test_eam_load_photocurrent_and_nodes(tmp_path):
    plot = run_ngspice(tmp_path, f"""eam load with ideal sources on the pins
.include {LIBRARY / 'eam_load.spice'}
vout1 out1 0 2.0
vout2 out2 0 1.4
vctl ctl 0 2.0
xload out1 out2 ctl eam_load
.control
set num_threads=1
op
set filetype=ascii
write check.raw v(xload.kc) v(xload.ka) i(vout1) i(vout2) i(vctl)
.endc
.end
""")
    junction = plot["v(xload.kc)"][0] - plot["v(xload.ka)"][0]
    into_cathode = -plot["i(vout1)"][0]

    # 0.6 V across the pins, 40 Ohm in series, IPH 2 mA
    expected = brentq(lambda vj: vj - 0.6 + 40 * 2e-3 * (0.7 + 0.3 * np.tanh(vj / 0.6)), -1, 1)
    assert junction == pytest.approx(expected, abs=1e-6)
    assert into_cathode == pytest.approx(2e-3 * (0.7 + 0.3 * np.tanh(expected / 0.6)), rel=1e-6)
    assert into_cathode == pytest.approx(plot["i(vout2)"][0], rel=1e-9)
    assert plot["v(xload.kc)"][0] == pytest.approx(2.0 - 20 * into_cathode, abs=1e-9)
    assert plot["i(vctl)"][0] == 0


def test_eam_load_forward_bias_conducts(tmp_path):
    plot = run_ngspice(tmp_path, f"""eam load forward biased, no light
.include {LIBRARY / 'eam_load.spice'}
vout1 out1 0 1.0
vout2 out2 0 2.0
vctl ctl 0 0
xload out1 out2 ctl eam_load
.control
set num_threads=1
op
set filetype=ascii
write check.raw v(xload.kc) v(xload.ka) i(vout2)
.endc
.end
""")
    into_anode = -plot["i(vout2)"][0]
    junction = plot["v(xload.kc)"][0] - plot["v(xload.ka)"][0]
    assert into_anode > 1e-3
    assert junction == pytest.approx(-1.0 + 40 * into_anode, abs=1e-6)


def test_eam_load_bondwire_parameter(tmp_path):
    (tmp_path / "bondwires.sp").write_text(f"""bondwires
.include {LIBRARY / 'eam_load.spice'}
va a 0 2.0
vb b 0 1.4
vc c 0 2.0
vd d 0 1.4
vctl ctl 0 0
xnominal a b ctl eam_load
xshort c d ctl eam_load lbond=150p
.control
set num_threads=1
op
print @l.xnominal.lbond1[inductance] @l.xnominal.lbond2[inductance]
print @l.xshort.lbond1[inductance] @l.xshort.lbond2[inductance]
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "bondwires.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    found = dict(re.findall(r"@l\.(\w+\.lbond\d)\[inductance\] = (\S+)", result.stdout))
    assert {name: float(text) for name, text in found.items()} == {
        "xnominal.lbond1": 200e-12, "xnominal.lbond2": 200e-12, "xshort.lbond1": 150e-12, "xshort.lbond2": 150e-12}
