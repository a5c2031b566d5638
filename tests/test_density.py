import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import density  # noqa: E402

PERIOD = 1e-6
EDGE = 5e-9
SWITCH = EDGE / 2 + density.PHASE  # the DAC moves exactly at the reading phase, so the residue is exact
VDD = 1.8
VREF = 0.9


def levels(code, high=1.0):
    word = code & ((1 << density.CODE_BITS) - 1)
    return [high if word >> bit & 1 else 0.0 for bit in range(density.CODE_BITS)]


def loop_run(rate, packet=0.25, cycles=256, release=10e-6, flips=(), start=VREF + 0.004):
    """A first-order loop sampled as ngspice would write it. Reset holds INT until the switch
    after the release; then Idiff raises it by rate * packet a cycle, and the bit decided at each
    CLK rise steers one packet from that switch to the next."""
    first = int(round(release / PERIOD))
    total = first + cycles + 2
    bits = []

    def integrator(when):
        held = first * PERIOD + SWITCH
        if when <= held:
            return start
        value = start + rate * packet * (when - held) / PERIOD
        for cycle, bit in enumerate(bits[first:], start=first):
            begin = cycle * PERIOD + SWITCH
            overlap = min(when, begin + PERIOD) - begin
            if overlap > 0:
                value -= (packet if bit else -packet) * overlap / PERIOD
        return value

    for cycle in range(total):
        bit = integrator(cycle * PERIOD) > VREF
        bits.append(bit != (cycle in flips))

    samples = {name: [] for name in ("time", "clk", "bit", "vdd", "int", "vref")}
    for cycle in range(total):
        for offset in (0.0, EDGE / 2, EDGE, 30e-9, SWITCH, 300e-9, 500e-9, 505e-9, 800e-9):
            when = cycle * PERIOD + offset
            if offset < 500e-9:
                clock = VDD * min(offset / EDGE, 1.0)
            else:
                clock = VDD * max(1 - (offset - 500e-9) / EDGE, 0.0)
            bit = bits[cycle] if offset >= 30e-9 else (bits[cycle - 1] if cycle else False)
            for name, value in (("time", when), ("clk", clock), ("bit", VDD if bit else 0.0), ("vdd", VDD),
                                ("int", integrator(when)), ("vref", VREF)):
                samples[name].append(value)
    code = sum(1 if bit else -1 for bit in bits[first:first + cycles])
    conditions = {"x": 0.05, "cycles": cycles, "release": release, "temperature": 27.0, "supply": VDD}
    return conditions, levels(code), samples


def judged_flips(samples, flips):
    """Planted flips outside the 10 mV band, where a decision is judged."""
    count = 0
    for cycle in flips:
        difference = density.value_at(samples, "int", cycle * PERIOD) - VREF
        count += abs(difference) > density.DECISION_BAND
    return count


# COUNT AND RESIDUE
def test_decode_signed_codes():
    for code in (0, 1, 97, -108, 255, -256, 16383, -16384):
        assert density.decode(levels(code), density.CODE_LEVEL) == code


def test_count_plus_residue_gives_the_exact_density():
    for rate in (0.381, -0.421, 0.0):
        figures = density.segment_figures(*loop_run(rate))
        assert figures["density"] == pytest.approx(rate, abs=1e-9)
        assert figures["packet"] == pytest.approx(0.25, rel=1e-9)
        assert figures["errors"] == 0
        assert abs(figures["raw"] - rate) < 2.0 / 256


def test_window_density_arithmetic():
    # 96 counts of 256 and INT 0.1 V higher at the end, with 0.25 V packets
    exact = 96 / 256 + 0.1 / (256 * 0.25)
    assert density.window_density(96, 256, 0.8, 0.9, 0.25) == pytest.approx(exact)
    assert 256 * exact == pytest.approx(96.4)
    swapped = density.window_density(96, 256, 0.9, 0.8, 0.25)
    assert 256 * abs(swapped - exact) == pytest.approx(0.8)
    doubled = density.window_density(96, 256, 0.8, 0.9, 0.5)
    assert 256 * abs(doubled - exact) == pytest.approx(0.2)
    with pytest.raises(density.RunError):
        density.window_density(96, 256, 0.8, 0.9, -0.25)
    with pytest.raises(density.RunError):
        density.window_density(96, 256, 0.8, 0.9, 0.0)


