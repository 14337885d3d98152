"""Channel model and its readings of block simulations."""

import math
import pathlib

import pytest

from mislope import channel, measure, model

CASES = pathlib.Path(__file__).parent / "cases"
T = model.CLOCK_PERIOD


def ramp_wave(start=0.5, slope=0.25e6, stop=3e-6, step=1e-9):
    times = [index * step for index in range(int(stop / step) + 1)]
    return times, [start - slope * time for time in times]


# Waveform helpers

def test_value_at_interpolates():
    assert model.value_at([0, 1, 2], [0.0, 10.0, 30.0], 1.5) == pytest.approx(20.0)


def test_value_at_outside_fails():
    with pytest.raises(measure.MeasureError):
        model.value_at([0, 1, 2], [0.0, 1.0, 2.0], 2.5)


def test_crossing_direction_and_time():
    times = [0, 1, 2, 3, 4]
    values = [0.0, 1.0, 0.0, 1.0, 0.0]
    assert model.crossing(times, values, 0.5, rising=True) == pytest.approx(0.5)
    assert model.crossing(times, values, 0.5, rising=False) == pytest.approx(1.5)
    assert model.crossing(times, values, 0.5, after=1.0, rising=True) == pytest.approx(2.5)
    assert model.edges(times, values, 0.5, rising=False) == pytest.approx([1.5, 3.5])


def test_crossing_missing_fails():
    with pytest.raises(measure.MeasureError):
        model.crossing([0, 1, 2], [0.0, 0.2, 0.3], 0.5)


def test_line_fit_of_known_line():
    times, values = ramp_wave(start=0.8, slope=0.2e6)
    slope, intercept = model.line_fit(times, values, 0, 1e-6)
    assert slope == pytest.approx(-0.2e6)
    assert intercept == pytest.approx(0.8)


def test_read_waveforms_garbled_and_truncated_fail(tmp_path):
    run = model.Run("header", "netlist", CASES, 1.8)
    with pytest.raises(measure.MeasureError):
        run.read_waveforms("model_wrdata_garbled.txt", ["a", "b"])
    with pytest.raises(measure.MeasureError):
        run.read_waveforms("model_wrdata_truncated.txt", ["a", "b"])
    with pytest.raises(measure.MeasureError):
        model.Run("header", "netlist", tmp_path, 1.8).read_waveforms("missing.txt", ["a"])


# Logic's reading of the comparator edge

def test_quantise_counts_clock_periods():
    # A decision between the 200th and the 201st edge after the ramp start reads 200
    assert model.quantise(200.3 * T) == 200
    assert model.quantise(200.9 * T) == 200
    assert model.quantise(201.1 * T) == 201


def test_quantise_underflow_and_saturation():
    assert model.quantise(0.5 * T) == 0
    assert model.quantise(1.5 * T) == 1
    assert model.quantise(255.5 * T) == 255
    assert model.quantise(400 * T) == 255


# Front end

def front(**changes):
    levels = dict(reset_level=0.2, window_error_v=0.5e-3, packet_step_v=0.471, packet_charge=235e-15,
                  ota_gain=5000.0, test_charge=246e-15, loop_cap=1000e-15, hold_offset_sig=3e-3,
                  hold_offset_rst=1e-3, pedestal=10e-3)
    levels.update(changes)
    return model.FrontEnd(**levels)


def test_front_end_charge_gain_and_window_error():
    # 235 fC on 500 fF in the second window, each window adding 0.25 fC: 0.471 - 2 x 0.0005 V = 0.47 V
    result = front()
    assert result.effective_cap == pytest.approx(500e-15)
    assert result.window_error == pytest.approx(0.25e-15)
    assert result.test_charge == pytest.approx(246e-15)


def test_front_end_finite_gain_splits_the_capacitors():
    result = front()
    assert result.feedback_cap + result.input_cap == pytest.approx(1000e-15)
    assert result.feedback_cap == pytest.approx(500e-15 - 1000e-15 / 5000)
    assert result.output_step(235e-15) == pytest.approx((235e-15 + 0.25e-15) / 500e-15)
    assert result.output_step(235e-15, windows=3) == pytest.approx((235e-15 + 0.75e-15) / 500e-15)


