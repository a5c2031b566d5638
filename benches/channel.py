#!/usr/bin/env python3
import argparse
import concurrent.futures
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import decks  # noqa: E402
import density  # noqa: E402

TEMPLATE = os.path.join(decks.ROOT, "benches", "segment.spice")

# The zero is taken as the tester takes it, whatever the corner's supply and temperature.
TEST_VDD = 1.8
TEST_TEMP = 27


def segment_deck(header, netlist, parameters, vdd=None, temp=None):
    """One segment deck on signoff's header and cells, with the tester's supply and temperature
    where they are given."""
    # The benches' counter build counts 256 cycles, so other windows take their own build.
    window = int(parameters.get("cycles", 256))
    counter = {"window_counter_w256.vvp": f"window_counter_w{window}.vvp"}
    if not os.path.exists(os.path.join(decks.ROOT, "build", "rtl", f"window_counter_w{window}.vvp")):
        raise decks.DeckError(f"no counter build for a window of {window} cycles")
    return decks.assemble(TEMPLATE, header, netlist, parameters, vdd, temp, counter)


def run_segment(folder, deck, minutes):
    """Runs a segment deck and judges its echoes against the parameters the deck asked for."""
    _, cpu = decks.run_ngspice(folder, "segment.spice", deck, minutes)
    segment = density.read_segment(folder, density.requested(deck))
    segment["cpu_seconds"] = cpu
    return segment


def procedure(corner_vdd, corner_temp):
    """The production procedure: the zero pair straight and crossed at the tester's conditions,
    then the sensor at the corner's."""
    tester = {"vdd": TEST_VDD, "temp": TEST_TEMP}
    corner = {"vdd": corner_vdd, "temp": corner_temp}
    return [
        ("zero", {"test_zero": 1, "test_gain": 0, "x": 0}, tester),
        ("crossed", {"test_zero": 1, "test_gain": 1, "x": 0}, tester),
        ("minus", {"test_zero": 0, "test_gain": 0, "x": -0.05}, corner),
        ("middle", {"test_zero": 0, "test_gain": 0, "x": 0.0}, corner),
        ("plus", {"test_zero": 0, "test_gain": 0, "x": 0.05}, corner),
    ]


def disturbance(corner_vdd, corner_temp, x):
    """The sensor read clean and under supply ripple, both at the corner."""
    corner = {"vdd": corner_vdd, "temp": corner_temp}
    return [
        ("clean", {"test_zero": 0, "test_gain": 0, "x": x, "ripple": 0}, corner),
        ("disturbed", {"test_zero": 0, "test_gain": 0, "x": x, "ripple": 1}, corner),
    ]


def supply(corner_vdd, corner_temp):
    return [("supply", {"test_zero": 0, "test_gain": 0, "x": -0.05},
             {"vdd": corner_vdd, "temp": corner_temp})]


def main(arguments):
    parser = argparse.ArgumentParser(description="channel density from segments that each start from reset")
    parser.add_argument("mode", choices=("procedure", "ripple", "supply"))
    parser.add_argument("--cycles", type=int, default=256)
    parser.add_argument("--jobs", type=int, default=5)
    parser.add_argument("--minutes", type=float, default=40)
    options = parser.parse_args(arguments)

    try:
        header, netlist, folder = (os.environ[name] for name in
                                   ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        corner_vdd, corner_temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"channel: environment of signoff missing or garbled: {error}", file=sys.stderr)
        return 2

    if options.mode == "procedure":
        plan = procedure(corner_vdd, corner_temp)
    elif options.mode == "supply":
        plan = supply(corner_vdd, corner_temp)
    else:
        try:
            plan = disturbance(corner_vdd, corner_temp, float(os.environ["SIGNOFF_X"]))
        except (KeyError, ValueError) as error:
            print(f"channel: no sensor x from signoff: {error}", file=sys.stderr)
            return 2
    results = {}
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
            futures = {}
            for name, parameters, conditions in plan:
                parameters = dict(parameters, cycles=options.cycles)
                deck = segment_deck(header, netlist, parameters, **conditions)
                futures[name] = pool.submit(run_segment, os.path.join(folder, name), deck, options.minutes)
            for name, _, conditions in plan:
                segment = futures[name].result()
                density.check_conditions(segment, conditions["vdd"], conditions["temp"])
                results[name] = segment
        figures = {"procedure": density.procedure_figures, "ripple": density.ripple_figures,
                   "supply": density.supply_figures}[options.mode](results)
    except (decks.DeckError, density.RunError) as error:
        print(f"channel: {error}", file=sys.stderr)
        return 1

    for name, _, _ in plan:
        print(density.segment_summary(name, results[name]))
    for name, value in figures:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