def test_residue_sign_and_packet_scale_are_seen():
    conditions, code_levels, samples = loop_run(0.381)
    right = density.segment_figures(conditions, code_levels, samples)
    assert abs(right["density"] - right["raw"]) > 1e-3

    # INT mirrored about VREF swaps every step, so no packet can be read
    mirrored = dict(samples, int=[2 * VREF - value for value in samples["int"]])
    with pytest.raises(density.RunError):
        density.segment_figures(conditions, code_levels, mirrored)

    # INT steps twice as large read as a packet twice the size, and the density holds
    doubled = dict(samples, int=[VREF + 2 * (value - VREF) for value in samples["int"]])
    figures = density.segment_figures(conditions, code_levels, doubled)
    assert figures["packet"] == pytest.approx(0.5, rel=1e-9)
    assert figures["density"] == pytest.approx(right["density"], abs=1e-9)


def test_counter_code_must_match_the_bits():
    conditions, code_levels, samples = loop_run(0.2)
    code = density.decode(code_levels, density.CODE_LEVEL)
    with pytest.raises(density.RunError, match="disagrees"):
        density.segment_figures(conditions, levels(code + 2), samples)


# DECISIONS
def test_planted_wrong_bit_is_counted():
    clean = density.segment_figures(*loop_run(0.3, flips=()))
    assert clean["errors"] == 0
    flips = (40, 90, 150)
    conditions, code_levels, samples = loop_run(0.3, flips=flips)
    expected = judged_flips(samples, flips)
    assert expected >= 2
    assert density.segment_figures(conditions, code_levels, samples)["errors"] == expected


def test_decisions_inside_the_band_are_not_judged():
    # Reset holds INT 4 mV over VREF, so the decision at the release lies inside the band.
    conditions, code_levels, samples = loop_run(0.0, flips=(10,))
    assert judged_flips(samples, (10,)) == 0
    assert density.segment_figures(conditions, code_levels, samples)["errors"] == 0


def test_worst_decisions_and_headroom_in_both_orders():
    good = {"errors": 0, "headroom_low_mv": 300.0, "headroom_high_mv": 250.0}
    bad = {"errors": 3, "headroom_low_mv": 120.0, "headroom_high_mv": -15.0}
    for order in ((good, bad), (bad, good)):
        figures = dict(density.common_figures({"first": order[0], "second": order[1]}))
        assert figures["wrong_decisions"] == 3
        assert figures["int_headroom"] == -15.0


# PROCEDURE
def segment(x, density_value, raw=None):
    return {"x": x, "density": density_value, "raw": density_value if raw is None else raw,
            "errors": 0, "headroom_low_mv": 100.0, "headroom_high_mv": 90.0}


def test_procedure_uses_the_stored_zero():
    zero = 3.0 / 256
    crossed = 1.0 / 256
    segments = {"zero": segment(0, zero), "crossed": segment(0, crossed),
                "minus": segment(-0.05, density.law(-0.05) + 2.0 / 256),
                "middle": segment(0.0, 2.5 / 256),
                "plus": segment(0.05, density.law(0.05) + 1.0 / 256)}
    figures = density.procedure_figures(segments)
    errors = [value for name, value in figures if name == "density_error"]
    assert errors == pytest.approx([0.0, 0.5, 1.0], abs=1e-9)
    assert dict(figures)["zero"] == pytest.approx(2.0)


