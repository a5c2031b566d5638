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
# one ngspice process for each supply and temperature
GROUPS = (("tester", TESTER), ("cold", COLD), ("hot", HOT))
JUDGED = ("cold_zero", "cold_minus", "hot_zero", "hot_minus")
# The input core comes from signoff drawn, as one cell, or as its two schematic leaves.
CELLS = (("core", "test_pairs"), ("input_buffer", "mirror_bank", "test_pairs"))

LOG_VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
MARKER = re.compile(r"^(reading|nominal) (\w+)\s*$")
# DAC currents of the two swap phases, on this die and on the nominal one
CURRENTS = ("sink_current", "source_current", "sink_current_second", "source_current_second")
# The DC of a capacitance extraction is the schematic's, where the two phases of the nominal die
# balance alike, so its readings take the first phase alone.
NOMINAL_CURRENTS = ("nominal_sink_current", "nominal_source_current")
PRINTED = CURRENTS + NOMINAL_CURRENTS + (
    "temperature", "supply", "sensor_x", "sensor_r0", "test_zero_level", "test_gain_level",
    "sensor_resistance", "reference_resistance")
# the reading at the tester's conditions that each judged row drifts from
TESTER_READING = {"cold_zero": "test_zero", "cold_minus": "test_minus", "hot_zero": "test_zero",
                  "hot_minus": "test_minus"}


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


# Each half of the DAC in turn, as the control sources of the template
SINKING = (("vdsnk", 1), ("vdsnkb", 0), ("vdsrc", 0), ("vdsrcb", 1))
SOURCING = (("vdsnk", 0), ("vdsnkb", 1), ("vdsrc", 1), ("vdsrcb", 0))
# Threshold shifts of the first select switches and body resistance of the first string units of
# test_pairs, to show that every deck of a sample draws the same die. They are found in signoff's
# netlist, because a drawn block's devices are renumbered in its extraction.
DRAWN_SWITCHES = 2
DRAWN_RESISTORS = 4


def draw_lines(netlist):
    """print lines of the mismatch draws of test_pairs' first switches and resistors"""
    try:
        with open(netlist) as handle:
            text = handle.read()
    except OSError as error:
        raise BenchError(f"cannot read the cells: {error}")
    switches, resistors, inside = [], [], False
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == "test_pairs"
            continue
        if fields[0].lower().startswith(".ends"):
            inside = False
            continue
        if not inside or not fields[0].lower().startswith("x"):
            continue
        model = next((field for field in fields[1:] if field.lower().startswith("sky130_fd_pr__")), "")
        name = fields[0].lower()
        if model.lower() == "sky130_fd_pr__pfet_01v8_hvt" and len(switches) < DRAWN_SWITCHES:
            switches.append(f"@m.xpairs.{name}.m{model.lower()}[delvto]")
        elif model.lower().startswith("sky130_fd_pr__res_high_po") and len(resistors) < DRAWN_RESISTORS:
            # an extracted unit is the kit's fixed-width wrapper around the resistor
            inner = "" if model.lower() == "sky130_fd_pr__res_high_po" else "x0."
            resistors.append(f"@r.xpairs.{name}.{inner}rbody[resistance]")
    if len(switches) < DRAWN_SWITCHES or len(resistors) < DRAWN_RESISTORS:
        raise BenchError(f"test_pairs in {netlist} holds {len(switches)} select switches and "
                         f"{len(resistors)} string units, too few to show its draws")
    names = [f"draw_switch_{index}" for index in range(1, DRAWN_SWITCHES + 1)]
    names += [f"draw_resistor_{index}" for index in range(1, DRAWN_RESISTORS + 1)]
    lines = [f"let {name} = {probe}" for name, probe in zip(names, switches + resistors)]
    return lines + ["print " + " ".join(names)]


