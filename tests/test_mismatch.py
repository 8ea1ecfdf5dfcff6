import numpy as np
import pytest

from sizing import mismatch, mos, ngspice, tables

RNG_SEED = 7


def normal(scale, size, mean=1.0, seed=RNG_SEED):
    return mean + scale * np.random.default_rng(seed).standard_normal(size)


# SIGMA

@pytest.mark.parametrize("relative", [0.004, 0.03, 0.2])
def test_relative_sigma_of_known_draws(relative):
    values = normal(relative * 5e-5, 20000, mean=5e-5)
    assert mismatch.relative_sigma(values) == pytest.approx(relative, rel=0.03)


def test_sigma_per_sweep_point():
    values = np.column_stack([normal(0.01, 20000), normal(0.04, 20000, seed=8)])
    assert mismatch.relative_sigma(values) == pytest.approx([0.01, 0.04], rel=0.03)


def test_pair_difference_is_root_two_of_one():
    values = normal(2.7e-3, 20000, mean=0.8)
    assert mismatch.pair_sigma(values) == pytest.approx(np.sqrt(2) * 2.7e-3, rel=0.03)


def test_pairs_that_share_a_draw_fail():
    values = np.repeat(normal(2.7e-3, 200, mean=0.8), 2)
    with pytest.raises(mismatch.MismatchError, match="share one draw"):
        mismatch.pair_sigma(values)


def test_identical_draws_fail():
    with pytest.raises(mismatch.MismatchError, match="share one draw"):
        mismatch.relative_sigma(np.full(200, 1.234e-4))


@pytest.mark.parametrize("values, message", [
    (np.ones(5), "at least"),
    (np.r_[normal(0.01, 199), np.nan], "not finite"),
    (normal(0.01, 200, mean=-1.0), "not positive"),
])
def test_bad_draws_fail(values, message):
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.relative_sigma(values)


def test_uncertainty_of_a_sigma():
    assert mismatch.sigma_uncertainty(200) == pytest.approx(0.0501, rel=0.01)
    assert mismatch.sigma_uncertainty(100) == pytest.approx(0.0711, rel=0.01)


# INDEPENDENCE

def test_independent_neighbours_pass():
    groups = [normal(0.01, 200, seed=seed) for seed in range(30)]
    assert abs(mismatch.check_independent(groups, "synthetic")) < 3


def test_neighbours_sharing_draws_fail():
    groups = [np.repeat(normal(0.01, 100, seed=seed), 2) for seed in range(30)]
    correlation, pairs = mismatch.neighbour_correlation(groups)
    assert correlation == pytest.approx(1, abs=0.02)
    assert pairs == 3000
    with pytest.raises(mismatch.MismatchError, match="not independent"):
        mismatch.check_independent(groups, "synthetic")


def test_neighbours_moving_against_each_other_fail():
    groups = []
    for seed in range(30):
        draws = normal(0.01, 100, seed=seed)
        groups.append(np.column_stack([draws, 2 - draws]).ravel())
    with pytest.raises(mismatch.MismatchError, match="-0.99"):
        mismatch.check_independent(groups, "synthetic")


# FIT

GRID_WIDTH, GRID_LENGTH = (np.array(axis).ravel() for axis in
                           np.meshgrid([0.3, 1, 3, 10], [0.13, 0.2, 0.5, 1, 2]))


def test_fit_recovers_known_terms():
    known = {"area": 3.8, "length": 0.09, "width": 0.4}
    sigma = mismatch.predict(known, GRID_WIDTH, GRID_LENGTH)
    fitted = mismatch.fit(GRID_WIDTH, GRID_LENGTH, sigma)
    for term, value in known.items():
        assert fitted[term] == pytest.approx(value, rel=1e-6)


def test_fit_of_one_part_at_a_time():
    area = mismatch.predict({"area": 4.5}, GRID_WIDTH, GRID_LENGTH)
    edges = mismatch.predict({"length": 0.42, "width": 0.16}, GRID_WIDTH, GRID_LENGTH)
    assert mismatch.fit(GRID_WIDTH, GRID_LENGTH, area, ("area",))["area"] == pytest.approx(4.5)
    fitted = mismatch.fit(GRID_WIDTH, GRID_LENGTH, edges, ("length", "width"))
    assert fitted == pytest.approx({"length": 0.42, "width": 0.16})


