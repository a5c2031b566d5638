#!/usr/bin/env python3
import bisect
import math
import os
import re
import sys

CODE_BITS = 15
CODE_LEVEL = 0.5       # the counter's output bridges drive 0 and 1 V, whatever VDD
CODE_HIGH = 1.0
CODE_MARGIN = 0.1      # a code bit further than this from 0 V and 1 V was never driven
PHASE = 60e-9          # INT and BIT are read this long after each CLK rise, once the DAC has moved
DECISION_BAND = 10e-3  # decisions closer than this to VREF are not judged
HEADROOM = 0.3         # the cascoded sink and source need this much from either rail
COLUMNS = ("time", "v(clk)", "v(bit)", "v(vdd)", "v(xchannel.int)", "v(xchannel.vref)")

# sensor and reference of the segment deck
SENSOR_R0 = 20e3
SENSOR_TC1 = 1.5e-3
NOMINAL_TEMP = 27.0
RESISTANCE_TOLERANCE = 1e-4  # relative, a step of 0.0001 in x
TEST_LEVEL_TOLERANCE = 0.02  # V
DESELECTED_LEAKAGE_UA = 0.01  # the select switches' leakage limit
RIPPLE_DISTURBED_MV = (60.0, 80.0)  # 50 mV p-p of sine plus the 20 mV step at each CLK edge
RIPPLE_CLEAN_MV = 5.0  # on the filtered VDD probe of the deck
SPAN_TOLERANCE = 0.1e-6  # meas reports the first time point at or after its 'to'
WINDOW_MEASURES = ("supply_average", "sensor_average", "reference_average", "bias_source_average",
                   "bias_leak_average", "sensor_drop_average", "reference_drop_average", "supply_swing")
CONDITIONS = ("x", "cycles", "release", "temperature", "supply", "idd", "sensor_current", "reference_current",
              "bias_current", "sensor_resistance", "reference_resistance", "test_zero_low", "test_zero_high",
              "test_gain_low", "test_gain_high", "ripple_mv", "strobe")
REQUESTS = ("x", "test_zero", "test_gain", "ripple", "cycles", "release", "vdd", "temp")

CONDITION_LINE = re.compile(r'^"?condition\s+(\w+):\s+(\S+?)"?\s*$')
WINDOW_LINE = re.compile(r'^"?window:\s+(.*?)"?\s*$')
SPAN_LINE = re.compile(r"^(\w+)\s*=\s*\S+\s+from=\s*(\S+)\s+to=\s*(\S+)\s*$")

# FAILURES IN AN NGSPICE LOG
# ngspice -b exits 0 after errors in .control, so the log itself is searched. ngspice 45 prints
# "Error: measure NAME ..." and " meas ... failed!" for a failed meas, "Error: RHS ... invalid" for a
# failed let, "Warning from checkvalid: vector X is not available ..." or "Error: no such vector"
# for an unknown vector, and "Error: &X: no such variable." for an echo of a vector never set.
# Other lines are accepted, among them "Reducing trtol to 1 for xspice 'A' devices", the kit's
# "option SCALE: Scale is set to 1e-06 ..." and "Note: Compatibility modes selected".
FAILURE_LINE = re.compile(r"^\s*error\b|\bfailed!|^\s*warning from checkvalid|simulation\(s\) aborted"
                          r"|timestep too small|singular matrix", re.IGNORECASE)
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[fpnumkgt])?[a-z]*$", re.IGNORECASE)
SCALES = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "mil": 25.4e-6,
          "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class RunError(Exception):
    pass


def law(x):
    return 8.0 * x / (1.0 + x)


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise RunError(f"{what} is garbled: {text!r}")
    if not math.isfinite(value):
        raise RunError(f"{what} is not finite: {text!r}")
    return value


def log_failures(lines):
    return [line.strip() for line in lines if FAILURE_LINE.search(line)]


def check_log(lines):
    failures = log_failures(lines)
    if failures:
        more = f" (and {len(failures) - 1} more)" if len(failures) > 1 else ""
        raise RunError(f"ngspice reports a failure: {failures[0]}{more}")


def spice_number(text):
    """A plain SPICE number with its scale, or None for an expression."""
    match = SPICE_NUMBER.match(text.strip())
    if not match:
        return None
    scale = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALES[scale]


