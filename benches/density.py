#!/usr/bin/env python3
import bisect
import math
import os
import re
import sys

CODE_BITS = 15
CODE_LEVEL = 0.5       # the counter's output bridges drive 0 and 1 V, whatever VDD
PHASE = 60e-9          # INT and BIT are read this long after each CLK rise, once the DAC has moved
DECISION_BAND = 10e-3  # decisions closer than this to VREF are not judged
HEADROOM = 0.3         # the cascoded sink and source need this much from either rail
COLUMNS = ("time", "v(clk)", "v(bit)", "v(vdd)", "v(xchannel.int)", "v(xchannel.vref)")

CONDITION_LINE = re.compile(r'^"?condition\s+(\w+):\s+(\S+?)"?\s*$')
WINDOW_LINE = re.compile(r'^"?window:\s+(.*?)"?\s*$')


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
    conditions, levels = {}, None
    for line in lines:
        line = line.strip()
        match = CONDITION_LINE.match(line)
        if match:
            conditions[match.group(1)] = number(match.group(2), match.group(1))
            continue
        match = WINDOW_LINE.match(line)
        if match:
            if levels is not None:
                raise RunError("the window is printed twice")
            levels = [number(item, "a code bit") for item in match.group(1).split()]
    for name in ("x", "cycles", "release", "temperature", "supply"):
        if name not in conditions:
            raise RunError(f"the run printed no {name}")
    if levels is None:
        raise RunError("the run printed no window")
    if len(levels) != CODE_BITS:
        raise RunError(f"the window has {len(levels)} code bits, not {CODE_BITS}")
    return conditions, levels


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


def read_segment(folder):
    try:
        with open(os.path.join(folder, "run.log")) as handle:
            conditions, levels = read_log(handle)
        with open(os.path.join(folder, "segment.txt")) as handle:
            samples = read_samples(handle)
    except OSError as error:
        raise RunError(f"{folder}: {error}")
    return segment_figures(conditions, levels, samples)


def check_conditions(segment, vdd, temp):
    """The supply at the channel's pin sits a few mV under the source, behind 10 ohm."""
    if abs(segment["temperature"] - temp) > 0.01:
        raise RunError(f"a segment ran at {segment['temperature']} C, not {temp} C")
    if not 0 <= vdd - segment["supply"] < 0.01:
        raise RunError(f"a segment ran at {segment['supply']} V, not {vdd} V")


def segment_summary(name, segment):
    cost = ""
    if "cpu_seconds" in segment:
        simulated = segment["release_us"] + segment["cycles"]
        cost = f", {segment['cpu_seconds']:.0f} s of CPU ({segment['cpu_seconds'] / simulated:.2f} s a cycle)"
    return (f"segment {name}: x {segment['x']:+.3f}, {segment['supply']:.4f} V, {segment['temperature']:.1f} C, "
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
        segment = read_segment(folder)
    except RunError as error:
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
