#!/usr/bin/env python3
import concurrent.futures
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import decks  # noqa: E402
import density  # noqa: E402
import model  # noqa: E402

# The usable input at the slow corner runs from about -9% to +11% of x, so the sweep covers it.
SWEEP = [step / 100.0 for step in range(-9, 12)]
LONG_POINTS = (0.0, 0.05)
LONG_WINDOWS = 1024


def main():
    try:
        corner = model.Corner()
    except model.ModelError as error:
        print(f"records: {error}", file=sys.stderr)
        return 2
    folder = corner.folder

    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(model.FITS)) as pool:
            parameters = model.fit({name: future.result() for name, future in model.start_fits(pool, corner).items()})
        build = model.compile_model(os.path.join(folder, "model"), parameters, model.PRODUCT_WINDOW)
        stored, readings = model.model_procedure(build, SWEEP)
        records = {x: model.model_record(build, x, LONG_WINDOWS) for x in LONG_POINTS}
    except (decks.DeckError, density.RunError, model.ModelError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1

    # LINEARITY AFTER THE STORED ZERO
    zero, errors, gain = model.procedure_errors(stored, readings, model.PRODUCT_WINDOW)
    print(f"stored zero {zero:.1f} of {model.PRODUCT_WINDOW}, gain pair density {gain:.5f}")
    for (x, code), error in zip(readings, errors):
        print(f"linearity x {100 * x:+5.1f}%: code {code:6.0f}, error {error:.3f} of 256")
    print(f"linearity_error = {max(errors):.4f}")

    # LONG RECORDS OF WINDOWS
    # Each window's x against the record's mean, noise from .noise included.
    for x, codes in records.items():
        with open(os.path.join(folder, f"record_{x:+.2f}.txt"), "w") as handle:
            handle.write("".join(f"{code:.0f}\n" for code in codes))
        low, high = min(codes), max(codes)
        print(f"record x {100 * x:+.1f}%: {len(codes)} windows, codes {low:.0f} to {high:.0f}, "
              f"rms {model.resolution(codes, model.PRODUCT_WINDOW):.5f}% of x")
    print(f"long_resolution = {max(model.resolution(codes, model.PRODUCT_WINDOW) for codes in records.values()):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
