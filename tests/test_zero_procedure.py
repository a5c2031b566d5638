import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import zero_procedure as bench  # noqa: E402

IR = 1.25e-6


def currents(density, sink=IR, source=IR):
    """Net currents into INT in sink and source mode for a given Idiff/Ir."""
    idiff = density * 0.5 * (sink + source)
    return idiff - sink, idiff + source


def densities(zero=0.0, pair=0.0, **residues):
    """Densities of every reading of one die, residues and zero given in counts of 256."""
    sensors = {name: parameters.get("x", 0.0) for name, _, parameters in bench.READINGS}
    values = {"straight": (zero + pair) / 256, "crossed": (zero - pair) / 256}
    for name in sensors:
        if name not in values:
            values[name] = bench.density.law(sensors[name]) + (zero + residues.get(name, 0.0)) / 256
    return values, sensors


def log_lines(**changes):
    values = {"sink_current": -1.15e-6, "source_current": 1.35e-6, "sink_current_second": -1.16e-6,
              "source_current_second": 1.34e-6, "nominal_sink_current": -1.155e-6,
              "nominal_source_current": 1.345e-6, "temperature": 85.0, "supply": 2.0,
              "sensor_x": -0.05, "sensor_r0": 20e3, "test_zero_level": 0.0, "test_gain_level": 0.0,
              "sensor_resistance": 20653.0, "reference_resistance": 21740.0, "draw_flip": 2.0e-4}
    values.update(changes)
    lines = ["Doing analysis at TEMP = 85.000000 and TNOM = 27.000000"]
    lines += [f"{name} = {value}" for name, value in values.items() if value is not None]
    return lines


# DENSITY FROM THE DAC BALANCE
def test_balance_known_density():
    assert bench.balance(*currents(0.08)) == pytest.approx(0.08, rel=1e-12)
    assert bench.balance(*currents(bench.density.law(-0.05))) == pytest.approx(-0.4210526, rel=1e-6)


def test_balance_with_unequal_halves_is_the_loop_density():
    # Idiff = Isnk p - Isrc (1 - p) at the balance, with D = 2p - 1.
    sink, source, idiff = 1.30e-6, 1.20e-6, 0.10e-6
    density = bench.balance(idiff - sink, idiff + source)
    share = 0.5 * (density + 1)
    assert sink * share - source * (1 - share) == pytest.approx(idiff, rel=1e-12)


def test_swapped_halves_fail():
    sink, source = currents(0.08)
    with pytest.raises(bench.BenchError):
        bench.balance(source, sink)


def test_halved_ir_fails():
    with pytest.raises(bench.BenchError):
        bench.balance(*currents(0.08, sink=0.2e-6, source=0.2e-6))


# RESIDUES AFTER THE STORED ZERO
def test_exact_residues():
    values, sensors = densities(zero=2.0, pair=1.0, cold_zero=-0.5, cold_minus=0.25, hot_zero=1.5,
                                hot_minus=-1.75, test_light=0.125)
    figures = dict(bench.procedure_figures(values, sensors))
    assert figures["zero"] == pytest.approx(2.0, abs=1e-9)
    assert figures["pair_error"] == pytest.approx(1.0, abs=1e-9)
    assert figures["residue_cold_zero"] == pytest.approx(-0.5, abs=1e-9)
    assert figures["residue_cold_minus"] == pytest.approx(0.25, abs=1e-9)
    assert figures["residue_hot_zero"] == pytest.approx(1.5, abs=1e-9)
    assert figures["residue_hot_minus"] == pytest.approx(-1.75, abs=1e-9)
    assert figures["residue_test_zero"] == pytest.approx(0.0, abs=1e-9)
    assert figures["light_shift"] == pytest.approx(0.125, abs=1e-9)


def test_sign_of_the_law():
    # A reading of +x where -x was applied is off by the whole swing.
    values, sensors = densities()
    values["hot_minus"] = bench.density.law(0.05)
    figures = dict(bench.procedure_figures(values, sensors))
    assert figures["residue_hot_minus"] == pytest.approx(256 * (bench.density.law(0.05) - bench.density.law(-0.05)))
    assert figures["residue_hot_minus"] > 200


