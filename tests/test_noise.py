# ============================================================================
# test_noise.py   sampled noise kernels
# ============================================================================

import math

import pytest

from ammeter import noise

PERIOD = 100e-6
GRID = [10 ** (step / 40) for step in range(-80, 40 * 9 + 1)]


def test_white_density_gives_root_of_s_over_2t():
    density = 4e-26
    value = noise.average_variance(GRID, [density] * len(GRID), PERIOD)
    assert math.sqrt(value) == pytest.approx(math.sqrt(density / (2 * PERIOD)), rel=2e-3)


def test_window_length_matters_as_root():
    density = [1e-24] * len(GRID)
    short = noise.average_variance(GRID, density, PERIOD / 2)
    long = noise.average_variance(GRID, density, PERIOD)
    assert short / long == pytest.approx(2.0, rel=5e-3)


def test_difference_of_band_limited_white_is_twice_its_power():
    # an eighth-order roll-off at 10 MHz adds 1/7 of the flat band
    corner = 1e7
    density = [1e-14 * min(1.0, (corner / f) ** 8) for f in GRID]
    value = noise.difference_variance(GRID, density, PERIOD)
    assert value == pytest.approx(2 * 1e-14 * corner * (1 + 1 / 7), rel=0.01)


def test_difference_rejects_slow_drift():
    # a density confined far below 1/T hardly reaches the difference
    density = [1e-10 if f < 10.0 else 0.0 for f in GRID]
    slow = noise.difference_variance(GRID, density, PERIOD)
    assert slow < 1e-10 * 10 * (2 * math.pi * 10 * PERIOD) ** 2


def test_integrator_output_matches_input_average():
    # white current on a 5 pF integrator: the output difference over T is the
    # window average times T / C
    capacitance = 5e-12
    current = 1e-26
    output = [current / (2 * math.pi * f * capacitance) ** 2 for f in GRID]
    sigma_v = math.sqrt(noise.difference_variance(GRID, output, PERIOD))
    sigma_i = math.sqrt(noise.average_variance(GRID, [current] * len(GRID), PERIOD))
    assert sigma_v * capacitance / PERIOD == pytest.approx(sigma_i, rel=0.01)


def test_ktc():
    assert math.sqrt(noise.sampled_ktc(4e-12, 27.0)) == pytest.approx(32.2e-6, rel=0.01)


@pytest.mark.parametrize(
    "freq, density, period",
    [
        ([1.0, 2.0], [1.0], PERIOD),
        ([1.0], [1.0], PERIOD),
        ([2.0, 1.0], [1.0, 1.0], PERIOD),
        ([1.0, 2.0], [1.0, -1.0], PERIOD),
        ([1.0, 2.0], [1.0, float("nan")], PERIOD),
        ([1.0, 2.0], [1.0, 1.0], 0.0),
    ],
)
def test_bad_input_fails(freq, density, period):
    with pytest.raises(ValueError):
        noise.difference_variance(freq, density, period)
    with pytest.raises(ValueError):
        noise.average_variance(freq, density, period)


# ----------------------------------------------------------------------------
# Post script of the noise bench
# ----------------------------------------------------------------------------

from ammeter import noise_post  # noqa: E402

KELVIN = 300.15
FIVE_PF_OHMS = 1 / (2 * math.pi * 1e3 * 5e-12)
CMFB = ((25e-15, 80.0), (25e-15, 80.0))


def write_table(path, density, grid=GRID):
    with open(path, "w") as table:
        for f in grid:
            table.write(f" {f:.6e}  {math.sqrt(density(f)):.6e}\n")


def write_case(
    folder,
    integrator_density,
    buffer_density,
    electrode_density=lambda f: 0.0,
    ohms=FIVE_PF_OHMS,
    sampled=((1e-12, 1e6),),
    cmfb=CMFB,
):
    write_table(folder / "noise_integrator.txt", integrator_density)
    write_table(folder / "noise_electrode.txt", electrode_density)
    write_table(folder / "noise_buffer.txt", buffer_density)
    lines = [f"noise_transfer 1000 {ohms:.6e}"]
    lines += [f"noise_sampled {capacitance:.6e} {ratio}" for capacitance, ratio in sampled]
    lines += [f"noise_cmfb {capacitance:.6e} {ratio}" for capacitance, ratio in cmfb]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def white_on_5pf(current):
    return lambda f: current / (2 * math.pi * f * 5e-12) ** 2


