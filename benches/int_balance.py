#!/usr/bin/env python3
import argparse
import concurrent.futures
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import decks  # noqa: E402
import density  # noqa: E402
from zero_procedure import BenchError, number  # noqa: E402
import zero_procedure  # noqa: E402

TEMPLATE = os.path.join(decks.ROOT, "benches", "int_balance.spice")
COUNTS = 256
TEST_VDD = 1.8
TEST_TEMP = 27.0

# As in the channel procedure, the zero pair is read at the tester's conditions and the sensor at the
# corner's.
READINGS = [
    ("zero", {"test_zero": 1, "test_gain": 0, "x": 0.0}, True),
    ("crossed", {"test_zero": 1, "test_gain": 1, "x": 0.0}, True),
    ("minus", {"test_zero": 0, "test_gain": 0, "x": -0.05}, False),
    ("middle", {"test_zero": 0, "test_gain": 0, "x": 0.0}, False),
    ("plus", {"test_zero": 0, "test_gain": 0, "x": 0.05}, False),
]
SENSORS = ("minus", "middle", "plus")
CELLS = (("core", "integrator", "test_pairs"), ("input_buffer", "mirror_bank", "integrator", "test_pairs"))
SLOPE_SPAN = 0.1  # V either side of VREF for the slopes, printed per 100 mV and in nS

SETTINGS = ("supply", "temperature", "sensor_x", "vref", "vrst", "sensor_resistance", "reference_resistance",
            "test_zero_level", "test_gain_level")
POINT = ("point_offset", "point_vref", "point_sink", "point_source", "point_dumped", "point_integrator",
         "point_vrst")


# LOG OF A SWEEP
def read_log(lines):
    """Settings of the run and its points in the order printed."""
    lines = list(lines)
    try:
        density.check_log(lines)
    except density.RunError as error:
        raise BenchError(str(error))
    settings, points, current = {}, [], {}
    for line in lines:
        match = zero_procedure.LOG_VALUE.match(line)
        if not match:
            continue
        name, value = match.group(1), number(match.group(2), match.group(1))
        if name in POINT:
            if name in current:
                raise BenchError(f"{name} is printed twice for one point")
            current[name] = value
            if len(current) == len(POINT):
                points.append({key[len("point_"):]: item for key, item in current.items()})
                current = {}
        elif name in SETTINGS:
            if name in settings:
                raise BenchError(f"{name} is printed twice")
            settings[name] = value
    if current:
        raise BenchError("the last point is printed in part")
    for name in SETTINGS:
        if name not in settings:
            raise BenchError(f"the run printed no {name}")
    if len(points) < 3:
        raise BenchError(f"the sweep printed {len(points)} points")
    return settings, points


def check_settings(settings, parameters, vdd, temp):
    if abs(settings["temperature"] - temp) > 1e-6:
        raise BenchError(f"the deck ran at {settings['temperature']} C, not {temp} C")
    if abs(settings["supply"] - vdd) > 1e-6:
        raise BenchError(f"the deck ran at {settings['supply']} V, not {vdd} V")
    if abs(settings["sensor_x"] - parameters["x"]) > 1e-9:
        raise BenchError(f"the sensor ran at x = {settings['sensor_x']}, not {parameters['x']}")
    for pin in ("test_zero", "test_gain"):
        level = settings[f"{pin}_level"]
        if abs(level - vdd * parameters[pin]) > 0.01:
            raise BenchError(f"{pin.upper()} sits at {level} V, not {vdd * parameters[pin]} V")
    factor = 1 + density.SENSOR_TC1 * (temp - density.NOMINAL_TEMP)
    for name, nominal in (("sensor", density.SENSOR_R0 * (1 + parameters["x"])), ("reference", density.SENSOR_R0)):
        value = settings[f"{name}_resistance"]
        if abs(value / (nominal * factor) - 1) > density.RESISTANCE_TOLERANCE:
            raise BenchError(f"the {name} resistor simulates as {value:.6g} ohm, not {nominal * factor:.6g} ohm")


# FIGURES
def balance(point):
    """The DAC balance of the zero procedure at one INT level."""
    try:
        return zero_procedure.balance(point["sink"], point["source"])
    except BenchError as error:
        raise BenchError(f"at {point['offset']:+.3f} V: {error}")


