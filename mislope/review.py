"""Run the review benches of the design review and record their figures."""

import datetime
import pathlib
import re
import subprocess
import sys

from mislope import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/mislope.toml"
CROSSINGS = "benches/review/crossings.toml"
CROSSING_CORNERS = ["ss_cold_high", "ff_hot_low", "ss_fast_rc", "ff_slow_rc"]
RESULTS = ROOT / "doc" / "review_results.md"
RUN_FOLDER = ROOT / "build" / "signoff" / "mislope.sim.{bench}" / "spec" / "{bench}"

# Section, configuration, bench, the corners that its finding names, and the figures recorded
RUNS = [(bench, CONFIG, bench, corners, names) for bench, corners, names in [
    ("switch_ron", ["tt", "ss_cold", "ss_hot", "ff_hot"],
     ["ron_reset_kohm", "ron_reset_fine_kohm", "ron_connect_kohm", "ron_connect_fine_kohm",
      "ron_sample_kohm"]),
    ("boot_recharge", ["ss_cold", "ff_hot"],
     ["ron_reset_before_kohm", "ron_reset_after_kohm", "ron_connect_after_kohm",
      "boot_reset_after_v", "boot_connect_after_v"]),
    ("comparator_cm", ["tt", "ss_cold", "ss_hot", "ff_hot"], ["cm_max_v", "delay_ns_at_0p2"]),
    ("first_frame", ["tt", "ss_cold"], ["held_low_mv", "held_high_mv", "difference_pct"]),
    ("dark_frame", ["tt", "ss_cold", "ss_hot", "ff_hot"], ["held_one_mv", "charge_per_window_fc"]),
    ("short_windows", ["ss_hot"], ["error_pct"]),
]]

# Shortest bench of each block once at each crossing of the specification's ranges
RUNS += [(f"{bench} at the crossings", CROSSINGS, bench, CROSSING_CORNERS, names) for bench, names in [
    ("loop", ["phase_margin_deg"]),
    ("reset_loop", ["phase_margin_deg"]),
    ("settle", ["error_120ns_mv"]),
    ("switch_ron", ["ron_reset_kohm", "ron_connect_kohm", "ron_sample_kohm"]),
    ("comparator_cm", ["cm_max_v", "delay_ns_at_0p2"]),
    ("startup", ["time_us"]),
    ("convert", ["code", "code_error_pct"]),
]]


def run(config, bench, corners, names):
    """Return the bench's figures at each corner as one line, and whether every run gave them all."""
    print(f"review: {bench} at {', '.join(corners)}", flush=True)
    result = subprocess.run(["signoff", "sim", config, bench, "--corner", ",".join(corners), "--samples", "0"],
                            cwd=ROOT, capture_output=True, text=True)
    # Each corner has a run folder, one for each parameter value where the bench sweeps one
    folder = pathlib.Path(str(RUN_FOLDER).format(bench=bench))
    lines, complete = [], True
    for corner in corners:
        runs = sorted(folder.glob(corner)) + sorted(folder.glob(f"{corner}_*"))
        if not runs:
            tail = " / ".join((result.stdout + result.stderr).strip().splitlines()[-2:])
            lines.append(f"- {corner}: no run folder: {tail}")
            complete = False
        for run_folder in runs:
            text = "\n".join(log.read_text() for log in sorted(run_folder.glob("*.log")))
            try:
                figures = measure.read_figures(text, names)
            except measure.MeasureError as error:
                lines.append(f"- {run_folder.name}: no result ({error})")
                complete = False
                continue
            lines.append(f"- {run_folder.name}: " + ", ".join(f"{name} = {figures[name]:.6g}" for name in names))
    return complete, lines


def sections(text):
    """Split an earlier results file into its bench sections."""
    found = {}
    for block in re.split(r"^## ", text, flags=re.MULTILINE)[1:]:
        name, _, body = block.partition("\n")
        found[name.strip()] = body.strip()
    return found


def main(benches):
    earlier = sections(RESULTS.read_text()) if RESULTS.exists() else {}
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    failed = False
    for section, config, bench, corners, names in RUNS:
        if benches and section not in benches and bench not in benches:
            continue
        ok, lines = run(config, bench, corners, names)
        failed |= not ok
        earlier[section] = f"Run on {stamp}.\n\n" + "\n".join(lines)
    out = ["# Review run results", "",
           "Written by `make review` (mislope/review.py) from `signoff sim` runs of the channel's",
           "configuration. Runs from 2026-12-21 on simulate the integrator as its extracted drawing, earlier",
           "ones as its schematic; every other block is its schematic. Each bench lists the figures it",
           "printed at each corner; a run that gave none says why.", ""]
    for section, *_ in RUNS:
        if section in earlier:
            out += [f"## {section}", "", earlier[section], ""]
    RESULTS.write_text("\n".join(out))
    print(f"review: wrote {RESULTS.relative_to(ROOT)}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