def test_factor_of_two_is_seen():
    values, sensors = densities()
    values["cold_minus"] = 2 * bench.density.law(-0.05)
    figures = dict(bench.procedure_figures(values, sensors))
    assert figures["residue_cold_minus"] == pytest.approx(-107.79, abs=0.01)


def test_worst_in_both_orders():
    assert bench.worst([0.5, -1.5]) == bench.worst([-1.5, 0.5]) == -1.5
    assert bench.worst([1.5, -0.5]) == bench.worst([-0.5, 1.5]) == 1.5
    first = dict(bench.procedure_figures(*densities(cold_zero=0.9, hot_minus=-1.0)))
    second = dict(bench.procedure_figures(*densities(cold_zero=-1.0, hot_minus=0.9)))
    assert first["residue_worst"] == pytest.approx(-1.0)
    assert second["residue_worst"] == pytest.approx(-1.0)


def test_missing_reading_fails():
    values, sensors = densities()
    del values["crossed"]
    with pytest.raises(bench.BenchError):
        bench.procedure_figures(values, sensors)


# LOGS AND CONDITIONS
def test_log_is_read():
    values = bench.read_log(log_lines())
    assert values["source_current"] == 1.35e-6
    assert values["draw_flip"] == 2.0e-4


@pytest.mark.parametrize("lines", [
    log_lines(source_current=None),
    log_lines(source_current="1.35e-6x"),
    log_lines(sink_current="nan"),
    log_lines(draw_flip=None),
    log_lines() + ["Error: no such device or model name m.xcore.xbuffer.xm1s"],
    log_lines() + ["sink_current = -1.15e-6"],
    log_lines(sensor_resistance=None),
    log_lines() + ["Warning from checkvalid: vector sensor_resistance is not available or has zero length."],
])
def test_bad_log_fails(lines):
    with pytest.raises(bench.BenchError):
        bench.read_log(lines)


def test_conditions_are_checked():
    values = bench.read_log(log_lines())
    bench.check_conditions(values, bench.HOT, {"x": -0.05})
    for conditions, parameters in ((bench.COLD, {"x": -0.05}), ((2.0, 27.0), {"x": -0.05}),
                                   (bench.HOT, {"x": 0.0}), (bench.HOT, {"x": -0.05, "test_zero": 1}),
                                   (bench.HOT, {"x": -0.05, "r0": 24e3})):
        with pytest.raises(bench.BenchError):
            bench.check_conditions(values, conditions, parameters)


def test_another_die_fails():
    same = {"straight": {"draw_flip": 2.0e-4}, "hot_zero": {"draw_flip": 2.0e-4}}
    bench.check_same_die(same)
    with pytest.raises(bench.BenchError):
        bench.check_same_die({"straight": {"draw_flip": 2.0e-4}, "hot_zero": {"draw_flip": 2.1e-4}})


# DECKS
def test_deck_takes_cells_from_signoff(tmp_path, monkeypatch):
    (tmp_path / "core.spice").write_text(
        ".subckt core a b\nr1 a b 1k\n.ends\n.subckt input_buffer a b\nr3 a b 1k\n.ends\n")
    template = tmp_path / "template.spice"
    template.write_text('Title\n.include "$ROOT/core.spice"\n.param x=0\nr2 a 0 {x}\n.end\n')
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in bench.CELLS[0]))
    monkeypatch.setattr(bench.decks, "ROOT", str(tmp_path))
    monkeypatch.setattr(bench, "TEMPLATE", str(template))

    lines = bench.deck_text("header.spice", str(netlist), bench.COLD, {"x": -0.05}).splitlines()
    assert lines[:3] == ["Title", '.include "header.spice"', f'.include "{netlist}"']
    assert ".subckt core a b" not in lines and "r1 a b 1k" not in lines
    assert ".subckt input_buffer a b" in lines
    assert lines.index(".param x=-0.05") > lines.index(".param x=0")
    assert ".param vdd=1.6" in lines and ".temp 0.0" in lines and lines[-1] == ".end"

    netlist.write_text(".subckt core a b\n.ends\n")
    with pytest.raises(bench.BenchError):
        bench.deck_text("header.spice", str(netlist), bench.COLD, {"x": -0.05})


