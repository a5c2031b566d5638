import math
import os
import re
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model  # noqa: E402

TRUE = {"R_IN": 5.0, "V_SENSE": 1.597, "V_REFERENCE": 1.598, "COPY_GAIN": 1.002, "FLIP": 0.9985,
        "SINK_RATIO": 1.003, "SOURCE_RATIO": 0.996, "G_SINK": 6e-10, "G_SOURCE": 2e-10, "G_OUT": 5e-9,
        "R_SELECT": 8.0}
SUPPLY = 1.8

# A lossless channel at the bench's nominal values, silent.
IDEAL = {"TEMPERATURE": 27.0, "VDD": 1.8, "V_SENSE": 1.6, "V_REFERENCE": 1.6, "R_IN": 0.0, "R_SELECT": 0.0,
         "COPY_GAIN": 1.0, "FLIP": 1.0, "R_ZERO_SENSE": 20e3, "R_ZERO_REFERENCE": 20e3,
         "R_CROSS_SENSE": 20e3, "R_CROSS_REFERENCE": 20e3, "R_GAIN_SENSE": 20.8e3, "R_GAIN_REFERENCE": 20e3,
         "SINK_RATIO": 1.0, "SOURCE_RATIO": 1.0, "G_SINK": 0.0, "G_SOURCE": 0.0, "G_OUT": 0.0,
         "C_INT": 5e-12, "Q_TRANSITION": 0.0, "V_THRESHOLD": 0.9, "V_RESET": 0.9,
         "NOISE_WHITE": 0.0, "NOISE_FLICKER": 0.0}


def core_figures(true=TRUE, r_zero=(19950.0, 19960.0), r_cross=(19960.0, 19950.0), r_gain=(20750.0, 19952.0)):
    """What the DC deck prints for a core that follows the model's own law exactly."""
    r_in, v_s, v_r = true["R_IN"], true["V_SENSE"], true["V_REFERENCE"]

    def sense(resistor):
        return (SUPPLY - v_s) / (resistor + r_in)

    def reference(resistor):
        return (SUPPLY - v_r) / (resistor + r_in)

    iref = reference(20e3 + true["R_SELECT"])
    figures = {"supply": SUPPLY, "temperature": 27.0, "vref": 0.9, "vrst": 0.898, "iref_zero": iref}
    for name, x in (("zero", 0.0), ("minus", -0.05), ("plus", 0.05)):
        current = sense(20e3 * (1 + x) + true["R_SELECT"])
        figures[f"is_{name}"] = current
        figures[f"idiff_{name}"] = true["COPY_GAIN"] * (true["FLIP"] * iref - current)
        figures[f"xs_{name}"] = v_s + r_in * current
    figures["xr_zero"] = v_r + r_in * iref
    figures["select_sense"] = true["R_SELECT"] * figures["is_zero"]
    figures["select_reference"] = true["R_SELECT"] * iref
    for level, step in (("down", -model.STEP), ("zero", 0.0), ("up", model.STEP)):
        idle = figures["idiff_zero"] - true["G_OUT"] * step
        if level != "zero":
            figures[f"idle_{level}"] = idle
        figures[f"sink_{level}"] = idle - (true["SINK_RATIO"] * iref / 8 + true["G_SINK"] * step)
        figures[f"source_{level}"] = idle + (true["SOURCE_RATIO"] * iref / 8 - true["G_SOURCE"] * step)
    for name, (r_s, r_r) in (("zero", r_zero), ("cross", r_cross), ("gain", r_gain)):
        figures[f"is_pair_{name}"] = sense(r_s)
        figures[f"iref_pair_{name}"] = reference(r_r)
    return figures


# FIT OF THE CORE
def test_fit_recovers_every_parameter():
    fitted = model.fit_core(core_figures())
    for name, value in TRUE.items():
        assert fitted[name] == pytest.approx(value, rel=1e-9, abs=1e-18), name
    assert fitted["R_ZERO_SENSE"] == pytest.approx(19950.0, rel=1e-9)
    assert fitted["R_ZERO_REFERENCE"] == pytest.approx(19960.0, rel=1e-9)
    assert fitted["R_CROSS_SENSE"] == pytest.approx(19960.0, rel=1e-9)
    assert fitted["R_GAIN_SENSE"] == pytest.approx(20750.0, rel=1e-9)
    assert fitted["R_GAIN_REFERENCE"] == pytest.approx(19952.0, rel=1e-9)
    assert fitted["V_THRESHOLD"] == 0.9 and fitted["V_RESET"] == 0.898


