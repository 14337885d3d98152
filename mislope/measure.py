"""Figures taken from ngspice output."""

import math
import re
import sys

FULL_SCALE_CODE = 200
CODE_BITS = 8

_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)")


class MeasureError(ValueError):
    """Raised when simulator output is missing or cannot be read."""


def read_figures(text, names):
    """Return {name: value} for each 'name = number' line; every name must appear."""
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise MeasureError(f"unreadable value in line: {line.strip()}") from error
        if not math.isfinite(value):
            raise MeasureError(f"non-finite value in line: {line.strip()}")
        found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError("missing figures: " + ", ".join(missing))
    return found


def logic_level(volts, vdd):
    """Read one logic output; a level between 20% and 80% of vdd is an error."""
    if volts >= 0.8 * vdd:
        return 1
    if volts <= 0.2 * vdd:
        return 0
    raise MeasureError(f"output level {volts:.3f} V is neither 0 nor 1 at vdd {vdd} V")


def decode_code(bit_volts, vdd):
    """Decode the code from its bit levels, most significant bit first."""
    if len(bit_volts) != CODE_BITS:
        raise MeasureError(f"expected {CODE_BITS} code bits, got {len(bit_volts)}")
    code = 0
    for volts in bit_volts:
        code = 2 * code + logic_level(volts, vdd)
    return code


def code_error_codes(code, target=FULL_SCALE_CODE):
    """Distance of a code from its target, in codes."""
    return abs(code - target)


def code_error_pct(code, target=FULL_SCALE_CODE):
    """Distance of a code from its target, in percent of the target."""
    return 100.0 * abs(code - target) / target


def average_power_uw(average_current, vdd):
    """Average supply power in uW from the average current drawn from vdd (A)."""
    if average_current < 0:
        raise MeasureError(f"supply delivers negative current {average_current:g} A")
    return average_current * vdd * 1e6


def read_columns(text, count):
    """Read wrdata output: rows of (time, value) pairs, one pair per saved vector."""
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * count:
            raise MeasureError(f"line {number} has {len(fields)} fields, expected {2 * count}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"line {number} is not numeric") from error
        rows.append([values[0]] + values[1::2])
    if len(rows) < 2:
        raise MeasureError("fewer than two samples")
    times = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("time does not increase")
    return times, [[row[index] for row in rows] for index in range(1, count + 1)]


def settle_time(times, values, tolerance):
    """Time after which a waveform stays within tolerance (a fraction) of its last value."""
    final = values[-1]
    band = tolerance * abs(final)
    if band == 0:
        raise MeasureError("final value is zero, so a relative band is undefined")
    outside = [time for time, value in zip(times, values) if abs(value - final) > band]
    return outside[-1] if outside else times[0]


def run_command(main, label, errors=()):
    """Run a bench script's main; a failed measurement prints its reason and exits 1."""
    try:
        sys.exit(main())
    except (MeasureError, OSError, *errors) as error:
        print(f"{label}: {error}", flush=True)
        sys.exit(1)