def test_fit_of_parts_through_sampling_noise():
    noise = 1 + 0.07 * np.random.default_rng(RNG_SEED).standard_normal((2, GRID_WIDTH.size))
    area = mismatch.predict({"area": 3.8}, GRID_WIDTH, GRID_LENGTH) * noise[0]
    edges = mismatch.predict({"length": 0.09, "width": 0.4}, GRID_WIDTH, GRID_LENGTH) * noise[1]
    assert mismatch.fit(GRID_WIDTH, GRID_LENGTH, area, ("area",))["area"] == pytest.approx(3.8, rel=0.05)
    fitted = mismatch.fit(GRID_WIDTH, GRID_LENGTH, edges, ("length", "width"))
    assert fitted["length"] == pytest.approx(0.09, rel=0.2)
    assert fitted["width"] == pytest.approx(0.4, rel=0.2)


def test_fit_needs_positive_sigmas():
    with pytest.raises(mismatch.MismatchError, match="positive"):
        mismatch.fit(GRID_WIDTH, GRID_LENGTH, np.zeros(GRID_WIDTH.size))


def test_copies_and_separate_instances():
    terms = {"area": 4.0, "length": 0.2, "width": 0.3}
    single = mismatch.predict(terms, 3, 0.2)
    assert single == pytest.approx(np.sqrt(4 ** 2 / 0.6 + 1 + 0.01))
    shared = mismatch.predict(terms, 3, 0.2, multiplier=4)
    assert shared == pytest.approx(np.sqrt(4 ** 2 / 2.4 + 1 + 0.01))
    assert mismatch.predict(terms, 3, 0.2, parallel=4) == pytest.approx(single / 2)


# BIAS POINTS

SLOPE = 0.07                    # 2 n UT, V


def ekv(vgs):
    return 1e-6 * np.log1p(np.exp((vgs - 0.4) / SLOPE)) ** 2


def ekv_curve():
    vgs = np.round(np.arange(0, 1.2001, 0.002), 6)
    return {"vgs": vgs, "id": ekv(vgs)}


def test_bias_at_current():
    x = 0.2 / SLOPE
    expected_gm_id = 2 / SLOPE * np.exp(x) / (1 + np.exp(x)) / np.log1p(np.exp(x))
    vgs, gm_id = mismatch.bias_at_current(ekv_curve(), ekv(0.6))
    assert vgs == pytest.approx(0.6, abs=1e-3)
    assert gm_id == pytest.approx(expected_gm_id, rel=0.01)


def test_bias_at_gm_id():
    vgs, current = mismatch.bias_at_gm_id(ekv_curve(), 10)
    assert np.gradient(np.log(ekv(np.array([vgs - 1e-4, vgs, vgs + 1e-4]))), 1e-4)[1] == pytest.approx(10, rel=0.01)
    assert current == pytest.approx(ekv(vgs), rel=0.01)


def test_bias_outside_the_sweep_fails():
    with pytest.raises(mismatch.extract.ExtractionError, match="outside"):
        mismatch.bias_at_current(ekv_curve(), 1.0)


# DECKS

def test_each_run_holds_its_own_terms():
    flavor = mismatch.FLAVOR["hv_pmos"]
    group = mismatch.Group("unit", mismatch.Geometry("hv_pmos", 3e-6, 0.45e-6), (0.7,) * 4, 1, 4)
    decks = {variant: mismatch.sampled_mos_deck(flavor, variant, [group], 5) for variant in mismatch.VARIANTS}
    assert ".param sg13g2_hv_pmos" not in decks["total"]
    assert ".param sg13g2_hv_pmos_dl_mm = 0" in decks["area"]
    assert ".param sg13g2_hv_pmos_delvto_mm = 0" in decks["dldw"]
    assert "sg13g2_hv_pmos_dl_mm" not in decks["dldw"]
    for variant, deck in decks.items():
        assert "mos_tt_mismatch" in deck and ".option seed=5" in deck
        assert deck.count("\nvs0_") == mismatch.VARIANT_DRAWS[variant]
        assert deck.count("\nxm0_") == 4 * mismatch.VARIANT_DRAWS[variant]
        assert "-0.700000" in deck and "vd d 0 dc -1.2" in deck


def test_one_finger_has_one_drain():
    geometry = mos.junctions(3e-6, 1, 0.3e-6)
    assert geometry["as"] == geometry["ad"] == pytest.approx(0.9e-12)
    assert geometry["ps"] == geometry["pd"] == pytest.approx(6.6e-6)


