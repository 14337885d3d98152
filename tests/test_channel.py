"""Stimulus and trim word of the channel bench."""

import pathlib
import re

import pytest

from mislope import channel, measure

CASES = pathlib.Path(__file__).parent / "cases"


def source_points(text, name):
    line = next(line for line in text.splitlines() if line.split()[:1] == [name])
    numbers = [float(value) for value in re.search(r"pwl\(([^)]*)\)", line).group(1).split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def area(points):
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def test_detector_pulse_carries_235_fc():
    text = channel.stimulus(1.8, 16, test_step=False)
    assert area(source_points(text, "idetector")) == pytest.approx(235e-15, rel=1e-3)


def test_detector_pulse_lasts_20_ns():
    points = source_points(channel.stimulus(1.8, 16, test_step=False), "idetector")
    high = [time for time, value in points if value > 0]
    assert high[-1] - high[0] == pytest.approx(19e-9)


def test_test_step_falls_by_one_volt():
    points = source_points(channel.stimulus(1.8, 16, test_step=True), "vstep")
    assert points[0][1] == pytest.approx(1.0)
    assert points[-1][1] == pytest.approx(0.0)
    assert points[-1][0] > points[0][0]


def test_trim_levels_follow_word():
    text = channel.stimulus(1.8, 0b10110, test_step=False)
    values = {int(m.group(1)): float(m.group(2))
              for m in re.finditer(r"^vtrim(\d) \S+ 0 (\S+)$", text, re.MULTILINE)}
    assert values == {0: 0.0, 1: 1.8, 2: 1.8, 3: 0.0, 4: 1.8}


def test_trim_word_from_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TRIM_WORD", "21")
    assert channel.trim_word("tt") == 21


def test_trim_word_out_of_range_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TRIM_WORD", "32")
    with pytest.raises(measure.MeasureError):
        channel.trim_word("tt")


def test_trim_word_from_table(monkeypatch, tmp_path):
    table = tmp_path / "trim_words.toml"
    table.write_text('[word]\ntt = 14\nss = 22\nff = 9\n')
    monkeypatch.delenv("SIGNOFF_TRIM_WORD", raising=False)
    monkeypatch.setattr(channel, "TRIM_TABLE", table)
    assert channel.trim_word("ss") == 22
    assert channel.trim_word("ff") == 9


def test_trim_table_without_corner_fails(monkeypatch, tmp_path):
    table = tmp_path / "trim_words.toml"
    table.write_text('[word]\ntt = 14\n')
    monkeypatch.delenv("SIGNOFF_TRIM_WORD", raising=False)
    monkeypatch.setattr(channel, "TRIM_TABLE", table)
    with pytest.raises(KeyError):
        channel.trim_word("ss")


def test_packet_charge_follows_request():
    text = channel.stimulus(1.8, 16, test_step=False, charge=14.6875e-15)
    assert area(source_points(text, "idetector")) == pytest.approx(14.6875e-15, rel=1e-3)


def test_zero_charge_gives_no_current():
    text = channel.stimulus(1.8, 16, test_step=False, charge=0.0)
    assert area(source_points(text, "idetector")) == 0.0


def test_early_packet_lands_before_the_gate():
    timing = channel.Timing(early_packet=True)
    text = channel.stimulus(1.8, 16, test_step=False, timing=timing)
    early = source_points(text, "iearly")
    gate = source_points(text, "vgate")
    gate_rise = next(time for time, value in gate if value > 0.9)
    early_end = max(time for time, value in early if value > 0)
    assert early_end < gate_rise
    assert area(early) == pytest.approx(235e-15, rel=1e-3)
    assert area(source_points(text, "idetector")) == pytest.approx(235e-15, rel=1e-3)


def test_normal_frame_has_no_early_packet():
    assert "iearly" not in channel.stimulus(1.8, 16, test_step=False)


def test_trim_word_written_as_float(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TRIM_WORD", "16.0")
    assert channel.trim_word("tt") == 16


def test_trim_word_with_fraction_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TRIM_WORD", "16.5")
    with pytest.raises(measure.MeasureError, match="not a whole number"):
        channel.trim_word("tt")


def test_trim_word_garbled_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TRIM_WORD", "sixteen")
    with pytest.raises(measure.MeasureError, match="not a number"):
        channel.trim_word("tt")


def test_unloaded_logic_names_make_logic():
    log = (CASES / "cosim_unloaded.log").read_text()
    with pytest.raises(measure.MeasureError, match="make logic"):
        channel.check_logic_loaded(log)


def test_loaded_logic_passes():
    channel.check_logic_loaded("Initial Transient Solution\nNo. of Data Rows : 59\n")


@pytest.mark.parametrize("early", [False, True])
def test_control_edges_keep_their_rise_time(early):
    text = channel.stimulus(1.8, 16, False, timing=channel.Timing(early_packet=early))
    for name in ("vgate", "vframe", "vconvert", "vtrim_load", "vrst"):
        times = [time for time, _ in source_points(text, name)]
        steps = [later - earlier for earlier, later in zip(times, times[1:])]
        assert min(steps) == pytest.approx(100e-12, rel=1e-3), name


def test_given_reference_enters_the_pin_exactly():
    lines = channel.supply_sources(1.8, reference_ua=5)
    at_pin = [line.split() for line in lines if "iref" in line.split()[1:3]]
    assert ["ireference", "ref_source", "iref", "5u"] in at_pin
    assert not [line for line in at_pin if line[0].startswith("r")]


def test_bench_reference_takes_under_1_na_at_the_pin():
    lines = [line.split() for line in channel.supply_sources(1.8)]
    shunts = [line for line in lines if line[0].startswith("r") and "iref" in line[1:3]]
    assert shunts
    scale = {"g": 1e9, "meg": 1e6, "k": 1e3}
    for shunt in shunts:
        number, suffix = re.fullmatch(r"([0-9.]+)([a-z]*)", shunt[3].lower()).groups()
        resistance = float(number) * scale.get(suffix, 1.0)
        assert 0.84 / resistance < 1e-9


def test_settled_frame_starts_20_us_after_the_trim_load():
    timing = channel.Timing(settled_bias=True)
    text = channel.stimulus(1.8, 15, False, timing=timing)
    load = [time for time, value in source_points(text, "vtrim_load") if value > 0]
    frame = [time for time, value in source_points(text, "vframe") if value > 0]
    release = [time for time, value in source_points(text, "vrst") if value > 0]
    assert frame[0] - load[0] == pytest.approx(20e-6, rel=1e-3)
    assert release[0] < load[0]


def test_settled_supply_ramps_from_zero_before_reset_ends():
    timing = channel.Timing(settled_bias=True)
    text = channel.stimulus(1.8, 15, False, timing=timing)
    supply = source_points(text, "vsupply")
    assert supply[0] == (0, 0.0)
    assert supply[-1][1] == pytest.approx(1.8)
    assert supply[-1][0] < timing.reset_end


def test_settled_gate_and_packet_keep_their_place_in_the_frame():
    plain, settled = channel.Timing(), channel.Timing(settled_bias=True)
    shift = settled.frame - plain.frame
    assert settled.gate == pytest.approx((plain.gate[0] + shift, plain.gate[1] + shift))
    assert settled.pulse - settled.frame == pytest.approx(plain.pulse - plain.frame)
    assert settled.stop - settled.frame == pytest.approx(plain.stop - plain.frame)


def test_settled_deck_sets_no_trim_word_in_the_operating_point():
    deck = channel.deck("header.lib", "cells.spice", 1.8, 15, False, 235e-15,
                        channel.Timing(settled_bias=True))
    assert ".ic v(xchannel.trim" not in deck
    assert "from=2.2e-05" in deck


@pytest.mark.parametrize("text, expected", [("1", True), ("1.0", True), ("0", False), ("0.0", False)])
def test_bench_switch_reads_command_line_floats(monkeypatch, text, expected):
    monkeypatch.setenv("SIGNOFF_SETTLED_BIAS", text)
    assert channel.switch("SIGNOFF_SETTLED_BIAS") is expected


def test_bench_switch_refuses_other_values(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SETTLED_BIAS", "2")
    with pytest.raises(measure.MeasureError):
        channel.switch("SIGNOFF_SETTLED_BIAS")
