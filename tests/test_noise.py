# ------------------------------------------------------------------------------
# test_noise.py : known-answer checks of the sampled noise estimate
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from araleap import capacitors, leapfrog, noise

KELVIN = 300.0
TEMPERATURE_C = KELVIN - noise.CELSIUS


@pytest.fixture(scope="module")
def design():
    return leapfrog.design()


@pytest.fixture
def ratio_file(tmp_path, design):
    path = tmp_path / "ratios.csv"
    path.write_text(capacitors.summary(design))
    return path


def totals_text(branches, share=1.2, held=200e-6, stored=80e-6, skip=None, override=None):
    """Deck output with every switch-only branch at share times its kT/C floor."""
    thermal = noise.BOLTZMANN * KELVIN
    lines = ["quantity phase volts", f"resistor 0 {math.sqrt(thermal / noise.CHECK_FARAD):.6e}"]
    for stage in range(noise.STAGES):
        for index, branch in enumerate(noise.switched_branches(branches, stage), 1):
            floor = 2 * thermal / (branch.units * noise.UNIT_FARAD)
            lines.append(f"branch{stage + 1}{index} 1 {math.sqrt(share * floor):.6e}")
        lines.append(f"held{stage + 1} 1 {held:.6e}")
        lines.append(f"stored{stage + 1} 2 {stored:.6e}")
    lines = [line for line in lines if skip is None or not line.startswith(skip + " ")]
    if override:
        lines = [override[1] if line.startswith(override[0] + " ") else line for line in lines]
    return "\n".join(lines) + "\n"


def write_listings(folder, text, extra=""):
    """A device listing beside every total, with a switch and one silent bench resistor."""
    for line in text.splitlines()[1:]:
        name, _, volts = line.split()
        (folder / f"noise_devices_{name}.txt").write_text(
            f"inoise_total = 1.0e-03\n"
            f"onoise_total = {volts}\n"
            f"onoise_total_n.xstage11.xint.xs1pc.xm1.nsg13_hv_nmos = {volts}\n"
            f"onoise_total_r.xstage11.rdcp = 0.000000e+00\n{extra}")


# ------------------------------------------------------------------------------
# Folding and band
# ------------------------------------------------------------------------------

def test_unity_transfer_gives_kt_over_c_share_of_band():
    variance = noise.BOLTZMANN * KELVIN / 1e-12
    frequency = noise.band_grid((0.0, 612e3))
    rms = math.sqrt(noise.in_band_variance(variance, 1.0, frequency))
    assert rms == pytest.approx(math.sqrt(variance * 612 / 4000), rel=1e-6)
    assert rms == pytest.approx(25.18e-6, rel=1e-3)


def test_band_starts_at_20_khz():
    variance = 1e-8
    rms = math.sqrt(noise.in_band_variance(variance, 1.0, noise.band_grid()))
    assert rms == pytest.approx(math.sqrt(variance * 592 / 4000), rel=1e-6)


def test_gain_scales_variance_not_rms():
    frequency = noise.band_grid()
    assert noise.in_band_variance(1e-8, 4.0, frequency) == pytest.approx(4 * noise.in_band_variance(1e-8, 1.0, frequency))


# ------------------------------------------------------------------------------
# Transfer
# ------------------------------------------------------------------------------

def test_damped_integrator_transfer_is_analytic():
    damping = 0.25
    branches = [[] for _ in range(noise.STAGES)]
    branches[4] = [noise.Branch(4, 4, True, -damping, 10)]
    frequency = np.array([1e3, 300e3, 2e6])
    delay = np.exp(-2j * np.pi * frequency / noise.CLOCK_HZ)
    expected = 1 / ((1 + damping) - (1 - damping) * delay)
    got = noise.transfer(branches, frequency)[:, 4, 4]
    assert np.allclose(got, expected, rtol=1e-12)


def test_input_drive_through_transfer_matches_synthesis(ratio_file, design):
    _, branches = noise.read_ratios(ratio_file)
    frequency = np.array([50e3, 300e3, 580e3, 1.2e6])
    delay = np.exp(-2j * np.pi * frequency / noise.CLOCK_HZ)
    matrix = noise.transfer(branches, frequency)
    drive = branches[0][0].ratio * (1 + delay)
    got = matrix[:, 4, 0] * drive
    expected = leapfrog.response(design, frequency, ratios=leapfrog.quantized_ratios(design))
    assert np.allclose(got, expected, rtol=1e-9)


def test_read_vector_leaves_out_own_damping(ratio_file):
    _, branches = noise.read_ratios(ratio_file)
    vector = noise.read_vector(branches, 4)
    assert vector[4] == 0
    assert vector[3] == pytest.approx(-6 / 47)
    assert vector[2] == 0


