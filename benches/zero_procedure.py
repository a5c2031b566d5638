#!/usr/bin/env python3
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import decks  # noqa: E402
import density  # noqa: E402

TEMPLATE = os.path.join(decks.ROOT, "benches", "zero_procedure.spice")
COUNTS = 256

# supply (V) and temperature (C) of each step
TESTER = (1.8, 27.0)
COLD = (1.6, 0.0)
HOT = (2.0, 85.0)
MINUS = -0.05
LIGHT_R0 = 24e3  # 17% less sensor current at the tester's conditions

# The DAC balance gives the density of the loop itself, since the count settles where the sink and
# source charges cancel Idiff. Separate Idiff and Ir would need a reading of Ir alone and leave out
# the sink and source mismatch, which the loop does see.
IR_RANGE = (0.5e-6, 2.5e-6)  # half the sink-to-source step; outside it the operating point is broken

READINGS = [
    ("straight", TESTER, {"test_zero": 1, "test_gain": 0}),
    ("crossed", TESTER, {"test_zero": 1, "test_gain": 1}),
    ("test_zero", TESTER, {"x": 0.0}),
    ("test_minus", TESTER, {"x": MINUS}),
    ("test_light", TESTER, {"x": 0.0, "r0": LIGHT_R0}),
    ("cold_zero", COLD, {"x": 0.0}),
    ("cold_minus", COLD, {"x": MINUS}),
    ("hot_zero", HOT, {"x": 0.0}),
    ("hot_minus", HOT, {"x": MINUS}),
]
DEFAULTS = {"x": 0.0, "r0": 20e3, "test_zero": 0, "test_gain": 0}
JUDGED = ("cold_zero", "cold_minus", "hot_zero", "hot_minus")
# The input core comes from signoff drawn, as one cell, or as its two schematic leaves.
CELLS = (("core", "test_pairs"), ("input_buffer", "mirror_bank", "test_pairs"))

LOG_VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
PRINTED = ("sink_current", "source_current", "temperature", "supply", "sensor_x", "sensor_r0",
           "test_zero_level", "test_gain_level", "sensor_resistance", "reference_resistance")


class BenchError(Exception):
    pass


def number(text, what):
    try:
        return density.number(text, what)
    except density.RunError as error:
        raise BenchError(str(error))


# DECKS
def deck_text(header, netlist, conditions, parameters):
    """One reading on signoff's header and cells, at the supply and temperature given."""
    cells = decks.cells_of(netlist)

    # A cell missing from signoff's netlist would fall back to the deck's copy and hide its layout.
    if not any(all(cell in cells for cell in choice) for choice in CELLS):
        raise BenchError(f"signoff's netlist holds {', '.join(sorted(cells))}, not the core and test_pairs")

    vdd, temp = conditions
    return decks.assemble(TEMPLATE, header, netlist, dict(DEFAULTS, **parameters), vdd, temp)


def run_deck(folder, text):
    lines, _ = decks.run_ngspice(folder, "reading.spice", text, 10)
    return lines


# LOG OF A READING
def read_log(lines):
    """Values printed by a reading. The log's failures are those that density.check_log rejects."""
    lines = list(lines)
    try:
        density.check_log(lines)
    except density.RunError as error:
        raise BenchError(str(error))
    values = {}
    for line in lines:
        match = LOG_VALUE.match(line)
        if not match:
            continue
        name = match.group(1)
        if name in values:
            raise BenchError(f"{name} is printed twice")
        values[name] = number(match.group(2), name)
    for name in PRINTED:
        if name not in values:
            raise BenchError(f"the run printed no {name}")
    if not any(name.startswith("draw_") for name in values):
        raise BenchError("the run printed no mismatch draws")
    return values


def balance(sink, source):
    """Density at which sink and source charge cancel the net current into INT."""
    step = source - sink
    if not IR_RANGE[0] <= 0.5 * step <= IR_RANGE[1]:
        raise BenchError(f"sink {sink:.4g} A and source {source:.4g} A give Ir = {0.5 * step:.4g} A")
    return (sink + source) / step


