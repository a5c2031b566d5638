#!/usr/bin/env python3
"""Tables of the mismatch samples of a finished signoff sim run, one a process, for the README."""
import argparse
import os
import re
import statistics
import sys

VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
SAMPLE = re.compile(r"^(\w+)_sample_(\d+)$")

# figure, its nominal figure, its residue at the tester's conditions, words for the table
ROWS = (
    ("residue_cold_zero", "nominal_cold_zero", "residue_test_zero", "residue, 1.6 V, 0 C, x = 0"),
    ("residue_cold_minus", "nominal_cold_minus", "residue_test_minus", "residue, 1.6 V, 0 C, x = -5%"),
    ("residue_hot_zero", "nominal_hot_zero", "residue_test_zero", "residue, 2.0 V, 85 C, x = 0"),
    ("residue_hot_minus", "nominal_hot_minus", "residue_test_minus", "residue, 2.0 V, 85 C, x = -5%"),
)
OTHERS = (
    ("residue_test_zero", "residue at the tester, x = 0"),
    ("residue_test_minus", "residue at the tester, x = -5%"),
    ("zero", "stored zero"),
    ("swap_offset", "offset that the swap cancels, half the phase difference"),
    ("pair_error", "zero pair straight less crossed, half"),
    ("light_shift", "zero at 17% less sensor current, shift"),
)


class TableError(Exception):
    pass


def read_samples(folder, log):
    """Printed figures of every sample of one bench, by corner and seed."""
    if not os.path.isdir(folder):
        raise TableError(f"no bench folder {folder}")
    samples = {}
    for name in sorted(os.listdir(folder)):
        match = SAMPLE.match(name)
        if not match:
            continue
        path = os.path.join(folder, name, log)
        try:
            with open(path) as handle:
                lines = handle.read().splitlines()
        except OSError as error:
            raise TableError(str(error))
        values = {}
        for line in lines:
            found = VALUE.match(line)
            if found:
                try:
                    values[found.group(1)] = float(found.group(2))
                except ValueError:
                    raise TableError(f"{path}: unreadable value in '{line}'")
        samples.setdefault(match.group(1), {})[int(match.group(2))] = values
    if not samples:
        raise TableError(f"no samples in {folder}")
    return samples


def column(samples, name):
    values = []
    for seed, figures in sorted(samples.items()):
        if name not in figures:
            raise TableError(f"sample {seed} printed no {name}")
        values.append((seed, figures[name]))
    return values


def spread(values):
    numbers = [value for _, value in values]
    mean = statistics.fmean(numbers)
    sigma = statistics.stdev(numbers) if len(numbers) > 1 else 0.0
    seed, worst = max(values, key=lambda item: abs(item[1]))
    return mean, sigma, seed, worst


def residue_table(samples):
    lines = ["| figure | samples | nominal die | mean | sigma | sigma at the tester | sigma of the drift "
             "| nominal + 3 sigma | worst sample (seed) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name, nominal_name, tester_name, words in ROWS:
        values = column(samples, name)
        nominal = {value for _, value in column(samples, nominal_name)}
        if max(nominal) - min(nominal) > 1e-4:
            raise TableError(f"{nominal_name} differs between samples")
        nominal = nominal.pop()
        drift = [(seed, value - dict(column(samples, tester_name))[seed]) for seed, value in values]
        mean, sigma, seed, worst = spread(values)
        tester_sigma = spread(column(samples, tester_name))[1]
        drift_sigma = spread(drift)[1]
        lines.append(f"| {words} | {len(values)} | {nominal:.3f} | {mean:.3f} | {sigma:.3f} | {tester_sigma:.3f} "
                     f"| {drift_sigma:.3f} | {abs(nominal) + 3 * sigma:.3f} | {worst:.3f} ({seed}) |")
    for name, words in OTHERS:
        mean, sigma, seed, worst = spread(column(samples, name))
        lines.append(f"| {words} | {len(samples)} | | {mean:.3f} | {sigma:.3f} | | | | {worst:.3f} ({seed}) |")
    return lines


def offset_line(samples):
    mean, sigma, seed, worst = spread(column(samples, "x_offset"))
    first = spread(column(samples, "x_offset_first_phase"))[1]
    second = spread(column(samples, "x_offset_second_phase"))[1]
    return (f"Offset before zero correction, {len(samples)} samples: mean {mean:.3f} and sigma {sigma:.3f} % of x "
            f"(sigma {first:.3f} and {second:.3f} in the first and second swap phase alone), "
            f"worst {worst:.3f} (seed {seed}).")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the --out folder of signoff sim, holding spec/offset and spec/zero_procedure")
    arguments = parser.parse_args()
    try:
        offsets = read_samples(os.path.join(arguments.run, "spec", "offset"), "run.log")
        residues = read_samples(os.path.join(arguments.run, "spec", "zero_procedure"), "command.log")
        if set(offsets) != set(residues):
            raise TableError(f"offset ran at {sorted(offsets)}, the zero procedure at {sorted(residues)}")
        for corner in sorted(residues):
            print(f"### {corner}\n")
            print(offset_line(offsets[corner]) + "\n")
            print("\n".join(residue_table(residues[corner])) + "\n")
    except TableError as error:
        print(f"mismatch_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
