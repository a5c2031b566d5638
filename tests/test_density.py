import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import density  # noqa: E402


def levels(code, high=1.0):
    word = code & ((1 << density.CODE_BITS) - 1)
    return " ".join(str(high if word >> bit & 1 else 0.0) for bit in range(density.CODE_BITS))


def log_text(codes, x, cycles, segments=None):
    lines = [f'"sensor x: {x}"', f"cycles: {cycles}"]
    for index, code in enumerate(codes, start=1):
        lines.append(f"window {index}: {levels(code)}")
    for index, values in enumerate(segments or [(0.01, 0.2, 0.3)] * 3):
        lines.append(f"segment {index}: " + " ".join(str(value) for value in values))
    return lines


def test_decode_signed_codes():
    for code in (0, 1, 97, -108, 255, -256, 16383, -16384):
        assert density.decode([float(item) for item in levels(code).split()], 0.5) == code


def test_known_density_after_zero_correction():
    # Zero +3 and crossed +1 counts of 256 (mean +2), sensor at x = 5% reads 97.5 + 2.
    cycles = 1024
    x = 0.05
    sensor_total = round((density.law(x) * 256 + 2) * cycles / 256)
    codes = [5, 7, 0, 0, 4, 0, 0, 0, sensor_total - 300, 100, 100, 100]
    figures = density.report(*density.read_log(log_text(codes, x, cycles)))
    assert figures["density_zero"] == pytest.approx(3.0)
    assert figures["density_crossed"] == pytest.approx(1.0)
    assert figures["density_law"] == pytest.approx(97.5238, abs=1e-3)
    expected = abs(256 * sensor_total / cycles - 2.0 - 97.5238)
    assert figures["density_error"] == pytest.approx(expected, abs=1e-3)
    assert figures["density_error"] < 0.25


def test_negative_sensor_and_sign_of_law():
    cycles = 256
    x = -0.05
    codes = [0, 0, -108]
    figures = density.report(*density.read_log(log_text(codes, x, cycles)))
    assert figures["density_law"] == pytest.approx(-107.79, abs=0.01)
    assert figures["density_error"] == pytest.approx(0.21, abs=0.01)
    flipped = density.report(*density.read_log(log_text([0, 0, 108], x, cycles)))
    assert flipped["density_error"] > 200


def test_factor_of_two_is_seen():
    cycles = 512
    x = 0.05
    right = round(density.law(x) * cycles)
    good = density.report(*density.read_log(log_text([0, 0, 0, 0, right, 0], x, cycles)))
    doubled = density.report(*density.read_log(log_text([0, 0, 0, 0, 2 * right, 0], x, cycles)))
    assert good["density_error"] < 0.5
    assert doubled["density_error"] > 90


def test_worst_integrator_figures_in_both_orders():
    cycles = 256
    codes = [0, 0, 0]
    first = [(0.010, 0.20, 0.30), (-0.030, 0.25, 0.05), (0.002, 0.10, 0.40)]
    for segments in (first, list(reversed(first))):
        figures = density.report(*density.read_log(log_text(codes, 0.0, cycles, segments)))
        assert figures["int_start_mv"] == pytest.approx(30.0)
        assert figures["int_headroom_mv"] == pytest.approx(50.0)


def test_missing_window_fails():
    lines = log_text([0, 0, 0, 0, 0, 0], 0.0, 512)
    lines = [line for line in lines if not line.startswith("window 4:")]
    with pytest.raises(density.RunError):
        density.report(*density.read_log(lines))


def test_garbled_level_fails():
    lines = log_text([0, 0, 0], 0.0, 256)
    lines[2] = "window 1: 0.0 1.0 nonsense"
    with pytest.raises(density.RunError):
        density.read_log(lines)


def test_short_window_fails():
    lines = log_text([0, 0, 0], 0.0, 256)
    lines[2] = "window 1: 0.0 1.0"
    with pytest.raises(density.RunError):
        density.report(*density.read_log(lines))


def test_missing_sensor_value_fails():
    lines = [line for line in log_text([0, 0, 0], 0.0, 256) if "sensor x" not in line]
    with pytest.raises(density.RunError):
        density.read_log(lines)


def test_missing_segment_fails():
    lines = [line for line in log_text([0, 0, 0], 0.0, 256) if not line.startswith("segment 2")]
    with pytest.raises(density.RunError):
        density.report(*density.read_log(lines))


def test_ripple_shift_in_both_orders():
    cycles = 512
    for codes, shift in (([50, 50, 48, 49], 1.5), ([48, 49, 50, 50], 1.5), ([-50, -50, -60, -40], 0.0)):
        figures = density.ripple_report(*density.read_log(log_text(codes, 0.05, cycles, [(0, 0.1, 0.1)] * 2)))
        assert figures["count_shift"] == pytest.approx(shift)


def test_ripple_needs_both_segments():
    lines = log_text([50, 50, 48, 49], 0.05, 512, [(0, 0.1, 0.1)] * 2)
    lines = [line for line in lines if not line.startswith(("window 3:", "window 4:"))]
    with pytest.raises(density.RunError):
        density.ripple_report(*density.read_log(lines))


def test_missing_log_fails(tmp_path):
    assert density.main(["density", "channel", str(tmp_path)]) == 1
    assert density.main(["density", "ripple", str(tmp_path)]) == 1


def test_unknown_mode_fails(tmp_path):
    assert density.main(["density", "other", str(tmp_path)]) == 2