def test_fit_keeps_the_sign_of_each_conductance():
    true = dict(TRUE, G_SINK=-6e-10, G_SOURCE=-2e-10, G_OUT=-5e-9)
    fitted = model.fit_core(core_figures(true))
    for name in ("G_SINK", "G_SOURCE", "G_OUT"):
        assert fitted[name] == pytest.approx(true[name], rel=1e-6)


def test_fit_tells_sink_from_source():
    true = dict(TRUE, SINK_RATIO=0.996, SOURCE_RATIO=1.003)
    fitted = model.fit_core(core_figures(true))
    assert fitted["SINK_RATIO"] == pytest.approx(0.996, rel=1e-9)
    assert fitted["SOURCE_RATIO"] == pytest.approx(1.003, rel=1e-9)


def test_fit_gives_every_parameter_of_the_model():
    logs = {
        "core": [f"{name} = {value!r}" for name, value in core_figures().items()],
        "integrator": ["c_int = 5.3277e-12"],
        "kickback": ["transition_charge = -0.3857"],
        "noise_sink": [f"noise f={f} density={d}" for f, d in spectrum(4e-23, 1.7e-20)],
        "noise_source": [f"noise f={f} density={d}" for f, d in spectrum(4e-23, 1.7e-20)],
    }
    assert sorted(model.fit(logs)) == sorted(model.FITTED)


def test_fit_fails_when_the_sensor_current_is_stuck():
    figures = core_figures()
    figures["is_plus"] = figures["is_minus"]
    with pytest.raises(model.ModelError):
        model.fit_core(figures)


# LOGS
def test_read_values_takes_each_name():
    lines = ["Doing analysis at TEMP = 27.000000", "c_int = 5.3277e-12", "other = 1"]
    assert model.read_values(lines, ("c_int",)) == {"c_int": 5.3277e-12}


@pytest.mark.parametrize("lines", [
    [],
    ["c_int = 5e-12", "c_int = 5e-12"],
    ["c_int = five"],
    ["c_int = nan"],
    ["c_int = 5e-12", "Error: no such vector"],
    ["c_int = 5e-12", "doAnalyses: TRAN:  Timestep too small"],
])
def test_read_values_fails_on_a_bad_log(lines):
    with pytest.raises(model.ModelError):
        model.read_values(lines, ("c_int",))


def test_read_noise_needs_points():
    with pytest.raises(model.ModelError):
        model.read_noise(["noise f=1 density=1e-12"])
    with pytest.raises(model.ModelError):
        model.read_noise([f"noise f={f} density=x" for f in (1, 10, 100, 1000)])


# NOISE FIT
def spectrum(white, flicker, frequencies=(1, 3, 10, 30, 100, 300, 1e3, 3e3, 1e4, 3e4, 1e5)):
    return [(f, math.sqrt(white + flicker / f)) for f in frequencies]


def test_noise_fit_known_spectrum():
    fitted = model.fit_noise(spectrum(4e-23, 1.7e-20), spectrum(4e-23, 1.7e-20))
    assert fitted["NOISE_WHITE"] == pytest.approx(4e-23, rel=1e-6)
    assert fitted["NOISE_FLICKER"] == pytest.approx(1.7e-20, rel=1e-6)


def test_noise_fit_averages_sink_and_source_powers():
    fitted = model.fit_noise(spectrum(2e-23, 1e-20), spectrum(6e-23, 3e-20))
    assert fitted["NOISE_WHITE"] == pytest.approx(4e-23, rel=1e-6)
    assert fitted["NOISE_FLICKER"] == pytest.approx(2e-20, rel=1e-6)


def test_noise_fit_refuses_different_frequencies():
    with pytest.raises(model.ModelError):
        model.fit_noise(spectrum(4e-23, 1e-20), spectrum(4e-23, 1e-20, frequencies=(2, 20, 200, 2000)))


# PARAMETERS GIVEN TO THE MODEL
def test_ideal_set_is_the_fitted_set():
    assert sorted(IDEAL) == sorted(model.FITTED)


def test_bench_requires_exactly_the_fitted_set():
    with open(model.MODEL_SOURCES[0]) as handle:
        text = handle.read()
    assert sorted(re.findall(r"(\w+) = UNSET", text)) == sorted(model.FITTED)
    assert sorted(re.findall(r'require\("(\w+)", \1\)', text)) == sorted(model.FITTED)


def test_missing_parameter_stops_the_compile(tmp_path):
    parameters = dict(IDEAL)
    del parameters["G_OUT"]
    with pytest.raises(model.ModelError, match="missing G_OUT"):
        model.compile_model(str(tmp_path), parameters, model.SEGMENT_CYCLES)
    assert not os.listdir(tmp_path)