def cmfb_bound(rows=CMFB, kelvin=KELVIN):
    variance = sum(1.380649e-23 * kelvin / capacitance / ratio**2 for capacitance, ratio in rows)
    return math.sqrt(variance) / 20e6


@pytest.fixture(autouse=True)
def room_temperature(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")


def test_post_refers_integrator_noise_to_the_input(tmp_path, monkeypatch, capsys):
    # 1e-26 A^2/Hz white on 5 pF: sqrt(S / 2T) = 7.07 pA
    write_case(tmp_path, white_on_5pf(1e-26), lambda f: 0.0, cmfb=((25e-15, 1e9),))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise_post.main() == 0
    printed = capsys.readouterr().out
    value = float(printed.split("noise_pa = ")[1].split()[0])
    assert value == pytest.approx(7.07, rel=0.01)
    assert float(printed.split("noise_integrator_pa = ")[1].split()[0]) == pytest.approx(7.07, rel=0.01)
    assert float(printed.split("noise_electrode_pa = ")[1].split()[0]) == pytest.approx(0.0, abs=1e-3)
    assert "noise_cf_pf = 5.0000" in printed


def test_post_transfer_sets_the_gain(tmp_path):
    # the same output noise read at C_F = 2.5 pF is half the input current
    write_case(tmp_path, white_on_5pf(1e-26), lambda f: 0.0, cmfb=((25e-15, 1e9),))
    _, full, _ = noise_post.input_referred(str(tmp_path))
    write_case(tmp_path, white_on_5pf(1e-26), lambda f: 0.0, ohms=2 * FIVE_PF_OHMS, cmfb=((25e-15, 1e9),))
    _, half, feedback = noise_post.input_referred(str(tmp_path))
    assert feedback == pytest.approx(2.5e-12, rel=1e-4)
    assert half["integrator"] / full["integrator"] == pytest.approx(0.5, rel=1e-4)


def test_post_splits_the_electrode_off(tmp_path):
    # a quarter of the power from the electrode: 3.54 pA of it, 6.12 pA of circuit
    write_case(tmp_path, white_on_5pf(1e-26), lambda f: 0.0, electrode_density=white_on_5pf(0.25e-26))
    total, parts, _ = noise_post.input_referred(str(tmp_path))
    assert parts["electrode"] == pytest.approx(3.536e-12, rel=0.01)
    assert parts["integrator"] == pytest.approx(6.124e-12, rel=0.01)
    assert math.hypot(parts["electrode"], parts["integrator"]) == pytest.approx(7.07e-12, rel=0.01)


def test_post_adds_buffer_in_quadrature(tmp_path):
    # 100 uV rms of buffer output is 5 pA at 20 MOhm; 1e-15 V^2/Hz over 10 MHz
    write_case(
        tmp_path,
        white_on_5pf(1e-26),
        lambda f: 1e-15 if f < 1e7 else 1e-15 * (1e7 / f) ** 20,
    )
    total, parts, _ = noise_post.input_referred(str(tmp_path))
    assert parts["buffer"] == pytest.approx(5e-12, rel=0.02)
    expected = math.sqrt(7.07e-12**2 + 5e-12**2 + cmfb_bound() ** 2)
    assert total == pytest.approx(expected, rel=0.02)


def test_post_adds_sampled_ktc_by_its_ratio(tmp_path):
    # two 4 pF holds at 300.15 K: 45.5 uV, 2.28 pA at 20 MOhm; 0.5 pF over 60 adds 0.08 pA
    write_case(tmp_path, lambda f: 0.0, lambda f: 0.0, sampled=[(4e-12, 1), (4e-12, 1), (0.5e-12, 60)])
    total, parts, _ = noise_post.input_referred(str(tmp_path))
    holds = 2 * 1.380649e-23 * KELVIN / 4e-12
    offset = 1.380649e-23 * KELVIN / 0.5e-12 / 3600
    assert parts["sampled"] == pytest.approx(math.sqrt(holds + offset) / 20e6, rel=1e-3)
    assert total == pytest.approx(math.hypot(2.28e-12, cmfb_bound()), rel=0.01)


def test_post_bounds_the_cmfb(tmp_path):
    # two 25 fF capacitors at 27 C over a ratio of 80: 7.2 uV, 0.36 pA
    write_case(tmp_path, lambda f: 0.0, lambda f: 0.0)
    total, parts, _ = noise_post.input_referred(str(tmp_path))
    assert parts["cmfb"] == pytest.approx(0.3596e-12, rel=0.01)
    assert parts["cmfb"] == pytest.approx(cmfb_bound(), rel=1e-3)


def test_post_ratio_divides_not_multiplies(tmp_path):
    write_case(tmp_path, lambda f: 0.0, lambda f: 0.0, sampled=[(0.5e-12, 60)], cmfb=[(25e-15, 40)])
    _, small, _ = noise_post.input_referred(str(tmp_path))
    write_case(tmp_path, lambda f: 0.0, lambda f: 0.0, sampled=[(0.5e-12, 1)], cmfb=[(25e-15, 80)])
    _, large, _ = noise_post.input_referred(str(tmp_path))
    assert large["sampled"] / small["sampled"] == pytest.approx(60.0, rel=1e-6)
    assert small["cmfb"] / large["cmfb"] == pytest.approx(2.0, rel=1e-6)


def test_post_temperature_scales_ktc(tmp_path, monkeypatch):
    write_case(tmp_path, lambda f: 0.0, lambda f: 0.0, sampled=[(4e-12, 1)])
    cold, _, _ = noise_post.input_referred(str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "70")
    hot, _, _ = noise_post.input_referred(str(tmp_path))
    assert hot / cold == pytest.approx(math.sqrt(343.15 / 300.15), rel=1e-6)


def test_post_fails_on_missing_or_garbled_files(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise_post.main() == 1
    write_case(tmp_path, lambda f: 1e-20, lambda f: 1e-20)
    assert noise_post.main() == 0
    (tmp_path / "noise_buffer.txt").write_text("1e3 1e-9 extra\n")
    assert noise_post.main() == 1
    write_case(tmp_path, lambda f: 1e-20, lambda f: 1e-20)
    (tmp_path / "noise_electrode.txt").unlink()
    assert noise_post.main() == 1
    write_case(tmp_path, lambda f: 1e-20, lambda f: 1e-20)
    (tmp_path / "run.log").write_text("noise_transfer 1000 -5\n")
    assert noise_post.main() == 1


def test_post_fails_when_the_electrode_exceeds_the_total(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_case(tmp_path, lambda f: 1e-20, lambda f: 0.0, electrode_density=lambda f: 2e-20)
    assert noise_post.main() == 1


def test_post_fails_on_unequal_grids(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_case(tmp_path, lambda f: 1e-20, lambda f: 0.0)
    write_table(tmp_path / "noise_electrode.txt", lambda f: 1e-21, grid=GRID[:-1])
    assert noise_post.main() == 1


def test_post_fails_without_temperature_sampled_or_cmfb_lines(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_case(tmp_path, lambda f: 1e-20, lambda f: 1e-20, sampled=())
    assert noise_post.main() == 1
    write_case(tmp_path, lambda f: 1e-20, lambda f: 1e-20, cmfb=())
    assert noise_post.main() == 1
    write_case(tmp_path, lambda f: 1e-20, lambda f: 1e-20, sampled=[(4e-12, 1)])
    assert noise_post.main() == 0
    monkeypatch.delenv("SIGNOFF_TEMP")
    assert noise_post.main() == 1
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    write_case(tmp_path, lambda f: 1e-20, lambda f: 1e-20, sampled=[(-4e-12, 1)])
    assert noise_post.main() == 1
    write_case(tmp_path, lambda f: 1e-20, lambda f: 1e-20, cmfb=[(25e-15, 0.5)])
    assert noise_post.main() == 1
