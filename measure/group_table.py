"""Mean, sigma and worst seed of each group's figure, from the runs of a group bench.

python3 -m measure.group_table build/comparator-groups [--bench comparator_groups] [--figure offset_mv]

Reads the command.log of every CORNER_sample_SEED folder of the bench, and
prints a table a corner: each variant's mean, sigma (n - 1) and worst seed,
then the root of the sum of the groups' variances beside the all-on sigma,
and the largest difference, seed for seed, between the all-on figure and the
sum of the groups' figures.
"""

import argparse
import math
import pathlib
import re
import sys


def read_runs(folder, bench, figure):
    """{corner: {seed: {variant: value}}} from the bench's sample folders."""
    runs = {}
    pattern = re.compile(rf"^(\w+?)_{figure} = ([-+0-9.eE]+)\s*$", re.MULTILINE)
    for log in sorted((folder / "spec" / bench).glob("*_sample_*/command.log")):
        corner, seed = re.fullmatch(r"(\w+)_sample_(\d+)", log.parent.name).groups()
        values = {variant: float(value) for variant, value in pattern.findall(log.read_text())}
        if values:
            runs.setdefault(corner, {})[int(seed)] = values
    return runs


def statistics(values):
    """Mean, sigma with n - 1, and the seed of the largest magnitude, of {seed: value}."""
    count = len(values)
    mean = sum(values.values()) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values.values()) / (count - 1)) if count > 1 else 0.0
    worst = max(values, key=lambda seed: abs(values[seed]))
    return mean, sigma, worst


def table(corner, seeds, unit):
    """The lines of one corner's table."""
    variants = list(next(iter(seeds.values())))
    groups = [variant for variant in variants if variant != "all"]
    lines = [f"{corner}: {len(seeds)} seeds", f"| variant | mean ({unit}) | sigma ({unit}) | worst ({unit}, seed) |",
             "|---|---|---|---|"]
    sigmas = {}
    for variant in variants:
        values = {seed: figures[variant] for seed, figures in seeds.items() if variant in figures}
        mean, sigma, worst = statistics(values)
        sigmas[variant] = sigma
        lines.append(f"| {variant} | {mean:.3f} | {sigma:.3f} | {values[worst]:.3f} ({worst}) |")
    root_sum = math.sqrt(sum(sigmas[group] ** 2 for group in groups))
    lines.append(f"root of the sum of the groups' variances: {root_sum:.3f} {unit}")
    if "all" in sigmas:
        lines.append(f"all-on sigma: {sigmas['all']:.3f} {unit}")
        complete = [figures for figures in seeds.values() if all(variant in figures for variant in variants)]
        if complete:
            gap = max(abs(figures["all"] - sum(figures[group] for group in groups)) for figures in complete)
            lines.append(f"largest difference of the all-on figure from the sum of the groups' figures: {gap:.4f} {unit}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=pathlib.Path, help="the --out folder of the signoff sim run")
    parser.add_argument("--bench", default="comparator_groups")
    parser.add_argument("--figure", default="offset_mv", help="the figure after each variant's name")
    parser.add_argument("--unit", default="mV")
    arguments = parser.parse_args()
    runs = read_runs(arguments.folder, arguments.bench, arguments.figure)
    if not runs:
        raise SystemExit(f"group_table: no runs of {arguments.bench} in {arguments.folder}")
    for corner, seeds in runs.items():
        print("\n".join(table(corner, seeds, arguments.unit)) + "\n")


if __name__ == "__main__":
    sys.exit(main())