def test_procedure_sees_a_sign_error_and_a_factor_of_two():
    segments = {"zero": segment(0, 0.0), "crossed": segment(0, 0.0),
                "minus": segment(-0.05, -density.law(-0.05)),
                "middle": segment(0.0, 0.0),
                "plus": segment(0.05, 2 * density.law(0.05))}
    errors = [value for name, value in density.procedure_figures(segments) if name == "density_error"]
    assert errors[0] > 200
    assert errors[2] > 90


def test_law_values():
    assert 256 * density.law(0.05) == pytest.approx(97.524, abs=1e-3)
    assert 256 * density.law(-0.05) == pytest.approx(-107.789, abs=1e-3)


def test_missing_segment_fails():
    with pytest.raises(density.RunError):
        density.procedure_figures({"zero": segment(0, 0.0)})
    with pytest.raises(density.RunError):
        density.ripple_figures({"clean": segment(0.05, 0.1)})


def test_ripple_shift_in_both_orders():
    for clean, disturbed in ((0.38, 0.39), (0.39, 0.38)):
        figures = dict(density.ripple_figures({"clean": segment(0.05, clean), "disturbed": segment(0.05, disturbed)}))
        assert figures["count_shift"] == pytest.approx(2.56)


# LOG AND SAMPLE FILES
LOG = ['"condition x: 0.05"', "condition cycles: 256", "condition release: 3e-05",
       "condition temperature: 27", "condition supply: 1.79959", "condition idd: 44.1",
       "condition sensor_current: 9.67", "condition reference_current: 10.15", "condition bias_current: 1.02",
       "condition sensor_resistance: 21000", "condition reference_resistance: 20000",
       "condition test_zero_low: -5e-05", "condition test_zero_high: 2e-05",
       "condition test_gain_low: -5e-05", "condition test_gain_high: 2e-05",
       "condition ripple_mv: 4.0", "condition strobe: 0.000286004"]
LOG += [f"{name} = 1.0 from= 3.1e-05 to= 2.86e-04" for name in density.WINDOW_MEASURES]


def window_line(code=96):
    return "window: " + " ".join(str(level) for level in levels(code))


def test_log_is_read():
    conditions, code_levels = density.read_log(LOG + [window_line()])
    assert conditions["x"] == 0.05
    assert conditions["idd"] == 44.1
    assert density.decode(code_levels, density.CODE_LEVEL) == 96


def test_garbled_or_missing_log_fails():
    window = window_line()
    with pytest.raises(density.RunError):
        density.read_log(LOG[1:] + [window])
    with pytest.raises(density.RunError):
        density.read_log(LOG)
    with pytest.raises(density.RunError):
        density.read_log(LOG + [window.replace("1.0", "1.0x", 1)])
    with pytest.raises(density.RunError):
        density.read_log(LOG + ["window: 0 1.0 0"])
    with pytest.raises(density.RunError):
        density.read_log(LOG + [window, window])
    with pytest.raises(density.RunError):
        density.read_log(["condition x: nan"] + LOG[1:] + [window])
    with pytest.raises(density.RunError, match="printed twice"):
        density.read_log(LOG + ["condition idd: 1.8"] + [window])


def test_every_echo_needs_its_span():
    window = window_line()
    for name in density.WINDOW_MEASURES:
        lines = [line for line in LOG if not line.startswith(f"{name} =")]
        with pytest.raises(density.RunError, match=name):
            density.read_log(lines + [window])


def test_sample_file_is_read_and_checked():
    header = " ".join(density.COLUMNS)
    good = [header, " 0 0 0 1.8 0.9 0.9", " 1e-9 0.3 0 1.8 0.9 0.9"]
    samples = density.read_samples(good)
    assert samples["time"] == [0.0, 1e-9]
    with pytest.raises(density.RunError):
        density.read_samples(good[1:])
    with pytest.raises(density.RunError):
        density.read_samples(good + [" 2e-9 0.3 0 1.8 0.9"])
    with pytest.raises(density.RunError):
        density.read_samples(good + [" 0.5e-9 0.3 0 1.8 0.9 0.9"])
    with pytest.raises(density.RunError):
        density.read_samples(good + [" 2e-9 0.3 0 1.8 0.9 oops"])
    with pytest.raises(density.RunError):
        density.read_samples([])


