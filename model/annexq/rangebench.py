"""The range bench: the lane's block runs and the logic's training on one channel, over fixed seeds."""

import argparse
import sys
import time
from types import SimpleNamespace

from annexq import lane, spice
from annexq.channel import LENGTHS
from annexq.statmodel import ModelError

SEEDS = (1, 2, 3)
# the worst of a figure over the seeds
WORST = {"ready": min, "prbs_errors": max, "pi_span": max, "lock_ui": max}


def worst_figures(judged):
    """The worst of each figure over the seeds, and the figures that some seed could not give.

    judged maps each seed to the figures of training_verdict.
    """
    worst, missing = {}, []
    for name, pick in WORST.items():
        values = [figures[name] for figures in judged.values() if name in figures]
        if len(values) == len(judged) and values:
            worst[name] = pick(values)
        else:
            missing.append(name)
    return worst, missing


def train_seeds(train, seeds=SEEDS):
    """Every seed's training side by side, as [(trained, [(name, value)])] in seed order.

    train(seed, report) trains one seed and reports its figures through report, which holds them
    here until all have ended.
    """
    def one(seed):
        figures = []
        trained = train(seed, lambda name, value: figures.append((name, value)))
        return trained, figures

    return spice.side_by_side(lambda seed=seed: one(seed) for seed in seeds)


def report_seeds(done, report, seeds=SEEDS):
    """Report each seed's figures and verdict in seed order; returns the seeds' figures and the seeds
    that failed."""
    if len(done) != len(seeds):
        raise lane.LaneError(f"{len(done)} trainings for the seeds {seeds}")
    judged, failed = {}, []
    for seed, (trained, figures) in zip(seeds, done):
        def seeded(name, value, seed=seed):
            report(f"seed{seed}_{name}", value)

        for name, value in figures:
            seeded(name, value)
        judged[seed] = trained.figures
        for name, value in trained.figures.items():
            seeded(name, value)
        seeded("passed", int(not trained.misses))
        for miss in trained.misses:
            print(f"seed {seed} misses: {miss}", flush=True)
        if trained.misses:
            failed.append(seed)
    return judged, failed


def report_worst(judged, failed, report):
    """Report the worst of each figure over the seeds and the verdict, which passes only if every seed
    did."""
    worst, missing = worst_figures(judged)
    for name, value in worst.items():
        report(name, value)
    for name in missing:
        print(f"no worst {name}: a seed never reached ready", flush=True)
    report("passed", int(not failed))


def run(setup, report):
    started = time.process_time() + lane.children_cpu()
    report("channel_mm", LENGTHS[setup.channel])
    blocks = lane.measure_blocks(setup, report)
    with lane.step("model", report):
        _, model = lane.slice_model(blocks)

    # the seeds train side by side, and each one's figures are printed after all have ended, in seed order
    def train(seed, seed_report):
        return lane.train(blocks, model, setup.workdir / f"training{seed}", seed_report, seed)

    with lane.step("training", report):
        done = train_seeds(train)
    judged, failed = report_seeds(done, report)
    report_worst(judged, failed, report)
    report("cpu_s", time.process_time() + lane.children_cpu() - started)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--channel", required=True, choices=lane.CHANNELS)
    args = parser.parse_args(argv)

    def report(name, value):
        print(f"{name} = {value:.6g}", flush=True)

    try:
        setup = lane.setup_from_env(SimpleNamespace(standin=None, channel=args.channel))
        print(f"range bench on the {args.channel} channel at {setup.corner}", flush=True)
        run(setup, report)
    except (lane.LaneError, ModelError, spice.SpiceError, ValueError, FileNotFoundError) as error:
        print(f"range failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