# ------------------------------------------------------------------------------
# Deck output
# ------------------------------------------------------------------------------

def test_totals_are_read(tmp_path, ratio_file):
    _, branches = noise.read_ratios(ratio_file)
    path = tmp_path / "totals.txt"
    path.write_text(totals_text(branches))
    totals = noise.read_totals(path, branches)
    assert totals["stored5"] == pytest.approx(80e-6)
    assert len(totals) == 11 + 10 + 1


@pytest.mark.parametrize("override", [
    ("held3", "held3 1 nan"),
    ("held3", "held3 1 -2.0e-05"),
    ("held3", "held3 1 0"),
    ("held3", "held3 1"),
    ("held3", "held3 1 Error:"),
    ("stored2", "stored2 1 8.0e-05"),
    ("held3", "held3 1 2e-5\nheld3 1 2e-5"),
])
def test_bad_totals_fail(tmp_path, ratio_file, override):
    _, branches = noise.read_ratios(ratio_file)
    path = tmp_path / "totals.txt"
    path.write_text(totals_text(branches, override=override))
    with pytest.raises(noise.NoiseError):
        noise.read_totals(path, branches)


def test_missing_quantity_or_file_fails(tmp_path, ratio_file):
    _, branches = noise.read_ratios(ratio_file)
    path = tmp_path / "totals.txt"
    path.write_text(totals_text(branches, skip="branch42"))
    with pytest.raises(noise.NoiseError, match="branch42"):
        noise.read_totals(path, branches)
    with pytest.raises(noise.NoiseError):
        noise.read_totals(tmp_path / "absent.txt", branches)
    with pytest.raises(noise.NoiseError):
        noise.read_ratios(tmp_path / "absent.csv")


# ------------------------------------------------------------------------------
# Device listings
# ------------------------------------------------------------------------------

LISTING = """inoise_total = 1.096827e-04
inoise_total_r1 = 1.425424e-04
onoise_total = 5.0e-05
onoise_total_r.xstage21.rdcn = 3.0e-05
onoise_total_r.xstage21.rdcn_thermal = 3.0e-05
onoise_total_r.xstage21.xbias.rdcm_check = 1.0e-05
onoise_total_r2 = 4.0e-05
onoise_total_n.xbias1.xr1.nr1_body 1/f noise = 2.0e-09
"""


def test_listing_is_read(tmp_path):
    path = tmp_path / "listing.txt"
    path.write_text(LISTING)
    total, devices = noise.read_devices(path)
    assert total == pytest.approx(5e-5)
    assert devices["r2"] == pytest.approx(4e-5)
    assert len(devices) == 5
    assert devices["n.xbias1.xr1.nr1_body 1/f noise"] == pytest.approx(2e-9)


def test_bench_share_counts_only_the_bench_paths(tmp_path):
    path = tmp_path / "listing.txt"
    path.write_text(LISTING)
    assert noise.bench_share(*noise.read_devices(path)) == pytest.approx(0.36)


@pytest.mark.parametrize("line", [
    "onoise_total_r2 = -nan",
    "onoise_total_r2 = nan",
    "onoise_total_r2 = -1.0e-06",
    "onoise_total_r2 = inf",
    "onoise_total_r2 =",
    "onoise_total_r2 = Error:",
    "onoise_total_r2 = 4.0e-05 V",
    "frequency = 1.0e+03",
])
def test_negative_or_garbled_device_fails(tmp_path, line):
    path = tmp_path / "listing.txt"
    path.write_text(LISTING.replace("onoise_total_r2 = 4.0e-05", line))
    with pytest.raises(noise.NoiseError):
        noise.read_devices(path)


def test_listing_without_total_or_file_fails(tmp_path):
    path = tmp_path / "listing.txt"
    path.write_text(LISTING.replace("onoise_total = 5.0e-05\n", ""))
    with pytest.raises(noise.NoiseError, match="total"):
        noise.read_devices(path)
    with pytest.raises(noise.NoiseError):
        noise.read_devices(tmp_path / "absent.txt")


def test_listing_of_another_run_fails(tmp_path, ratio_file):
    _, branches = noise.read_ratios(ratio_file)
    text = totals_text(branches)
    write_listings(tmp_path, text)
    path = tmp_path / "totals.txt"
    path.write_text(text)
    totals = noise.read_totals(path, branches)
    assert noise.check_devices(tmp_path, totals) == 0
    totals["held2"] *= 1.01
    with pytest.raises(noise.NoiseError, match="held2"):
        noise.check_devices(tmp_path, totals)


