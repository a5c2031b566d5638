#!/usr/bin/env python3
import argparse
import concurrent.futures
import math
import os
import re
import resource
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import channel  # noqa: E402
import decks  # noqa: E402
import density  # noqa: E402

BENCHES = os.path.join(decks.ROOT, "benches")
MODEL_SOURCES = [os.path.join(decks.ROOT, path) for path in (
    "model/model_bench.sv", "model/woomet_model.sv", "model/current_noise.sv", "rtl/window_counter.sv")]

SEGMENT_CYCLES = 128
PRODUCT_WINDOW = 8192
POINTS = (-0.05, 0.0, 0.05)                          # fit points of R_IN, COPY_GAIN and FLIP
# +10% lies past the fit points and inside the usable range at ss (-9% to +11%), where the
# fitted input law and DAC are extrapolated furthest.
EXTRA_POINT = 0.10
RECORD_WINDOWS = 64
GAIN_LAW = 8.0 * (1.0 / 25.0) / (1.0 + 1.0 / 25.0)  # 26:25 units
STEP = 0.25                                          # INT step of the conductance fits, V
FLICKER_BAND = 10e3                                  # the noise fit stops below the input pole
RAMP_STEP = 1e-5                                     # 0.001% of x
RAMP_SIDE = 40                                       # steps either side of D = 0

# Every parameter that the fit gives the model bench, which refuses to run without one.
FITTED = (
    "TEMPERATURE", "VDD", "V_SENSE", "V_REFERENCE", "R_IN", "R_SELECT", "COPY_GAIN", "FLIP",
    "R_ZERO_SENSE", "R_ZERO_REFERENCE", "R_CROSS_SENSE", "R_CROSS_REFERENCE", "R_GAIN_SENSE",
    "R_GAIN_REFERENCE", "SINK_RATIO", "SOURCE_RATIO", "G_SINK", "G_SOURCE", "G_OUT", "C_INT",
    "Q_TRANSITION", "V_THRESHOLD", "V_RESET", "NOISE_WHITE", "NOISE_FLICKER")
SILENT = {"NOISE_WHITE": 0.0, "NOISE_FLICKER": 0.0}

# The fit decks: template and parameters.
FITS = {
    "core": ("model_core.spice", {}),
    "integrator": ("model_integrator.spice", {}),
    "kickback": ("kickback.spice", {}),
    "noise_sink": ("model_noise.spice", {"sinking": 1}),
    "noise_source": ("model_noise.spice", {"sinking": 0}),
}
CORE_FIGURES = (
    "supply", "temperature", "vref", "vrst", "is_zero", "iref_zero", "idiff_zero", "xs_zero", "xr_zero",
    "select_sense", "select_reference", "is_minus", "idiff_minus", "xs_minus", "is_plus", "idiff_plus",
    "xs_plus", "idle_down", "idle_up", "sink_down", "sink_zero", "sink_up", "source_down", "source_zero",
    "source_up", "is_pair_zero", "iref_pair_zero", "is_pair_cross", "iref_pair_cross", "is_pair_gain",
    "iref_pair_gain")

VALUE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
NOISE_LINE = re.compile(r"^\s*noise f=(\S+) density=(\S+)\s*$")
FAILURE_LINE = re.compile(r"^\s*error\b|simulation\(s\) aborted|timestep too small|singular matrix",
                          re.IGNORECASE)
SEGMENT_LINE = re.compile(r"^segment x=(\S+) code=(\S+) start=(\S+) end=(\S+) packet=(\S+) density=(\S+)$")
STORED_LINE = re.compile(r"^stored straight=(\S+) crossed=(\S+) gain=(\S+)$")
READING_LINE = re.compile(r"^reading x=(\S+) code=(\S+)$")
WINDOW_LINE = re.compile(r"^window x=(\S+) code=(\S+)$")


class ModelError(Exception):
    pass


def number(text, what):
    try:
        return density.number(text, what)
    except density.RunError as error:
        raise ModelError(str(error))


# LOGS OF THE FIT DECKS
def read_values(lines, names):
    """Figures that a deck prints as name = value, each exactly once."""
    values = {}
    for line in lines:
        if FAILURE_LINE.search(line):
            raise ModelError(f"ngspice reports a failure: {line.strip()}")
        match = VALUE_LINE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in values:
                raise ModelError(f"{match.group(1)} is printed twice")
            values[match.group(1)] = number(match.group(2), match.group(1))
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"the deck printed no {', '.join(missing)}")
    return values