def nearest(points, offset):
    best = min(points, key=lambda point: abs(point["offset"] - offset))
    if abs(best["offset"] - offset) > 1e-6:
        raise BenchError(f"the sweep has no point at {offset:+.3f} V")
    return best


def slope(points, key, span):
    low, high = nearest(points, -span), nearest(points, span)
    return (key(high) - key(low)) / (high["offset"] - low["offset"])


def main(arguments):
    parser = argparse.ArgumentParser(description="DAC balance and conductance at INT against its level")
    parser.add_argument("--span", type=float, default=0.4, help="sweep of INT about VREF, V either way")
    parser.add_argument("--step", type=float, default=0.05, help="step of the sweep, V")
    parser.add_argument("--jobs", type=int, default=1)
    options = parser.parse_args(arguments)
    if not 0 < SLOPE_SPAN <= options.span:
        print(f"int_balance: a span of {options.span} V leaves no slope over +-{SLOPE_SPAN} V", file=sys.stderr)
        return 2

    try:
        header, netlist, folder = (os.environ[name] for name in
                                   ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        corner_vdd, corner_temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"int_balance: environment of signoff missing or garbled: {error}", file=sys.stderr)
        return 2

    sweeps = {}
    try:
        cells = decks.cells_of(netlist)
        if not any(all(cell in cells for cell in choice) for choice in CELLS):
            raise BenchError(f"signoff's netlist holds {', '.join(sorted(cells))}, not the core, "
                             "integrator and test_pairs")
        with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
            futures = {}
            for name, parameters, tester in READINGS:
                vdd, temp = (TEST_VDD, TEST_TEMP) if tester else (corner_vdd, corner_temp)
                sweep = dict(parameters, sweep_span=options.span, sweep_step=options.step)
                text = decks.assemble(TEMPLATE, header, netlist, sweep, vdd, temp)
                futures[name] = pool.submit(decks.run_ngspice, os.path.join(folder, name), "sweep.spice", text, 10)
            for name, parameters, tester in READINGS:
                vdd, temp = (TEST_VDD, TEST_TEMP) if tester else (corner_vdd, corner_temp)
                lines, _ = futures[name].result()
                settings, points = read_log(lines)
                check_settings(settings, parameters, vdd, temp)
                for point in points:
                    point["balance"] = balance(point)
                sweeps[name] = (settings, points)

        zero = 0.5 * (nearest(sweeps["zero"][1], 0)["balance"] + nearest(sweeps["crossed"][1], 0)["balance"])
        figures = [("zero", COUNTS * zero)]
        for name in SENSORS:
            settings, points = sweeps[name]
            law = density.law(settings["sensor_x"])
            figures.append((f"residue_{name}", COUNTS * (nearest(points, 0)["balance"] - zero - law)))
            figures.append((f"slope_{name}", COUNTS * SLOPE_SPAN * slope(points, lambda p: p["balance"], SLOPE_SPAN)))
            figures.append((f"conductance_{name}", -1e9 * slope(points, lambda p: p["dumped"], SLOPE_SPAN)))
        figures.append(("integrator_leak", -1e9 * slope(sweeps["middle"][1], lambda p: p["integrator"], SLOPE_SPAN)))
    except (BenchError, decks.DeckError) as error:
        print(f"int_balance: {error}", file=sys.stderr)
        return 1

    for name, _, _ in READINGS:
        settings, points = sweeps[name]
        print(f"sweep {name}: x {settings['sensor_x']:+.3f}, {settings['supply']:.3f} V, "
              f"{settings['temperature']:.1f} C, VREF {settings['vref']:.4f} V")
        print("  INT - VREF (V)   balance (of 256)   dumped (nA)   sink (nA)   source (nA)   VRST dumped (V)")
        for point in points:
            print(f"  {point['offset']:+8.3f}   {COUNTS * point['balance']:14.4f}   {1e9 * point['dumped']:11.3f}"
                  f"   {1e9 * point['sink']:9.3f}   {1e9 * point['source']:11.3f}   {point['vrst']:15.5f}")
    for name, value in figures:
        print(f"{name} = {value:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
