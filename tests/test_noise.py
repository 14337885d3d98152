"""Noise estimate of one window."""

import math

import pytest

from mislope import measure, noise

FREQUENCIES = [1e3, 1e6, 1e9]
PAIR = "onoise.m.xint.xota.xm1a.msky130_fd_pr__nfet_01v8"
PAIR_TWIN = "onoise.m.xint.xota.xm1b.msky130_fd_pr__nfet_01v8"
MIRROR = "onoise.m.xint.xota.xm7.msky130_fd_pr__nfet_01v8"
PRECHARGE = "onoise.m.xramp.xpre.msky130_fd_pr__pfet_01v8"
COMPARATOR = "onoise.m.xcmp.xtail0.msky130_fd_pr__pfet_01v8"


def raw_text(vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[names[0]][point]:.9e}")
        lines += [f"\t{vectors[name][point]:.9e}" for name in names[1:]]
    return "\n".join(lines) + "\n"


def run(densities):
    """A noise run whose output is the root sum of squares of the given device densities."""
    vectors = {"frequency": FREQUENCIES}
    total = [0.0] * len(FREQUENCIES)
    for name, level in densities.items():
        vectors[name] = [level] * len(FREQUENCIES)
        vectors[name + ".1overf"] = [0.0] * len(FREQUENCIES)
        total = [math.hypot(previous, level) for previous in total]
    vectors["onoise_spectrum"] = total
    return vectors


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


def test_electrons_through_feedback_capacitor():
    # 52.5 uV rms on the output is 164 e- through 500 fF
    assert noise.electrons(52.5e-6 ** 2) == pytest.approx(163.8, rel=2e-3)


def test_device_groups_merge_matched_units():
    assert noise.device_group(PAIR) == "xint.xota.xm1"
    assert noise.device_group(PAIR_TWIN) == "xint.xota.xm1"
    assert noise.device_group(MIRROR) == "xint.xota.xm7"
    assert noise.device_group(PAIR + ".id") is None
    assert noise.device_group("onoise_rinj") == "rinj"
    assert noise.device_group("onoise_rinj_thermal") is None
    assert noise.device_group("onoise_spectrum") is None


def test_raw_file_round_trip():
    vectors = run({PAIR: 2e-8, MIRROR: 1e-8})
    read = noise.read_raw(raw_text(vectors))
    assert list(read) == list(vectors)
    for name, values in vectors.items():
        assert read[name] == pytest.approx(values)


def test_shares_follow_variance_and_sum_to_one():
    reset = run({PAIR: 2e-8, MIRROR: 1e-8})
    signal = run({PAIR: 2e-8, MIRROR: 1e-8})
    precharge = run({PRECHARGE: 0.0})
    figures, shares = noise.window_noise(reset, signal, precharge)
    assert shares["xint.xota.xm1"] == pytest.approx(0.8)
    assert shares["xint.xota.xm7"] == pytest.approx(0.2)
    assert figures["reset_sample_electrons"] == pytest.approx(figures["signal_sample_electrons"])
    assert figures["enc_electrons"] == pytest.approx(math.sqrt(2) * figures["reset_sample_electrons"])


def test_shares_do_not_depend_on_order():
    louder = run({PAIR: 3e-8, MIRROR: 1e-8})
    quieter = run({PAIR: 1e-8, MIRROR: 1e-8})
    precharge = run({PRECHARGE: 0.0})
    first, first_shares = noise.window_noise(louder, quieter, precharge)
    second, second_shares = noise.window_noise(quieter, louder, precharge)
    assert first["enc_electrons"] == pytest.approx(second["enc_electrons"])
    assert first_shares == pytest.approx(second_shares)


def test_precharge_run_counts_only_the_ramp():
    silent = run({PAIR: 0.0})
    precharge = run({PRECHARGE: 1e-8, COMPARATOR: 1e-7})
    figures, shares = noise.window_noise(silent, silent, precharge)
    ramp_only = noise.electrons(noise.band_variance(FREQUENCIES, [1e-8] * 3))
    assert figures["precharge_electrons"] == pytest.approx(ramp_only)
    assert "xcmp.xtail0" not in shares


def test_decreasing_frequency_fails():
    with pytest.raises(measure.MeasureError):
        noise.band_variance([2e6, 1e6], [1e-8, 1e-8])


def test_negative_variance_fails():
    with pytest.raises(measure.MeasureError):
        noise.electrons(-1e-12)


def test_truncated_raw_file_fails():
    text = raw_text(run({PAIR: 2e-8}))
    with pytest.raises(measure.MeasureError):
        noise.read_raw(text[: len(text) // 2])


def test_garbled_raw_file_fails():
    with pytest.raises(measure.MeasureError):
        noise.read_raw(raw_text(run({PAIR: 2e-8})).replace("e-08", "e-0x", 1))
    with pytest.raises(measure.MeasureError):
        noise.read_raw("transient output\n")


def test_run_without_device_spectra_fails():
    with pytest.raises(measure.MeasureError):
        noise.group_variances({"frequency": FREQUENCIES, "onoise_spectrum": [1e-8] * 3})