def control_text(conditions, readings, draws):
    """Every reading of one supply and temperature, this die first and then the nominal one."""
    vdd = conditions[0]

    def dac(levels):
        return [f"alter {source} dc={vdd * level}" for source, level in levels]

    def reading(name, parameters, prefix, marker):
        parameters = dict(DEFAULTS, **parameters)
        lines = [f'echo "{marker} {name}"',
                 f"alter rsensor = {parameters['r0'] * (1 + parameters['x'])}",
                 f"alter rreference = {parameters['r0']}",
                 f"alter vx dc={parameters['x']}",
                 f"alter vr0 dc={parameters['r0']}",
                 f"alter vtest_zero dc={vdd * parameters['test_zero']}",
                 f"alter vtest_gain dc={vdd * parameters['test_gain']}",
                 "alter vswap dc=0"]
        lines += dac(SINKING) + ["op", f"let {prefix}sink_current = i(eint)", f"print {prefix}sink_current"]
        if not prefix:
            lines += ["let temperature = v(temperature_value)", "let supply = v(vdd)",
                      "let sensor_x = v(x_value)", "let sensor_r0 = v(r0_value)",
                      "let test_zero_level = v(test_zero)", "let test_gain_level = v(test_gain)",
                      "print temperature supply sensor_x sensor_r0 test_zero_level test_gain_level",
                      "* the resistor's own parameter leaves out tc1, so each is its drop over its current",
                      "let sensor_resistance = (v(vdd) - v(sense)) / @rsensor[i]",
                      "let reference_resistance = (v(vdd) - v(ref)) / @rreference[i]",
                      "print sensor_resistance reference_resistance"]
            lines += draws
        lines += dac(SOURCING) + ["op", f"let {prefix}source_current = i(eint)", f"print {prefix}source_current"]
        if not prefix:
            lines += [f"alter vswap dc={vdd}", "op", "let source_current_second = i(eint)",
                      "print source_current_second"]
            lines += dac(SINKING) + ["op", "let sink_current_second = i(eint)", "print sink_current_second"]
        return lines

    lines = [".control", "set num_threads=1"]
    for name, parameters in readings:
        lines += reading(name, parameters, "", "reading")

    # The nominal die: reset restores every source of the deck and keeps this sample's draws.
    lines += ["alterparam MC_MM_SWITCH=0", "reset"]
    for name, parameters in readings:
        lines += reading(name, parameters, "nominal_", "nominal")
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def group_deck(header, netlist, conditions, readings):
    """One deck for the readings that share a supply and temperature."""
    text = deck_text(header, netlist, conditions, {})
    if not text.endswith(".end\n"):
        raise BenchError("the assembled deck has no .end")
    return text[:-len(".end\n")] + control_text(conditions, readings, draw_lines(netlist)) + ".end\n"


def run_deck(folder, text):
    lines, _ = decks.run_ngspice(folder, "readings.spice", text, 10)
    return lines


def split_log(lines, names):
    """The lines of each reading, its own section followed by its nominal one."""
    lines = list(lines)
    try:
        density.check_log(lines)
    except density.RunError as error:
        raise BenchError(str(error))
    sections, current = {}, None
    for line in lines:
        marker = MARKER.match(line)
        if marker:
            current = (marker.group(1), marker.group(2))
            if current in sections:
                raise BenchError(f"the {current[0]} section of {current[1]} appears twice")
            sections[current] = []
        elif current is not None:
            sections[current].append(line)
    out = {}
    for name in names:
        for kind in ("reading", "nominal"):
            if (kind, name) not in sections:
                raise BenchError(f"the log has no {kind} section of {name}")
        out[name] = sections[("reading", name)] + sections[("nominal", name)]
    extra = {name for _, name in sections} - set(names)
    if extra:
        raise BenchError(f"the log holds readings that were not asked for: {', '.join(sorted(extra))}")
    return out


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


def swap_balances(values):
    """Densities of the two swap phases of one reading."""
    return (balance(values["sink_current"], values["source_current"]),
            balance(values["sink_current_second"], values["source_current_second"]))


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


def split_figures(densities, nominal, sensors, phases):
    """Each judged row's nominal value and its drift from the tester's reading, and the offset that
    the swap cancels, in counts of 256."""
    figures = dict(procedure_figures(densities, sensors))
    nominal_figures = dict(procedure_figures(nominal, sensors))
    out = []
    for name in JUDGED:
        out.append((f"nominal_{name}", nominal_figures[f"residue_{name}"]))
        out.append((f"drift_{name}", figures[f"residue_{name}"] - figures[f"residue_{TESTER_READING[name]}"]))
    for name in ("test_zero", "test_minus"):
        out.append((f"nominal_{name}", nominal_figures[f"residue_{name}"]))
    first, second = phases["test_zero"]
    out.append(("swap_offset", 0.5 * COUNTS * (first - second)))
    return out


def main():
    try:
        header, netlist, folder = (os.environ[name] for name in
                                   ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as error:
        print(f"zero_procedure: environment of signoff missing: {error}", file=sys.stderr)
        return 2

    readings, densities, nominal, phases, sensors = {}, {}, {}, {}, {}
    try:
        for group, conditions in GROUPS:
            asked = [(name, parameters) for name, step, parameters in READINGS if step == conditions]
            text = group_deck(header, netlist, conditions, asked)
            sections = split_log(run_deck(os.path.join(folder, group), text), [name for name, _ in asked])
            for name, parameters in asked:
                values = read_log(sections[name])
                check_conditions(values, conditions, parameters)
                readings[name] = values
                phases[name] = swap_balances(values)
                densities[name] = 0.5 * sum(phases[name])
                nominal[name] = balance(values["nominal_sink_current"], values["nominal_source_current"])
                sensors[name] = values["sensor_x"]
        check_same_die(readings)
        figures = procedure_figures(densities, sensors) + split_figures(densities, nominal, sensors, phases)
    except (BenchError, decks.DeckError) as error:
        print(f"zero_procedure: {error}", file=sys.stderr)
        return 1

    for name, conditions, _ in READINGS:
        print(f"reading {name}: {conditions[0]} V, {conditions[1]} C, x {sensors[name]:+.3f}, "
              f"density {COUNTS * densities[name]:.4f} of 256, nominal die {COUNTS * nominal[name]:.4f}")
    for name, value in figures:
        print(f"{name} = {value:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
