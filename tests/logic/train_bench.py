"""rx_logic trained on the model's slice at one corner (the lane bench runs it); the result goes to $TRAIN_RESULT."""

import json
import os

import cocotb

from annexq.logicfront import Model, ModelFrontEnd, trained_codes
from logic_bench import Bench

READY_WORDS = 40000
LOCKED_WORDS = 2000
PRBS_WORDS = 300
# run on, PRBS check off, rx_cg trim off: the slice's rx_cg has no trim input
NO_CG_TRIM = 0b0001
CHECK_PRBS = 0b0011


@cocotb.test()
async def train(dut):
    model = Model.load(os.environ["TRAIN_MODEL"])
    frontend = ModelFrontEnd(model, seed=int(os.environ.get("TRAIN_SEED", "1")))
    bench = Bench(dut, frontend)
    await bench.start()
    bench.writes.append((0, NO_CG_TRIM))
    await bench.words(READY_WORDS, stop=lambda state: state["ready"] or state["beyond_reach"])
    state = bench.trace[-1]
    result = {"ready_words": len(bench.trace), "ready": state["ready"], "beyond_reach": state["beyond_reach"],
              "top_high": state["top_high"], "bottom_low": state["bottom_low"], "boost": state["boost"],
              "trims": state["trims"],
              "trim_port": state["trim_port"],
              "dlev": state["dlev"], "off_e": state["off_e"], "integral_at_ready": state["integral"]}
    cocotb.log.info("ready %d after %d words, integral %d at ready", state["ready"], len(bench.trace), state["integral"])
    if state["ready"]:
        start = len(bench.trace)
        await bench.words(LOCKED_WORDS)
        locked = bench.trace[start:]
        pi_mean, lines = trained_codes(locked)
        around = [(entry["pi"] - round(pi_mean) + 32) % 64 - 32 for entry in locked]
        result.update(pi_mean=pi_mean, lines=lines, pi_span=max(around) - min(around),
                      boost=bench.trace[-1]["boost"], trims=bench.trace[-1]["trims"],
                      trim_port=bench.trace[-1]["trim_port"])
        bench.writes.append((0, CHECK_PRBS))
        await bench.words(PRBS_WORDS)
        result["prbs_errors"] = await bench.read(10)
        result["prbs_words"] = PRBS_WORDS
    result["words"] = len(bench.trace)
    with open(os.environ["TRAIN_RESULT"], "w") as out:
        json.dump(result, out)
