"""Noise estimate of one window."""

import pytest

from mislope import measure, noise


def test_white_noise_band():
    frequencies = [0.0, 1e6, 2e6, 5e6]
    density = [1e-8] * 4
    assert noise.band_variance(frequencies, density) == pytest.approx(1e-16 * 5e6)


def test_cds_weighting_of_white_noise():
    interval = 1e-6
    frequencies = [index * 1e3 for index in range(100001)]
    density = [1e-8] * len(frequencies)
    # over a whole number of periods of the weighting its mean is 1
    weighted = noise.band_variance(frequencies, density, interval)
    assert weighted == pytest.approx(1e-16 * 1e8, rel=1e-3)


def test_cds_rejects_slow_noise():
    interval = 300e-9
    frequencies = [index * 10.0 for index in range(1001)]
    density = [1e-6] * len(frequencies)
    plain = noise.band_variance(frequencies, density)
    weighted = noise.band_variance(frequencies, density, interval)
    assert weighted < 1e-3 * plain


def test_ktc_of_hold_capacitor_in_electrons():
    # sqrt(kT/1.5 pF) at 300 K is 52.5 uV, which is 164 e- through 500 fF
    assert noise.electrons(noise.ktc_variance(1.5e-12, 300.0)) == pytest.approx(163.9, rel=2e-3)


def test_window_noise_adds_both_hold_capacitors():
    frequencies = [1e3, 1e9]
    silent = [0.0, 0.0]
    figures = noise.window_noise(frequencies, silent, silent, 300.0)
    assert figures["enc_electrons"] == pytest.approx(163.9 * 2 ** 0.5, rel=2e-3)
    assert figures["ota_electrons"] == 0.0


def test_noise_factor_of_ideal_load():
    kelvin = 300.0
    variance = noise.BOLTZMANN * kelvin / (0.49 * 1.81e-12)
    assert noise.noise_factor(variance, 1.81e-12, kelvin) == pytest.approx(1.0)


def test_decreasing_frequency_fails():
    with pytest.raises(measure.MeasureError):
        noise.band_variance([2e6, 1e6], [1e-8, 1e-8])


def test_negative_variance_fails():
    with pytest.raises(measure.MeasureError):
        noise.electrons(-1e-12)