def test_front_end_held_difference_and_inverse():
    result = front()
    held = result.held_difference(235e-15)
    assert held == pytest.approx(0.4705 + 0.002 + 0.010)
    assert result.charge_for(held) == pytest.approx(235e-15)
    # a pedestal of the wrong sign would lower the dark level
    assert result.held_difference(0) > result.output_step(0)


def test_front_end_rejects_a_falling_output_or_a_negative_test_charge():
    with pytest.raises(measure.MeasureError):
        front(packet_step_v=-0.5)
    with pytest.raises(measure.MeasureError):
        front(test_charge=-246e-15)


def frame_waves(vdd, packet_time, hold=1495e-9, ramp_start=1595e-9):
    step = 1e-9
    times = [index * step for index in range(1700)]

    def pulse(edges_high):
        return [vdd if any(start <= t < stop for start, stop in edges_high) else 0.0 for t in times]

    out = []
    inp = []
    for t in times:
        level = 0.2
        if t > 1000e-9:
            level += 0.4e-3
        if t > packet_time + 50e-9:
            level += 0.47
        out.append(level)
        inp.append(0.9 - (level - 0.2) / 4000)
    rst = [0.201 if t < hold else 0.191 for t in times]
    sig = [out[i] if t < hold else 0.6704 + 0.002 for i, t in enumerate(times)]
    return times, {
        "in": inp,
        "xchannel.out": out,
        "xchannel.rst_hold": rst,
        "xchannel.sig_hold": sig,
        "xchannel.sample_rst_l": pulse([(10e-9, 140e-9), (350e-9, 815e-9)]),
        "xchannel.sample_sig_l": pulse([(350e-9, 820e-9), (950e-9, hold)]),
        "xchannel.connect_l": pulse([(500e-9, 820e-9), (940e-9, 1075e-9), (1210e-9, hold + 10e-9)]),
        "xchannel.ramp_run_l": pulse([(ramp_start, 2e-6)]),
    }


def test_front_levels_from_a_known_frame():
    vdd = 1.8
    _, packet_time = model.front_stimulus(vdd)
    times, waves = frame_waves(vdd, packet_time)
    levels = model.read_front(times, waves, vdd, packet_time)
    assert levels["reset_level"] == pytest.approx(0.2)
    assert levels["window_error_v"] == pytest.approx(0.4e-3)
    assert levels["packet_step_v"] == pytest.approx(0.4704)
    assert levels["ota_gain"] == pytest.approx(4000, rel=1e-6)
    assert levels["pedestal"] == pytest.approx(0.010)
    assert levels["hold_offset_rst"] == pytest.approx(0.001)
    assert levels["hold_offset_sig"] == pytest.approx(0.002, abs=1e-9)


def test_front_levels_with_a_late_packet_fail():
    vdd = 1.8
    _, packet_time = model.front_stimulus(vdd)
    times, waves = frame_waves(vdd, packet_time)
    with pytest.raises(measure.MeasureError):
        model.read_front(times, waves, vdd, 1600e-9)


def test_front_levels_without_the_windows_fail():
    vdd = 1.8
    times = [index * 1e-9 for index in range(1700)]
    flat = [0.0] * len(times)
    waves = {name: flat for name in model.FRONT_VECTORS}
    _, packet_time = model.front_stimulus(vdd)
    with pytest.raises(measure.MeasureError):
        model.read_front(times, waves, vdd, packet_time)


def test_small_signal_test_charge_and_loop_capacitance():
    # 500 fF: 1 A at 10 kHz gives 1/(2 pi 1e4 500f); 1 V through 235 fF gives 0.47 V
    detector_out = 1 / (2 * math.pi * model.SLOW_PROBE * 500e-15)
    detector_in = 1 / (2 * math.pi * model.FAST_PROBE * 1000e-15)
    small = model.SmallSignal(detector_out, detector_in, 0.47)
    assert small.test_charge == pytest.approx(235e-15)
    assert small.loop_cap == pytest.approx(1000e-15)
    with pytest.raises(measure.MeasureError):
        model.SmallSignal(0.0, detector_in, 0.47)


