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


def write_case(
    folder, integrator_density, buffer_density, ohms=1 / (2 * math.pi * 1e3 * 5e-12), sampled=((1e-12, 1e6),)
):
    with open(folder / "noise_integrator.txt", "w") as table:
        for f in GRID:
            table.write(f" {f:.6e}  {math.sqrt(integrator_density(f)):.6e}\n")
    with open(folder / "noise_buffer.txt", "w") as table:
        for f in GRID:
            table.write(f" {f:.6e}  {math.sqrt(buffer_density(f)):.6e}\n")
    lines = [f"noise_transfer 1000 {ohms:.6e}"]
    lines += [f"noise_sampled {capacitance:.6e} {ratio}" for capacitance, ratio in sampled]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


@pytest.fixture(autouse=True)
def room_temperature(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")


def test_post_refers_integrator_noise_to_the_input(tmp_path, monkeypatch, capsys):
    # 1e-26 A^2/Hz white on 5 pF: sqrt(S / 2T) = 7.07 pA
    write_case(tmp_path, lambda f: 1e-26 / (2 * math.pi * f * 5e-12) ** 2, lambda f: 0.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise_post.main() == 0
    printed = capsys.readouterr().out
    value = float(printed.split("noise_pa = ")[1].split()[0])
    assert value == pytest.approx(7.07, rel=0.01)
    assert "noise_cf_pf = 5.0000" in printed


def test_post_adds_buffer_in_quadrature(tmp_path):
    # 100 uV rms of buffer output is 5 pA at 20 MOhm; 1e-15 V^2/Hz over 10 MHz
    write_case(
        tmp_path,
        lambda f: 1e-26 / (2 * math.pi * f * 5e-12) ** 2,
        lambda f: 1e-15 if f < 1e7 else 1e-15 * (1e7 / f) ** 20,
    )
    total, parts, _ = noise_post.input_referred(str(tmp_path))
    assert parts["buffer"] == pytest.approx(5e-12, rel=0.02)
    assert total == pytest.approx(math.hypot(7.07e-12, 5e-12), rel=0.02)


def test_post_fails_on_missing_or_garbled_files(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise_post.main() == 1
    write_case(tmp_path, lambda f: 1e-20, lambda f: 1e-20)
    (tmp_path / "noise_buffer.txt").write_text("1e3 1e-9 extra\n")
    assert noise_post.main() == 1
    write_case(tmp_path, lambda f: 1e-20, lambda f: 1e-20)
    (tmp_path / "run.log").write_text("noise_transfer 1000 -5\n")
    assert noise_post.main() == 1


def test_post_adds_sampled_ktc_by_its_ratio(tmp_path):
    # two 4 pF holds at 300.15 K: 45.5 uV, 2.28 pA at 20 MOhm; 0.5 pF over 60 adds 0.08 pA
    write_case(tmp_path, lambda f: 0.0, lambda f: 0.0, sampled=[(4e-12, 1), (4e-12, 1), (0.5e-12, 60)])
    total, parts, _ = noise_post.input_referred(str(tmp_path))
    holds = 2 * 1.380649e-23 * 300.15 / 4e-12
    offset = 1.380649e-23 * 300.15 / 0.5e-12 / 3600
    assert parts["sampled"] == pytest.approx(math.sqrt(holds + offset) / 20e6, rel=1e-3)
    assert total == pytest.approx(2.28e-12, rel=0.01)


def test_post_ratio_divides_not_multiplies(tmp_path):
    write_case(tmp_path, lambda f: 0.0, lambda f: 0.0, sampled=[(0.5e-12, 60)])
    small, _, _ = noise_post.input_referred(str(tmp_path))
    write_case(tmp_path, lambda f: 0.0, lambda f: 0.0, sampled=[(0.5e-12, 1)])
    large, _, _ = noise_post.input_referred(str(tmp_path))
    assert large / small == pytest.approx(60.0, rel=1e-6)


def test_post_fails_without_temperature_or_sampled_lines(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_case(tmp_path, lambda f: 1e-20, lambda f: 1e-20, sampled=())
    assert noise_post.main() == 1
    write_case(tmp_path, lambda f: 1e-20, lambda f: 1e-20, sampled=[(4e-12, 1)])
    assert noise_post.main() == 0
    monkeypatch.delenv("SIGNOFF_TEMP")
    assert noise_post.main() == 1
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    write_case(tmp_path, lambda f: 1e-20, lambda f: 1e-20, sampled=[(-4e-12, 1)])
    assert noise_post.main() == 1
