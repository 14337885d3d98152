"""Whole-channel conversion bench, run by signoff once for each corner and sample."""

import math
import os
import pathlib
import subprocess
import tomllib

from mislope import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = ROOT / "channel" / "mislope.spice"
LOGIC_LIBRARY = ROOT / "build" / "logic" / "mislope_cosim.so"
COSIM_FAILURE = "d_cosim failed to load"
TRIM_TABLE = ROOT / "signoff" / "trim_words.toml"
LIMITS = ROOT / "signoff" / "mislope.limits.toml"
MIDDLE_WORD = 16
CODE_NAMES = [f"bit{index}" for index in range(7, -1, -1)]

# Frame timing (s)
CLOCK_PERIOD = 10e-9
RESET_END = 55e-9
TRIM_LOAD = (70e-9, 90e-9)
FRAME_START = 120e-9
PULSE_WIDTH = 20e-9
PULSE_EDGE = 1e-9
CONVERSION_TIME = 2.8e-6

# Settled bias: the supply ramps from 0, reset and the trim load follow, and the frame starts 20 us
# after the trim load, as in operation
SUPPLY_RAMP = 1e-6
SETTLED_RESET_END = 1.5e-6
SETTLED_TRIM_LOAD = (2.0e-6, 2.02e-6)
SETTLED_FRAME_START = SETTLED_TRIM_LOAD[0] + 20e-6

PACKET = 235e-15
MODEL_TOP_CODE = 235
STEP_VOLTS = 1.0


class Timing:
    """Frame, gate and packet times; an early packet moves the gate past the reset sample.

    By default the frame starts 120 ns after the DC operating point. With settled bias the supply
    ramps from 0 V and the frame starts 20 us after the trim load, so that every bias has settled
    as it has in operation. The gate and packet keep their places in the frame.
    """

    def __init__(self, early_packet=False, settled_bias=False):
        self.settled_bias = settled_bias
        if settled_bias:
            self.supply_ramp = SUPPLY_RAMP
            self.reset_end = SETTLED_RESET_END
            self.trim_load = SETTLED_TRIM_LOAD
            self.frame = SETTLED_FRAME_START
        else:
            self.supply_ramp = None
            self.reset_end = RESET_END
            self.trim_load = TRIM_LOAD
            self.frame = FRAME_START
        if early_packet:
            gate, self.early_pulse = (1180e-9, 1480e-9), self.frame + 880e-9
        else:
            gate, self.early_pulse = (780e-9, 1080e-9), None
        self.gate = (self.frame + gate[0], self.frame + gate[1])
        self.pulse = self.gate[0] + 100e-9
        self.stop = self.gate[1] + CONVERSION_TIME


def whole_number(text, name):
    """Read an integral value that the command line may have written as a float (16.0)."""
    try:
        value = float(text)
    except ValueError as error:
        raise measure.MeasureError(f"{name} '{text}' is not a number") from error
    if not value.is_integer():
        raise measure.MeasureError(f"{name} '{text}' is not a whole number")
    return int(value)


def switch(name):
    """A 0 or 1 bench condition from the environment, which the command line may write as 1.0."""
    value = whole_number(os.environ.get(name, "0"), name)
    if value not in (0, 1):
        raise measure.MeasureError(f"{name} is {value}, not 0 or 1")
    return value == 1


def trim_word(process):
    """Trim word from the environment, the recorded table, or the middle word."""
    given = os.environ.get("SIGNOFF_TRIM_WORD")
    if given:
        word = whole_number(given, "trim word")
    elif TRIM_TABLE.exists():
        table = tomllib.loads(TRIM_TABLE.read_text())
        word = int(table["word"][process])
    else:
        word = MIDDLE_WORD
    if not 0 <= word <= 31:
        raise measure.MeasureError(f"trim word {word} is out of range")
    return word


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {value:.6g}" for time, value in points) + ")"


def level(start, stop, vdd, edge=100e-12):
    """A logic pulse from start to stop with real edges; no stop holds it high."""
    points = [(0, 0.0), (start, 0.0), (start + edge, vdd)]
    if stop is not None:
        points += [(stop, vdd), (stop + edge, 0.0)]
    return pwl(points)


def packet_source(name, start, charge):
    """A detector current pulse out of `in` that carries the given charge."""
    current = charge / PULSE_WIDTH
    return f"{name} in vss " + pwl([
        (0, 0), (start, 0), (start + PULSE_EDGE, current),
        (start + PULSE_WIDTH, current), (start + PULSE_WIDTH + PULSE_EDGE, 0)])


