"""Start-up figure from the supply-ramp bench's waveforms."""

import os
import pathlib

from mislope import measure

# The ramp's gate line carries the DAC's whole gate area, so its voltage settles after its current
SIGNALS = ["vcm", "vrst", "ib_int", "ib_ramp", "ib_cmp", "ramp_gate"]
TOLERANCE = 0.01


def settle_times(times, waves, tolerance=TOLERANCE):
    """Settling time of each signal and the latest of them."""
    each = {name: measure.settle_time(times, values, tolerance) for name, values in zip(SIGNALS, waves)}
    return each, max(each.values())


def main():
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    times, waves = measure.read_columns((workdir / "startup.txt").read_text(), len(SIGNALS))
    each, latest = settle_times(times, waves)
    for name, time in each.items():
        print(f"settle_{name}_us = {time * 1e6:.4g}")
    print(f"time_us = {latest * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    measure.run_command(main, "startup")