def test_small_signal_reading_needs_every_line():
    text = (CASES / "model_small_signal.log").read_text()
    figures = measure.read_figures(text, ["detector_out", "detector_in", "step_out"])
    assert figures["step_out"] == pytest.approx(0.4931)
    with pytest.raises(measure.MeasureError):
        measure.read_figures(text, ["detector_out", "detector_in", "step_out", "rst_cap"])


# Converter

def converter(slope=0.25e6, start=0.5, delay=10e-9, offset=1e-3, lag=5e-9, step=1e-9):
    """A ramp at sig_hold less rst_hold that starts `lag` late and a comparator `delay` behind."""
    times = [index * step for index in range(int(3e-6 / step))]
    difference = [start if t < lag else start - slope * (t - lag) for t in times]
    ramp = [1.8 - (start - d) / 0.85 for d in difference]
    edge = lag + (start - offset) / slope + delay
    return model.Converter(16, times, difference, ramp, edge, start, offset)


def test_converter_slope_delay_and_start():
    result = converter()
    assert result.slope == pytest.approx(0.25e6, rel=1e-6)
    assert result.lsb == pytest.approx(2.5e-3, rel=1e-6)
    assert result.ramp_slope == pytest.approx(0.25e6 / 0.85, rel=1e-6)
    assert result.delay == pytest.approx(10e-9, abs=1e-12)
    assert result.start_delay == pytest.approx(5e-9, abs=1e-12)
    assert result.divider == pytest.approx(0.85, rel=1e-6)
    assert result.line_error_lsb == pytest.approx(0, abs=1e-6)


def test_converter_crossing_time_and_start_level_are_inverse():
    result = converter()
    assert result.crossing_time(0.25) == pytest.approx(5e-9 + (0.25 - 1e-3) / 0.25e6)
    assert result.crossing_time(0.45) > result.crossing_time(0.25)
    for level in (0.45, 0.2, 0.0015, 0.6):
        assert result.start_level(result.crossing_time(level)) == pytest.approx(level, abs=1e-9)


def test_converter_ramp_time_and_divider_level_are_told_apart():
    # The ramp node slows by half after 1 us, and the divider halves below 0.2 V at sig_hold
    times = [index * 1e-9 for index in range(6000)]
    ramp_travel = [0.3e6 * t if t < 1e-6 else 0.3 + 0.15e6 * (t - 1e-6) for t in times]
    difference = []
    level = 0.5
    for index, t in enumerate(times):
        if index:
            step = ramp_travel[index] - ramp_travel[index - 1]
            level -= step * (0.8 if level > 0.2 else 0.4)
        difference.append(level)
    ramp = [1.8 - travel for travel in ramp_travel]
    edge = model.crossing(times, difference, 1e-3, rising=False) + 10e-9
    result = model.Converter(16, times, difference, ramp, edge, 0.5, 1e-3)
    # From 0.3 V: 0.1 V at 0.8 takes 0.125 V of ramp travel, then 0.199 V at 0.4 takes 0.4975 V,
    # 0.3 V of it in the first microsecond
    expected = 1e-6 + (0.125 + 0.4975 - 0.3) / 0.15e6
    assert result.crossing_time(0.3) == pytest.approx(expected, rel=2e-3)


def ramp_with_load(start, current=1e-6, ramp_cap=4e-12, coupling_cap=1.5e-12, stop=4e-6, step=0.1e-9):
    """sig_hold less rst_hold and the ramp node for a constant current into a level-dependent load."""
    times, difference, ramp = [0.0], [start], [1.8]
    level, node = start, 1.8
    while times[-1] < stop:
        divider = 0.8 if level > 0.2 else 0.9
        fall = current * step / (ramp_cap + coupling_cap * (1 - divider))
        node -= fall
        level -= divider * fall
        times.append(times[-1] + step)
        difference.append(level)
        ramp.append(node)
    return times, difference, ramp