def requested(deck):
    """Parameters and temperature that a deck asks for. ngspice keeps the last .param of a name,
    and so does this."""
    values = {}
    for line in deck.splitlines():
        fields = line.split(None, 1)
        if not fields:
            continue
        keyword = fields[0].lower()
        rest = fields[1] if len(fields) > 1 else ""
        if keyword == ".temp":
            values["temp"] = spice_number(rest)
        elif keyword == ".param":
            for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)", rest):
                values[name.lower()] = spice_number(value)
    return values


def decode(levels, threshold):
    if len(levels) != CODE_BITS:
        raise RunError(f"the window has {len(levels)} code bits, not {CODE_BITS}")
    bits = [1 if level > threshold else 0 for level in levels]
    code = sum(bit << position for position, bit in enumerate(bits))
    if bits[-1]:
        code -= 1 << CODE_BITS
    return code


# LOG OF A SEGMENT
def read_log(lines):
    lines = list(lines)
    check_log(lines)
    conditions, levels, spans = {}, None, {}
    for line in lines:
        line = line.strip()
        match = CONDITION_LINE.match(line)
        if match:
            if match.group(1) in conditions:
                raise RunError(f"{match.group(1)} is printed twice")
            conditions[match.group(1)] = number(match.group(2), match.group(1))
            continue
        match = WINDOW_LINE.match(line)
        if match:
            if levels is not None:
                raise RunError("the window is printed twice")
            levels = [number(item, "a code bit") for item in match.group(1).split()]
            continue
        match = SPAN_LINE.match(line)
        if match:
            spans[match.group(1)] = (number(match.group(2), f"{match.group(1)} from"),
                                     number(match.group(3), f"{match.group(1)} to"))
    for name in CONDITIONS:
        if name not in conditions:
            raise RunError(f"the run printed no {name}")
    if levels is None:
        raise RunError("the run printed no window")
    if len(levels) != CODE_BITS:
        raise RunError(f"the window has {len(levels)} code bits, not {CODE_BITS}")
    for bit, level in enumerate(levels):
        if min(abs(level), abs(level - CODE_HIGH)) > CODE_MARGIN:
            raise RunError(f"code bit {bit} sits at {level:.4g} V, neither 0 nor {CODE_HIGH:g} V")
    check_spans(spans, conditions)
    return conditions, levels


def check_spans(spans, conditions):
    """Every average and swing must cover the window, since meas clips a span at the end of the run
    and an average from past the end is 0 without an error."""
    start = conditions["release"] + 1e-6
    end = conditions["release"] + conditions["cycles"] * 1e-6
    for name in WINDOW_MEASURES:
        if name not in spans:
            raise RunError(f"the run printed no {name} over the window")
        begin, finish = spans[name]
        if abs(begin - start) > SPAN_TOLERANCE or abs(finish - end) > SPAN_TOLERANCE:
            raise RunError(f"{name} spans {begin:.4g} to {finish:.4g} s, not the window {start:.4g} to {end:.4g} s")


