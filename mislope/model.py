"""Channel model with parameters from block simulations."""

import bisect
import math
import os
import pathlib
import re
import resource
import subprocess
import time

from mislope import channel, noise
from mislope import measure as reading

ROOT = channel.ROOT
CLOCK_PERIOD = channel.CLOCK_PERIOD
MIDDLE_WORD = channel.MIDDLE_WORD
PACKET = channel.PACKET
STEP_VOLTS = channel.STEP_VOLTS
FULL_SCALE_CODE = reading.FULL_SCALE_CODE

BOLTZMANN = 1.380649e-23
ELECTRON = noise.ELECTRON

# Logic as read in logic/mislope_sequencer.sv and the channel's bridges
SYNC_LATENCY = 2
LAST_CODE = 255
BRIDGE_DELAY = 100e-12    # adc_bridge on the comparator and on the clock
BRIDGE_EDGE = 100e-12
OUTPUT_DELAY = 1e-9       # d_cosim sets its outputs 1 ns after the clock edge that it sees
OUTPUT_EDGE = 5.05e-9 + BRIDGE_DELAY + OUTPUT_DELAY

# Front-end frame: an empty window, then the channel's 235 fC window
FRONT_GATES = ((900e-9, 1050e-9), (1170e-9, 1470e-9))
FRONT_CONVERT = 1100e-9
FRONT_PACKET = PACKET
FRONT_PACKET_DELAY = 100e-9
FRONT_STOP = 1620e-9
FRONT_WINDOWS = 2

# Converter sequence on the channel's clock edges for the 235 fC frame
SAMPLE_RST_EDGES = ((0, 14), (16, 80))
SAMPLE_SIG_EDGES = ((0, 14), (16, 85), (95, 122))
PRECHARGE_OPEN = 131
RAMP_START = 132
RESET_LEVEL = 0.2
TOP_LIMIT = 0.95
LSB_CEILING = 2.35e-3 * 1.25   # widest code that the top level must still cover, 25% above nominal
TOP_MARGIN_CODES = 10
CONVERTER_MAX_STEP = 5e-9  # moves the decision by 0.2 ns against 1 ns steps at ss_cold
SLOWEST_RAMP = 0.12e6      # V/s, only bounds the run, which stops at the decision
START_SETTLE = 60e-9       # the ramp's start is read as a line beyond this time

# Comparator offset: sig_hold falls through rst_hold at 1.5 mV/us
OFFSET_SPAN = 3e-3
OFFSET_START = 200e-9
OFFSET_STOP = 4.2e-6

# Ramp reading
RAMP_CAPS_LEVELS = (1.35, 0.45)   # ramp node and sig_hold in the middle of the swing
TRAVEL_STEP = 2e-9
DIVIDER_SPAN = 5e-3

# Noise estimate
NOISE_INTERVAL = 390e-9    # reset sample to signal sample in the channel's frame
NOISE_PROBE = 1e6
SLOW_PROBE = 1e4           # within the loop's bandwidth, for the test charge
FAST_PROBE = 1e9           # beyond it, where cf and the input capacitance share a packet


class Run:
    """Where and how the block simulations run."""

    def __init__(self, header, netlist, workdir, vdd, temp=None):
        self.header = str(header)
        self.netlist = str(netlist)
        self.workdir = pathlib.Path(workdir)
        self.vdd = float(vdd)
        self.temp = float(temp if temp is not None else os.environ.get("SIGNOFF_TEMP", 27))
        self.cpu_seconds = 0.0

    @classmethod
    def from_environment(cls):
        return cls(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                   os.environ.get("SIGNOFF_DIR", "."), os.environ["SIGNOFF_VDD"])

    def simulate(self, name, text):
        """Run one deck in batch mode and return its output; a failed run raises."""
        self.workdir.mkdir(parents=True, exist_ok=True)
        deck = self.workdir / f"{name}.sp"
        log = self.workdir / f"{name}.log"
        deck.write_text(text)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.workdir,
                                capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu_seconds += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        output = result.stdout + result.stderr
        log.write_text(output)
        if result.returncode != 0:
            raise reading.MeasureError(
                f"ngspice exited {result.returncode} on {deck.name}, see {log}")
        channel.check_logic_loaded(output)
        if re.search(r"^\s*(Error|ERROR)\b", output, re.MULTILINE):
            raise reading.MeasureError(f"ngspice reported an error on {deck.name}, see {log}")
        return output

    def read_waveforms(self, name, names):
        path = self.workdir / name
        if not path.exists():
            raise reading.MeasureError(f"{path} was not written")
        times, columns = reading.read_columns(path.read_text(), len(names))
        return times, dict(zip(names, columns))


# Waveform reading