def read_noise(lines):
    spectrum = []
    for line in lines:
        if FAILURE_LINE.search(line):
            raise ModelError(f"ngspice reports a failure: {line.strip()}")
        match = NOISE_LINE.match(line.strip().strip('"'))
        if match:
            spectrum.append((number(match.group(1), "a noise frequency"),
                             number(match.group(2), "a noise density")))
    if len(spectrum) < 4:
        raise ModelError(f"the noise run printed {len(spectrum)} points, too few for a fit")
    return spectrum


# FIT
def fit_core(core):
    """Parameters of the input law, the subtraction, the DAC and the pairs from the DC points."""
    span = core["is_plus"] - core["is_minus"]
    if span == 0:
        raise ModelError("the sensor current does not move with x")
    r_in = (core["xs_plus"] - core["xs_minus"]) / span
    v_sense = core["xs_zero"] - r_in * core["is_zero"]
    v_reference = core["xr_zero"] - r_in * core["iref_zero"]
    copy_gain = -(core["idiff_plus"] - core["idiff_minus"]) / span
    flip = (core["idiff_zero"] / copy_gain + core["is_zero"]) / core["iref_zero"]
    iref = core["iref_zero"]

    def sink(level):
        return core[f"idle_{level}"] - core[f"sink_{level}"]

    def source(level):
        return core[f"source_{level}"] - core[f"idle_{level}"]

    def pair(current, drop):
        if current <= 0:
            raise ModelError("a pair carries no current")
        return drop / current - r_in

    drop_sense, drop_reference = core["supply"] - v_sense, core["supply"] - v_reference
    return {
        "VDD": core["supply"],
        "TEMPERATURE": core["temperature"],
        "V_SENSE": v_sense,
        "V_REFERENCE": v_reference,
        "R_IN": r_in,
        "R_SELECT": 0.5 * (core["select_sense"] / core["is_zero"] + core["select_reference"] / iref),
        "COPY_GAIN": copy_gain,
        "FLIP": flip,
        "SINK_RATIO": 8.0 * (core["idiff_zero"] - core["sink_zero"]) / iref,
        "SOURCE_RATIO": 8.0 * (core["source_zero"] - core["idiff_zero"]) / iref,
        "G_SINK": (sink("up") - sink("down")) / (2 * STEP),
        "G_SOURCE": -(source("up") - source("down")) / (2 * STEP),
        "G_OUT": -(core["idle_up"] - core["idle_down"]) / (2 * STEP),
        "V_THRESHOLD": core["vref"],
        "V_RESET": core["vrst"],
        "R_ZERO_SENSE": pair(core["is_pair_zero"], drop_sense),
        "R_ZERO_REFERENCE": pair(core["iref_pair_zero"], drop_reference),
        "R_CROSS_SENSE": pair(core["is_pair_cross"], drop_sense),
        "R_CROSS_REFERENCE": pair(core["iref_pair_cross"], drop_reference),
        "R_GAIN_SENSE": pair(core["is_pair_gain"], drop_sense),
        "R_GAIN_REFERENCE": pair(core["iref_pair_gain"], drop_reference),
    }


def fit_noise(spectrum_sink, spectrum_source):
    """S(f) = white + flicker/f by least squares on the relative error, below FLICKER_BAND. The loop
    has the sink on INT in some cycles and the source in others, so the two spectra are averaged."""
    if [f for f, _ in spectrum_sink] != [f for f, _ in spectrum_source]:
        raise ModelError("the two noise runs have different frequencies")
    points = [(f, 0.5 * (a * a + b * b)) for (f, a), (_, b) in zip(spectrum_sink, spectrum_source)
              if f <= FLICKER_BAND]
    if len(points) < 4:
        raise ModelError("too few noise points below the input pole")
    # weighted normal equations for the basis (1, 1/f), weights 1/S^2
    s11 = s12 = s22 = t1 = t2 = 0.0
    for f, power in points:
        weight = 1.0 / (power * power)
        s11 += weight
        s12 += weight / f
        s22 += weight / (f * f)
        t1 += weight * power
        t2 += weight * power / f
    determinant = s11 * s22 - s12 * s12
    if determinant == 0:
        raise ModelError("the noise fit is singular")
    white = (t1 * s22 - t2 * s12) / determinant
    flicker = (s11 * t2 - s12 * t1) / determinant
    if white <= 0 or flicker < 0:
        raise ModelError(f"the noise fit is unphysical: white {white:.3g}, flicker {flicker:.3g}")
    return {"NOISE_WHITE": white, "NOISE_FLICKER": flicker}


