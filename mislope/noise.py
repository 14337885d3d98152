"""Input-referred noise of one window, estimated from .noise and sampled kT/C."""

import math
import os
import pathlib

from mislope import measure

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19

FEEDBACK_CAP = 500e-15
HOLD_CAP = 1.5e-12
FEEDBACK_FACTOR = 0.49
LOAD_RESET_SAMPLE = 3.3e-12
LOAD_SIGNAL_SAMPLE = 1.81e-12
SAMPLE_INTERVAL = 300e-9


def band_variance(frequencies, density, interval=None):
    """Integrate a noise density (V/rtHz) over frequency, optionally through the CDS weighting."""
    total = 0.0
    for index in range(1, len(frequencies)):
        f0, f1 = frequencies[index - 1], frequencies[index]
        if f1 <= f0:
            raise measure.MeasureError("frequency does not increase")
        values = []
        for frequency, volts in ((f0, density[index - 1]), (f1, density[index])):
            weight = 1.0
            if interval is not None:
                weight = 2.0 * math.sin(math.pi * frequency * interval) ** 2
            values.append(volts ** 2 * weight)
        total += 0.5 * (values[0] + values[1]) * (f1 - f0)
    return total


def ktc_variance(capacitance, kelvin):
    return BOLTZMANN * kelvin / capacitance


def electrons(variance, feedback_cap=FEEDBACK_CAP):
    """Output variance (V^2) referred to the input as rms electrons."""
    if variance < 0:
        raise measure.MeasureError("negative variance")
    return math.sqrt(variance) * feedback_cap / ELECTRON


def noise_factor(variance, load, kelvin, feedback_factor=FEEDBACK_FACTOR):
    """Sampled OTA output variance against kT/(beta C_L)."""
    return variance * feedback_factor * load / (BOLTZMANN * kelvin)


def window_noise(frequencies, reset_density, signal_density, kelvin, interval=SAMPLE_INTERVAL):
    """Figures of one window: OTA noise through CDS plus kT/C of both hold capacitors."""
    ota = (band_variance(frequencies, reset_density, interval)
           + band_variance(frequencies, signal_density, interval))
    sampled = 2 * ktc_variance(HOLD_CAP, kelvin)
    return {
        "enc_electrons": electrons(ota + sampled),
        "ota_electrons": electrons(ota),
        "ktc_electrons": electrons(sampled),
        "noise_factor_reset_sample": noise_factor(
            band_variance(frequencies, reset_density), LOAD_RESET_SAMPLE, kelvin),
        "noise_factor_signal_sample": noise_factor(
            band_variance(frequencies, signal_density), LOAD_SIGNAL_SAMPLE, kelvin),
    }


def main():
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    kelvin = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    reset_freq, (reset_density,) = measure.read_columns((workdir / "noise_reset.txt").read_text(), 1)
    signal_freq, (signal_density,) = measure.read_columns((workdir / "noise_signal.txt").read_text(), 1)
    if reset_freq != signal_freq:
        raise measure.MeasureError("the two noise runs use different frequencies")
    print("noise: estimate from .noise of the OTA through CDS plus sampled kT/C", flush=True)
    for name, value in window_noise(reset_freq, reset_density, signal_density, kelvin).items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    measure.run_command(main, "noise")
