"""Input-referred noise of one window, estimated from .noise."""

import math
import os
import pathlib
import re

from mislope import measure

ELECTRON = 1.602176634e-19

FEEDBACK_CAP = 500e-15
SAMPLE_INTERVAL = 300e-9
SHARES_PRINTED = 12

# Only the ramp's own devices are frozen on sig_hold when the precharge opens; the comparator's
# noise on the floating hold nodes belongs to the conversion and is left out with it.
PRECHARGE_BLOCK = "xramp"

_DEVICE = re.compile(r"^onoise\.m\.(.+)\.msky130_fd_pr__[np]fet_01v8$")
_RESISTOR = re.compile(r"^onoise_(r[^.]*?)$")
_UNIT = re.compile(r"(\d)[a-z]$")


def read_raw(text):
    """Read an ASCII rawfile of one plot: {vector name: values}."""
    lines = text.splitlines()
    try:
        count = next(int(line.split(":")[1]) for line in lines if line.startswith("No. Variables:"))
        points = next(int(line.split(":")[1]) for line in lines if line.startswith("No. Points:"))
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:")
    except (StopIteration, ValueError, IndexError) as error:
        raise measure.MeasureError("not an ASCII rawfile") from error
    names = [line.split()[1] for line in lines[start:start + count]]
    if len(names) != count or start + count != values_at:
        raise measure.MeasureError("rawfile variable list is incomplete")
    fields = " ".join(lines[values_at + 1:]).split()
    if len(fields) != points * (count + 1):
        raise measure.MeasureError(f"rawfile holds {len(fields)} values, expected {points * (count + 1)}")
    try:
        numbers = [float(field) for field in fields]
    except ValueError as error:
        raise measure.MeasureError("rawfile value is not numeric") from error
    vectors = {name: [] for name in names}
    for point in range(points):
        row = numbers[point * (count + 1) + 1:(point + 1) * (count + 1)]
        for name, value in zip(names, row):
            vectors[name].append(value)
    return vectors


def device_group(name):
    """Group of a per-device noise vector, with the unit letter of matched copies dropped."""
    match = _DEVICE.match(name)
    if match:
        path = match.group(1).split(".")
        path[-1] = _UNIT.sub(r"\1", path[-1])
        return ".".join(path)
    match = _RESISTOR.match(name)
    if match and not name.endswith(("_thermal", "_1overf")):
        return match.group(1)
    return None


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


def electrons(variance, feedback_cap=FEEDBACK_CAP):
    """Output variance (V^2) referred to the input as rms electrons."""
    if variance < 0:
        raise measure.MeasureError("negative variance")
    return math.sqrt(variance) * feedback_cap / ELECTRON


def group_variances(vectors, interval=None, block=None):
    """Variance of each device group, and of the whole output, of one noise run."""
    frequencies = vectors.get("frequency")
    total = vectors.get("onoise_spectrum")
    if frequencies is None or total is None:
        raise measure.MeasureError("rawfile holds no output noise spectrum")
    groups = {}
    flicker = 0.0
    for name, density in vectors.items():
        if name.endswith(".1overf") and device_group(name[:-len(".1overf")]):
            if block is None or name.startswith(f"onoise.m.{block}."):
                flicker += band_variance(frequencies, density, interval)
            continue
        group = device_group(name)
        if group is None or (block is not None and not group.startswith(block + ".")):
            continue
        groups[group] = groups.get(group, 0.0) + band_variance(frequencies, density, interval)
    if not groups:
        raise measure.MeasureError("rawfile holds no per-device spectra")
    whole = band_variance(frequencies, total, interval) if block is None else sum(groups.values())
    return groups, whole, flicker


def window_noise(reset_run, signal_run, precharge_run, interval=SAMPLE_INTERVAL):
    """Figures and group shares of one window from the three noise runs."""
    reset_groups, reset_total, reset_flicker = group_variances(reset_run, interval)
    signal_groups, signal_total, signal_flicker = group_variances(signal_run, interval)
    precharge_groups, precharge_total, precharge_flicker = group_variances(
        precharge_run, block=PRECHARGE_BLOCK)
    total = reset_total + signal_total + precharge_total
    if total <= 0:
        raise measure.MeasureError("no output noise")
    shares = {}
    for groups in (reset_groups, signal_groups, precharge_groups):
        for group, variance in groups.items():
            shares[group] = shares.get(group, 0.0) + variance / total
    figures = {
        "enc_electrons": electrons(total),
        "reset_sample_electrons": electrons(reset_total),
        "signal_sample_electrons": electrons(signal_total),
        "precharge_electrons": electrons(precharge_total),
        "flicker_pct": 100.0 * (reset_flicker + signal_flicker + precharge_flicker) / total,
    }
    return figures, shares


def main():
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    runs = [read_raw((workdir / f"noise_{name}.raw").read_text())
            for name in ("reset", "signal", "precharge")]
    if not runs[0]["frequency"] == runs[1]["frequency"] == runs[2]["frequency"]:
        raise measure.MeasureError("the noise runs use different frequencies")
    print("noise: estimate from .noise of both samples through CDS and the ramp precharge opening",
          flush=True)
    figures, shares = window_noise(*runs)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print("noise: largest device groups, share of the window's output noise power")
    for group, share in sorted(shares.items(), key=lambda item: -item[1])[:SHARES_PRINTED]:
        print(f"  {100 * share:5.1f}%  {group}")
    return 0


if __name__ == "__main__":
    measure.run_command(main, "noise")