# RUN AGAINST ITS REQUEST
def check_request(conditions, request):
    """The echoes of a run against the parameters its deck asked for."""
    asked = {}
    for name in REQUESTS:
        if request.get(name) is None:
            raise RunError(f"the deck sets no plain value of {name}")
        asked[name] = request[name]
    vdd, temp, x = asked["vdd"], asked["temp"], asked["x"]

    # parameters echoed
    if abs(conditions["x"] - x) > 1e-9:
        raise RunError(f"the run echoes x = {conditions['x']}, not the {x} asked")
    if round(conditions["cycles"]) != round(asked["cycles"]):
        raise RunError(f"the run echoes {conditions['cycles']} cycles, not the {asked['cycles']} asked")
    if abs(conditions["release"] - asked["release"]) > 1e-10:
        raise RunError(f"the run echoes a release at {conditions['release']} s, not the {asked['release']} s asked")
    if abs(conditions["temperature"] - temp) > 0.01:
        raise RunError(f"the run echoes {conditions['temperature']} C, not the {temp} C asked")

    # sensor and reference as simulated
    factor = 1 + SENSOR_TC1 * (temp - NOMINAL_TEMP)
    for name, nominal in (("sensor", SENSOR_R0 * (1 + x)), ("reference", SENSOR_R0)):
        value = conditions[f"{name}_resistance"]
        if abs(value / (nominal * factor) - 1) > RESISTANCE_TOLERANCE:
            raise RunError(f"the {name} resistor simulates as {value:.6g} ohm, not {nominal * factor:.6g} ohm")

    # test pins
    for pin in ("test_zero", "test_gain"):
        if asked[pin] not in (0, 1):
            raise RunError(f"{pin} is asked as {asked[pin]}, not 0 or 1")
        level = vdd * asked[pin]
        for edge in ("low", "high"):
            value = conditions[f"{pin}_{edge}"]
            if abs(value - level) > TEST_LEVEL_TOLERANCE:
                raise RunError(f"{pin.upper()} reaches {value:.4g} V over the window, not {level:.4g} V")

    # supply
    swing = conditions["ripple_mv"]
    if asked["ripple"] == 1:
        if not RIPPLE_DISTURBED_MV[0] <= swing <= RIPPLE_DISTURBED_MV[1]:
            raise RunError(f"a disturbed run has {swing:.1f} mV p-p on VDD, not about 70 mV")
    elif asked["ripple"] == 0:
        if not swing < RIPPLE_CLEAN_MV:
            raise RunError(f"a clean run has {swing:.1f} mV p-p on VDD")
        check_supply(conditions["supply"], vdd)
    else:
        raise RunError(f"ripple is asked as {asked['ripple']}, not 0 or 1")

    # supply current against the excitation it includes
    # An external pair that a TEST pin deselects carries only the leakage of its select switches,
    # of either sign.
    external = (conditions["sensor_current"], conditions["reference_current"])
    excitation = sum(external) + conditions["bias_current"]
    if asked["test_zero"] or asked["test_gain"]:
        if max(abs(current) for current in external) > DESELECTED_LEAKAGE_UA or conditions["bias_current"] <= 0:
            raise RunError(f"with the external pair deselected the excitation currents are "
                           f"{external[0]:.4g}, {external[1]:.4g} and {conditions['bias_current']:.4g} uA")
    elif min(*external, conditions["bias_current"]) <= 0:
        raise RunError(f"the excitation currents are {external[0]:.4g}, {external[1]:.4g} and "
                       f"{conditions['bias_current']:.4g} uA")
    if not conditions["idd"] > excitation:
        raise RunError(f"the supply current {conditions['idd']:.4g} uA is no more than the "
                       f"{excitation:.4g} uA of excitation it includes")

    # strobe after the window
    window_end = asked["release"] + asked["cycles"] * 1e-6
    if not window_end <= conditions["strobe"] <= window_end + 0.2e-6:
        raise RunError(f"VALID rises at {conditions['strobe']:.4g} s, not within 0.2 us after the window "
                       f"ends at {window_end:.4g} s")
    return asked


