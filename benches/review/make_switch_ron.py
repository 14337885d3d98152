#!/usr/bin/env python3
"""Write benches/review/switch_ron.sp, the on-resistance sweep of the bootstrapped switch."""
import pathlib

uses = [("reset", 2, (0.7, 0.95)), ("reset_fine", 0.84, (0.7, 0.95)), ("connect", 4, (0.2, 0.8)),
        ("connect_fine", 0.84, (0.2, 0.8)), ("sample", 1, (0.2, 0.8))]
levels = [0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 1.0]
step = 20
# staircase: each level held for one step; the switch turns on at 20 ns after a 10 ns recharge
points = ["0 0.1"]
for k, v in enumerate(levels):
    t_begin = 20 + step * k
    if k:
        points.append(f"{t_begin + 0.1:g}n {v}")
    points.append(f"{t_begin + step:g}n {v}")
lines = ["bootstrapped switch on-resistance",
         "* Written by benches/review/make_switch_ron.py; edit the script and rerun it.", "",
         "* supply and switch drive",
         "vsupply vdd 0 {vdd}",
         "vswitch_on on_source 0 pwl(0 0 10n 0 10.1n {vdd})",
         "ron on_source on 1k", "",
         "* level staircase on the driven side",
         "vlevel a 0 pwl(" + " ".join(points) + ")", ""]
for name, w, _ in uses:
    lines += [f"* {name} switch, w = {w} um",
              f"vdiff_{name} a bdrive_{name} 5m",
              f"vsense_{name} bdrive_{name} b_{name} 0",
              f"x{name} a b_{name} on vdd 0 bootswitch w={w}", ""]
lines += [".save " + " ".join(f"i(vsense_{n})" for n, _, _ in uses),
          f".tran 20p {20 + step * len(levels)}n", "",
          ".control", "set num_threads=1", "run", ""]
for name, w, (lo, hi) in uses:
    lines.append(f"* {name} resistance at each level, worst over {lo} to {hi} V")
    lines.append(f"let worst_{name} = 0")
    for k, v in enumerate(levels):
        t = 20 + step * (k + 1) - 1
        tag = f"{name}_{v:.2f}".replace(".", "p")
        lines.append(f"meas tran i_{tag} find i(vsense_{name}) at={t}n")
        lines.append(f"let ron_{tag}_kohm = 0.005 / abs(i_{tag}) / 1000")
        if lo - 1e-9 <= v <= hi + 1e-9:
            lines.append(f"if ron_{tag}_kohm > worst_{name}")
            lines.append(f"  let worst_{name} = ron_{tag}_kohm")
            lines.append("end")
    lines.append("")
lines.append("* figures")
for name, _, _ in uses:
    lines.append(f'echo "ron_{name}_kohm = $&worst_{name}"')
for name, _, _ in uses:
    for v in levels:
        tag = f"{name}_{v:.2f}".replace(".", "p")
        lines.append(f'echo "ron_{tag}_kohm = $&ron_{tag}_kohm"')
lines += [".endc", "", ".end", ""]
(pathlib.Path(__file__).parent / "switch_ron.sp").write_text("\n".join(lines))
