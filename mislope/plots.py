"""Datasheet plots"""

import os
import pathlib
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from mislope import measure, noise  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/mislope.toml"
BENCHES = ["settle", "accumulation", "noise", "model"]
CORNER = "tt"
SIZE = (6.0, 3.4)
DPI = 100

# Packet timing of benches/settle.sp and benches/accumulation.sp (s)
PACKET_START = 965.5e-9
FRAME_B_START = 4.7e-6


def simulate(out, benches):
    """Run the plotted benches at typical with signoff, each leaving its data in its run folder."""
    command = ["signoff", "sim", CONFIG, *benches, "--corner", CORNER, "--samples", "0",
               "-j", os.environ.get("PLOT_CORES", "4"), "--out", str(out)]
    print("plots: " + " ".join(command), flush=True)
    # signoff sim also exits 1 when a row is missed; the plots need only the data files, whose
    # absence fails below
    result = subprocess.run(command, cwd=ROOT)
    if result.returncode != 0:
        print(f"plots: signoff sim exited {result.returncode}, reading what its runs wrote", flush=True)


def run_folder(out, bench):
    folder = out / "spec" / bench / CORNER
    if not folder.is_dir():
        raise measure.MeasureError(f"no run folder {folder}")
    return folder


def read_wrdata(path, count=1):
    if not path.exists():
        raise measure.MeasureError(f"missing {path}")
    return measure.read_columns(path.read_text(), count)


def save(figure, name):
    path = ROOT / "doc" / name
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {path.relative_to(ROOT)}", flush=True)


def plot_settling(out):
    times, (values,) = read_wrdata(run_folder(out, "settle") / "settle_out.txt")
    final = values[-1]
    start = PACKET_START
    points = [(time - start, value) for time, value in zip(times, values) if start - 20e-9 <= time <= start + 400e-9]

    figure, (whole, detail) = plt.subplots(1, 2, figsize=SIZE)
    whole.plot([1e9 * time for time, _ in points], [value for _, value in points])
    whole.set_xlabel("time after the pulse starts (ns)")
    whole.set_ylabel("out (V)")
    whole.set_title("235 fC packet 60 ns after gate rises", fontsize=9)

    close = [(time, value) for time, value in points if time >= 60e-9]
    detail.plot([1e9 * time for time, _ in close], [1e3 * (value - final) for _, value in close])
    for bound in (-1, 1):
        detail.axhline(bound, color="gray", linestyle="--", linewidth=0.8)
    detail.axvline(120, color="gray", linestyle=":", linewidth=0.8)
    detail.set_ylim(-3, 3)
    detail.set_xlabel("time after the pulse starts (ns)")
    detail.set_ylabel("out - final (mV)")
    detail.set_title("settling, 1 mV band at 120 ns", fontsize=9)
    figure.suptitle("Settling at tt, extracted integrator", fontsize=10)
    save(figure, "settling.png")


def plot_accumulation(out):
    times, (output, signal, reset) = read_wrdata(run_folder(out, "accumulation") / "accumulation_out.txt", 3)
    micro = [1e6 * time for time in times]
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(micro, output, color="lightgray", linewidth=0.6, label="out")
    axis.plot(micro, [high - low for high, low in zip(signal, reset)], linewidth=0.9,
              label="sig_hold - rst_hold")
    axis.axvline(1e6 * FRAME_B_START, color="gray", linestyle=":", linewidth=0.8)
    axis.text(0.12, 0.92, "one 235 fC window", transform=axis.transAxes, fontsize=8)
    axis.text(0.45, 0.92, "sixteen 14.7 fC windows 1 us apart", transform=axis.transAxes, fontsize=8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title("Sixteen windows against one at tt, extracted integrator", fontsize=10)
    axis.legend(fontsize=7, loc="center right")
    save(figure, "accumulation.png")


def plot_noise(out):
    folder = run_folder(out, "noise")
    figure, axis = plt.subplots(figsize=SIZE)
    for name, label in (("reset", "reset sample, rst_hold"), ("signal", "signal sample, sig_hold"),
                        ("precharge", "after the hold, sig_hold - rst_hold")):
        path = folder / f"noise_{name}.raw"
        if not path.exists():
            raise measure.MeasureError(f"missing {path}")
        vectors = noise.read_raw(path.read_text())
        frequencies = vectors["frequency"]
        spectrum = vectors["onoise_spectrum"]
        axis.loglog(frequencies, [1e9 * value for value in spectrum], label=label, linewidth=0.9)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/rtHz)")
    axis.set_title("Hold-node noise at tt from .noise, extracted integrator", fontsize=10)
    axis.legend(fontsize=7)
    save(figure, "noise.png")


def read_transfer(path):
    """Read the model bench's transfer file: code, transition level (fC), DNL and INL (LSB)."""
    if not path.exists():
        raise measure.MeasureError(f"missing {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.startswith("#") or not line.strip():
            continue
        fields = line.split()
        if len(fields) != 4:
            raise measure.MeasureError(f"{path.name} line {number} has {len(fields)} fields, expected 4")
        try:
            rows.append((int(fields[0]), *(float(field) for field in fields[1:])))
        except ValueError as error:
            raise measure.MeasureError(f"{path.name} line {number} is not numeric") from error
    if len(rows) < 2:
        raise measure.MeasureError(f"{path.name} holds fewer than two codes")
    return rows


def plot_transfer(out):
    rows = read_transfer(run_folder(out, "model") / "model_transfer.txt")
    codes = [row[0] for row in rows]
    figure, (transfer, linearity) = plt.subplots(1, 2, figsize=SIZE)
    transfer.step([row[1] for row in rows], codes, where="post", linewidth=0.8)
    transfer.set_xlabel("detector charge (fC)")
    transfer.set_ylabel("code")
    transfer.set_title("transfer curve", fontsize=9)
    linearity.plot(codes, [row[2] for row in rows], label="DNL", linewidth=0.8)
    linearity.plot(codes, [row[3] for row in rows], label="INL", linewidth=0.8)
    linearity.set_xlabel("code")
    linearity.set_ylabel("LSB")
    linearity.set_title("end-point DNL and INL", fontsize=9)
    linearity.legend(fontsize=7)
    figure.suptitle("Converter at tt, word 16, from the model", fontsize=10)
    save(figure, "transfer.png")


PLOTS = {"settle": plot_settling, "accumulation": plot_accumulation, "noise": plot_noise,
         "model": plot_transfer}


def main():
    """Simulate and plot the benches named on the command line, or every plotted bench.

    --from FOLDER plots the runs that a sign-off run left in FOLDER instead of simulating.
    """
    arguments = sys.argv[1:]
    if "--from" in arguments:
        del arguments[arguments.index("--from"):arguments.index("--from") + 2]
    benches = [name for name in arguments if not name.startswith("-")] or BENCHES
    unknown = [name for name in benches if name not in PLOTS]
    if unknown:
        raise measure.MeasureError("no plot for " + ", ".join(unknown))
    out = ROOT / "build" / "plots"
    if "--from" in sys.argv:
        out = pathlib.Path(sys.argv[sys.argv.index("--from") + 1]).resolve()
    elif "--no-sim" not in sys.argv:
        simulate(out, benches)
    for name in benches:
        PLOTS[name](out)
    return 0


if __name__ == "__main__":
    measure.run_command(main, "plots")
