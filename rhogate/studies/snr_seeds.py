"""How often a correct model fails the leakage study's 3-standard-error agreement, over seeds

The leakage study (rhogate/model/leakage.py) holds every sampled point, 117 of them at 1e5
samples, to its closed form within 3 standard errors, with one fixed seed. This study runs the
same study under other seeds and counts the seeds for which some point lies outside, and the
points outside among all. With the model correct, a point outside is chance alone: for a normal
estimate 0.27% of points, so that about 1 - 0.9973^117 = 27% of seeds would show one.

    python3 -m rhogate.studies.snr_seeds TABLE [--seeds N] [--samples N]

Seeds 0 .. N - 1 (default 100), each a whole study at 1e5 samples a sigma.
"""

import argparse
import sys

from rhogate.model import leakage


def seed_sweep(table, seeds, samples):
    """For each seed, the number of points outside AGREEMENT standard errors, and the number of
    points of a study."""
    outside, points_a_study = [], None
    for seed in range(seeds):
        points = leakage.study(table, samples, leakage.SIGMAS, seed)
        points_a_study = len(points)
        outside.append(len(leakage.disagreements(points)))
    return outside, points_a_study


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m rhogate.studies.snr_seeds",
                                     description="The 3-standard-error agreement over seeds")
    parser.add_argument("table", help="a cond run log with g_c00_ms .. g_c15_ms")
    parser.add_argument("--seeds", type=int, default=100, help="seeds 0 .. N - 1")
    parser.add_argument("--samples", type=int, default=leakage.SAMPLES, help="samples a sigma")
    args = parser.parse_args(argv[1:])
    try:
        if args.seeds < 1:
            raise leakage.LeakageError(f"--seeds {args.seeds}: at least one seed")
        table = leakage.read_table(args.table)
        outside, points = seed_sweep(table, args.seeds, args.samples)
    except leakage.LeakageError as error:
        print(f"snr-seeds: FAIL {error}", file=sys.stderr)
        return 1
    failing = [seed for seed, count in enumerate(outside) if count]
    print(f"seeds = {args.seeds}")
    print(f"samples = {args.samples}")
    print(f"points_a_study = {points}")
    print(f"seeds_with_a_point_outside = {len(failing)}")
    print(f"points_outside = {sum(outside)}")
    print(f"fraction_of_points_outside = {sum(outside) / (points * args.seeds):.5f}")
    print(f"failing seeds: {' '.join(map(str, failing)) or 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