def test_converter_scales_the_ramp_by_its_load():
    times, difference, ramp = ramp_with_load(0.5)
    edge = model.crossing(times, difference, 1e-3, rising=False) + 10e-9
    result = model.Converter(16, times, difference, ramp, edge, 0.5, 1e-3, 1.5e-12, 4e-12)
    packet_times, packet, _ = ramp_with_load(0.3)
    expected = model.crossing(packet_times, packet, 1e-3, rising=False)
    assert result.crossing_time(0.3) == pytest.approx(expected, abs=0.5e-9)
    # without the load the packet's ramp would be read about 1% slow in its upper part
    plain = model.Converter(16, times, difference, ramp, edge, 0.5, 1e-3)
    assert abs(plain.crossing_time(0.3) - expected) > 2e-9
    assert result.start_level(result.crossing_time(0.3)) == pytest.approx(0.3, abs=1e-4)


def test_ramp_capacitances_from_the_probes():
    # C_R = 4 pF and c_sig = 1.5 pF with a divider of 0.85
    coupling, ramp_cap = model.ramp_capacitances(4e-12 + 1.5e-12 * 0.15, 0.85, 5.5e-12)
    assert coupling == pytest.approx(1.5e-12)
    assert ramp_cap == pytest.approx(4e-12)
    with pytest.raises(measure.MeasureError):
        model.ramp_capacitances(5.5e-12, 0.85, 4.225e-12)
    with pytest.raises(measure.MeasureError):
        model.ramp_capacitances(4.225e-12, 1.2, 5.5e-12)


def test_ramp_starts_from_the_front_end_reset_level():
    run = model.Run("header", "netlist", CASES, 1.8)
    run.ramp_caps = (1.5e-12, 4e-12)
    run.reset_reference = 0.216
    assert model.converter_reset_level(run) == pytest.approx(0.216)
    run.reset_level = 0.227
    assert model.converter_reset_level(run) == pytest.approx(0.227)


def test_converter_sees_a_bent_ramp():
    times = [index * 1e-9 for index in range(3000)]
    difference = [0.5 - 0.25e6 * t - 4e-3 * math.sin(math.pi * t / 2e-6) for t in times]
    ramp = [1.8 - (0.5 - d) for d in difference]
    edge = model.crossing(times, difference, 1e-3, rising=False) + 10e-9
    result = model.Converter(16, times, difference, ramp, edge, 0.5, 1e-3)
    assert 0.5 < result.line_error_lsb < 2.0


def test_converter_without_a_crossing_fails():
    times = [index * 1e-9 for index in range(3000)]
    difference = [0.5 - 0.1e6 * t for t in times]
    ramp = [1.8 - 0.1e6 * t for t in times]
    with pytest.raises(measure.MeasureError):
        model.Converter(16, times, difference, ramp, 3e-6, 0.5, 1e-3)


# Code

def parameters(**changes):
    return model.Parameters(front(**changes), converter())


def test_code_of_a_known_channel():
    params = parameters()
    held = params.front.held_difference(235e-15)
    elapsed = 5e-9 + (held - 1e-3) / 0.25e6 + 10e-9 + model.OUTPUT_DELAY + model.BRIDGE_DELAY
    assert model.code(params, 235e-15) == pytest.approx(elapsed / T - 0.5, abs=1e-3)
    assert model.read_code(params, 235e-15) == model.quantise(elapsed)
    assert model.code(params, 235e-15) > model.code(params, 100e-15)


def test_code_scales_with_charge():
    params = parameters()
    lsb_charge = 2.5e-3 * 500e-15
    assert model.code(params, 235e-15) - model.code(params, 235e-15 - 10 * lsb_charge) == \
        pytest.approx(10, rel=1e-3)


