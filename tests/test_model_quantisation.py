import numpy as np
import pytest
from scipy import signal

from measure import jitter
from model import loop, noise, oscillator
from model.mash import MODULUS, Mash111
from test_model import example_corner

# 2 (2 pi)^2 / (12 * 125 MHz) / 24^2, by hand
FLAT = 9.1385226e-11


def test_quantisation_where_the_shaping_is_one():
    # 2 sin(pi / 6) = 1
    density = noise.quantisation_rad2_hz(125e6, 24, [125e6 / 6])
    assert density[0] == pytest.approx(FLAT, rel=1e-6, abs=0)


def test_quantisation_third_order_shaping():
    # (2 sin(pi / 4))^4 = 4 and (2 sin(pi / 2))^4 = 16
    density = noise.quantisation_rad2_hz(125e6, 24, [125e6 / 4, 125e6 / 2])
    np.testing.assert_allclose(density, [4 * FLAT, 16 * FLAT], rtol=1e-6)


def test_quantisation_first_order_is_flat():
    density = noise.quantisation_rad2_hz(125e6, 24, [1e4, 1e6, 3e7], order=1)
    np.testing.assert_allclose(density, FLAT, rtol=1e-6)


def test_quantisation_in_band_follows_the_divider():
    # far inside the loop's bandwidth the output follows the divider's phase times 24 / 2
    corner = example_corner()
    density = noise.quantisation(corner, 8, 1, 0.6, [10e3])
    # 2 (2 pi)^2 / (12 * 125 MHz) (2 sin(pi * 10 kHz / 125 MHz))^4 / 4, by hand
    assert density[0] == pytest.approx(8.4007e-22, rel=0.01, abs=0)


def test_quantisation_against_the_sampled_loop():
    """The modulator in the sampled loop at a constant fraction gives the jitter of the formula."""
    # matched currents, since a mismatch folds the modulator's noise into the band
    corner = example_corner(mismatch=0.0)
    simulated = loop.Loop(corner, 8, 1)
    simulated.start(simulated.lock_vctrl, corner.pump.offset_s)
    # ratio 23.97, a quarter of the way down the spread
    fraction = int(0.97 * MODULUS) + 1
    mean = 23 + fraction / MODULUS
    mash = Mash111()
    cycles = []
    for cycle in range(1000 + 8192):
        if cycle >= 1000:
            cycles.append(simulated.state[4])
        simulated.step(16 + mash.step(True, fraction))
    count = np.arange(len(cycles))
    ramp = np.polyfit(count, cycles, 1)
    phase = 2 * np.pi * (np.array(cycles) - np.polyval(ramp, count)) / corner.output_divide
    frequency, density = signal.welch(phase, fs=corner.f_ref, nperseg=2048, detrend="linear")
    band = (frequency >= 1e5) & (frequency <= corner.f_ref / 2)
    sampled = np.sqrt(np.trapezoid(density[band], frequency[band])) / (2 * np.pi * 1.5e9)

    vctrl = oscillator.Tuning(corner.oscillator, 8).vctrl(mean * corner.f_ref)
    grid = np.logspace(5, np.log10(corner.f_ref / 2), 401)
    formula = noise.quantisation(corner, 8, 1, vctrl, grid)
    expected = jitter.integrated(grid, 10 * np.log10(formula / 2), 1.5e9, 1e5, corner.f_ref / 2)
    assert sampled == pytest.approx(expected, rel=0.05, abs=0)


def test_quantisation_not_in_the_spread_off_sources():
    parts = noise.spectra(example_corner(), 8, 1, 0.6, [1e6])
    assert "quantisation" not in parts


@pytest.mark.parametrize("f_ref, ratio, offsets", [
    (0.0, 24, [1e6]), (125e6, 0, [1e6]), (125e6, 24, [0.0]), (125e6, 24, [np.nan]), (-125e6, 24, [1e6])])
def test_quantisation_garbled_input_raises(f_ref, ratio, offsets):
    with pytest.raises(ValueError):
        noise.quantisation_rad2_hz(f_ref, ratio, offsets)