def supply_sources(vdd, reference_ua=None, ramp=None):
    """Supply through 0.5 ohm and the 5 uA reference, as the channel sees them.

    The reference's 1 GOhm source resistance takes under 1 nA at the pin. A given reference current
    enters the pin exactly, from a source with no shunt. A ramp time raises the supply from 0 V.
    """
    supply = f"{vdd}" if ramp is None else pwl([(0, 0.0), (ramp, vdd)])
    lines = [
        "* supply and reference",
        f"vsupply vdd_source 0 {supply}",
        "rsupply vdd_source vdd 0.5",
        "vground vss 0 0",
        f"vreference ref_source 0 {vdd}",
    ]
    if reference_ua is None:
        lines += ["ireference ref_source iref 5u", "rreference iref vss 1g"]
    else:
        lines.append(f"ireference ref_source iref {reference_ua:g}u")
    return lines + ["creference iref vss 1p"]


def clock_sources(vdd, timing=None):
    """Clock, reset and frame request through 50 ohm with 100 ps edges."""
    timing = timing or Timing()
    half = CLOCK_PERIOD / 2
    return [
        "* clock and control through 50 ohm with 100 ps edges",
        f"vclock clk_source 0 pulse(0 {vdd} {half:.4g} 100p 100p {half - 100e-12:.4g} {CLOCK_PERIOD:.4g})",
        "rclock clk_source clk 50",
        f"vrst rst_source 0 {level(timing.reset_end, None, vdd)}",
        "rrst rst_source rst_n 50",
        f"vframe frame_source 0 {level(timing.frame, timing.frame + 40e-9, vdd)}",
        "rframe frame_source frame 50",
    ]


def trim_sources(vdd, word, trim_load=TRIM_LOAD):
    """Trim load pulse and the word's data levels."""
    lines = [
        f"vtrim_load trim_load_source 0 {level(*trim_load, vdd)}",
        "rtrim_load trim_load_source trim_load 50",
    ]
    for bit in range(5):
        value = vdd if (word >> bit) & 1 else 0.0
        lines.append(f"vtrim{bit} trim_source{bit} 0 {value}")
        lines.append(f"rtrim{bit} trim_source{bit} trim_data{bit} 50")
    return lines


def stimulus(vdd, word, test_step, charge=PACKET, timing=None, reference_ua=None):
    """Bench sources: supply, reference, clock, control, trim load and the charge."""
    timing = timing or Timing()
    lines = supply_sources(vdd, reference_ua, timing.supply_ramp) + [""] + clock_sources(vdd, timing) + [
        f"vgate gate_source 0 {level(*timing.gate, vdd)}",
        "rgate gate_source gate 50",
        f"vconvert convert_source 0 {level(timing.gate[0] - 50e-9, None, vdd)}",
        "rconvert convert_source convert 50",
    ] + trim_sources(vdd, word, timing.trim_load)

    lines += ["", "* detector: 200 fF sensor and its current pulse, or the test step on inj",
              "cdetector in vss 200f"]
    if test_step:
        lines.append("idetector in vss 0")
        lines.append("vstep step_source 0 " + pwl(
            [(0, STEP_VOLTS), (timing.pulse, STEP_VOLTS), (timing.pulse + PULSE_EDGE, 0.0)]))
    else:
        lines.append(packet_source("idetector", timing.pulse, charge))
        lines.append(f"vstep step_source 0 {STEP_VOLTS}")
    if timing.early_pulse is not None:
        lines.append("* packet between the reset sample and the first gate, which must not count")
        lines.append(packet_source("iearly", timing.early_pulse, PACKET))
    lines.append("rstep step_source inj 50")
    return "\n".join(lines)


def trim_preset(vdd, word):
    """Hold the ramp's trim pins at the word while the operating point is found.

    The word is loaded long before the first frame in operation, while the logic's outputs are low
    in the bench's operating point and the ramp's sink mirror takes microseconds to follow a new
    word, so the frame would see a ramp current that is still settling.
    """
    levels = " ".join(f"v(xchannel.trim{bit}_a)={vdd if (word >> bit) & 1 else 0.0}"
                      for bit in range(5))
    return "* trim word at the ramp in the operating point\n.ic " + levels


def deck(header, netlist, vdd, word, test_step, charge, timing, reference_ua=None):
    top = TOP.read_text().replace("$ROOT", str(ROOT))
    stop = timing.stop
    code_ports = " ".join(f"code{bit}" for bit in range(7, -1, -1))
    saved = " ".join(f"v(code{bit})" for bit in range(7, -1, -1)) + " v(underflow) v(ready) i(vsupply)"
    measures = "\n".join(
        f"meas tran bit{bit} find v(code{bit}) at={stop - 20e-9:.4g}" for bit in range(7, -1, -1))
    return f"""mislope channel conversion
.include {header}
.include {netlist}
{top}
xchannel in inj iref clk rst_n frame gate convert trim_load
+ trim_data4 trim_data3 trim_data2 trim_data1 trim_data0
+ {code_ports} underflow ready vdd vss mislope
{stimulus(vdd, word, test_step, charge, timing, reference_ua)}

{"" if timing.settled_bias else trim_preset(vdd, word)}
.control
set num_threads=1
option klu
save {saved}
tran 1n {stop:.4g}
{measures}
meas tran underflow_level find v(underflow) at={stop - 20e-9:.4g}
meas tran ready_level find v(ready) at={stop - 20e-9:.4g}
meas tran supply_current avg i(vsupply) from={timing.frame:.4g} to={stop:.4g}
.endc
.end
"""