def test_short_run_fails():
    conditions, code_levels, samples = loop_run(0.2, cycles=64)
    with pytest.raises(density.RunError):
        density.segment_figures(dict(conditions, cycles=128), code_levels, samples)
    with pytest.raises(density.RunError):
        density.segment_figures(dict(conditions, release=3.5e-6), code_levels, samples)


def test_conditions_are_checked():
    figures = {"temperature": 27.0, "supply": 1.7996, "ripple": 0}
    density.check_conditions(figures, 1.8, 27)
    with pytest.raises(density.RunError):
        density.check_conditions(figures, 1.8, 85)
    with pytest.raises(density.RunError):
        density.check_conditions(figures, 2.0, 27)
    with pytest.raises(density.RunError, match="ripple flag"):
        density.check_conditions({"temperature": 27.0, "supply": 1.7996}, 1.8, 27)


def test_supply_level_is_judged_on_clean_runs_alone():
    # At one instant a disturbed supply may sit 35 mV off, as the sine's phase falls.
    disturbed = {"temperature": 27.0, "supply": 1.835, "ripple": 1}
    density.check_conditions(disturbed, 1.8, 27)
    with pytest.raises(density.RunError):
        density.check_conditions(dict(disturbed, ripple=0), 1.8, 27)


def test_clock_rise_is_found_while_vdd_droops():
    # VDD sags by 0.5 mV as CLK passes half of it, which a fixed level per sample would miss
    samples = {"time": [0.0, 1e-9, 2e-9], "clk": [0.0, 0.89972, 0.938],
               "vdd": [1.79948, 1.79948, 1.79941]}
    rises = density.clock_rises(samples)
    assert len(rises) == 1
    assert 1e-9 < rises[0] < 2e-9


# RECORDED SEGMENTS
# Runs of the segment deck on signoff's tt header and cells (extracted core) at 1.8 V, 27 C,
# x = 0.05 and 16 cycles with a 16-cycle counter build, unless a test says otherwise. Each log has
# its initial node listing cut. segment_good.txt keeps only the rows that bracket each CLK rise and
# the instant 60 ns after it, the voltages in 8 digits. They give the count, packet and density of
# the whole file (21281 rows: density 0.3787730, packet 224.869 mV), and a headroom no smaller than
# its 460 and 279 mV. Each .request holds the deck's .temp lines and the .param lines of the run's
# inputs. The logs were recorded before the deck read VDD through its 100 ns probe filter, so their
# ripple_mv is the swing at the pin (4.0 mV clean, 70.2 mV disturbed).
CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read().splitlines()


def request(name="segment_good", **changes):
    values = density.requested("\n".join(case(f"{name}.request")))
    values.update(changes)
    return values


def edited(name, old, new):
    """A recorded log with one line changed."""
    lines = case(f"{name}.log")
    assert lines.count(old) == 1
    lines[lines.index(old)] = new
    return lines


def judged(lines, asked):
    conditions, code_levels = density.read_log(lines)
    density.check_request(conditions, asked)
    return conditions, code_levels


def test_recorded_segment_passes(tmp_path):
    lines = case("segment_good.log")
    assert density.log_failures(lines) == []
    for harmless in ("Reducing trtol to 1 for xspice 'A' devices", "Note: Starting dynamic gmin stepping",
                     "option SCALE: Scale is set to 1e-06 for instance and model parameters"):
        assert harmless in lines
    conditions, code_levels = judged(lines, request())
    assert conditions["idd"] > conditions["sensor_current"] + conditions["reference_current"]

    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    (tmp_path / "segment.txt").write_text("\n".join(case("segment_good.txt")) + "\n")
    segment = density.read_segment(str(tmp_path), request())
    assert segment["code"] == 6
    assert segment["density"] == pytest.approx(0.3787730, abs=1e-6)
    assert segment["packet"] == pytest.approx(0.224869, abs=1e-6)
    assert segment["errors"] == 0
    assert segment["headroom_low_mv"] >= 460.1 and segment["headroom_high_mv"] >= 278.8
    assert segment["ripple"] == 0 and segment["ripple_mv"] < 5
    density.check_conditions(segment, 1.8, 27)
    assert "INT - VREF at release 4.3 mV" in density.segment_summary("good", segment)


