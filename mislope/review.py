"""Run the review benches of the design review and record what they print."""

import datetime
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/mislope.toml"
RESULTS = ROOT / "doc" / "review_results.md"

# Bench and the corners that its finding names
RUNS = [
    ("switch_ron", ["tt", "ss_cold", "ss_hot", "ff_hot"]),
    ("boot_recharge", ["ss_cold", "ff_hot"]),
    ("comparator_cm", ["tt", "ss_cold", "ss_hot", "ff_hot"]),
    ("first_frame", ["tt", "ss_cold"]),
    ("dark_frame", ["tt", "ss_cold", "ss_hot", "ff_hot"]),
    ("short_windows", ["ss_hot"]),
]


def run(bench, corner):
    """Return the bench's result lines, or the reason it gave none."""
    print(f"review: {bench} at {corner}", flush=True)
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"],
                            cwd=ROOT, capture_output=True, text=True)
    lines = [line for line in result.stdout.splitlines() if line.startswith(f"{bench} {corner}")]
    if result.returncode != 0 or not lines:
        tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
        return False, ["no result (exit %d): %s" % (result.returncode, " / ".join(tail))]
    return True, lines


def main(benches):
    selected = [(bench, corners) for bench, corners in RUNS if not benches or bench in benches]
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    out = ["# Review run results", "",
           f"Written by `make review` (mislope/review.py) on {stamp}, from the schematic.",
           "Each line is what `signoff sim` printed for the bench at that corner.", ""]
    failed = False
    for bench, corners in selected:
        out += [f"## {bench}", ""]
        for corner in corners:
            ok, lines = run(bench, corner)
            failed |= not ok
            out += [f"- {corner}: " + "; ".join(lines)]
        out.append("")
    RESULTS.write_text("\n".join(out))
    print(f"review: wrote {RESULTS.relative_to(ROOT)}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