def check_conditions(values, conditions, parameters):
    vdd, temp = conditions
    parameters = dict(DEFAULTS, **parameters)
    if abs(values["temperature"] - temp) > 1e-6:
        raise BenchError(f"the deck ran at {values['temperature']} C, not {temp} C")
    if abs(values["supply"] - vdd) > 1e-6:
        raise BenchError(f"the deck ran at {values['supply']} V, not {vdd} V")
    if abs(values["sensor_x"] - parameters["x"]) > 1e-9:
        raise BenchError(f"the sensor ran at x = {values['sensor_x']}, not {parameters['x']}")
    if abs(values["sensor_r0"] - parameters["r0"]) > 1e-6 * parameters["r0"]:
        raise BenchError(f"the sensor ran at R0 = {values['sensor_r0']}, not {parameters['r0']}")
    for pin in ("test_zero", "test_gain"):
        level = values[f"{pin}_level"]
        if abs(level - vdd * parameters[pin]) > 0.01:
            raise BenchError(f"{pin.upper()} sits at {level} V, not {vdd * parameters[pin]} V")

    # resistors as simulated, tc1 included
    factor = 1 + density.SENSOR_TC1 * (temp - density.NOMINAL_TEMP)
    for name, nominal in (("sensor", parameters["r0"] * (1 + parameters["x"])), ("reference", parameters["r0"])):
        value = values[f"{name}_resistance"]
        if abs(value / (nominal * factor) - 1) > density.RESISTANCE_TOLERANCE:
            raise BenchError(f"the {name} resistor simulates as {value:.6g} ohm, not {nominal * factor:.6g} ohm")


def check_same_die(readings):
    """Every deck of one sample must draw the same devices."""
    names = list(readings)
    first = {key: value for key, value in readings[names[0]].items() if key.startswith("draw_")}
    for name in names[1:]:
        draws = {key: value for key, value in readings[name].items() if key.startswith("draw_")}
        if draws.keys() != first.keys():
            raise BenchError(f"{name} and {names[0]} print different draws")
        for key, value in draws.items():
            if abs(value - first[key]) > 1e-9 * max(abs(value), abs(first[key]), 1e-12):
                raise BenchError(f"{name} is another die than {names[0]}: {key} {value} against {first[key]}")


# FIGURES OF A SAMPLE
def worst(values):
    """The value of largest magnitude, sign kept."""
    if not values:
        raise BenchError("no value to pick from")
    return max(values, key=abs)


def procedure_figures(densities, sensors):
    """Residues after the zero stored from the pair straight and crossed, in counts of 256."""
    for name, _, _ in READINGS:
        if name not in densities:
            raise BenchError(f"the {name} reading is missing")
    zero = 0.5 * (densities["straight"] + densities["crossed"])

    def residue(name):
        return COUNTS * (densities[name] - zero - density.law(sensors[name]))

    figures = [(f"residue_{name}", residue(name)) for name in JUDGED]
    figures.append(("residue_worst", worst([value for _, value in figures])))
    figures.append(("zero", COUNTS * zero))
    figures.append(("pair_error", 0.5 * COUNTS * (densities["straight"] - densities["crossed"])))
    figures.append(("residue_test_zero", residue("test_zero")))
    figures.append(("residue_test_minus", residue("test_minus")))
    figures.append(("light_shift", COUNTS * (densities["test_light"] - densities["test_zero"])))
    return figures


def main():
    try:
        header, netlist, folder = (os.environ[name] for name in
                                   ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as error:
        print(f"zero_procedure: environment of signoff missing: {error}", file=sys.stderr)
        return 2

    readings, densities, sensors = {}, {}, {}
    try:
        for name, conditions, parameters in READINGS:
            text = deck_text(header, netlist, conditions, parameters)
            values = read_log(run_deck(os.path.join(folder, name), text))
            check_conditions(values, conditions, parameters)
            readings[name] = values
            densities[name] = balance(values["sink_current"], values["source_current"])
            sensors[name] = values["sensor_x"]
        check_same_die(readings)
        figures = procedure_figures(densities, sensors)
    except (BenchError, decks.DeckError) as error:
        print(f"zero_procedure: {error}", file=sys.stderr)
        return 1

    for name, conditions, _ in READINGS:
        print(f"reading {name}: {conditions[0]} V, {conditions[1]} C, x {sensors[name]:+.3f}, "
              f"density {COUNTS * densities[name]:.4f} of 256")
    for name, value in figures:
        print(f"{name} = {value:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
