import json
import re
import sys
from contextlib import nullcontext
from pathlib import Path
from types import ModuleType, SimpleNamespace

import pytest

from annexq import lane, rangebench, spice, training

ROOT = Path(__file__).resolve().parents[1]


def result(**changes):
    base = {"ready": 1, "ready_words": 10711, "prbs_errors": 0, "pi_span": 3, "words": 13014}
    base.update(changes)
    return base


# seed 1 trains cleanly and the bad seed as the reviewed slip did
SLIP = {"prbs_errors": 2027, "pi_span": 63}


def stand_in(bad, calls):
    def train(blocks, model, folder, report, seed=1):
        calls.append((Path(folder).name, seed))
        report("training_words", 100 * seed)
        figures, misses = lane.training_verdict(result(**(SLIP if seed == bad else {})), 0.01 * seed)
        return lane.Trained(result(), figures, misses)

    return train


def range_run(monkeypatch, tmp_path, train):
    monkeypatch.setattr(lane, "measure_blocks", lambda setup, report: None)
    monkeypatch.setattr(lane, "slice_model", lambda blocks: ({}, None))
    monkeypatch.setattr(lane, "train", train)
    rows = []
    setup = lane.Setup("tt", 0.7, tmp_path, tmp_path / "header", tmp_path / "netlist", "route30")
    rangebench.run(setup, lambda name, value: rows.append((name, value)))
    return rows


@pytest.mark.parametrize("bad", rangebench.SEEDS)
def test_each_seed_trains_on_its_own_and_a_bad_one_fails_the_bench(monkeypatch, tmp_path, bad):
    calls = []
    rows = range_run(monkeypatch, tmp_path, stand_in(bad, calls))
    assert sorted(calls) == [(f"training{seed}", seed) for seed in rangebench.SEEDS]
    found = dict(rows)
    assert found["channel_mm"] == 30
    assert (found["prbs_errors"], found["pi_span"], found["ready"]) == (2027, 63, 1)
    assert found["lock_ui"] == pytest.approx(0.03)
    assert found["passed"] == 0
    for seed in rangebench.SEEDS:
        assert found[f"seed{seed}_passed"] == int(seed != bad)
        assert found[f"seed{seed}_prbs_errors"] == (2027 if seed == bad else 0)
        assert found[f"seed{seed}_training_words"] == 100 * seed
    # printed in seed order, each seed's own figures first
    seeded = [name for name, _ in rows if name.startswith("seed")]
    assert seeded[:2] == ["seed1_training_words", "seed1_ready"]
    assert [name.split("_")[0] for name in seeded] == sorted(name.split("_")[0] for name in seeded)


def test_every_seed_passing_passes_the_bench(monkeypatch, tmp_path):
    found = dict(range_run(monkeypatch, tmp_path, stand_in(None, [])))
    assert (found["passed"], found["prbs_errors"], found["pi_span"]) == (1, 0, 3)


def test_the_seeds_train_in_order_with_their_own_figures():
    def train(seed, report):
        report("words", seed * 10)
        return f"trained {seed}"

    assert rangebench.train_seeds(train, (3, 1, 2)) == [("trained 3", [("words", 30)]), ("trained 1", [("words", 10)]),
                                                        ("trained 2", [("words", 20)])]


def test_trainings_short_of_the_seeds_fail():
    done = [(lane.Trained(result(), {"ready": 1}, []), [])] * 2
    with pytest.raises(lane.LaneError):
        rangebench.report_seeds(done, lambda name, value: None)


@pytest.mark.parametrize("seed", rangebench.SEEDS)
def test_the_lane_hands_its_seed_to_the_training(monkeypatch, tmp_path, seed):
    seeds = []

    def train(model, folder, seed=1):
        seeds.append(seed)
        return {"ready": 0, "ready_words": 40000, "words": 40000, "integral_at_ready": 0}

    monkeypatch.setattr(training, "train", train)
    trained = lane.train(None, None, tmp_path, lambda name, value: None, seed)
    assert seeds == [seed] and trained.misses


def test_the_lane_reports_the_logics_lock_from_the_models_with_its_sign(monkeypatch, tmp_path):
    trained = result(boost=1, lines={"t2": 30, "t1": 0, "t0": -29, "e": 46}, trims=[0] * 14, trim_port=0,
                     pi_mean=2.0, integral_at_ready=3)
    monkeypatch.setattr(training, "train", lambda model, folder, seed=1: trained)
    blocks = SimpleNamespace(locks={1: SimpleNamespace(tau=100e-12)}, phase_ui=[0.0] * 4)
    # the logic's mean PI code 2 sits two 32nds of a UI after the pulse response's lock
    model = SimpleNamespace(instant=lambda code: 100e-12 + float(code) * lane.UI / 32)
    found = {}
    outcome = lane.train(blocks, model, tmp_path, found.__setitem__)
    assert found["training_lock_ui"] == pytest.approx(1 / 16)
    assert outcome.figures["lock_ui"] == pytest.approx(1 / 16) and outcome.misses == []


# the training bench without Icarus

class Runner:
    def __init__(self):
        self.env = None

    def build(self, **options):
        pass

    def test(self, extra_env, **options):
        self.env = extra_env
        Path(extra_env["TRAIN_RESULT"]).write_text(json.dumps({"seed": int(extra_env["TRAIN_SEED"])}))


class Model:
    def save(self, path):
        Path(path).write_text("{}")


@pytest.mark.parametrize("seed", [2, 3])
def test_training_hands_its_seed_to_the_bench(monkeypatch, tmp_path, seed):
    runner = Runner()
    module = ModuleType("cocotb_tools.runner")
    module.get_runner = lambda name: runner
    monkeypatch.setitem(sys.modules, "cocotb_tools", ModuleType("cocotb_tools"))
    monkeypatch.setitem(sys.modules, "cocotb_tools.runner", module)
    monkeypatch.setattr(spice, "core", lambda rank: nullcontext())
    assert training.train(Model(), tmp_path, seed) == {"seed": seed}
    assert runner.env["TRAIN_MODEL"] == str(tmp_path.resolve() / "model.json")


def test_the_bench_environment_holds_what_train_bench_reads(tmp_path):
    env = training.bench_env(tmp_path, tmp_path / "elsewhere.json", 3)
    assert env == {"TRAIN_MODEL": str(tmp_path / "model.json"), "TRAIN_RESULT": str(tmp_path / "elsewhere.json"),
                   "TRAIN_SEED": "3"}
    source = (ROOT / "tests" / "logic" / "train_bench.py").read_text()
    assert set(re.findall(r"os\.environ(?:\.get\(|\[)\"(\w+)\"", source)) == set(env)


@pytest.mark.parametrize("seed", [None, "2", 2.0, True])
def test_a_seed_that_is_not_a_whole_number_fails(tmp_path, seed):
    with pytest.raises(training.ModelError):
        training.bench_env(tmp_path, tmp_path / "result.json", seed)