def test_csv_names_its_generator(tmp_path):
    path = tmp_path / "table.csv"
    mismatch.write(path, "conditions", ("nx", "sigma_vbe_mv"), [{"nx": 1, "sigma_vbe_mv": 3.2912}])
    lines = path.read_text().splitlines()
    assert lines[0] == "# generated by sizing/mismatch.py, command: python3 -m sizing.mismatch"
    assert lines[2:] == ["nx,sigma_vbe_mv", "1,3.291"]
    assert tables.COMMAND == "python3 -m sizing.tables"


# SIMULATION OUTPUT

FLAVOR = mismatch.FLAVOR["lv_nmos"]
GROUP = mismatch.Group("unit", mismatch.Geometry("lv_nmos", 1e-6, 0.2e-6), (0.55,) * 4)


def sampled_raw(write_raw, path, draws, current=lambda draw: 1e-4 * (1 + 0.01 * draw), points=4):
    columns = {"v-sweep": np.arange(points, dtype=float)}
    for draw in range(draws):
        columns[f"i(vs0_{draw})"] = np.full(points, current(draw))
    return write_raw(path, columns)


def test_sampled_currents_read_back(tmp_path, write_raw):
    path = sampled_raw(write_raw, tmp_path / "run.raw", 30)
    currents, = mismatch.sampled_currents(path, FLAVOR, [GROUP], 30)
    assert currents.shape == (30, 4)
    assert currents[3, 2] == pytest.approx(1.03e-4)


@pytest.mark.parametrize("draws, points, current, message", [
    (29, 4, lambda draw: 1e-4, "no vector i\\(vs0_29\\)"),
    (30, 3, lambda draw: 1e-4, "3 points, expected 4"),
    (30, 4, lambda draw: -1e-4, "not positive"),
])
def test_incomplete_runs_fail(tmp_path, write_raw, draws, points, current, message):
    path = sampled_raw(write_raw, tmp_path / "run.raw", draws, current, points)
    with pytest.raises(ngspice.SimulationError, match=message):
        mismatch.sampled_currents(path, FLAVOR, [GROUP], 30)


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(b"Title: cut\nNo. Variables: 2\nNo. Points: 4\nVariables:\n\t0\tv-sweep\tvoltage\n")
    with pytest.raises(ngspice.SimulationError, match="run.raw"):
        mismatch.sampled_currents(path, FLAVOR, [GROUP], 30)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="none.raw"):
        mismatch.sampled_currents(tmp_path / "none.raw", FLAVOR, [GROUP], 30)


def test_failed_simulation_stops_the_tables(tmp_path, monkeypatch):
    def broken(folder, name, deck):
        raise ngspice.SimulationError(f"{name}.sp: Error: no such vector")
    monkeypatch.setattr(mismatch.ngspice, "run", broken)
    assert mismatch.main(["--build", str(tmp_path / "run"), "--tables", str(tmp_path / "tables"),
                          "--plots", str(tmp_path / "plots")]) == 1
    assert not (tmp_path / "tables").exists()


# KIT DRAWS

def kit_draws(folder, variant, seed, monkeypatch):
    monkeypatch.setitem(mismatch.VARIANT_DRAWS, variant, 40)
    name = mismatch.run_name(FLAVOR, variant)
    ngspice.run(folder, name, mismatch.sampled_mos_deck(FLAVOR, variant, [GROUP], seed))
    currents, = mismatch.sampled_currents(folder / f"{name}.raw", FLAVOR, [GROUP], 40)
    return currents[:, 0]


def test_kit_draws_repeat_with_their_seed(tmp_path, monkeypatch):
    first = kit_draws(tmp_path / "first", "total", 3, monkeypatch)
    again = kit_draws(tmp_path / "again", "total", 3, monkeypatch)
    other = kit_draws(tmp_path / "other", "total", 4, monkeypatch)
    np.testing.assert_array_equal(first, again)
    assert not np.allclose(first, other, rtol=1e-3)
    assert 0.02 < mismatch.relative_sigma(first) < 0.2
    assert abs(mismatch.check_independent([first, other], "kit")) < mismatch.INDEPENDENCE_LIMIT


def test_kit_terms_held_at_zero_leave_one_value(tmp_path, monkeypatch):
    monkeypatch.setitem(mismatch.VARIANTS, "held", ("dl_mm", "dw_mm", "delvto_mm", "factuo_mm"))
    monkeypatch.setitem(mismatch.VARIANT_TITLES, "held", "every term held")
    currents = kit_draws(tmp_path, "held", 3, monkeypatch)
    assert np.ptp(currents) == 0
    with pytest.raises(mismatch.MismatchError, match="share one draw"):
        mismatch.relative_sigma(currents)