def test_transition_levels_of_a_straight_channel():
    params = parameters()
    levels = model.transition_levels(params)
    assert len(levels) == 255
    for step, level in ((1, levels[0]), (200, levels[199])):
        assert model.read_code(params, level + 1e-19) == step
        assert model.read_code(params, level - 1e-19) == step - 1
    dnl, inl = model.linearity(levels)
    assert model.worst(dnl) < 1e-6
    assert model.worst(inl) < 1e-6


# Linearity

def test_linearity_of_one_wide_code():
    transitions = [float(k) for k in range(11)]
    for k in range(6, 11):
        transitions[k] += 0.5
    dnl, inl = model.linearity(transitions)
    lsb = 10.5 / 10
    assert dnl[5] == pytest.approx(1.5 / lsb - 1)
    assert dnl[0] == pytest.approx(1 / lsb - 1)
    assert inl[0] == 0 and inl[-1] == pytest.approx(0)
    assert inl[5] == pytest.approx(5 / lsb - 5)


def test_worst_takes_the_largest_magnitude_in_either_order():
    assert model.worst([0.1, -0.4, 0.3]) == pytest.approx(0.4)
    assert model.worst([0.3, -0.4, 0.1]) == pytest.approx(0.4)
    assert model.worst([-0.2, 0.35]) == pytest.approx(0.35)
    assert model.worst([0.35, -0.2]) == pytest.approx(0.35)


def test_linearity_rejects_short_or_broken_input():
    with pytest.raises(measure.MeasureError):
        model.linearity([0.0, 1.0])
    with pytest.raises(measure.MeasureError):
        model.linearity([0.0, math.nan, 2.0])
    with pytest.raises(measure.MeasureError):
        model.worst([])


# Noise

def test_double_sampled_white_noise():
    # White noise far above 1/interval: the difference of two samples has twice the band's variance
    frequencies = [1e3 * 10 ** (k / 20) for k in range(127)]
    density = [1e-8] * len(frequencies)
    band = (frequencies[-1] - frequencies[0]) * 1e-16
    assert model.double_sampled_variance(frequencies, density, 300e-9) == pytest.approx(2 * band, rel=1e-3)


def test_double_sampled_sine_weight_at_one_frequency():
    # A narrow band at f = 1/(2T) sees the full weight of 4, and one at f = 1/T sees none
    interval = 300e-9
    for centre, weight in ((1 / (2 * interval), 4.0), (1 / interval, 0.0)):
        frequencies = [centre - 1e3, centre + 1e3]
        variance = model.double_sampled_variance(frequencies, [1e-8, 1e-8], interval)
        assert variance == pytest.approx(weight * 2e3 * 1e-16, abs=1e-3 * 2e3 * 1e-16)


def test_double_sampling_removes_slow_noise():
    frequencies = [1.0 + k for k in range(1000)]
    density = [1e-6] * len(frequencies)
    whole = 1e-12 * 999
    assert model.double_sampled_variance(frequencies, density, 300e-9) < 1e-3 * whole


def test_noise_electrons_from_known_terms():
    result = front(noise_ota_v2=(1e-4) ** 2, hold_caps=(1.5e-12, 1.5e-12), temp=27.0)
    assert result.effective_cap == pytest.approx(500e-15)
    total, ota, sampled = result.noise_electrons()
    assert ota == pytest.approx(1e-4 * 500e-15 / model.ELECTRON)
    ktc = model.BOLTZMANN * 300.15 * (2 / 1.5e-12)
    assert sampled == pytest.approx(math.sqrt(ktc) * 500e-15 / model.ELECTRON)
    assert total == pytest.approx(math.hypot(ota, sampled))


# Bench output

def offset_sweep(offset, rising=True):
    times = [index * 1e-9 for index in range(3200)]
    inp = [0.2075 - 5e3 * max(0.0, t - 200e-9) for t in times]
    inn = [0.2] * len(times)
    comp = [1.8 if (rising and p - n < offset) else 0.0 for p, n in zip(inp, inn)]
    return times, inp, inn, comp