def model_applies(test_step, charge, timing, seed, word_given=False, own_conditions=True):
    """Compare with the model only on a nominal 235 fC detector frame at the corner's own supply and
    temperature with the recorded word, never on a mismatch sample."""
    return (not test_step and timing.early_pulse is None and not timing.settled_bias
            and abs(charge - PACKET) < 1e-18
            and not seed and not word_given and own_conditions)


def own_conditions(corner, vdd, temp):
    """True when the run is at the supply and temperature that its corner names."""
    corners = tomllib.loads(LIMITS.read_text()).get("corner", [])
    named = [entry for entry in corners if entry.get("name") == corner]
    if not named:
        raise measure.MeasureError(f"corner '{corner}' is not in {LIMITS.name}")
    return math.isclose(named[0]["vdd"], vdd) and math.isclose(named[0]["temp"], temp)


def model_gap(header, netlist, workdir, vdd, word, transistor_code):
    """Distance of the model's unquantised code for 235 fC from the transistor code."""
    from mislope import model

    run = model.Run(header, netlist, workdir / "model", vdd)
    params = model.measure(run, word, with_noise=False, top_code=MODEL_TOP_CODE)
    model_code = model.code(params, PACKET)
    print(f"channel: model code {model_code:.2f} for 235 fC from block simulations, "
          f"{run.cpu_seconds:.0f} s of CPU", flush=True)
    return model_code, abs(model_code - transistor_code)


def check_logic_loaded(log):
    """Fail when d_cosim could not load the logic, which otherwise shows as a missing ready."""
    if COSIM_FAILURE in log:
        raise measure.MeasureError(
            f"d_cosim could not load the logic library {LOGIC_LIBRARY}; run 'make logic' and try again")


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    process = os.environ.get("SIGNOFF_PROCESS", "tt")
    test_step = switch("SIGNOFF_TEST_STEP")
    charge = float(os.environ.get("SIGNOFF_PACKET_FC", "235")) * 1e-15
    timing = Timing(early_packet=switch("SIGNOFF_EARLY_PACKET"),
                    settled_bias=switch("SIGNOFF_SETTLED_BIAS"))
    word = trim_word(process)
    reference = os.environ.get("SIGNOFF_REFERENCE_UA")
    reference_ua = float(reference) if reference else None
    source = f"{charge * 1e15:g} fC detector pulse" if not test_step else "1.0 V test step"
    if timing.early_pulse is not None:
        source += " after a 235 fC packet before the gate"
    if reference_ua is not None:
        source += f", exactly {reference_ua:g} uA into iref"
    if timing.settled_bias:
        source += ", frame 20 us after a supply ramp and the trim load"
    print(f"channel: {source}, trim word {word}, vdd {vdd} V", flush=True)

    if not LOGIC_LIBRARY.exists():
        raise measure.MeasureError(f"the logic library {LOGIC_LIBRARY} is missing; run 'make logic' first")

    deck_path = workdir / "channel.sp"
    log_path = workdir / "channel.log"
    deck_path.write_text(deck(header, netlist, vdd, word, test_step, charge, timing, reference_ua))
    result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=workdir,
                            capture_output=True, text=True)
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        print(f"channel: ngspice exited {result.returncode}, see {log_path}", flush=True)
        return 1
    check_logic_loaded(result.stdout + result.stderr)

    names = CODE_NAMES + ["underflow_level", "ready_level", "supply_current"]
    figures = measure.read_figures(result.stdout, names)
    if measure.logic_level(figures["ready_level"], vdd) != 1:
        print("channel: the conversion did not finish (ready low)", flush=True)
        return 1
    code = measure.decode_code([figures[name] for name in CODE_NAMES], vdd)
    underflow = measure.logic_level(figures["underflow_level"], vdd)
    power = measure.average_power_uw(-figures["supply_current"], vdd)

    print(f"code = {code}")
    print(f"underflow = {underflow}")
    print(f"trim_word = {word}")
    print(f"code_error_codes = {measure.code_error_codes(code)}")
    print(f"code_error_pct = {measure.code_error_pct(code):.4g}")
    print(f"power_uw = {power:.4g}")

    conditions = own_conditions(os.environ.get("SIGNOFF_CORNER", "tt"), vdd,
                                float(os.environ.get("SIGNOFF_TEMP", "27")))
    if model_applies(test_step, charge, timing, os.environ.get("SIGNOFF_SEED"),
                     bool(os.environ.get("SIGNOFF_TRIM_WORD")), conditions):
        model_code, gap = model_gap(header, netlist, workdir, vdd, word, code)
        print(f"model_code = {model_code:.4g}")
        print(f"model_gap_codes = {gap:.4g}")
    return 0


if __name__ == "__main__":
    measure.run_command(main, "channel", (KeyError, ValueError))
