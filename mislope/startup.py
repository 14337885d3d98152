"""Start-up figure from the supply-ramp bench's waveforms."""

import os
import pathlib

from mislope import measure

SIGNALS = ["vcm", "vrst", "ib_int", "ib_ramp", "ib_cmp"]
TOLERANCE = 0.01


def main():
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    times, waves = measure.read_columns((workdir / "startup.txt").read_text(), len(SIGNALS))
    worst = 0.0
    for name, values in zip(SIGNALS, waves):
        time = measure.settle_time(times, values, TOLERANCE)
        print(f"settle_{name}_us = {time * 1e6:.4g}")
        worst = max(worst, time)
    print(f"time_us = {worst * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    measure.run_command(main, "startup")