def fit(logs):
    parameters = fit_core(read_values(logs["core"], CORE_FIGURES))
    parameters["C_INT"] = read_values(logs["integrator"], ("c_int",))["c_int"]
    parameters["Q_TRANSITION"] = 1e-15 * read_values(logs["kickback"], ("transition_charge",))["transition_charge"]
    parameters.update(fit_noise(read_noise(logs["noise_sink"]), read_noise(logs["noise_source"])))
    if parameters["C_INT"] <= 0:
        raise ModelError(f"the integrator reads {parameters['C_INT']:.3g} F")
    return parameters


# MODEL RUNS
def check_parameters(parameters):
    missing = [name for name in FITTED if name not in parameters]
    unknown = sorted(name for name in parameters if name not in FITTED)
    if missing or unknown:
        problems = []
        if missing:
            problems.append(f"missing {', '.join(missing)}")
        if unknown:
            problems.append(f"unknown {', '.join(unknown)}")
        raise ModelError(f"the model's parameters are wrong: {'; '.join(problems)}")


def compile_model(folder, parameters, window, label="model"):
    check_parameters(parameters)
    os.makedirs(folder, exist_ok=True)
    target = os.path.join(folder, f"{label}_w{window}.vvp")
    command = ["iverilog", "-g2012", "-o", target, f"-Pmodel_bench.WINDOW={window}"]
    command += [f"-Pmodel_bench.{name}={value:.12g}" for name, value in sorted(parameters.items())]
    result = subprocess.run(command + MODEL_SOURCES, capture_output=True, text=True)
    if result.returncode:
        raise ModelError(f"the model does not compile: {result.stderr.strip()}")
    return target