def test_unknown_parameter_stops_the_compile(tmp_path):
    # a renamed key: G_LEAK in place of G_OUT
    parameters = dict(IDEAL, G_LEAK=5.3e-9)
    del parameters["G_OUT"]
    with pytest.raises(model.ModelError, match="unknown G_LEAK"):
        model.compile_model(str(tmp_path), parameters, model.SEGMENT_CYCLES)
    with pytest.raises(model.ModelError, match="unknown G_LEAK"):
        model.compile_model(str(tmp_path), dict(IDEAL, G_LEAK=5.3e-9), model.SEGMENT_CYCLES)
    assert not os.listdir(tmp_path)


def test_bench_refuses_a_missing_parameter_before_the_first_clock(tmp_path):
    # Past the Python check, the bench itself stops at time 0 on the parameter left at UNSET.
    target = str(tmp_path / "bench.vvp")
    command = ["iverilog", "-g2012", "-o", target]
    command += [f"-Pmodel_bench.{name}={value!r}" for name, value in IDEAL.items() if name != "C_INT"]
    subprocess.run(command + model.MODEL_SOURCES, check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", target, "+run=segment", "+x=0"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "error: parameter C_INT not given" in result.stdout
    assert "segment x=" not in result.stdout
    assert "Time: 0 " in result.stdout + result.stderr


# WIDEST FLAT
def ramp_of(codes, start=-0.0002, step=1e-5):
    return [(start + index * step, code) for index, code in enumerate(codes)]


def test_widest_flat_inside_the_ramp():
    codes = [-4, -2, -2, 0, 0, 0, 0, 0, 2, 2, 4]
    width, low, high, code = model.widest_flat(ramp_of(codes), 1e-5)
    assert width == pytest.approx(5e-5)
    assert low == pytest.approx(-0.0002 + 3e-5) and high == pytest.approx(-0.0002 + 7e-5)
    assert code == 0


def test_widest_flat_counts_no_code_seen_twice():
    # A code that comes back after another is two flats, not one.
    codes = [-6, -4, -4, -2, -4, -4, -2, 0, 0, 0, 2, 4]
    width, _, _, code = model.widest_flat(ramp_of(codes), 1e-5)
    assert (width, code) == (pytest.approx(3e-5), 0)


def test_widest_flat_takes_the_first_of_equal_flats():
    codes = [-4, -2, -2, -2, 0, 2, 2, 2, 4]
    width, low, _, code = model.widest_flat(ramp_of(codes, start=0.0), 1e-5)
    assert (width, code) == (pytest.approx(3e-5), -2)
    assert low == pytest.approx(1e-5)


def test_widest_flat_of_two_points_is_two_steps():
    width, _, _, code = model.widest_flat(ramp_of([-2, 0, 2, 2, 4, 6]), 1e-5)
    assert (width, code) == (pytest.approx(2e-5), 2)


@pytest.mark.parametrize("codes", [
    [0, 0, 0, 0, 2, 4, 4, 6],        # widest flat cut by the start
    [-4, -2, -2, 0, 0, 0],           # cut by the end, as wide as the inner one
    [-2, 0, 2, 4, 6],                # every code new, so either end may be the widest
    [0, 0, 0, 0, 0],                 # no edge at all
    [0, 2],                          # too short
])
def test_widest_flat_fails_when_the_ramp_is_too_short(codes):
    with pytest.raises(model.ModelError):
        model.widest_flat(ramp_of(codes), 1e-5)


def test_widest_flat_needs_even_steps():
    ramp = ramp_of([-2, 0, 0, 0, 2])
    ramp[2] = (ramp[2][0] + 5e-6, 0)
    with pytest.raises(model.ModelError):
        model.widest_flat(ramp, 1e-5)
    with pytest.raises(model.ModelError):
        model.widest_flat(list(reversed(ramp_of([-2, 0, 0, 0, 2]))), 1e-5)


def test_ramp_plan_covers_the_grid_in_pieces():
    for pieces in (1, 2, 3):
        plan = model.ramp_plan(2.13e-4, pieces)
        assert len(plan) == pieces
        assert sum(count for _, count in plan) == 2 * model.RAMP_SIDE + 1
        assert plan[0][0] == pytest.approx(2.1e-4 - model.RAMP_SIDE * model.RAMP_STEP)
        for (start, count), (following, _) in zip(plan, plan[1:]):
            assert following == pytest.approx(start + count * model.RAMP_STEP)


# FIGURES
def test_agreement_is_the_worst_point_either_way():
    first = {-0.05: -0.4210, 0.0: 0.0, 0.05: 0.3810}
    second = {-0.05: -0.4210 + 0.5 / 256, 0.0: -0.2 / 256, 0.05: 0.3810}
    assert model.agreement(first, second) == pytest.approx(0.5, rel=1e-9)
    assert model.agreement(second, first) == pytest.approx(0.5, rel=1e-9)
    assert model.agreement({0.0: 0.1 / 256}, {0.0: -0.2 / 256}) == pytest.approx(0.3, rel=1e-9)


def test_agreement_needs_the_same_points():
    with pytest.raises(model.ModelError):
        model.agreement({0.0: 0.0}, {0.05: 0.0})
    with pytest.raises(model.ModelError):
        model.agreement({}, {})


def test_x_of_inverts_the_law():
    for x in (-0.05, 0.0, 0.05, 0.11):
        assert model.x_of(8192 * model.density.law(x), 8192) == pytest.approx(x, rel=1e-12, abs=1e-15)


def test_resolution_known_spread():
    # codes one count either side of zero: x = +-1/(8 * 8192 +- 1)
    codes = [1, -1] * 8
    spread = [model.x_of(code, 8192) for code in codes]
    mean = sum(spread) / len(spread)
    expected = 100 * math.sqrt(sum((value - mean) ** 2 for value in spread) / (len(spread) - 1))
    assert model.resolution(codes, 8192) == pytest.approx(expected, rel=1e-12)
    assert model.resolution([5, 5, 5], 8192) == 0.0
    with pytest.raises(model.ModelError):
        model.resolution([5], 8192)


def test_procedure_errors_use_the_mean_zero():
    window = 8192
    stored = {"straight": -20.0, "crossed": -10.0, "gain": 2505.0}
    code = round(window * model.density.law(0.05)) - 15
    zero, errors, gain = model.procedure_errors(stored, [(0.05, code)], window)
    assert zero == -15.0
    assert errors[0] == pytest.approx(256 * abs(round(window * model.density.law(0.05)) / window
                                                - model.density.law(0.05)), abs=1e-9)
    assert gain == pytest.approx(2520.0 / window)


# THE MODEL ITSELF
@pytest.fixture(scope="module")
def ideal_build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return model.compile_model(str(folder), IDEAL, model.SEGMENT_CYCLES)


def test_ideal_model_follows_the_law(ideal_build):
    for x in (-0.05, 0.0, 0.05):
        segment = model.model_segment(ideal_build, x)
        assert segment["density"] == pytest.approx(model.density.law(x), abs=1e-9)
        assert segment["packet"] == pytest.approx(0.25, rel=1e-9)


def test_offset_current_moves_the_density_its_own_way(tmp_path):
    # FLIP above 1 adds reference current into INT, so the density rises by (FLIP - 1) * 8.
    build = model.compile_model(str(tmp_path), dict(IDEAL, FLIP=1.001), model.SEGMENT_CYCLES)
    segment = model.model_segment(build, 0.0)
    assert segment["density"] == pytest.approx(8 * 0.001, rel=1e-6)


def test_slower_sink_lowers_a_positive_density(tmp_path):
    build = model.compile_model(str(tmp_path), dict(IDEAL, SINK_RATIO=0.99, SOURCE_RATIO=0.99),
                                model.SEGMENT_CYCLES)
    segment = model.model_segment(build, 0.05)
    assert segment["density"] == pytest.approx(model.density.law(0.05) / 0.99, rel=1e-6)


def test_procedure_of_the_ideal_model(tmp_path):
    build = model.compile_model(str(tmp_path), IDEAL, model.PRODUCT_WINDOW)
    stored, readings = model.model_procedure(build, [0.05])
    assert stored["straight"] == 0 and stored["crossed"] == 0
    assert abs(stored["gain"] - model.PRODUCT_WINDOW * model.GAIN_LAW) <= 1
    assert abs(readings[0][1] - model.PRODUCT_WINDOW * model.density.law(0.05)) <= 1


def test_leak_at_int_makes_a_dead_band(tmp_path):
    # 5.6 nS against 5.33 pF locks the alternating pattern over about 0.013% of x about D = 0.
    build = model.compile_model(str(tmp_path), dict(IDEAL, G_OUT=5.6e-9, C_INT=5.33e-12), model.PRODUCT_WINDOW)
    ramp = model.model_ramp(build, -1.2e-4, 1e-5, 25)
    width, low, high, code = model.widest_flat(ramp, 1e-5)
    assert code == 0 and low < 0 < high
    assert 100 * width == pytest.approx(0.013, abs=0.002)


def test_ramp_without_a_step_fails(ideal_build):
    with pytest.raises(model.ModelError):
        model.run_model(ideal_build, "+run=ramp", "+x=0", "+points=3")


def test_unknown_run_fails(ideal_build):
    with pytest.raises(model.ModelError):
        model.run_model(ideal_build, "+run=sweep")
