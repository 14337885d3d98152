"""Measurement code of the benches."""

import pathlib

import pytest

from mislope import measure

CASES = pathlib.Path(__file__).parent / "cases"


def levels(code, vdd=1.8):
    return [vdd if (code >> bit) & 1 else 0.0 for bit in range(7, -1, -1)]


def test_decode_known_code():
    assert measure.decode_code(levels(200), 1.8) == 200
    assert measure.decode_code(levels(1), 1.8) == 1
    assert measure.decode_code(levels(128), 1.62) == 128


def test_decode_bit_order_is_msb_first():
    # 0b00000011 read with the wrong bit order would give 192
    assert measure.decode_code(levels(3), 1.8) == 3


def test_decode_rejects_mid_rail_level():
    bits = levels(200)
    bits[3] = 0.9
    with pytest.raises(measure.MeasureError):
        measure.decode_code(bits, 1.8)


def test_decode_rejects_missing_bit():
    with pytest.raises(measure.MeasureError):
        measure.decode_code(levels(200)[:7], 1.8)


def test_code_error_in_codes_and_percent():
    assert measure.code_error_codes(197) == 3
    assert measure.code_error_codes(203) == 3
    assert measure.code_error_pct(190) == pytest.approx(5.0)
    assert measure.code_error_pct(210) == pytest.approx(5.0)
    assert measure.code_error_pct(100) == pytest.approx(50.0)


def test_power_from_current():
    assert measure.average_power_uw(50e-6, 1.8) == pytest.approx(90.0)
    with pytest.raises(measure.MeasureError):
        measure.average_power_uw(-50e-6, 1.8)


def test_read_figures():
    text = "bit7 = 1.8e+00\nnoise\nsupply_current = -5.0e-05 at=3e-6\n"
    figures = measure.read_figures(text, ["bit7", "supply_current"])
    assert figures == {"bit7": 1.8, "supply_current": -5e-5}


def test_read_figures_missing_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_figures("bit7 = 1.8\n", ["bit7", "bit6"])


def test_read_figures_garbled_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_figures("bit7 = 1.8.3e\n", ["bit7"])
    with pytest.raises(measure.MeasureError):
        measure.read_figures("bit7 = nan\n", ["bit7"])


def test_settle_time_of_known_step():
    times = [index * 1e-7 for index in range(100)]
    values = [1.0 if time >= 3e-6 else 0.5 for time in times]
    assert measure.settle_time(times, values, 0.01) == pytest.approx(2.9e-6)


def test_settle_time_sees_late_excursion():
    times = [index * 1e-7 for index in range(100)]
    values = [1.0] * 100
    values[80] = 1.05
    assert measure.settle_time(times, values, 0.01) == pytest.approx(8.0e-6)


def test_settle_time_falling_and_rising_agree():
    times = [index * 1e-7 for index in range(100)]
    rising = [2.0 if time >= 3e-6 else 1.0 for time in times]
    falling = [1.0 if time >= 3e-6 else 2.0 for time in times]
    assert measure.settle_time(times, rising, 0.01) == measure.settle_time(times, falling, 0.01)


def test_read_columns_from_case():
    times, waves = measure.read_columns((CASES / "startup_two_signals.txt").read_text(), 2)
    assert times == [0.0, 1e-6, 2e-6]
    assert waves == [[0.0, 0.7, 0.8], [0.0, 1e-6, 5e-6]]


def test_read_columns_truncated_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_columns((CASES / "startup_truncated.txt").read_text(), 2)


def test_read_columns_garbled_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_columns((CASES / "startup_garbled.txt").read_text(), 2)


def step_at(times, when):
    return [1.0 if time >= when else 0.5 for time in times]


def test_startup_takes_the_latest_signal_in_either_order():
    from mislope import startup
    times = [index * 1e-7 for index in range(100)]
    early, late = step_at(times, 1e-6), step_at(times, 6e-6)
    waves = [early, late, early, early, early, early]
    _, latest = startup.settle_times(times, waves)
    assert latest == pytest.approx(5.9e-6)
    waves = [late, early, early, early, early, early]
    _, latest = startup.settle_times(times, waves)
    assert latest == pytest.approx(5.9e-6)


def test_startup_sees_the_ramp_gate_last():
    from mislope import startup
    times = [index * 1e-7 for index in range(100)]
    early, late = step_at(times, 1e-6), step_at(times, 8e-6)
    each, latest = startup.settle_times(times, [early] * 5 + [late])
    assert latest == pytest.approx(7.9e-6)
    assert each["ramp_gate"] == pytest.approx(7.9e-6)