def run_model(build, *arguments, minutes=10):
    try:
        result = subprocess.run(["vvp", "-n", build] + list(arguments), capture_output=True, text=True,
                                timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise ModelError(f"the model run {' '.join(arguments)} ran past {minutes:.0f} minutes")
    lines = result.stdout.splitlines()
    if result.returncode or "done" not in lines or any(line.startswith("error") for line in lines):
        raise ModelError(f"the model run {' '.join(arguments)} failed: {result.stdout.strip()[-400:]}")
    return lines


def model_segment(build, x):
    for line in run_model(build, "+run=segment", f"+x={x}"):
        match = SEGMENT_LINE.match(line)
        if match:
            fields = [number(text, "a segment field") for text in match.groups()]
            return dict(zip(("x", "code", "start", "end", "packet", "density"), fields))
    raise ModelError("the model printed no segment")


def model_procedure(build, points):
    arguments = ["+run=procedure", f"+readings={len(points)}"]
    arguments += [f"+x{index}={x}" for index, x in enumerate(points)]
    stored, readings = None, []
    for line in run_model(build, *arguments):
        match = STORED_LINE.match(line)
        if match:
            stored = [number(text, "a stored count") for text in match.groups()]
        match = READING_LINE.match(line)
        if match:
            readings.append((number(match.group(1), "x"), number(match.group(2), "a reading")))
    if stored is None or len(readings) != len(points):
        raise ModelError("the model printed no stored counts or too few readings")
    return dict(zip(("straight", "crossed", "gain"), stored)), readings


def model_ramp(build, start, step, points):
    """Codes of a ramp of x that runs on without a reset, one window a point."""
    expected = [start + index * step for index in range(points)]
    minutes = max(10, (points + 1) * PRODUCT_WINDOW / 3e5)
    arguments = ["+run=ramp", f"+x={start:.12g}", f"+step={step:.12g}", f"+points={points}"]
    ramp = []
    for line in run_model(build, *arguments, minutes=minutes):
        match = WINDOW_LINE.match(line)
        if match:
            ramp.append((number(match.group(1), "a ramp x"), number(match.group(2), "a window code")))
    if len(ramp) != points:
        raise ModelError(f"the ramp printed {len(ramp)} windows, not {points}")
    if any(abs(x - want) > 1e-3 * step for (x, _), want in zip(ramp, expected)):
        raise ModelError("the ramp ran at other x than asked")
    return ramp


def model_record(build, x, windows):
    codes = []
    # The model runs about 30,000 cycles a second.
    minutes = max(10, windows * PRODUCT_WINDOW / 3e5)
    for line in run_model(build, "+run=record", f"+x={x}", f"+windows={windows}", minutes=minutes):
        match = WINDOW_LINE.match(line)
        if match:
            codes.append(number(match.group(2), "a window code"))
    if len(codes) != windows:
        raise ModelError(f"the model printed {len(codes)} windows, not {windows}")
    return codes


# FIGURES
def x_of(code, window):
    """The reading inverted through D = 8x/(1 + x)."""
    share = code / window
    return share / (8.0 - share)


def resolution(codes, window):
    """rms of x over the windows, in % of x."""
    if len(codes) < 2:
        raise ModelError("a resolution needs two windows or more")
    values = [x_of(code, window) for code in codes]
    mean = sum(values) / len(values)
    return 100.0 * math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def widest_flat(ramp, step):
    """Widest run of one code along a ramp of (x, code) in even steps of x. Each edge is taken
    halfway between the run's last point and the first point off it, so a run of n points spans
    n steps. Returns the span, the first and last x of the run and its code."""
    if len(ramp) < 3:
        raise ModelError("a ramp needs three points or more")
    if step <= 0 or any(abs(later[0] - earlier[0] - step) > 1e-3 * step for earlier, later in zip(ramp, ramp[1:])):
        raise ModelError("the ramp's x does not rise in even steps")
    runs, start = [], 0
    for index in range(1, len(ramp) + 1):
        if index == len(ramp) or ramp[index][1] != ramp[start][1]:
            runs.append((start, index - 1))
            start = index
    inner = [run for run in runs if run[0] > 0 and run[1] < len(ramp) - 1]
    if not inner:
        raise ModelError("no run of one code lies inside the ramp")
    first, last = max(inner, key=lambda run: run[1] - run[0])
    # A run cut by an end of the ramp may be wider than it looks.
    for low, high in runs:
        if (low == 0 or high == len(ramp) - 1) and high - low >= last - first:
            raise ModelError(f"a run of {high - low + 1} points reaches an end of the ramp, so the ramp is too short")
    return (last - first + 1) * step, ramp[first][0], ramp[last][0], ramp[first][1]


def agreement(model_points, transistor_points):
    """Largest density difference, in counts of 256, between model and transistor segments that
    start from the same reset at the same x."""
    if sorted(model_points) != sorted(transistor_points) or not model_points:
        raise ModelError("model and transistors ran different points")
    return max(256.0 * abs(model_points[x] - transistor_points[x]) for x in model_points)


def procedure_errors(stored, readings, window):
    """Density errors of the readings after the stored zero, counts of 256, and the gain pair's
    density after it."""
    zero = 0.5 * (stored["straight"] + stored["crossed"])
    errors = [256.0 * abs((code - zero) / window - density.law(x)) for x, code in readings]
    return zero, errors, (stored["gain"] - zero) / window


# BENCH
class Corner:
    """signoff's header, cells, run folder, supply and temperature for a command bench."""

    def __init__(self):
        try:
            self.header, self.netlist, self.folder = (os.environ[name] for name in
                                                      ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
            self.vdd, self.temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
        except (KeyError, ValueError) as error:
            raise ModelError(f"environment of signoff missing or garbled: {error}")


def run_fit(corner, name):
    template, parameters = FITS[name]
    text = decks.assemble(os.path.join(BENCHES, template), corner.header, corner.netlist, parameters,
                          corner.vdd, corner.temp)
    lines, _ = decks.run_ngspice(os.path.join(corner.folder, "fit", name), template, text, 20)
    return lines


def start_fits(pool, corner):
    """The fit decks, started on the pool; fit() takes their logs."""
    return {name: pool.submit(run_fit, corner, name) for name in FITS}


def silent_segments(folder, parameters, points):
    build = compile_model(folder, dict(parameters, **SILENT), SEGMENT_CYCLES, "silent")
    return {x: model_segment(build, x) for x in points}


def product_runs(folder, parameters):
    build = compile_model(folder, parameters, PRODUCT_WINDOW)
    stored, readings = model_procedure(build, POINTS)
    return stored, readings, model_record(build, 0.0, RECORD_WINDOWS)


def ramp_plan(centre, pieces):
    """Starts and lengths of the ramp's pieces, one Icarus run each, on a grid about the centre."""
    points = 2 * RAMP_SIDE + 1
    pieces = max(1, min(pieces, points))
    first = RAMP_STEP * round(centre / RAMP_STEP) - RAMP_SIDE * RAMP_STEP
    bounds = [points * piece // pieces for piece in range(pieces + 1)]
    return [(first + low * RAMP_STEP, high - low) for low, high in zip(bounds, bounds[1:])]


def main(arguments):
    parser = argparse.ArgumentParser(description="channel model fitted from block runs, against the transistors")
    parser.add_argument("--jobs", type=int, default=1, help="simulation processes at once, fits included")
    parser.add_argument("--minutes", type=float, default=40)
    parser.add_argument("--no-transistors", action="store_true",
                        help="fit and run the model alone, with the ramp across D = 0 in place of the "
                             "transistor segments")
    options = parser.parse_args(arguments)
    if options.jobs < 1:
        parser.error("--jobs must be 1 or more")

    try:
        corner = Corner()
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    folder, vdd, temp = corner.folder, corner.vdd, corner.temp
    points = POINTS + (EXTRA_POINT,)
    models = os.path.join(folder, "model")

    # Every process runs on the pool, so no more than --jobs simulate at once.
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
            fits = start_fits(pool, corner)
            segments = {}
            if not options.no_transistors:
                for x in points:
                    deck = channel.segment_deck(corner.header, corner.netlist,
                                                {"test_zero": 0, "test_gain": 0, "x": x,
                                                 "cycles": SEGMENT_CYCLES}, vdd, temp)
                    segments[x] = pool.submit(channel.run_segment, os.path.join(folder, f"segment_{x:+.2f}"),
                                              deck, options.minutes)
            parameters = fit({name: future.result() for name, future in fits.items()})

            comparison = pool.submit(silent_segments, models, parameters, points)
            product = pool.submit(product_runs, models, parameters)

            ramp = []
            if options.no_transistors:
                # The ramp is centred where the silent model crosses D = 0, which its offset moves off x = 0.
                centre = x_of(-comparison.result()[0.0]["density"], 1)
                build = pool.submit(compile_model, models, dict(parameters, **SILENT), PRODUCT_WINDOW,
                                    "silent").result()
                pieces = [pool.submit(model_ramp, build, start, RAMP_STEP, count)
                          for start, count in ramp_plan(centre, options.jobs)]
                for piece in pieces:
                    ramp.extend(piece.result())

            modelled = comparison.result()
            stored, readings, codes = product.result()
            transistors = {}
            for x, future in segments.items():
                segment = future.result()
                density.check_conditions(segment, vdd, temp)
                transistors[x] = segment
            flat = widest_flat(ramp, RAMP_STEP) if ramp else None
    except (decks.DeckError, density.RunError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # FITTED PARAMETERS
    for name, value in sorted(parameters.items()):
        print(f"{name.lower()} = {value:.6g}")

    # MODEL AGAINST TRANSISTORS
    # The model runs without its noise here, since the transistors' transient has none.
    for x in points:
        segment = modelled[x]
        line = (f"segment x {x:+.2f}: model {256 * segment['density']:.3f} of 256, "
                f"packet {1000 * segment['packet']:.1f} mV")
        if x in transistors:
            difference = 256 * abs(segment["density"] - transistors[x]["density"])
            line += (f"; transistors {256 * transistors[x]['density']:.3f} of 256, "
                     f"packet {1000 * transistors[x]['packet']:.1f} mV; difference {difference:.3f}")
        print(line)
    for x, segment in transistors.items():
        print(density.segment_summary(f"{x:+.2f}", segment))

    # PRODUCT WINDOW
    zero, errors, gain = procedure_errors(stored, readings, PRODUCT_WINDOW)
    print(f"stored counts of {PRODUCT_WINDOW}: straight {stored['straight']:.0f}, crossed {stored['crossed']:.0f}, "
          f"gain {stored['gain']:.0f}; zero {zero:.1f}")
    for (x, code), error in zip(readings, errors):
        print(f"reading x {x:+.2f}: code {code:.0f}, error {error:.3f} of 256")
    if flat:
        width, low, high, code = flat
        print(f"ramp: {len(ramp)} windows from x {100 * ramp[0][0]:+.4f}% to {100 * ramp[-1][0]:+.4f}%, "
              f"widest flat code {code:.0f} from {100 * low:+.4f}% to {100 * high:+.4f}%")

    if transistors:
        worst = agreement({x: point["density"] for x, point in modelled.items()},
                          {x: point["density"] for x, point in transistors.items()})
        print(f"agreement = {worst:.4f}")
    print(f"density_error = {max(errors):.4f}")
    print(f"gain_density = {gain:.5f}")
    # The noise is an estimate from .noise, which ngspice's transient leaves out.
    print(f"resolution = {resolution(codes, PRODUCT_WINDOW):.6f}")
    if flat:
        print(f"dead_band = {100 * flat[0]:.5f}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {children.ru_utime + children.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