def read_samples(lines):
    """Columns of wrdata with one time scale and the vector names on its first line."""
    lines = iter(lines)
    names = next(lines, "").split()
    if tuple(names) != COLUMNS:
        raise RunError(f"samples have columns {names}, not {list(COLUMNS)}")
    columns = [[] for _ in names]
    for row, line in enumerate(lines, start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise RunError(f"sample line {row} has {len(fields)} fields, not {len(names)}")
        for column, field in zip(columns, fields):
            column.append(number(field, f"sample line {row}"))
    time = columns[0]
    if len(time) < 2 or any(later < earlier for earlier, later in zip(time, time[1:])):
        raise RunError("sample times are missing or out of order")
    return dict(zip(("time", "clk", "bit", "vdd", "int", "vref"), columns))


def value_at(samples, name, when):
    time = samples["time"]
    if not time[0] <= when <= time[-1]:
        raise RunError(f"{name} is asked for at {when:.4g} s, outside the run")
    index = bisect.bisect_left(time, when)
    if time[index] == when:
        return samples[name][index]
    start, end = time[index - 1], time[index]
    share = (when - start) / (end - start)
    return samples[name][index - 1] + share * (samples[name][index] - samples[name][index - 1])


def clock_rises(samples):
    rises = []
    time, clk, vdd = samples["time"], samples["clk"], samples["vdd"]
    # CLK is taken against half of VDD, which droops on each edge, so the difference is what crosses.
    before = clk[0] - 0.5 * vdd[0]
    for index in range(1, len(time)):
        after = clk[index] - 0.5 * vdd[index]
        if before < 0 <= after:
            share = -before / (after - before)
            rises.append(time[index - 1] + share * (time[index] - time[index - 1]))
        before = after
    return rises


# FIGURES OF A SEGMENT
def window_density(code, cycles, start, end, packet):
    """Over N cycles from reset, C (V_end - V_start) = Idiff N T - Q (N1 - N0), so
    Idiff / Ir = (N1 - N0) / N + (V_end - V_start) / (N P) with the packet P = Q / C."""
    if packet <= 0:
        raise RunError(f"the packet is {packet:.4g} V, so sink and source act the wrong way")
    return code / cycles + (end - start) / (cycles * packet)


def segment_figures(conditions, levels, samples):
    """Density of one segment from reset as its count plus its integrator residue. The packet is
    half the difference between the mean INT step of a source cycle and of a sink cycle."""
    cycles = int(round(conditions["cycles"]))
    if cycles < 2:
        raise RunError(f"{cycles} cycles is no window")
    rises = clock_rises(samples)
    release = conditions["release"]
    first = bisect.bisect_left(rises, release - 0.1e-6)
    if first >= len(rises) or abs(rises[first] - release) > 0.1e-6:
        raise RunError(f"no CLK rise at the release of reset ({release:.4g} s)")
    if first + cycles >= len(rises):
        raise RunError(f"the run holds {len(rises) - first - 1} cycles after reset, not {cycles}")
    window = rises[first:first + cycles + 1]

    supply = [value_at(samples, "vdd", when + PHASE) for when in window]
    integrator = [value_at(samples, "int", when + PHASE) for when in window]
    bits = [value_at(samples, "bit", when + PHASE) > 0.5 * level for when, level in zip(window, supply)]

    # count against the counter's code
    code = decode(levels, CODE_LEVEL)
    ones = sum(bits[:cycles])
    if code != 2 * ones - cycles:
        raise RunError(f"the counter's code {code} disagrees with the {2 * ones - cycles} of BIT")

    # packet from the INT steps
    steps = {True: [], False: []}
    for index in range(cycles):
        steps[bits[index]].append(integrator[index + 1] - integrator[index])
    if not steps[True] or not steps[False]:
        raise RunError("every cycle took one DAC half, so no packet can be measured")
    packet = 0.5 * (sum(steps[False]) / len(steps[False]) - sum(steps[True]) / len(steps[True]))
    estimate = window_density(code, cycles, integrator[0], integrator[-1], packet)

    # decisions against the sign of INT - VREF at each CLK rise
    errors = 0
    for when, bit in zip(window, bits):
        difference = value_at(samples, "int", when) - value_at(samples, "vref", when)
        if abs(difference) > DECISION_BAND and (difference > 0) != bit:
            errors += 1

    # headroom of INT over the window
    low = high = math.inf
    time = samples["time"]
    for index in range(bisect.bisect_left(time, window[0] + PHASE), bisect.bisect_right(time, window[-1] + PHASE)):
        low = min(low, samples["int"][index] - HEADROOM)
        high = min(high, samples["vdd"][index] - HEADROOM - samples["int"][index])

    return {
        "x": conditions["x"],
        "cycles": cycles,
        "code": code,
        "raw": code / cycles,
        "density": estimate,
        "packet": packet,
        "errors": errors,
        "headroom_low_mv": 1000.0 * low,
        "headroom_high_mv": 1000.0 * high,
        "start_offset_mv": 1000.0 * (value_at(samples, "int", window[0]) - value_at(samples, "vref", window[0])),
        "supply": conditions["supply"],
        "temperature": conditions["temperature"],
        "idd": conditions.get("idd"),
        "release_us": 1e6 * release,
    }


def read_segment(folder, request):
    """Figures of a segment run in folder, once its echoes agree with the request of its deck."""
    try:
        with open(os.path.join(folder, "run.log")) as handle:
            conditions, levels = read_log(handle)
        asked = check_request(conditions, request)
        with open(os.path.join(folder, "segment.txt")) as handle:
            samples = read_samples(handle)
        segment = segment_figures(conditions, levels, samples)
    except (OSError, RunError) as error:
        raise RunError(f"{folder}: {error}")
    segment.update(ripple=asked["ripple"], ripple_mv=conditions["ripple_mv"],
                   excitation=conditions["sensor_current"] + conditions["reference_current"]
                   + conditions["bias_current"])
    return segment


def check_supply(supply, vdd):
    """The supply at the channel's pin sits a few mV under the source, behind 10 ohm."""
    if not 0 <= vdd - supply < 0.01:
        raise RunError(f"a segment ran at {supply} V, not {vdd} V")


def check_conditions(segment, vdd, temp):
    """Supply and temperature of a segment against its corner. The supply level is judged on clean
    runs alone, because under ripple the value at one instant follows the phase of the sine."""
    if abs(segment["temperature"] - temp) > 0.01:
        raise RunError(f"a segment ran at {segment['temperature']} C, not {temp} C")
    if segment.get("ripple") not in (0, 1):
        raise RunError("the segment carries no ripple flag")
    if segment["ripple"] == 0:
        check_supply(segment["supply"], vdd)


def segment_summary(name, segment):
    cost = ""
    if "cpu_seconds" in segment:
        simulated = segment["release_us"] + segment["cycles"]
        cost = f", {segment['cpu_seconds']:.0f} s of CPU ({segment['cpu_seconds'] / simulated:.2f} s a cycle)"
    return (f"segment {name}: x {segment['x']:+.3f}, {segment['supply']:.4f} V, {segment['temperature']:.1f} C, "
            f"VDD {segment['ripple_mv']:.1f} mV p-p, idd {segment['idd']:.2f} uA "
            f"({segment['excitation']:.2f} uA excitation), "
            f"code {segment['code']}, density {256 * segment['density']:.3f} of 256, "
            f"packet {1000 * segment['packet']:.1f} mV, wrong decisions {segment['errors']}, "
            f"headroom {segment['headroom_low_mv']:.0f} and {segment['headroom_high_mv']:.0f} mV, "
            f"INT - VREF at release {segment['start_offset_mv']:.1f} mV{cost}")


# FIGURES OF A PROCEDURE
def common_figures(segments):
    """Worst decisions and headroom of every segment, so a single bad one shows."""
    values = list(segments.values())
    return [
        ("wrong_decisions", float(sum(segment["errors"] for segment in values))),
        ("int_headroom", min(min(segment["headroom_low_mv"], segment["headroom_high_mv"]) for segment in values)),
    ]


def procedure_figures(segments):
    """Density errors on the zero stored from the pair straight and crossed."""
    for name in ("zero", "crossed", "minus", "middle", "plus"):
        if name not in segments:
            raise RunError(f"the {name} segment is missing")
    zero = 0.5 * (segments["zero"]["density"] + segments["crossed"]["density"])
    raw_zero = 0.5 * (segments["zero"]["raw"] + segments["crossed"]["raw"])
    figures = [("zero", 256.0 * zero), ("raw_zero", 256.0 * raw_zero)]
    for name in ("minus", "middle", "plus"):
        segment = segments[name]
        expected = law(segment["x"])
        figures.append(("density_error", 256.0 * abs(segment["density"] - zero - expected)))
        figures.append(("raw_error", 256.0 * abs(segment["raw"] - raw_zero - expected)))
    return figures + common_figures(segments)


def supply_figures(segments):
    segment = segments.get("supply")
    if segment is None:
        raise RunError("the supply segment is missing")
    if segment["idd"] is None:
        raise RunError("the run printed no supply current")
    return [("idd", segment["idd"])] + common_figures(segments)


def ripple_figures(segments):
    for name in ("clean", "disturbed"):
        if name not in segments:
            raise RunError(f"the {name} segment is missing")
    clean, disturbed = segments["clean"], segments["disturbed"]
    if clean["x"] != disturbed["x"]:
        raise RunError("the clean and disturbed segments read different sensors")
    return [
        ("count_shift", 256.0 * abs(disturbed["density"] - clean["density"])),
        ("raw_shift", 256.0 * abs(disturbed["raw"] - clean["raw"])),
        ("density_clean", 256.0 * clean["density"]),
        ("density_disturbed", 256.0 * disturbed["density"]),
    ] + common_figures(segments)


def main(arguments):
    """Figures of one segment deck run by signoff, for the quick looks."""
    folder = arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        # signoff writes its deck as run.sp, the channel bench as segment.spice
        for name in ("run.sp", "segment.spice"):
            if os.path.exists(os.path.join(folder, name)):
                with open(os.path.join(folder, name)) as handle:
                    request = requested(handle.read())
                break
        else:
            raise RunError(f"{folder} holds no segment deck")
        segment = read_segment(folder, request)
    except (OSError, RunError) as error:
        print(f"density: {error}", file=sys.stderr)
        return 1
    print(segment_summary("typ", segment))
    for name, value in (("density", 256.0 * segment["density"]), ("raw", 256.0 * segment["raw"]),
                        ("law", 256.0 * law(segment["x"])), ("wrong_decisions", float(segment["errors"])),
                        ("int_headroom", min(segment["headroom_low_mv"], segment["headroom_high_mv"]))):
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
