#!/usr/bin/env python3
import argparse
import concurrent.futures
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import channel  # noqa: E402
import decks  # noqa: E402
import density  # noqa: E402
import model  # noqa: E402

TESTER_WINDOW = 1024
READING_X = 0.05

# The tester's steps after RST, each with its TEST pins.
STEPS = [
    ("straight", {"test_zero": 1, "test_gain": 0, "x": 0.0}),
    ("crossed", {"test_zero": 1, "test_gain": 1, "x": 0.0}),
    ("gain", {"test_zero": 0, "test_gain": 1, "x": 0.0}),
    ("reading", {"test_zero": 0, "test_gain": 0, "x": READING_X}),
]


def corrected(code, zero, window):
    """Reading less the stored zero, as density and as x through D = 8x/(1 + x)."""
    share = (code - zero) / window
    return share, share / (8.0 - share)


def report(source, window, counts):
    zero = 0.5 * (counts["straight"] + counts["crossed"])
    gain_share, _ = corrected(counts["gain"], zero, window)
    share, x = corrected(counts["reading"], zero, window)
    print(f"{source}, window of {window}: zero straight {counts['straight']:.0f}, crossed {counts['crossed']:.0f}, "
          f"stored zero {zero:.1f}; gain count {counts['gain']:.0f}, density after the zero {gain_share:.5f} "
          f"(26:25 law {model.GAIN_LAW:.5f}); reading {counts['reading']:.0f} at x {READING_X:+.3f}, "
          f"corrected density {share:.5f} (law {density.law(READING_X):.5f}), x {100 * x:+.4f}%")
    return zero, gain_share, x


def main(arguments):
    parser = argparse.ArgumentParser(description="production test procedure on transistors and on the model")
    parser.add_argument("--minutes", type=float, default=60)
    options = parser.parse_args(arguments)
    try:
        corner = model.Corner()
    except model.ModelError as error:
        print(f"tester: {error}", file=sys.stderr)
        return 2

    # Each transistor step runs from its own reset in its own process, because one run of all four
    # windows would take four times as long on one core. The model runs the steps in one sequence,
    # with the TEST changes that restart its window.
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(STEPS) + len(model.FITS)) as pool:
            fits = model.start_fits(pool, corner)
            steps = {}
            for name, parameters in STEPS:
                deck = channel.segment_deck(corner.header, corner.netlist, dict(parameters, cycles=TESTER_WINDOW),
                                            corner.vdd, corner.temp)
                steps[name] = pool.submit(channel.run_segment, os.path.join(corner.folder, name), deck,
                                          options.minutes)
            parameters = model.fit({name: future.result() for name, future in fits.items()})
            build = model.compile_model(os.path.join(corner.folder, "model"), parameters, model.PRODUCT_WINDOW)
            stored, readings = model.model_procedure(build, [READING_X])
            segments = {name: future.result() for name, future in steps.items()}
    except (decks.DeckError, density.RunError, model.ModelError) as error:
        print(f"tester: {error}", file=sys.stderr)
        return 1

    for name, _ in STEPS:
        print(density.segment_summary(name, segments[name]))
    zero, gain, x = report("transistors", TESTER_WINDOW, {name: segments[name]["code"] for name, _ in STEPS})
    model_zero, model_gain, model_x = report("model", model.PRODUCT_WINDOW, dict(stored, reading=readings[0][1]))
    print(f"zero_count = {zero:.1f}")
    print(f"gain_count = {segments['gain']['code']:.0f}")
    print(f"gain_density = {gain:.5f}")
    print(f"reading_x = {100 * x:.4f}")
    print(f"model_zero_count = {model_zero:.1f}")
    print(f"model_gain_count = {stored['gain']:.0f}")
    print(f"model_gain_density = {model_gain:.5f}")
    print(f"model_reading_x = {100 * model_x:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