# ------------------------------------------------------------------------------
# Combination
# ------------------------------------------------------------------------------

def combine(tmp_path, ratio_file, **options):
    _, branches = noise.read_ratios(ratio_file)
    path = tmp_path / "totals.txt"
    path.write_text(totals_text(branches, **options))
    return noise.contributions(noise.read_totals(path, branches), branches, TEMPERATURE_C)


def test_doubled_total_quadruples_its_share(tmp_path, ratio_file):
    found, _, _ = combine(tmp_path, ratio_file)
    doubled, _, _ = combine(tmp_path, ratio_file, override=("stored3", "stored3 2 1.6e-04"))
    assert doubled[(2, "stored")] == pytest.approx(4 * found[(2, "stored")])
    assert doubled[(1, "stored")] == pytest.approx(found[(1, "stored")])


def test_floor_share_is_the_lowest_branch(tmp_path, ratio_file):
    _, share, resistor = combine(tmp_path, ratio_file, share=1.2)
    assert share == pytest.approx(1.2, rel=1e-5)
    assert resistor == pytest.approx(1.0, rel=1e-5)


@pytest.mark.parametrize("quantity", ["branch11", "branch42"])
def test_switch_noise_reading_low_fails_in_either_stage(tmp_path, ratio_file, quantity):
    _, branches = noise.read_ratios(ratio_file)
    index = int(quantity[-1])
    stage = int(quantity[-2]) - 1
    branch = noise.switched_branches(branches, stage)[index - 1]
    low = math.sqrt(0.3 * 2 * noise.BOLTZMANN * KELVIN / (branch.units * noise.UNIT_FARAD))
    with pytest.raises(noise.NoiseError, match="kT/C"):
        combine(tmp_path, ratio_file, override=(quantity, f"{quantity} 1 {low:.6e}"))


@pytest.mark.parametrize("volts", ["1e-9", "1.3e-4"])
def test_silent_or_loud_resistor_fails(tmp_path, ratio_file, volts):
    with pytest.raises(noise.NoiseError, match="resistor"):
        combine(tmp_path, ratio_file, override=("resistor", f"resistor 0 {volts}"))


def test_main_prints_total_and_stages(tmp_path, ratio_file, capsys, monkeypatch):
    _, branches = noise.read_ratios(ratio_file)
    (tmp_path / "noise_totals.txt").write_text(totals_text(branches))
    write_listings(tmp_path, totals_text(branches))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", str(TEMPERATURE_C))
    assert noise.main(["--ratios", str(ratio_file)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    stages = [float(figures[f"stage{stage}_uvrms"]) for stage in range(1, 6)]
    assert float(figures["output_uvrms"]) == pytest.approx(math.sqrt(sum(value**2 for value in stages)), rel=1e-5)
    assert float(figures["bench_resistor_share_pct"]) == 0
    assert (tmp_path / "noise_contributions.csv").is_file()


def test_main_shows_a_noisy_bench_resistor(tmp_path, ratio_file, capsys, monkeypatch):
    _, branches = noise.read_ratios(ratio_file)
    text = totals_text(branches)
    (tmp_path / "noise_totals.txt").write_text(text)
    write_listings(tmp_path, text)
    held = noise.read_totals(tmp_path / "noise_totals.txt", branches)["held3"]
    listing = tmp_path / "noise_devices_held3.txt"
    listing.write_text(listing.read_text() + f"onoise_total_r.xstage31.rdcm = {held / 2:.6e}\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", str(TEMPERATURE_C))
    assert noise.main(["--ratios", str(ratio_file)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["bench_resistor_share_pct"]) == pytest.approx(25, rel=1e-4)


@pytest.mark.parametrize("quantity", ["branch11", "stored5"])
def test_main_fails_on_a_negative_device_or_missing_listing(tmp_path, ratio_file, monkeypatch, quantity):
    _, branches = noise.read_ratios(ratio_file)
    text = totals_text(branches)
    (tmp_path / "noise_totals.txt").write_text(text)
    write_listings(tmp_path, text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", str(TEMPERATURE_C))
    listing = tmp_path / f"noise_devices_{quantity}.txt"
    listing.write_text(listing.read_text() + "onoise_total_n.xstage12.xint.xs2pd.xm1 = -nan\n")
    assert noise.main(["--ratios", str(ratio_file)]) == 1
    listing.unlink()
    assert noise.main(["--ratios", str(ratio_file)]) == 1


def test_main_fails_on_garbled_totals(tmp_path, ratio_file, monkeypatch):
    (tmp_path / "noise_totals.txt").write_text("quantity phase volts\nbranch11 1\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert noise.main(["--ratios", str(ratio_file)]) == 1