def test_recorded_disturbed_segment_passes():
    conditions, _ = judged(case("segment_disturbed.log"), request("segment_disturbed"))
    assert 65 < conditions["ripple_mv"] < 75


def test_deck_request_takes_the_last_of_each_name():
    asked = request()
    assert asked["x"] == 0.05 and asked["cycles"] == 16 and asked["temp"] == 27
    assert asked["release"] == pytest.approx(30e-6)
    values = density.requested(".param a=1 b=2k\n.param stop={a+b}\n.PARAM a = 3meg\n.temp 85\n")
    assert values == {"a": 3e6, "b": 2e3, "stop": None, "temp": 85}
    del asked["vdd"]
    with pytest.raises(density.RunError, match="vdd"):
        judged(case("segment_good.log"), asked)


# failures recorded from runs of a deck with the fault
def test_missing_strobe_is_rejected():
    # The 64-cycle counter build ran a 16-cycle segment, so VALID never rose.
    lines = case("segment_missing_strobe.log")
    with pytest.raises(density.RunError, match="Error: measure  strobe  when"):
        density.read_log(lines)
    # without its error lines the log still fails, on the empty echo of the strobe
    with pytest.raises(density.RunError, match="no strobe"):
        density.read_log([line for line in lines if not density.log_failures([line])])


def test_failed_measure_is_rejected():
    # TEST_GAIN's maximum was taken on a vector that does not exist.
    with pytest.raises(density.RunError, match="Error: measure  test_gain_high"):
        density.read_log(case("segment_failed_measure.log"))


def test_failed_let_is_rejected():
    # The supply echo read a vector that does not exist.
    with pytest.raises(density.RunError, match="vdd_pin"):
        density.read_log(case("segment_failed_let.log"))


def test_average_past_the_end_is_rejected():
    # The supply current was averaged from 50 to 60 us in a run that stops at 46.5 us, which
    # ngspice answers with 0 and no error.
    lines = case("segment_idd_past_end.log")
    assert density.log_failures(lines) == []
    with pytest.raises(density.RunError, match="supply_average spans"):
        density.read_log(lines)


def test_failed_idd_is_rejected():
    # segment_idd_past_end.log with the span of its supply_average line set to the window, so
    # that the idd of 0 it echoes is judged alone
    old = next(line for line in case("segment_idd_past_end.log") if line.startswith("supply_average"))
    new = "supply_average      =  0.000000e+00 from=  3.100000e-05 to=  4.600001e-05"
    lines = edited("segment_idd_past_end", old, new)
    with pytest.raises(density.RunError, match="supply current -0 uA is no more than"):
        judged(lines, request("segment_idd_past_end"))


def test_code_level_off_the_logic_levels_is_rejected():
    # The counter's output bridges drove 1.8 V in place of 1 V.
    with pytest.raises(density.RunError, match="code bit 1 sits at 1.8 V"):
        density.read_log(case("segment_bridge_high.log"))


def test_sensor_without_its_temperature_coefficient_is_rejected():
    # The sensor resistor lost its tc1 in a run at 85 C.
    conditions, _ = density.read_log(case("segment_sensor_no_tc1.log"))
    with pytest.raises(density.RunError, match="sensor resistor simulates as 21000 ohm, not 22827 ohm"):
        density.check_request(conditions, request("segment_sensor_no_tc1"))