def test_deck_takes_the_core_drawn_or_as_leaves(tmp_path, monkeypatch):
    template = tmp_path / "template.spice"
    template.write_text("Title\n.param x=0\nr2 a 0 1k\n.end\n")
    monkeypatch.setattr(bench, "TEMPLATE", str(template))
    netlist = tmp_path / "cells.spice"
    for cells, accepted in ((("input_buffer", "mirror_bank", "test_pairs"), True),
                            (("core", "test_pairs"), True),
                            (("input_buffer", "test_pairs"), False),
                            (("core",), False)):
        netlist.write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in cells))
        if accepted:
            bench.deck_text("header.spice", str(netlist), bench.HOT, {})
        else:
            with pytest.raises(bench.BenchError):
                bench.deck_text("header.spice", str(netlist), bench.HOT, {})


# SWAP PHASES AND THE NOMINAL DIE
def test_swap_balances_and_split():
    values = bench.read_log(log_lines())
    first, second = bench.swap_balances(values)
    assert first == pytest.approx(bench.balance(-1.15e-6, 1.35e-6), rel=1e-12)
    assert second == pytest.approx(bench.balance(-1.16e-6, 1.34e-6), rel=1e-12)

    values, sensors = densities(zero=2.0, cold_zero=-0.5, hot_minus=1.0, test_minus=0.25)
    nominal, _ = densities(zero=1.0, cold_zero=0.125)
    phases = {"test_zero": (values["test_zero"] + 3 / 256, values["test_zero"] - 3 / 256)}
    figures = dict(bench.split_figures(values, nominal, sensors, phases))
    assert figures["nominal_cold_zero"] == pytest.approx(0.125, abs=1e-9)
    assert figures["nominal_hot_zero"] == pytest.approx(0.0, abs=1e-9)
    assert figures["drift_cold_zero"] == pytest.approx(-0.5, abs=1e-9)
    assert figures["drift_hot_minus"] == pytest.approx(0.75, abs=1e-9)
    assert figures["swap_offset"] == pytest.approx(3.0, abs=1e-9)


def test_missing_nominal_current_fails():
    with pytest.raises(bench.BenchError, match="nominal_source_current"):
        bench.read_log(log_lines(nominal_source_current=None))


def test_control_covers_both_phases_and_the_nominal_die():
    text = bench.control_text(bench.HOT, [("hot_zero", {"x": 0.0}), ("hot_minus", {"x": -0.05})],
                              ["print draw_switch_1"])
    lines = text.splitlines()
    assert lines.count("alterparam MC_MM_SWITCH=0") == 1 and lines.count("reset") == 1
    reset = lines.index("reset")
    assert lines.index('echo "reading hot_minus"') < reset < lines.index('echo "nominal hot_zero"')
    assert "alter rsensor = 19000.0" in lines[:reset] and "alter rsensor = 19000.0" in lines[reset:]
    assert lines.count("alter vswap dc=2.0") == 2 and lines.count("op") == 12


# MISMATCH DRAWS
def test_draws_found_in_an_extracted_test_pairs():
    lines = bench.draw_lines(os.path.join(CASES, "draws_extracted.spice"))
    assert lines[0] == "let draw_switch_1 = @m.xpairs.x3.msky130_fd_pr__pfet_01v8_hvt[delvto]"
    assert lines[1] == "let draw_switch_2 = @m.xpairs.x7.msky130_fd_pr__pfet_01v8_hvt[delvto]"
    assert lines[2] == "let draw_resistor_1 = @r.xpairs.x0.x0.rbody[resistance]"
    assert lines[-1].split()[1:] == ["draw_switch_1", "draw_switch_2", "draw_resistor_1",
                                     "draw_resistor_2", "draw_resistor_3", "draw_resistor_4"]


def test_draws_found_in_the_schematic_test_pairs():
    lines = bench.draw_lines(os.path.join(CASES, "draws_schematic.spice"))
    assert lines[0] == "let draw_switch_1 = @m.xpairs.xmsense.msky130_fd_pr__pfet_01v8_hvt[delvto]"
    assert lines[2] == "let draw_resistor_1 = @r.xpairs.xrza1.rbody[resistance]"


def test_draws_fail_without_test_pairs():
    with pytest.raises(bench.BenchError, match="too few"):
        bench.draw_lines(os.path.join(CASES, "merge_units.spice"))