def value_at(times, values, at):
    """Linear interpolation of a waveform at one time inside it."""
    if not times[0] <= at <= times[-1]:
        raise reading.MeasureError(f"time {at:.4g} s is outside the waveform")
    index = bisect.bisect_left(times, at)
    if times[index] == at:
        return values[index]
    t0, t1 = times[index - 1], times[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (at - t0) / (t1 - t0)


def edges(times, values, level, after=0.0, rising=True):
    """Every crossing of a level in the given direction after a time."""
    found = []
    for index in range(max(bisect.bisect_left(times, after), 1), len(times)):
        v0, v1 = values[index - 1], values[index]
        if (rising and v0 < level <= v1) or (not rising and v0 > level >= v1):
            t0, t1 = times[index - 1], times[index]
            at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            if at > after:
                found.append(at)
    return found


def crossing(times, values, level, after=0.0, rising=True):
    """First time after `after` at which a waveform crosses a level in the given direction."""
    found = edges(times, values, level, after, rising)
    if not found:
        edge = "rising" if rising else "falling"
        raise reading.MeasureError(f"no {edge} crossing of {level:.4g} after {after:.4g} s")
    return found[0]


def line_fit(times, values, start, stop):
    """Least-squares slope and intercept of a waveform between two times."""
    points = [(t, v) for t, v in zip(times, values) if start <= t <= stop]
    if len(points) < 3:
        raise reading.MeasureError(f"fewer than three samples between {start:.4g} and {stop:.4g} s")
    count = len(points)
    t_mean = sum(t for t, _ in points) / count
    v_mean = sum(v for _, v in points) / count
    spread = sum((t - t_mean) ** 2 for t, _ in points)
    slope = sum((t - t_mean) * (v - v_mean) for t, v in points) / spread
    return slope, v_mean - slope * t_mean


# Front end: integrator and sample stage

class FrontEnd:
    """Integrator and sample stage figures, independent of the trim word."""

    def __init__(self, reset_level, window_error_v, packet_step_v, packet_charge, ota_gain,
                 test_charge, loop_cap, hold_offset_sig, hold_offset_rst, pedestal,
                 noise_ota_v2=None, hold_caps=None, temp=27.0):
        if packet_step_v - window_error_v <= 0:
            raise reading.MeasureError("the packet did not raise the integrator output")
        if ota_gain <= 0 or loop_cap <= 0 or test_charge <= 0:
            raise reading.MeasureError(
                "the OTA gain, the loop capacitance or the test charge is not positive")
        self.reset_level = reset_level
        # the packet's window is the second of the frame, so its step carries two window errors
        self.effective_cap = packet_charge / (packet_step_v - FRONT_WINDOWS * window_error_v)
        self.window_error = self.effective_cap * window_error_v
        self.test_charge = test_charge
        self.ota_gain = ota_gain
        self.feedback_cap = self.effective_cap - loop_cap / ota_gain
        self.input_cap = loop_cap - self.feedback_cap
        self.hold_offset = hold_offset_sig - hold_offset_rst
        self.pedestal = pedestal
        self.noise_ota_v2 = noise_ota_v2
        self.hold_caps = hold_caps
        self.temp = temp

    def output_step(self, charge, windows=1):
        """Integrator output step for a charge collected over a number of windows."""
        finite_gain = 1 + (self.feedback_cap + self.input_cap) / (self.ota_gain * self.feedback_cap)
        return (charge + windows * self.window_error) / (self.feedback_cap * finite_gain)

    def held_difference(self, charge, windows=1):
        """sig_hold less rst_hold at the ramp start."""
        return self.output_step(charge, windows) + self.hold_offset + self.pedestal

    def charge_for(self, difference, windows=1):
        """Inverse of held_difference."""
        finite_gain = 1 + (self.feedback_cap + self.input_cap) / (self.ota_gain * self.feedback_cap)
        step = difference - self.hold_offset - self.pedestal
        return step * self.feedback_cap * finite_gain - windows * self.window_error

    def noise_electrons(self):
        """Input-referred noise: OTA noise through double sampling plus sampled kT/C."""
        if self.noise_ota_v2 is None or self.hold_caps is None:
            return None, None, None
        ktc = BOLTZMANN * (self.temp + 273.15) * sum(1 / cap for cap in self.hold_caps)
        ota = math.sqrt(self.noise_ota_v2) * self.effective_cap / ELECTRON
        sampled = math.sqrt(ktc) * self.effective_cap / ELECTRON
        return math.hypot(ota, sampled), ota, sampled


def front_stimulus(vdd):
    """Channel sources with two gates: an empty window, then the detector packet."""
    gate_points = [(0, 0.0)]
    for start, stop in FRONT_GATES:
        gate_points += [(start, 0.0), (start + 100e-12, vdd), (stop, vdd), (stop + 100e-12, 0.0)]
    packet_time = FRONT_GATES[1][0] + FRONT_PACKET_DELAY
    lines = channel.supply_sources(vdd) + [""] + channel.clock_sources(vdd) + [
        f"vgate gate_source 0 {pwl(gate_points)}",
        "rgate gate_source gate 50",
        f"vconvert convert_source 0 "
        f"{pwl([(0, 0.0), (FRONT_CONVERT, 0.0), (FRONT_CONVERT + 100e-12, vdd)])}",
        "rconvert convert_source convert 50",
    ] + channel.trim_sources(vdd, MIDDLE_WORD)
    lines += [
        "",
        "* detector and the idle test step",
        "cdetector in vss 200f",
        channel.packet_source("idetector", packet_time, FRONT_PACKET),
        f"vstep step_source 0 {STEP_VOLTS}",
        "rstep step_source inj 50",
    ]
    return "\n".join(lines), packet_time


FRONT_VECTORS = ["in", "xchannel.out", "xchannel.rst_hold", "xchannel.sig_hold",
                 "xchannel.sample_rst_l", "xchannel.sample_sig_l", "xchannel.connect_l",
                 "xchannel.ramp_run_l"]


def front_deck(run):
    top = channel.TOP.read_text().replace("$ROOT", str(ROOT))
    sources, _ = front_stimulus(run.vdd)
    code_ports = " ".join(f"code{bit}" for bit in range(7, -1, -1))
    saved = " ".join(f"v({name})" for name in FRONT_VECTORS)
    return f"""model front end: integrator and sample stage through the channel's frame
.include {run.header}
.include {run.netlist}
{top}
xchannel in inj iref clk rst_n frame gate convert trim_load
+ trim_data4 trim_data3 trim_data2 trim_data1 trim_data0
+ {code_ports} underflow ready vdd vss mislope
{sources}
.control
set num_threads=1
option klu
save {saved}
tran 1n {FRONT_STOP:.4g}
wrdata front.txt {saved}
.endc
.end
"""


def read_front(times, waves, vdd, packet_time):
    """Levels of the front-end run at the edges that the logic made."""
    half = vdd / 2
    sample_rst = waves["xchannel.sample_rst_l"]
    sample_sig = waves["xchannel.sample_sig_l"]
    connect = waves["xchannel.connect_l"]
    out = waves["xchannel.out"]
    rst_hold = waves["xchannel.rst_hold"]
    sig_hold = waves["xchannel.sig_hold"]
    inp = waves["in"]

    samples = [at for at in edges(times, sample_rst, half, channel.FRAME_START, rising=False)
               if at < FRONT_GATES[0][0]]
    if not samples:
        raise reading.MeasureError("the reset sample did not end before the first gate")
    reset_sample = samples[-1]
    window_ends = [at for at in edges(times, connect, half, FRONT_GATES[0][0], rising=False)]
    if len(window_ends) < 2:
        raise reading.MeasureError(f"expected two window ends, found {len(window_ends)}")
    hold = crossing(times, sample_sig, half, FRONT_GATES[1][1], rising=False)
    ramp_start = crossing(times, waves["xchannel.ramp_run_l"], half, hold, rising=True)
    if not window_ends[0] < packet_time < hold < window_ends[1]:
        raise reading.MeasureError("the packet fell outside its window, or the hold came late")
    before = 1e-9

    reset_level = value_at(times, out, reset_sample - before)
    empty = value_at(times, out, window_ends[0] - before)
    packet = value_at(times, out, hold - before)
    in_empty = value_at(times, inp, window_ends[0] - before)
    in_packet = value_at(times, inp, hold - before)
    if in_packet == in_empty:
        raise reading.MeasureError("the input did not move, so the OTA gain is unknown")

    rst_before_hold = value_at(times, rst_hold, hold - before)
    rst_start = value_at(times, rst_hold, ramp_start - 0.5e-9)
    sig_start = value_at(times, sig_hold, ramp_start - 0.5e-9)
    return {
        "reset_level": reset_level,
        "window_error_v": empty - reset_level,
        "packet_step_v": packet - reset_level,
        "ota_gain": -(packet - empty) / (in_packet - in_empty),
        "hold_offset_sig": sig_start - packet,
        "hold_offset_rst": rst_before_hold - reset_level,
        "pedestal": rst_before_hold - rst_start,
        "held_difference": sig_start - rst_start,
    }


# Noise and hold capacitance

def boot_node(netlist_text, switch, plate):
    """A bootstrap plate in the integrator, named as the extracted or the schematic netlist has it."""
    body = netlist_text.split(".subckt integrator", 1)
    flat = f"{switch}_{plate}"
    if len(body) == 2 and re.search(rf"\b{flat}\b", body[1].split(".ends", 1)[0]):
        return f"xint.{flat}"
    return f"xint.{switch}.{plate}"


def small_signal_deck(run, with_noise=True):
    netlist_text = pathlib.Path(run.netlist).read_text()
    fixtures = []
    for switch in ("xreset", "xreset_fine", "xconnect", "xconnect_fine", "xload_switch"):
        name = switch[1:]
        bottom = boot_node(netlist_text, switch, "bot")
        fixtures.append(f"vboot_{name} boot_{name} {bottom} {run.vdd}")
        fixtures.append(f"lboot_{name} boot_{name} {boot_node(netlist_text, switch, 'top')} 1e15")
    for switch in ("xsw_rst", "xsw_sig"):
        fixtures.append(f"vboot_{switch} boot_{switch} xsample.{switch}.bot {run.vdd}")
        fixtures.append(f"lboot_{switch} boot_{switch} xsample.{switch}.top 1e15")
    fixture_text = "\n".join(fixtures)
    vdd = run.vdd
    noise_text = ""
    hold_text = ""
    if with_noise:
        noise_text = "\n".join([
            "noise v(out) idet dec 20 1e3 2e9",
            "setplot noise1",
            "wrdata noise_out.txt onoise_spectrum",
            "setplot const"])
        hold_text = "\n".join([
            "alter vinj acmag=0",
            "alter vsample_rst dc=0",
            "alter vsample_sig dc=0",
            "alter irst_probe acmag=1",
            f"ac lin 1 {NOISE_PROBE:g} {NOISE_PROBE:g}",
            f"let rst_cap = 1 / (2 * pi * {NOISE_PROBE:g} * abs(v(rst_hold)))",
            "print rst_cap",
            "alter irst_probe acmag=0",
            "alter isig_probe acmag=1",
            f"ac lin 1 {NOISE_PROBE:g} {NOISE_PROBE:g}",
            f"let sig_cap = 1 / (2 * pi * {NOISE_PROBE:g} * abs(v(sig_hold)))",
            "print sig_cap"])
    return f"""model small signal: integrator in its window with the sample stage tracking
.include {run.header}
.include {run.netlist}
.option sparse

* supply and reference
vsupply vdd 0 {vdd}
iref vdd iref 5u
rref iref 0 1g
cref vdd iref 1p

* blocks
xbias iref vcm vrst ib_int ib_ramp ib_cmp vdd 0 bias
xint in inj out vcm vrst ib_int reset reset_fine connect connect_fine clear vdd 0 integrator
xsample out ramp rst_hold sig_hold sample_rst sample_sig ramp_run vdd 0 sample_stage
xramp ramp precharge ramp_run trim0 trim1 trim2 trim3 trim4 ib_ramp vdd 0 ramp
xcmp sig_hold rst_hold comp ib_cmp vdd 0 comparator
ccomp comp 0 5f
cw_out out 0 20f
cw_ramp ramp 0 15f

* detector and idle test input
cdet in 0 200f
vinj inj_src 0 dc 1.0 ac 0
rinj inj_src inj 50
idet in 0 dc 0 ac 1

* window state, sample switches on, ramp precharged at the middle word
vreset reset 0 0
vreset_fine reset_fine 0 0
vclear clear 0 0
vconnect connect_src 0 {vdd}
rconnect connect_src connect 1k
vconnect_fine connect_fine_src 0 {vdd}
rconnect_fine connect_fine_src connect_fine 1k
vsample_rst sample_rst_src 0 {vdd}
rsample_rst sample_rst_src sample_rst 1k
vsample_sig sample_sig_src 0 {vdd}
rsample_sig sample_sig_src sample_sig 1k
vprecharge precharge_src 0 {vdd}
rprecharge precharge_src precharge 1k
vramp_run ramp_run 0 0
vtrim_high trim4 0 {vdd}
vtrim_low trim_low 0 0
rtrim3 trim_low trim3 1k
rtrim2 trim_low trim2 1k
rtrim1 trim_low trim1 1k
rtrim0 trim_low trim0 1k

* bootstrap capacitors and start-up state held through inductors that are open above DC
* A DC operating point cannot charge a bootstrap capacitor, and the bias block's delay capacitor
* sits at vdd once the start has ended.
{fixture_text}
vhold_delay hold_delay 0 {vdd}
lhold_delay hold_delay xbias.delay 1e15
efix fix 0 vol='v(vcm)'
lfix fix in 1e15
.nodeset v(xint.load_on)=0 v(xint.load_off)={vdd}

* hold capacitance probes, off in the noise run
irst_probe 0 rst_hold dc 0 ac 0
isig_probe 0 sig_hold dc 0 ac 0

.control
set num_threads=1
{noise_text}
ac lin 1 {SLOW_PROBE:g} {SLOW_PROBE:g}
let detector_out = abs(v(out))
print detector_out
ac lin 1 {FAST_PROBE:g} {FAST_PROBE:g}
let detector_in = abs(v(in))
print detector_in
alter idet acmag=0
alter vinj acmag=1
ac lin 1 {SLOW_PROBE:g} {SLOW_PROBE:g}
let step_out = abs(v(out))
print step_out
{hold_text}
.endc
.end
"""


def double_sampled_variance(frequencies, density, interval=NOISE_INTERVAL):
    """Variance of the difference of two samples an interval apart, from a one-sided density.

    The weight 4 sin^2(pi f T) = 2 - 2 cos(2 pi f T) is integrated exactly against a power density
    taken as linear between the points, because a logarithmic grid is far coarser than the
    weight's period at high frequencies.
    """
    if len(frequencies) != len(density) or len(frequencies) < 2:
        raise reading.MeasureError("the noise spectrum is empty or ragged")
    omega = 2 * math.pi * interval
    total = 0.0
    for index in range(1, len(frequencies)):
        f0, f1 = frequencies[index - 1], frequencies[index]
        if f1 <= f0:
            raise reading.MeasureError("frequency does not increase")
        p0, p1 = density[index - 1] ** 2, density[index] ** 2
        rise = (p1 - p0) / (f1 - f0)

        def cosine_part(frequency, power):
            return (power * math.sin(omega * frequency) / omega
                    + rise * math.cos(omega * frequency) / omega ** 2)

        total += (p0 + p1) * (f1 - f0) - 2 * (cosine_part(f1, p1) - cosine_part(f0, p0))
    return total


class SmallSignal:
    """Test charge, loop capacitance and, where asked, the noise figures of the window state."""

    def __init__(self, detector_out, detector_in, step_out, noise_v2=None, hold_caps=None):
        if min(detector_out, detector_in, step_out) <= 0:
            raise reading.MeasureError("a small-signal response is not positive")
        # out per ampere into in is 1/(2 pi f C), and per volt on inj it is C_inj/C
        self.test_charge = STEP_VOLTS * step_out / (2 * math.pi * SLOW_PROBE * detector_out)
        self.loop_cap = 1 / (2 * math.pi * FAST_PROBE * detector_in)
        self.noise_v2 = noise_v2
        self.hold_caps = hold_caps
        if hold_caps is not None and min(hold_caps) <= 0:
            raise reading.MeasureError("a hold capacitance is not positive")


def measure_small_signal(run, with_noise=True):
    output = run.simulate("small_signal", small_signal_deck(run, with_noise))
    names = ["detector_out", "detector_in", "step_out"]
    if with_noise:
        names += ["rst_cap", "sig_cap"]
    figures = reading.read_figures(output, names)
    noise_v2 = hold_caps = None
    if with_noise:
        frequencies, columns = reading.read_columns((run.workdir / "noise_out.txt").read_text(), 1)
        noise_v2 = double_sampled_variance(frequencies, columns[0])
        hold_caps = (figures["rst_cap"], figures["sig_cap"])
    return SmallSignal(figures["detector_out"], figures["detector_in"], figures["step_out"],
                       noise_v2, hold_caps)


def measure_front_end(run, with_noise=True):
    """Integrator and sample stage through the channel's frame, and the window's small signal."""
    run.simulate("front", front_deck(run))
    _, packet_time = front_stimulus(run.vdd)
    times, waves = run.read_waveforms("front.txt", FRONT_VECTORS)
    levels = read_front(times, waves, run.vdd, packet_time)
    small = measure_small_signal(run, with_noise)
    front = FrontEnd(levels["reset_level"], levels["window_error_v"], levels["packet_step_v"],
                     FRONT_PACKET, levels["ota_gain"], small.test_charge, small.loop_cap,
                     levels["hold_offset_sig"], levels["hold_offset_rst"], levels["pedestal"],
                     small.noise_v2, small.hold_caps, run.temp)
    front.levels = levels
    run.reset_level = levels["reset_level"]
    return front


# Converter: ramp and comparator

class Table:
    """Monotone table y(x), x increasing, read by interpolation and extended by its end slopes."""

    def __init__(self, xs, ys, end_span=20):
        if len(xs) != len(ys) or len(xs) < 2 * end_span:
            raise reading.MeasureError("a table holds too few points")
        if any(later <= earlier for earlier, later in zip(xs, xs[1:])):
            raise reading.MeasureError("a table's abscissa does not increase")
        self.xs = list(xs)
        self.ys = list(ys)
        self.low_slope = (ys[end_span] - ys[0]) / (xs[end_span] - xs[0])
        self.high_slope = (ys[-1] - ys[-1 - end_span]) / (xs[-1] - xs[-1 - end_span])

    def __call__(self, x):
        if x <= self.xs[0]:
            return self.ys[0] + (x - self.xs[0]) * self.low_slope
        if x >= self.xs[-1]:
            return self.ys[-1] + (x - self.xs[-1]) * self.high_slope
        index = bisect.bisect_left(self.xs, x)
        x0, x1 = self.xs[index - 1], self.xs[index]
        y0, y1 = self.ys[index - 1], self.ys[index]
        return y0 + (x - x0) * (y1 - y0) / (x1 - x0)


def running_extreme(times, values, start, rising):
    """Samples from a start time on at which a waveform passes its previous extreme."""
    kept_times, kept_values = [], []
    extreme = -math.inf if rising else math.inf
    for t, v in zip(times, values):
        if t >= start and ((rising and v > extreme) or (not rising and v < extreme)):
            extreme = v
            kept_times.append(t)
            kept_values.append(v)
    return kept_times, kept_values


class Converter:
    """Ramp and comparator figures at one trim word.

    The ramp node falls as a function of time, because its current depends on how long the ramp has
    run (start, settling of the gate line) and hardly on the signal. sig_hold follows it through the
    divider of c_sig against the comparator's input, which depends on the level of sig_hold. The run
    therefore gives the ramp node's travel against time and the travel that sig_hold needs from each
    level down to the comparator's trip level.
    """

    def __init__(self, word, times, difference, ramp, comparator_edge, start_difference, offset,
                 coupling_cap=0.0, ramp_cap=1.0):
        self.word = word
        self.offset = offset
        self.coupling_cap = coupling_cap
        self.ramp_cap = ramp_cap
        self.start_difference = start_difference
        inside = [index for index, t in enumerate(times) if 0 <= t <= comparator_edge]
        if len(inside) < 50:
            raise reading.MeasureError("the ramp run holds too few samples")
        self.times = [times[index] for index in inside]
        self.difference = [difference[index] for index in inside]
        ramp_values = [ramp[index] for index in inside]
        if self.difference[-1] >= offset:
            raise reading.MeasureError("sig_hold did not fall through the comparator's trip level")

        # ramp node travel against time
        # The start is read as the line through the travel after START_SETTLE, which puts the start
        # transient into ramp_start_delay and keeps the table monotone.
        ramp_start = ramp_values[0]
        travel_times, travel = running_extreme(self.times, [ramp_start - v for v in ramp_values],
                                               START_SETTLE, rising=True)
        if len(travel) < 50:
            raise reading.MeasureError("the ramp node does not fall")
        self.travel = Table(travel_times, travel)

        # travel that sig_hold needs from each level down to the trip level
        self.trip_time = crossing(self.times, self.difference, offset, START_SETTLE, rising=False)
        level_times, levels = running_extreme(self.times, self.difference, START_SETTLE,
                                              rising=False)
        trip_travel = self.travel(self.trip_time)
        needed = [trip_travel - self.travel(t) for t in level_times]
        self.needed = Table(levels[::-1], needed[::-1])

        # divider and slopes
        hold_slope, _ = line_fit(self.times, self.difference, START_SETTLE, self.trip_time)
        ramp_slope, _ = line_fit(self.times, ramp_values, START_SETTLE, self.trip_time)
        if hold_slope >= 0 or ramp_slope >= 0:
            raise reading.MeasureError("the ramp does not fall")
        self.divider = hold_slope / ramp_slope
        self.ramp_slope = -ramp_slope
        settle_level = value_at(self.times, self.difference, START_SETTLE)
        self.slope = (settle_level - offset) / (self.trip_time - START_SETTLE)
        self.lsb = self.slope * CLOCK_PERIOD
        self.start_delay = START_SETTLE - self.travel(START_SETTLE) / self.travel.low_slope
        self.delay = comparator_edge - self.trip_time
        self.line_error_lsb = self._line_error()

    def divider_at(self, level):
        """Divider from the ramp node to sig_hold at a level, from the travel the level needs."""
        return 2 * DIVIDER_SPAN / (self.needed(level + DIVIDER_SPAN) - self.needed(level - DIVIDER_SPAN))

    def load(self, divider):
        """Capacitance that the ramp current charges: the ramp node's own and c_sig in series."""
        return self.ramp_cap + self.coupling_cap * (1 - divider)

    def crossing_time(self, level):
        """Time from the ramp start at which sig_hold falls from a held level to the trip level.

        The ramp node of this run carried sig_hold at other levels, so its travel is scaled by the
        load at the run's level against the load at the level that sig_hold now has.
        """
        if level <= self.offset:
            # extend the ramp's line below the trip level
            rate = self.travel.low_slope * self.divider_at(self.offset)
            return self.start_delay - (self.offset - level) / rate
        elapsed = self.start_delay
        previous = self.travel(elapsed)
        while level > self.offset:
            if elapsed > self.times[-1] + TRAVEL_STEP * 1000:
                raise reading.MeasureError("sig_hold does not reach the trip level within the ramp run")
            travel = self.travel(elapsed + TRAVEL_STEP)
            divider = self.divider_at(level)
            step = divider * (travel - previous) * self.run_load(elapsed) / self.load(divider)
            if level - step <= self.offset:
                return elapsed + TRAVEL_STEP * (level - self.offset) / step
            level -= step
            previous = travel
            elapsed += TRAVEL_STEP
        return elapsed

    def start_level(self, elapsed):
        """Held level whose crossing comes a given time after the ramp start."""
        level = self.offset
        if elapsed < self.start_delay:
            # extend the ramp's line below the trip level
            rate = self.travel.low_slope * self.divider_at(self.offset)
            return level - (self.start_delay - elapsed) * rate
        time = elapsed
        while time > self.start_delay:
            span = min(TRAVEL_STEP, time - self.start_delay)
            travel = self.travel(time) - self.travel(time - span)
            divider = self.divider_at(level)
            level += divider * travel * self.run_load(time - span) / self.load(divider)
            time -= span
        return level

    def run_load(self, elapsed):
        """Load of the ramp node in this run at a time after its start."""
        return self.load(self.divider_at(self.run_level(elapsed)))

    def run_level(self, elapsed):
        if elapsed <= START_SETTLE:
            return value_at(self.times, self.difference, START_SETTLE)
        return value_at(self.times, self.difference, min(elapsed, self.times[-1]))

    def _line_error(self):
        """Largest distance of sig_hold from its straight line, start to decision, in codes."""
        inside = [(t, d) for t, d in zip(self.times, self.difference)
                  if START_SETTLE <= t <= self.trip_time]
        slope, intercept = line_fit([t for t, _ in inside], [d for _, d in inside],
                                    START_SETTLE, self.trip_time)
        worst = max(abs(d - (slope * t + intercept)) for t, d in inside)
        return worst / (abs(slope) * CLOCK_PERIOD)


def top_level(top_code, reset_level=RESET_LEVEL):
    return min(TOP_LIMIT, reset_level + (top_code + TOP_MARGIN_CODES) * LSB_CEILING)


def edge_time(count):
    """Time at which the logic's outputs change after a clock edge."""
    return OUTPUT_EDGE + count * CLOCK_PERIOD


def control_source(name, vdd, high):
    """A logic pin as the channel's bridge drives it, through 1 kOhm and its wire."""
    if high == [(None, None)]:
        return (f"v{name} {name}_l 0 {vdd}\n"
                f"rd_{name} {name}_l {name}_a 1k\n"
                f"cw_{name} {name}_a vss 5f")
    points = [(0, 0.0)]
    for start, stop in high:
        points += [(edge_time(start), 0.0), (edge_time(start) + BRIDGE_EDGE, vdd)]
        if stop is not None:
            points += [(edge_time(stop), vdd), (edge_time(stop) + BRIDGE_EDGE, 0.0)]
    return (f"v{name} {name}_l 0 {pwl(points)}\n"
            f"rd_{name} {name}_l {name}_a 1k\n"
            f"cw_{name} {name}_a vss 5f")


def trim_intervals(bit, word):
    """High intervals of one trim bit: the word is at the ramp from the operating point, as in a
    channel that runs long after its trim load."""
    return [(None, None)] if (word >> bit) & 1 else []


pwl = channel.pwl


def converter_deck(run, word, top_code, reset_level=RESET_LEVEL):
    vdd = run.vdd
    reset_sample = edge_time(SAMPLE_RST_EDGES[-1][1])
    hold = edge_time(SAMPLE_SIG_EDGES[-1][1])
    ramp_start = edge_time(RAMP_START)
    top = top_level(top_code, reset_level)
    longest = ramp_start + (top - reset_level) / SLOWEST_RAMP
    trims = []
    for bit in range(5):
        trims.append(control_source(f"trim{bit}", vdd, trim_intervals(bit, word)))
    trim_text = "\n".join(trims)
    rise = edge_time(SAMPLE_SIG_EDGES[-2][1])
    out_points = [(0, reset_level), (reset_sample + 20e-9, reset_level), (rise + 20e-9, reset_level),
                  (rise + 70e-9, top), (hold + 4 * CLOCK_PERIOD, top),
                  (hold + 6 * CLOCK_PERIOD, reset_level)]
    supply = "\n".join(channel.supply_sources(vdd))
    return f"""model converter: ramp and comparator at trim word {word}, sample stage as load
.include {run.header}
.include {run.netlist}

{supply}

* blocks with the channel's wire estimates
xbias iref vcm vrst ib_int ib_ramp ib_cmp vdd vss bias
xsample out ramp rst_hold sig_hold sample_rst_a sample_sig_a ramp_run_a vdd vss sample_stage
xramp ramp precharge_a ramp_run_a trim0_a trim1_a trim2_a trim3_a trim4_a ib_ramp vdd vss ramp
xcomparator sig_hold rst_hold comp ib_cmp vdd vss comparator
xint_ibias ib_int ib_int vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_out out vss 20f
cw_ramp ramp vss 15f
cw_vcm vcm vss 15f
cw_vrst vrst vss 20f
cw_comp comp vss 5f

* integrator output: reset level, the top of the swing in the window, reset again in the hold
vout out_source 0 {pwl(out_points)}
rout out_source out 1k

* logic pins on the channel's clock edges
{control_source("sample_rst", vdd, SAMPLE_RST_EDGES)}
{control_source("sample_sig", vdd, SAMPLE_SIG_EDGES)}
{control_source("precharge", vdd, [(0, PRECHARGE_OPEN)])}
{control_source("ramp_run", vdd, [(RAMP_START, None)])}
{trim_text}

.control
set num_threads=1
option klu
save v(sig_hold) v(rst_hold) v(ramp) v(comp)
stop when time > {ramp_start + 20e-9:.9g} when v(comp) > {vdd / 2}
tran 1n {longest:.9g} 0 {CONVERTER_MAX_STEP:g}
wrdata converter.txt v(sig_hold) v(rst_hold) v(ramp) v(comp)
.endc
.end
"""


def stiff_bias(vdd):
    """Stiff supply, reference and bias block, with the integrator's bias branch as its load."""
    return (f"vsupply vdd 0 {vdd}\n"
            "vground vss 0 0\n"
            f"vreference ref_source 0 {vdd}\n"
            "ireference ref_source iref 5u\n"
            "rreference iref vss 1g\n"
            "xbias iref vcm vrst ib_int ib_ramp ib_cmp vdd vss bias\n"
            "xint_ibias ib_int ib_int vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58")


def ramp_caps_deck(run):
    vdd = run.vdd
    trims = "\n".join(f"vtrim{bit} trim{bit} 0 {vdd if (MIDDLE_WORD >> bit) & 1 else 0.0}"
                       for bit in range(5))
    return f"""model ramp capacitances: ramp node with c_sig and the comparator's input, ramp stopped
.include {run.header}
.include {run.netlist}
{stiff_bias(vdd)}
xsample out ramp rst_hold sig_hold sample_rst sample_sig ramp_run vdd vss sample_stage
xramp ramp precharge ramp_run trim0 trim1 trim2 trim3 trim4 ib_ramp vdd vss ramp
xcomparator sig_hold rst_hold comp ib_cmp vdd vss comparator
cw_out out vss 20f
cw_ramp ramp vss 15f
cw_comp comp vss 5f
vout out_source 0 {RESET_LEVEL}
rout out_source out 1k
vsample_rst sample_rst 0 0
vsample_sig sample_sig 0 0
vprecharge precharge 0 0
vramp_run ramp_run 0 0
{trims}

* levels in the middle of the ramp, held through inductors that are open at AC
vhold_ramp hold_ramp 0 {RAMP_CAPS_LEVELS[0]}
lhold_ramp hold_ramp ramp 1e15
vhold_sig hold_sig 0 {RAMP_CAPS_LEVELS[1]}
lhold_sig hold_sig sig_hold 1e15
vhold_rst hold_rst 0 {RESET_LEVEL}
lhold_rst hold_rst rst_hold 1e15

* probe on the ramp node, and a short on sig_hold for the second run
iprobe 0 ramp dc 0 ac 1
cshort sig_hold vss 1e-18

.control
set num_threads=1
op
let reset_reference = v(vrst)
print reset_reference
ac lin 1 {NOISE_PROBE:g} {NOISE_PROBE:g}
let ramp_total = 1 / (2 * pi * {NOISE_PROBE:g} * abs(v(ramp)))
let coupled = abs(v(sig_hold)) / abs(v(ramp))
print ramp_total coupled
alter @cshort[capacitance] = 1
ac lin 1 {NOISE_PROBE:g} {NOISE_PROBE:g}
let ramp_shorted = 1 / (2 * pi * {NOISE_PROBE:g} * abs(v(ramp)))
print ramp_shorted
.endc
.end
"""


def ramp_capacitances(ramp_total, coupled, ramp_shorted):
    """c_sig and the ramp node's own capacitance from the two probe runs."""
    if not 0 < coupled < 1 or ramp_shorted <= ramp_total or ramp_total <= 0:
        raise reading.MeasureError("the ramp capacitance probes are inconsistent")
    coupling = (ramp_shorted - ramp_total) / coupled
    return coupling, ramp_shorted - coupling


def measure_ramp_caps(run):
    """c_sig and the ramp node's capacitance, and vrst, once for a run."""
    if getattr(run, "ramp_caps", None) is None:
        output = run.simulate("ramp_caps", ramp_caps_deck(run))
        figures = reading.read_figures(output, ["reset_reference", "ramp_total", "coupled",
                                                "ramp_shorted"])
        run.ramp_caps = ramp_capacitances(figures["ramp_total"], figures["coupled"],
                                          figures["ramp_shorted"])
        run.reset_reference = figures["reset_reference"]
    return run.ramp_caps


def converter_reset_level(run):
    """Integrator's reset level for the ramp run: the front end's where it ran, else vrst."""
    if getattr(run, "reset_level", None) is not None:
        return run.reset_level
    measure_ramp_caps(run)
    return run.reset_reference


def offset_deck(run, level=RESET_LEVEL):
    vdd = run.vdd
    inp_points = [(0, level + OFFSET_SPAN), (OFFSET_START, level + OFFSET_SPAN),
                  (OFFSET_STOP, level - OFFSET_SPAN)]
    return f"""model comparator offset: trip point against rst_hold at the reset level
.include {run.header}
.include {run.netlist}
{stiff_bias(vdd)}
xramp_diode ib_ramp ib_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=242 mult=242

* hold nodes from their capacitors, sig_hold falling through rst_hold slowly
vinn inn_source 0 {level}
rinn inn_source inn 10k
cinn inn vss 1.5p
vinp inp_source 0 {pwl(inp_points)}
rinp inp_source inp 10k
cinp inp vss 1.5p
xcomparator inp inn comp ib_cmp vdd vss comparator
cw_comp comp vss 5f

.control
set num_threads=1
save v(inp) v(inn) v(comp)
tran 1n {OFFSET_STOP:.9g} 0 5n
wrdata offset.txt v(inp) v(inn) v(comp)
.endc
.end
"""


def read_offset(times, inp, inn, comp, vdd):
    """Held difference at which the comparator's output rises through half the supply."""
    at = crossing(times, comp, vdd / 2, OFFSET_START, rising=True)
    return value_at(times, inp, at) - value_at(times, inn, at)


def measure_offset(run, level=RESET_LEVEL):
    run.simulate("offset", offset_deck(run, level))
    times, waves = run.read_waveforms("offset.txt", ["inp", "inn", "comp"])
    return read_offset(times, waves["inp"], waves["inn"], waves["comp"], run.vdd)


def measure_converter(run, word=MIDDLE_WORD, top_code=LAST_CODE, offset=None):
    """Ramp and comparator at a trim word, from one ramp run that covers codes up to top_code.

    The word is at the ramp from the operating point, as in a channel that runs long after its trim
    load.

    The ramp run starts from the integrator's reset level, which sets the comparator's common mode
    and the level of sig_hold at each code. It is the front end's, where measure_front_end ran on
    the same run, and vrst otherwise.
    """
    if not 0 <= word <= 31:
        raise reading.MeasureError(f"trim word {word} is out of range")
    coupling_cap, ramp_cap = measure_ramp_caps(run)
    reset_level = converter_reset_level(run)
    if offset is None:
        # The offset does not depend on the word, so a trim search measures it once a run
        if getattr(run, "comparator_offset", None) is None:
            run.comparator_offset = measure_offset(run, reset_level)
        offset = run.comparator_offset
    run.simulate(f"converter_{word}", converter_deck(run, word, top_code, reset_level))
    names = ["sig_hold", "rst_hold", "ramp", "comp"]
    times, waves = run.read_waveforms("converter.txt", names)
    ramp_start = edge_time(RAMP_START)
    edge = crossing(times, waves["comp"], run.vdd / 2, ramp_start + 20e-9, rising=True)
    difference = [s - r for s, r in zip(waves["sig_hold"], waves["rst_hold"])]
    start_difference = value_at(times, difference, ramp_start - 0.5e-9)
    shifted = [t - ramp_start for t in times]
    converter = Converter(word, shifted, difference, waves["ramp"], edge - ramp_start,
                          start_difference, offset, coupling_cap, ramp_cap)
    converter.top_code = top_code
    converter.reset_level = reset_level
    return converter


# Code

class Parameters:
    """Front end and converter figures of one corner."""

    def __init__(self, front, converter):
        self.front = front
        self.converter = converter

    def table(self):
        front, converter = self.front, self.converter
        rows = [
            ("feedback_cap", front.feedback_cap * 1e15, "fF"),
            ("input_cap", front.input_cap * 1e15, "fF"),
            ("ota_gain", front.ota_gain, "V/V"),
            ("effective_cap", front.effective_cap * 1e15, "fF"),
            ("window_error", front.window_error * 1e15, "fC"),
            ("test_charge", front.test_charge * 1e15, "fC"),
            ("reset_level", front.reset_level, "V"),
            ("hold_offset", front.hold_offset * 1e3, "mV"),
            ("pedestal", front.pedestal * 1e3, "mV"),
            ("trim_word", converter.word, "word"),
            ("ramp_slope", converter.slope * 1e-6, "V/us"),
            ("ramp_node_slope", converter.ramp_slope * 1e-6, "V/us"),
            ("lsb", converter.lsb * 1e3, "mV"),
            ("hold_divider", converter.divider, "V/V"),
            ("coupling_cap", converter.coupling_cap * 1e15, "fF"),
            ("ramp_cap", converter.ramp_cap * 1e15, "fF"),
            ("ramp_start_delay", converter.start_delay * 1e9, "ns"),
            ("ramp_line_error", converter.line_error_lsb, "LSB"),
            ("comparator_offset", converter.offset * 1e3, "mV"),
            ("comparator_delay", converter.delay * 1e9, "ns"),
        ]
        total, ota, sampled = front.noise_electrons()
        if total is not None:
            rows += [("noise_ota", ota, "e"), ("noise_ktc", sampled, "e"), ("noise", total, "e"),
                     ("rst_hold_cap", front.hold_caps[0] * 1e15, "fF"),
                     ("sig_hold_cap", front.hold_caps[1] * 1e15, "fF")]
        return rows


def ramp_elapsed(params, charge, windows=1):
    """Time from the ramp start to the comparator edge as the logic sees it."""
    converter = params.converter
    start = params.front.held_difference(charge, windows)
    return converter.crossing_time(start) + converter.delay + OUTPUT_DELAY + BRIDGE_DELAY


def code(params, charge, windows=1):
    """Unquantised code, the straight transfer through the centres of the code bins."""
    return ramp_elapsed(params, charge, windows) / CLOCK_PERIOD - 0.5


def read_code(params, charge, windows=1):
    """Code as the logic reads it."""
    return quantise(ramp_elapsed(params, charge, windows))


def quantise(elapsed):
    """Code as the logic reads it from the time between the ramp start and the comparator edge.

    The counter reaches n on the n-th clock edge after the ramp start, the synchroniser sees the
    comparator two edges after the edge that samples it, and SYNC_LATENCY is taken off, so a
    decision between edges m-1 and m reads m-1. A decision at or before the first edge is an
    underflow (0), and the count saturates at 255.
    """
    edge = math.ceil(elapsed / CLOCK_PERIOD)
    if edge <= 1:
        return 0
    return min(LAST_CODE, edge + 1 - SYNC_LATENCY)


def measure(run, word=MIDDLE_WORD, with_noise=True, top_code=LAST_CODE):
    """Front end and converter at one trim word."""
    front = measure_front_end(run, with_noise)
    converter = measure_converter(run, word, top_code)
    return Parameters(front, converter)


# Linearity

def transition_levels(params, first=1, last=LAST_CODE):
    """Detector charge at each code transition, where the read code steps from k-1 to k."""
    converter = params.converter
    fixed = converter.delay + OUTPUT_DELAY + BRIDGE_DELAY
    levels = []
    for step in range(first, last + 1):
        start = converter.start_level(step * CLOCK_PERIOD - fixed)
        levels.append(params.front.charge_for(start))
    return levels


def linearity(transitions):
    """DNL of each code and INL of each transition in LSB, against the end-point line.

    transitions holds T[1] .. T[n]; code k (1 <= k < n) spans T[k] to T[k+1].
    """
    if len(transitions) < 3:
        raise reading.MeasureError("at least three transition levels are needed")
    if any(not math.isfinite(level) for level in transitions):
        raise reading.MeasureError("a transition level is not finite")
    span = transitions[-1] - transitions[0]
    if span == 0:
        raise reading.MeasureError("the transition levels do not move")
    lsb = span / (len(transitions) - 1)
    widths = [upper - lower for lower, upper in zip(transitions, transitions[1:])]
    dnl = [width / lsb - 1 for width in widths]
    inl = [(level - transitions[0]) / lsb - index for index, level in enumerate(transitions)]
    return dnl, inl


def write_transfer(path, transitions, dnl, inl):
    """Write the transfer curve for the datasheet's plot: code, transition level (fC), DNL, INL."""
    lines = ["# code transition_fc dnl_lsb inl_lsb"]
    for index, width in enumerate(dnl):
        lines.append(f"{index + 1} {transitions[index] * 1e15:.6f} {width:.6f} {inl[index]:.6f}")
    path.write_text("\n".join(lines) + "\n")


def worst(values):
    """Largest magnitude of a list of errors."""
    if not values:
        raise reading.MeasureError("no values to take the worst of")
    return max(abs(value) for value in values)


# Bench

TRANSFER_FILE = "model_transfer.txt"
UNIT_NAMES = {"fF": "ff", "fC": "fc", "V/V": "v_per_v", "V": "v", "mV": "mv", "V/us": "v_per_us",
              "ns": "ns", "LSB": "lsb", "e": "electrons", "word": ""}


def figure_name(name, unit):
    suffix = UNIT_NAMES[unit]
    return f"param_{name}_{suffix}" if suffix else f"param_{name}"


def main():
    run = Run.from_environment()
    started = time.time()
    print(f"model: block simulations at {os.environ.get('SIGNOFF_CORNER', 'this corner')}, "
          f"trim word {MIDDLE_WORD}, vdd {run.vdd} V", flush=True)

    front = measure_front_end(run)
    print(f"model: front end and noise done, {run.cpu_seconds:.1f} s of CPU", flush=True)
    converter = measure_converter(run, MIDDLE_WORD)
    print(f"model: converter done, {run.cpu_seconds:.1f} s of CPU", flush=True)
    params = Parameters(front, converter)

    transitions = transition_levels(params)
    dnl, inl = linearity(transitions)
    write_transfer(run.workdir / TRANSFER_FILE, transitions, dnl, inl)
    packet_code = code(params, PACKET)
    print(f"dnl_lsb = {worst(dnl):.4g}")
    print(f"inl_lsb = {worst(inl):.4g}")
    print(f"code_235fc = {packet_code:.4g}")
    print(f"pretrim_error_pct = {100 * abs(packet_code - FULL_SCALE_CODE) / FULL_SCALE_CODE:.4g}")
    print(f"test_code = {code(params, front.test_charge):.4g}")
    print("model: parameters (noise is an estimate from .noise)")
    for name, value, unit in params.table():
        print(f"{figure_name(name, unit)} = {value:.6g}")
    print(f"model: {run.cpu_seconds:.1f} s of simulator CPU, {time.time() - started:.0f} s wall", flush=True)
    return 0


if __name__ == "__main__":
    reading.run_command(main, "model", (KeyError,))
