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
LOG = ['"condition x: 0.05"', "condition cycles: 256", "condition release: 4.6e-05",
       "condition temperature: 27", "condition supply: 1.79959", "condition idd: 44.1"]


def test_log_is_read():
    conditions, code_levels = density.read_log(LOG + ["window: " + " ".join(str(level) for level in levels(96))])
    assert conditions["x"] == 0.05
    assert conditions["idd"] == 44.1
    assert density.decode(code_levels, density.CODE_LEVEL) == 96


def test_garbled_or_missing_log_fails():
    window = "window: " + " ".join(str(level) for level in levels(96))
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
    figures = {"temperature": 27.0, "supply": 1.7996}
    density.check_conditions(figures, 1.8, 27)
    with pytest.raises(density.RunError):
        density.check_conditions(figures, 1.8, 85)
    with pytest.raises(density.RunError):
        density.check_conditions(figures, 2.0, 27)


def test_clock_rise_is_found_while_vdd_droops():
    # VDD sags by 0.5 mV as CLK passes half of it, which a fixed level per sample would miss
    samples = {"time": [0.0, 1e-9, 2e-9], "clk": [0.0, 0.89972, 0.938],
               "vdd": [1.79948, 1.79948, 1.79941]}
    rises = density.clock_rises(samples)
    assert len(rises) == 1
    assert 1e-9 < rises[0] < 2e-9
