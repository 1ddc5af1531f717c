# ------------------------------------------------------------------------------
# test_synthesis.py : ladder, scaling and unit rounding against scipy
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from araleap import capacitors, ladder, leapfrog

PASSBAND = np.linspace(20e3, 580e3, 300)
WIDEBAND = np.linspace(1e3, 2e6, 600)


def decibels(values):
    return 20 * np.log10(np.abs(values))


@pytest.fixture(scope="module")
def built():
    return leapfrog.design()


def test_stopband_floor_of_order_five():
    assert ladder.stopband_floor_db() == pytest.approx(52.16, abs=0.01)
    assert ladder.RIPPLE_DB == pytest.approx(0.0436, abs=1e-4)


def test_ladder_matches_prototype():
    elements = ladder.synthesize()
    assert all(value > 0 for value in vars(elements).values())
    from scipy import signal
    omega = np.linspace(0.01, 4, 400)
    _, expected = signal.freqs_zpk(*ladder.prototype(), omega)
    assert np.max(np.abs(decibels(2 * elements.response(1j * omega)) - decibels(expected))) < 1e-4


def test_exact_ratios_match_bilinear_prototype():
    scaled = leapfrog.scale(leapfrog.from_ladder())
    error = decibels(leapfrog.response(scaled, WIDEBAND)) - decibels(leapfrog.reference(WIDEBAND))
    assert np.max(np.abs(error)) < 0.01


def test_reference_is_not_trivially_flat():
    # a factor of 2 in the clock moves the response far beyond the 0.01 dB bar
    scaled = leapfrog.scale(leapfrog.from_ladder())
    error = decibels(leapfrog.response(scaled, WIDEBAND)) - decibels(leapfrog.reference(WIDEBAND, clock_hz=16e6))
    assert np.max(np.abs(error)) > 1


def test_scaling_equalises_peaks():
    raw = leapfrog.from_ladder()
    assert np.ptp(leapfrog.peaks(raw)) > 0.1
    assert np.allclose(leapfrog.peaks(leapfrog.scale(raw)), 1.0, atol=1e-3)


def test_units_within_plan(built):
    for stage in built.units:
        assert leapfrog.UNITS_MIN <= stage[0] <= leapfrog.UNITS_MAX
    assert 30e-12 < leapfrog.total_units(built) * leapfrog.UNIT_FARAD < 45e-12


def test_quantised_gain_and_ripple(built):
    exact = leapfrog.scale(leapfrog.from_ladder())
    ratios = leapfrog.quantized_ratios(built)
    gain = decibels(leapfrog.response(built, [300e3], ratios=ratios))[0]
    ideal = decibels(leapfrog.response(exact, [300e3]))[0]
    assert abs(gain - ideal) < 0.1
    ripple = np.ptp(decibels(leapfrog.response(built, PASSBAND, ratios=ratios)))
    assert ripple < 0.1


def test_common_scale_rounding_is_worse():
    # one scale for every stage rounds the lossless stages' input quotient, which the plan review measured as up to 1.3 dB
    exact = leapfrog.scale(leapfrog.from_ladder())
    worst = 0.0
    for largest in (64, 68):
        ratios = [[np.sign(branch.ratio) * max(round(abs(branch.ratio) * largest), 1) / largest for branch in stage] for stage in exact.branches]
        worst = max(worst, abs(decibels(leapfrog.response(exact, [300e3], ratios=ratios))[0]))
    assert worst > 0.1


def test_real_input_sampling(built):
    ratios = leapfrog.quantized_ratios(built)
    ideal = decibels(leapfrog.response(built, [300e3, 612e3, 1.2e6], ratios=ratios))
    real = decibels(leapfrog.response(built, [300e3, 612e3, 1.2e6], ratios=ratios, real_input=True))
    lift = real - ideal
    assert lift[0] == pytest.approx(0.045, abs=0.01)
    assert lift[1] == pytest.approx(0.19, abs=0.02)
    assert lift[2] == pytest.approx(0.76, abs=0.05)


def test_generated_netlist_is_current(built):
    from pathlib import Path
    committed = Path(__file__).resolve().parents[1] / "spice" / "capacitors.sp"
    assert committed.read_text() == capacitors.netlist(built)
    assert " m=" not in committed.read_text()