# RECORDED READINGS
# Logs of the hot readings (2.0 V, 85 C, x = 0 and -0.05) and the tester's readings (1.8 V, 27 C)
# of one mismatch sample at tt, on the schematic core, and of the same decks run again with one
# fault.
CASES = os.path.join(os.path.dirname(__file__), "cases")
HOT_MINUS = {"x": -0.05}
STRAIGHT = {"test_zero": 1, "test_gain": 0}
HOT_NAMES = ["hot_zero", "hot_minus"]
TESTER_NAMES = ["straight", "crossed", "test_zero", "test_minus", "test_light"]


def case(name):
    with open(os.path.join(CASES, f"{name}.log")) as handle:
        return handle.read().splitlines()


def section(name, reading):
    names = TESTER_NAMES if reading in TESTER_NAMES else HOT_NAMES
    return bench.split_log(case(name), names)[reading]


def test_recorded_readings_pass():
    values = bench.read_log(section("zero_good", "hot_minus"))
    bench.check_conditions(values, bench.HOT, HOT_MINUS)
    assert values["sensor_resistance"] == pytest.approx(20653.0)
    density = 0.5 * sum(bench.swap_balances(values))
    assert density * 256 == pytest.approx(-106.6524, abs=1e-4)
    bench.check_conditions(bench.read_log(section("zero_straight", "straight")), bench.TESTER, STRAIGHT)


@pytest.mark.parametrize("names, message", [
    (["hot_zero"], "readings that were not asked for: hot_minus"),
    (["hot_zero", "hot_minus", "cold_zero"], "no reading section of cold_zero"),
])
def test_recorded_log_against_other_readings_fails(names, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.split_log(case("zero_good"), names)


def test_log_without_nominal_section_fails():
    lines = case("zero_good")
    start = lines.index("nominal hot_minus")
    with pytest.raises(bench.BenchError, match="no nominal section of hot_minus"):
        bench.split_log(lines[:start], HOT_NAMES)


@pytest.mark.parametrize("name, message", [
    # a mismatch draw read from a device that does not exist
    ("zero_unknown_device", "no such device or model name r.xpairs.xrza99.rbody"),
    # the sourcing current printed beside a vector that does not exist, so nothing is printed
    ("zero_failed_print", "vector source_offset is not available"),
    # the switch to sourcing altered a source that does not exist, so the sink stayed on
    ("zero_failed_alter", "no such device or model name vdsink"),
])
def test_recorded_failures_are_rejected(name, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.split_log(case(name), HOT_NAMES)


@pytest.mark.parametrize("name, conditions, parameters, message", [
    # the sensor resistor without its tc1
    ("zero_sensor_no_tc1", bench.HOT, HOT_MINUS, "sensor resistor simulates as 19000 ohm, not 20653 ohm"),
    # the reference resistor 1% high
    ("zero_reference_off", bench.HOT, HOT_MINUS, "reference resistor simulates as 21957.4 ohm"),
    # TEST_ZERO's source held at 0 V in the straight reading
    ("zero_test_zero_low", bench.TESTER, STRAIGHT, "TEST_ZERO sits at 0.0 V, not 1.8 V"),
    # the good logs judged against inputs they did not get
    ("zero_good", bench.HOT, {"x": 0.0}, "x = -0.05, not 0.0"),
    ("zero_good", bench.COLD, HOT_MINUS, "85.0 C, not 0.0 C"),
    ("zero_good", bench.HOT, dict(HOT_MINUS, r0=bench.LIGHT_R0), "R0 = 20000.0, not 24000.0"),
    ("zero_straight", bench.TESTER, {"test_zero": 1, "test_gain": 1}, "TEST_GAIN sits at 0.0 V"),
])
def test_recorded_wrong_inputs_are_rejected(name, conditions, parameters, message):
    reading = "straight" if parameters.get("test_zero") else "hot_minus"
    values = bench.read_log(section(name, reading))
    with pytest.raises(bench.BenchError, match=message):
        bench.check_conditions(values, conditions, parameters)


def test_edited_resistance_is_rejected():
    # zero_good.log with its sensor_resistance line moved by 0.05%
    lines = section("zero_good", "hot_minus")
    index = lines.index("sensor_resistance = 2.0653000000e+04")
    lines[index] = "sensor_resistance = 2.0663000000e+04"
    with pytest.raises(bench.BenchError, match="sensor resistor"):
        bench.check_conditions(bench.read_log(lines), bench.HOT, HOT_MINUS)