# failures edited into a copy of the good log, the changed line named in each
def test_code_levels_kept_from_the_vector_are_rejected():
    # window line replaced by the 0 to 14 that vector(15) held when no code was read
    lines = edited("segment_good", "window: 0 1 1 0 0 0 0 0 0 0 0 0 0 0 0",
                   "window: " + " ".join(str(level) for level in range(15)))
    with pytest.raises(density.RunError, match="code bit 2 sits at 2 V"):
        density.read_log(lines)


def test_too_small_idd_is_rejected():
    # idd line set under the 20.85 uA of sensor, reference and bias current
    lines = edited("segment_good", "condition idd: 42.6182", "condition idd: 20.5")
    with pytest.raises(density.RunError, match="no more than"):
        judged(lines, request())


def test_wrong_reference_resistance_is_rejected():
    # reference_resistance line changed by 1%
    lines = edited("segment_good", "condition reference_resistance: 20000", "condition reference_resistance: 20200")
    with pytest.raises(density.RunError, match="reference resistor"):
        judged(lines, request())


def test_wrong_sensor_resistance_is_rejected():
    # sensor_resistance line set to x = 0.06 while the run asked for 0.05
    lines = edited("segment_good", "condition sensor_resistance: 21000", "condition sensor_resistance: 21200")
    with pytest.raises(density.RunError, match="sensor resistor"):
        judged(lines, request())


def test_wrong_test_level_is_rejected():
    # test_zero_high line set to the 1.8 V of an asserted pin
    lines = edited("segment_good", "condition test_zero_high: 2.23389E-05", "condition test_zero_high: 1.79996")
    with pytest.raises(density.RunError, match="TEST_ZERO reaches 1.8 V"):
        judged(lines, request())


# the good logs judged against requests they did not get
@pytest.mark.parametrize("changes, message", [
    ({"x": 0.0}, "x = 0.05, not the 0.0 asked"),
    ({"cycles": 32}, "16.0 cycles, not the 32 asked"),
    ({"release": 46e-6}, "release"),
    ({"temp": 85.0}, "27.0 C, not the 85.0 C asked"),
    ({"test_zero": 1}, "TEST_ZERO"),
    ({"test_gain": 1}, "TEST_GAIN"),
    ({"ripple": 1}, "disturbed run has 4.0 mV"),
    ({"vdd": 2.0}, "1.79959 V, not 2.0 V"),
])
def test_clean_run_against_another_request_is_rejected(changes, message):
    with pytest.raises(density.RunError, match=message):
        judged(case("segment_good.log"), request(**changes))


def test_disturbed_run_asked_clean_is_rejected():
    with pytest.raises(density.RunError, match="clean run has 70.2 mV"):
        judged(case("segment_disturbed.log"), request("segment_disturbed", ripple=0))


# ZERO PAIR SELECTED
# The zero segment of a channel run at ss_1v60_0C (1.8 V, 27 C, 128 cycles, extracted core), whose
# deselected sensor and reference carried -0.93 pA each.
def test_deselected_pair_may_leak_either_way():
    conditions, _ = judged(case("segment_zero_deselected.log"), request("segment_zero_deselected"))
    assert conditions["sensor_current"] < 0 and conditions["reference_current"] < 0


def test_deselected_pair_that_conducts_is_rejected():
    lines = edited("segment_zero_deselected", "condition sensor_current: -9.28492E-07",
                   "condition sensor_current: 0.5")
    with pytest.raises(density.RunError, match="deselected the excitation currents are 0.5"):
        judged(lines, request("segment_zero_deselected"))


def test_selected_pair_without_current_is_rejected():
    # segment_good.log, whose external pair is selected, with its sensor current line set to -1 nA
    lines = edited("segment_good", "condition sensor_current: 9.67086", "condition sensor_current: -0.001")
    with pytest.raises(density.RunError, match="excitation currents are -0.001"):
        judged(lines, request())
