"""rx_logic in Icarus trained on the model's slice, through the cocotb bench in tests/logic."""

import json
import sys
from pathlib import Path

from annexq import spice
from annexq.statmodel import ModelError

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "tests" / "logic"


def train(model, folder, seed=1):
    """Build rx_logic, let it train on the model, and return what the bench wrote."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    model.save(folder / "model.json")
    result = folder / "result.json"
    result.unlink(missing_ok=True)
    # the runner hands the simulator's Python this process's path
    if str(BENCH) not in sys.path:
        sys.path.insert(0, str(BENCH))
    with spice.core(spice.CHAIN):
        _simulate(folder, result, seed)
    if not result.exists():
        raise ModelError(f"the logic's training left no result (see {folder / 'train.log'})")
    return json.loads(result.read_text())


def _simulate(folder, result, seed):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=sorted((ROOT / "rtl").glob("*.sv")), hdl_toplevel="rx_logic",
                 build_dir=folder / "sim", always=True, log_file=folder / "build.log",
                 timescale=("1ps", "1ps"))
    runner.test(test_module="train_bench", hdl_toplevel="rx_logic", build_dir=folder / "sim",
                test_dir=folder, results_xml=str(folder / "results.xml"), log_file=folder / "train.log",
                extra_env=bench_env(folder, result, seed))


def bench_env(folder, result, seed):
    """The environment that train_bench reads: the model, where to write the result, and the seed."""
    if isinstance(seed, bool) or not isinstance(seed, int):
        raise ModelError(f"the training seed {seed!r} is not a whole number")
    return {"TRAIN_MODEL": str(Path(folder) / "model.json"), "TRAIN_RESULT": str(result), "TRAIN_SEED": str(seed)}
