#!/usr/bin/env python3
import os
import re
import sys

WINDOW = 256
CODE_BITS = 15
SEGMENTS = ("zero", "crossed", "sensor")
RIPPLE_SEGMENTS = ("clean", "disturbed")

WINDOW_LINE = re.compile(r'^"?window\s+(\d+):\s+(.*?)"?\s*$')
SEGMENT_LINE = re.compile(r'^"?segment\s+(\d+):\s+(.*?)"?\s*$')
VALUE_LINE = re.compile(r'^"?(sensor x|cycles):\s+(\S+?)"?\s*$')


class RunError(Exception):
    pass


def law(x):
    return 8.0 * x / (1.0 + x)


def numbers(text, what):
    try:
        return [float(item) for item in text.split()]
    except ValueError as error:
        raise RunError(f"{what} is garbled: {error}")


def decode(levels, threshold):
    if len(levels) != CODE_BITS:
        raise RunError(f"a window has {len(levels)} code bits, not {CODE_BITS}")
    bits = [1 if level > threshold else 0 for level in levels]
    code = sum(bit << position for position, bit in enumerate(bits))
    if bits[-1]:
        code -= 1 << CODE_BITS
    return code


def read_log(lines):
    windows, segments, values = {}, {}, {}
    for line in lines:
        line = line.strip()
        for pattern, table, what in ((WINDOW_LINE, windows, "window"), (SEGMENT_LINE, segments, "segment")):
            match = pattern.match(line)
            if match:
                index = int(match.group(1))
                if index in table:
                    raise RunError(f"{what} {index} is printed twice")
                table[index] = numbers(match.group(2), f"{what} {index}")
                break
        match = VALUE_LINE.match(line)
        if match:
            values[match.group(1)] = numbers(match.group(2), match.group(1))[0]
    for name in ("sensor x", "cycles"):
        if name not in values:
            raise RunError(f"the run printed no {name}")
    return windows, segments, values["sensor x"], int(round(values["cycles"]))


def densities(windows, cycles, segments=SEGMENTS, threshold=0.5):
    if cycles <= 0 or cycles % WINDOW:
        raise RunError(f"{cycles} cycles is no whole number of {WINDOW}-cycle windows")
    per_segment = cycles // WINDOW
    expected = list(range(1, len(segments) * per_segment + 1))
    if sorted(windows) != expected:
        raise RunError(f"windows {sorted(windows)} printed, {expected} expected")
    result = {}
    for number, segment in enumerate(segments):
        first = number * per_segment + 1
        count = sum(decode(windows[index], threshold) for index in range(first, first + per_segment))
        result[segment] = count / cycles
    return result


def integrator_figures(segments, count):
    if sorted(segments) != list(range(count)):
        raise RunError(f"segments {sorted(segments)} printed, 0 to {count - 1} expected")
    for index, values in segments.items():
        if len(values) != 3:
            raise RunError(f"segment {index} has {len(values)} values, not 3")
    start = max(abs(values[0]) for values in segments.values())
    headroom = min(min(values[1], values[2]) for values in segments.values())
    return {"int_start_mv": 1000.0 * start, "int_headroom_mv": 1000.0 * headroom}


def report(windows, segments, x, cycles):
    density = densities(windows, cycles)
    zero = 0.5 * (density["zero"] + density["crossed"])
    corrected = density["sensor"] - zero
    figures = {
        "density_error": 256.0 * abs(corrected - law(x)),
        "density_zero": 256.0 * density["zero"],
        "density_crossed": 256.0 * density["crossed"],
        "density_sensor": 256.0 * density["sensor"],
        "density_corrected": 256.0 * corrected,
        "density_law": 256.0 * law(x),
    }
    figures.update(integrator_figures(segments, len(SEGMENTS)))
    return figures


def ripple_report(windows, segments, x, cycles):
    density = densities(windows, cycles, RIPPLE_SEGMENTS)
    figures = {
        "count_shift": 256.0 * abs(density["disturbed"] - density["clean"]),
        "density_clean": 256.0 * density["clean"],
        "density_disturbed": 256.0 * density["disturbed"],
        "density_law": 256.0 * law(x),
    }
    figures.update(integrator_figures(segments, len(RIPPLE_SEGMENTS)))
    return figures


def main(arguments):
    if len(arguments) < 2 or arguments[1] not in ("channel", "ripple"):
        print("usage: density.py channel|ripple [RUN_FOLDER]", file=sys.stderr)
        return 2
    folder = arguments[2] if len(arguments) > 2 else os.environ.get("SIGNOFF_DIR", ".")
    figures_of = report if arguments[1] == "channel" else ripple_report
    try:
        with open(os.path.join(folder, "run.log")) as log:
            figures = figures_of(*read_log(log))
    except (OSError, RunError) as error:
        print(f"density: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