def test_offset_from_a_known_trip():
    for offset in (1.05e-3, -0.4e-3):
        times, inp, inn, comp = offset_sweep(offset)
        assert model.read_offset(times, inp, inn, comp, 1.8) == pytest.approx(offset, abs=6e-6)


def test_offset_without_a_decision_fails():
    times, inp, inn, comp = offset_sweep(1e-3, rising=False)
    with pytest.raises(measure.MeasureError):
        model.read_offset(times, inp, inn, comp, 1.8)


def test_figure_names_are_identifiers():
    for name, _, unit in parameters(noise_ota_v2=1e-8, hold_caps=(1.5e-12, 1.5e-12)).table():
        assert model.figure_name(name, unit).isidentifier()
    assert model.figure_name("ramp_slope", "V/us") == "param_ramp_slope_v_per_us"


def test_boot_node_follows_the_netlist():
    extracted = ".subckt integrator in out\nX7 xreset_top xreset_bot sky130_fd_pr__cap_mim_m3_1\n.ends\n"
    schematic = ".subckt integrator in out\nxreset in out reset vdd vss bootswitch\n.ends\n"
    assert model.boot_node(extracted, "xreset", "bot") == "xint.xreset_bot"
    assert model.boot_node(schematic, "xreset", "bot") == "xint.xreset.bot"


# Channel comparison

def test_model_runs_only_on_a_nominal_235_fc_frame():
    plain = channel.Timing()
    early = channel.Timing(early_packet=True)
    assert channel.model_applies(False, 235e-15, plain, "")
    assert channel.model_applies(False, 235e-15, plain, None)
    assert not channel.model_applies(True, 235e-15, plain, "")
    assert not channel.model_applies(False, 0.0, plain, "")
    assert not channel.model_applies(False, 235e-15, early, "")
    assert not channel.model_applies(False, 235e-15, plain, "3")


def test_trim_bits_hold_the_word_from_the_start():
    assert model.trim_intervals(4, 16) == [(None, None)]
    assert model.trim_intervals(0, 16) == []
    assert model.trim_intervals(0, 5) == [(None, None)]
    assert model.trim_intervals(2, 5) == [(None, None)]
    assert model.trim_intervals(4, 5) == []
    assert model.trim_intervals(1, 5) == []


def test_control_source_edges_come_on_the_logic_edges():
    text = model.control_source("ramp_run", 1.8, [(model.RAMP_START, None)])
    points = [float(value) for value in text.split("pwl(")[1].split(")")[0].split()]
    times, levels = points[0::2], points[1::2]
    assert times[1] == pytest.approx(model.edge_time(model.RAMP_START))
    assert levels[:2] == [0.0, 0.0] and levels[-1] == pytest.approx(1.8)
    assert model.edge_time(132) == pytest.approx(1326.15e-9)


def test_transfer_file_lists_each_code_with_its_level(tmp_path):
    transitions = [1e-15, 2e-15, 3.5e-15, 4e-15]
    dnl, inl = model.linearity(transitions)
    path = tmp_path / "transfer.txt"
    model.write_transfer(path, transitions, dnl, inl)
    rows = [line.split() for line in path.read_text().splitlines()[1:]]
    assert [int(row[0]) for row in rows] == [1, 2, 3]
    assert [float(row[1]) for row in rows] == pytest.approx([1.0, 2.0, 3.5])
    assert [float(row[2]) for row in rows] == pytest.approx([0.0, 0.5, -0.5], abs=1e-6)


def test_model_skips_a_given_word_or_other_conditions():
    plain = channel.Timing()
    assert not channel.model_applies(False, 235e-15, plain, "", word_given=True)
    assert not channel.model_applies(False, 235e-15, plain, "", own_conditions=False)


def test_own_conditions_follow_the_corner():
    assert channel.own_conditions("ss_hot", 1.62, 85)
    assert not channel.own_conditions("ss_hot", 1.8, 27)
    assert channel.own_conditions("tt", 1.8, 27)


def test_unknown_corner_fails():
    with pytest.raises(measure.MeasureError):
        channel.own_conditions("unknown_corner", 1.8, 27)
