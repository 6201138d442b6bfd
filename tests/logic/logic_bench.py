"""cocotb cases of rx_logic closed around the stand-in front end; every check is written to
$LOGIC_CHECKS and counted by run_bench.py."""

import json
import os

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge

from annexq import offcal
from annexq.loop import Sequence, filter_step, word_vote
from frontend import BEST_BOOST, LSB_MV, FrontEnd, binary_from_gray, line_signed, signed, trip_moves_mv

BOOST_STAGES = {"window": 2, "relock": 3, "stalled": 7}
LEVELS = {(0, 0): -3, (0, 1): -1, (1, 1): 1, (1, 0): 3}
LINE_SAMPLERS = {"T2": range(0, 4), "T1": range(4, 8), "T0": range(8, 12), "E": range(12, 14)}
# rx_seq's steps
STEPS = {"idle": 0, "trim": 1, "boost": 2, "lock": 3, "ready": 4, "stopped": 5, "lines": 6}
LOCK_STEP = STEPS["lock"]


def record(case, name, passed, detail, value=None):
    with open(os.environ["LOGIC_CHECKS"], "a") as checks:
        checks.write(json.dumps({"case": case, "check": name, "passed": bool(passed),
                                 "detail": detail, "value": value}) + "\n")
    cocotb.log.info("%s %s: %s (%s)", case, name, "pass" if passed else "FAIL", detail)


def unsigned(handle):
    return int(handle.value)


def setting_from(thermometer):
    """Boost setting from rx_logic's thermometer output."""
    return bin(thermometer).count("1")


def signed_value(handle):
    return handle.value.to_signed()


class Bench:
    def __init__(self, dut, frontend, detail=False):
        self.dut = dut
        self.frontend = frontend
        self.detail = detail
        self.trims = None
        self.trim_port = None
        self.trace = []
        self.writes = []
        self.read_address = None
        self.read_value = None

    async def start(self):
        dut = self.dut
        cocotb.start_soon(Clock(dut.ck2g, 500, unit="ps").start())
        dut.rst_n.value = 0
        dut.beat.value = 0
        dut.address.value = 0
        dut.write_data.value = 0
        dut.write.value = 0
        for _ in range(16):
            await FallingEdge(dut.ck2g)
        dut.rst_n.value = 1
        for _ in range(8):
            await FallingEdge(dut.ck2g)

    def sample(self):
        dut = self.dut
        cal = unsigned(dut.cal)

        # the trims change only in calibration
        if cal or self.trims is None or self.trace[-1]["cal"]:
            self.trim_port = unsigned(dut.trim)
            self.trims = [offcal.port_trim((self.trim_port >> (4 * i)) & 15) for i in range(14)]
        state = {
            "pi": binary_from_gray(unsigned(dut.pi_gray)),
            "T2": line_signed(unsigned(dut.line_t2)), "T1": line_signed(unsigned(dut.line_t1)),
            "T0": line_signed(unsigned(dut.line_t0)), "E": line_signed(unsigned(dut.line_e)),
            "trims": self.trims, "trim_port": self.trim_port, "boost": setting_from(unsigned(dut.boost)),
            "cal": cal,
            "cg_trim": signed(unsigned(dut.cg_trim), 7),
            "ready": unsigned(dut.ready), "beyond_reach": unsigned(dut.beyond_reach),
            "top_high": unsigned(dut.top_high), "bottom_low": unsigned(dut.bottom_low),
            "at_low": unsigned(dut.word_low),
            "vote": signed_value(dut.vote), "dlev": signed_value(dut.dlev), "dlow": signed_value(dut.dlow),
            "integral": signed_value(dut.integral), "step": unsigned(dut.state),
            "off_e": signed_value(dut.off_e), "stage": unsigned(dut.boost_choice.stage),
            "mid": signed_value(dut.mid), "third": signed_value(dut.dlev_adapt.third),
            "dlev_fine": signed_value(dut.dlev_adapt.dlev_fine), "dlow_fine": signed_value(dut.dlev_adapt.dlow_fine),
        }
        if self.detail:
            state.update(msb=unsigned(dut.msb), lsb=unsigned(dut.lsb), err=unsigned(dut.err),
                         enable=unsigned(dut.vote_enable), accumulator=unsigned(dut.accumulator),
                         gear=unsigned(dut.loop_gear))
        return state

    async def words(self, count, stop=None):
        dut = self.dut
        for _ in range(count):
            await FallingEdge(dut.ck2g)
            state = self.sample()
            if self.read_address is not None:
                self.read_value = unsigned(dut.read_data)
                self.read_address = None
            if self.writes:
                address, data = self.writes.pop(0)
                dut.address.value, dut.write_data.value, dut.write.value = address, data, 1
            else:
                dut.write.value = 0
            beats = self.frontend.word(state["pi"], state, state["trims"], state["boost"],
                                       state["cal"], state["cg_trim"])
            state["phase"] = self.frontend.phase_codes
            state["main_phase"] = self.frontend.main_phase
            self.trace.append(state)
            dut.beat.value = beats[0]
            for beat in beats[1:]:
                await FallingEdge(dut.ck2g)
                dut.beat.value = beat
            if stop is not None and stop(state):
                return True
        return False

    async def read(self, address):
        self.dut.address.value = address
        await self.words(2)
        self.read_address = address
        await self.words(1)
        return self.read_value


# checks shared by the cases

def check_pi_steps(case, trace):
    codes = np.array([state["pi"] for state in trace])
    steps = np.abs((np.diff(codes) + 32) % 64 - 32)
    record(case, "pi_step_at_most_1", steps.max() <= 1, f"largest PI step {steps.max()} codes",
           int(steps.max()))


def check_line_steps(case, trace):
    running = np.array([state["cal"] == 0 for state in trace])
    both = running[1:] & running[:-1]
    if not both.any():
        record(case, "line_step_at_most_1", False, "the logic never left calibration")
        return
    worst = 0
    for line in ("T2", "T1", "T0"):
        codes = np.array([state[line] for state in trace])
        worst = max(worst, int(np.abs(np.diff(codes))[both].max()))
    record(case, "line_step_at_most_1", worst <= 1, f"largest line step outside calibration {worst} codes",
           worst)


def check_copies(case, trace):
    """rx_mmpd against word_vote and rx_loop against filter_step, word by word."""
    levels = [[LEVELS[((state["msb"] >> k) & 1, (state["lsb"] >> k) & 1)] for k in range(32)]
              for state in trace]
    vote_misses = loop_misses = 0
    for n in range(1, len(trace) - 1):
        word = trace[n]
        above = [(word["err"] >> i) & 1 for i in range(16)]
        expected = word_vote(levels[n], above, levels[n - 1][-1], bool(word["at_low"])) if word["enable"] else 0
        if trace[n + 1]["vote"] != expected:
            vote_misses += 1
        if (trace[n + 1]["integral"], trace[n + 1]["accumulator"]) != filter_step(
                word["integral"], word["accumulator"], word["vote"], word["gear"]):
            loop_misses += 1
    record(case, "mmpd_matches_copy", vote_misses == 0, f"{vote_misses} of {len(trace) - 2} votes differ",
           vote_misses)
    record(case, "loop_matches_copy", loop_misses == 0, f"{loop_misses} of {len(trace) - 2} updates differ",
           loop_misses)
    check_sequence(case, trace)


def check_sequence(case, trace):
    """rx_seq's lock check, READY and fall back against the copy, from the first word in LOCK."""
    start = next((n for n, state in enumerate(trace) if state["step"] == LOCK_STEP), None)
    if start is None:
        record(case, "seq_matches_copy", False, "rx_seq never reached its lock step", None)
        return
    copy = Sequence()
    misses = 0
    for word, after in zip(trace[start:-1], trace[start + 1:]):
        copy.word(word["vote"], word["dlev"], word["dlow"], word["integral"])
        if after["step"] != STEPS[copy.step] or after["ready"] != copy.ready:
            misses += 1
    words = len(trace) - 1 - start
    record(case, "seq_matches_copy", misses == 0, f"{misses} of {words} words differ in step or ready", misses)


async def check_prbs(bench, case, control):
    """300 words with register 0 at control (its PRBS check set), then no error may be counted."""
    bench.writes.append((0, control))
    await bench.words(300)
    errors = await bench.read(10)
    record(case, "prbs_errors_zero", errors == 0, f"{errors} PRBS errors in 300 words")


def phase_error(trace):
    """Sampling phase against the data, in PI codes, word by word."""
    return np.array([state["phase"] for state in trace])


def check_boost_scan(case, trace):
    """Phase through each boost setting's scan against its mean over the 256 words before.

    A setting whose loop was not locked before its scan (a spread of more than 4 codes, as with a
    closed eye) has no lock to hold, so it is listed but not judged."""
    stages = np.array([state["stage"] for state in trace])
    boosts = np.array([state["boost"] for state in trace])
    error = phase_error(trace)
    judged, notes = [], []
    for setting in sorted(set(boosts)):
        scanning = np.flatnonzero(np.isin(stages, list(BOOST_STAGES.values())) & (boosts == setting))
        if scanning.size == 0:
            continue
        first, last = scanning[0], scanning[-1]
        before = error[max(first - 256, 0):first]
        moved = float(np.abs(error[first:last + 1] - before.mean()).max())
        if np.ptp(before) <= 4:
            judged.append(moved)
            notes.append(f"boost {setting} within {moved:.2f} codes")
        else:
            notes.append(f"boost {setting} not locked before its scan ({np.ptp(before):.1f} codes)")
    record(case, "boost_scan_within_2", bool(judged) and max(judged) <= 2, ", ".join(notes))


async def lock_case(dut, case, ppm):
    frontend = FrontEnd(seed=11, ppm=ppm)
    bench = Bench(dut, frontend, detail=True)
    await train(bench, case)

    start = len(bench.trace)
    await bench.words(2000)
    locked = phase_error(bench.trace[start:])
    span = locked.max() - locked.min()
    record(case, "locked_peak_to_peak_at_most_4", span <= 4, f"{span:.2f} codes over 2000 words")

    await check_prbs(bench, case, 0b0111)

    chosen = bench.trace[-1]["boost"]
    record(case, "boost_opens_eye", chosen == BEST_BOOST,
           f"boost {chosen} chosen; the stand-in's eye opens widest at boost {BEST_BOOST}")

    check_pi_steps(case, bench.trace)
    check_line_steps(case, bench.trace)
    check_boost_scan(case, bench.trace)
    check_copies(case, bench.trace)


@cocotb.test()
async def lock_plus_200ppm(dut):
    await lock_case(dut, "lock_plus_200ppm", 200.0)


@cocotb.test()
async def lock_minus_200ppm(dut):
    await lock_case(dut, "lock_minus_200ppm", -200.0)


async def train(bench, case):
    await bench.start()
    done = await bench.words(40000, stop=lambda s: s["ready"] or s["beyond_reach"])
    state = bench.trace[-1]
    reached = done and state["ready"] and not state["beyond_reach"]
    record(case, "ready", reached, f"ready {state['ready']}, beyond_reach {state['beyond_reach']} after "
           f"{len(bench.trace)} words, integral {state['integral']} at ready")
    return reached


async def jitter_case(dut, case, ppm):
    # 1 UIpp at 1 MHz (500 words) from ready on, read across every jump of E
    frontend = FrontEnd(seed=16, ppm=ppm)
    bench = Bench(dut, frontend, detail=True)
    await train(bench, case)
    frontend.start_jitter(1.0, 500)
    start = len(bench.trace)
    await bench.words(2000)
    tail = bench.trace[start:]
    locked = phase_error(tail)
    jumps = sum(a["at_low"] != b["at_low"] for a, b in zip(tail[:-1], tail[1:]))
    span = locked.max() - locked.min()
    out = sum(not state["ready"] for state in tail)
    record(case, "stays_ready", out == 0, f"out of READY in {out} of {len(tail)} words under jitter")
    record(case, "locked_peak_to_peak_at_most_4", span <= 4,
           f"{span:.2f} codes over 2000 words and {jumps} jumps of E")
    check_pi_steps(case, bench.trace)
    check_copies(case, bench.trace)


@cocotb.test()
async def jitter_1mhz(dut):
    await jitter_case(dut, "jitter_1mhz", -200.0)


@cocotb.test()
async def jitter_1mhz_plus(dut):
    await jitter_case(dut, "jitter_1mhz_plus", 200.0)


@cocotb.test()
async def slip_never_ready(dut):
    # data 1500 ppm off, beyond what the integral register holds, so the loop slips throughout
    bench = Bench(dut, FrontEnd(seed=18, ppm=1500.0), detail=True)
    await bench.start()
    await bench.words(40000, stop=lambda s: s["beyond_reach"])
    state = bench.trace[-1]
    at_ready = sum(s["ready"] for s in bench.trace)
    record("slip_never_ready", "never_ready", at_ready == 0 and state["beyond_reach"],
           f"READY in {at_ready} of {len(bench.trace)} words, beyond_reach {state['beyond_reach']}")
    check_sequence("slip_never_ready", bench.trace)


@cocotb.test()
async def lock_lost(dut):
    # ready at -200 ppm, then the data steps to +1500 ppm and the loop slips
    frontend = FrontEnd(seed=19, ppm=-200.0)
    bench = Bench(dut, frontend, detail=True)
    await train(bench, "lock_lost")
    frontend.change_ppm(1500.0)
    start = len(bench.trace)
    await bench.words(4096, stop=lambda s: not s["ready"])
    dropped = len(bench.trace) - start
    record("lock_lost", "ready_dropped", not bench.trace[-1]["ready"],
           f"READY fell {dropped} words after the step" if not bench.trace[-1]["ready"]
           else f"still READY {dropped} words after the step")
    after = len(bench.trace)
    await bench.words(8192, stop=lambda s: s["beyond_reach"])
    again = sum(s["ready"] for s in bench.trace[after:])
    record("lock_lost", "not_ready_while_slipping", again == 0,
           f"READY again in {again} of {len(bench.trace) - after} words, beyond_reach {bench.trace[-1]['beyond_reach']}")
    check_sequence("lock_lost", bench.trace)


@cocotb.test()
async def boost_return(dut):
    # setting 1 opens widest, and the top level rises with boost (about 34, 40, 46 and 53
    # codes), so the scan ends with E well above the kept setting's +3 symbols
    frontend = FrontEnd(seed=18, post_widths=(1.0, 0.75, 0.85, 0.9), gains=(0.9, 1.0, 1.2, 1.4))
    bench = Bench(dut, frontend, detail=True)
    await bench.start()
    done = await bench.words(40000, stop=lambda s: s["ready"] or s["beyond_reach"])
    trace = bench.trace
    state = trace[-1]
    record("boost_return", "ready", done and state["ready"] and not state["beyond_reach"],
           f"ready {state['ready']}, beyond_reach {state['beyond_reach']} after {len(trace)} words")
    record("boost_return", "boost_opens_eye", state["boost"] == frontend.best_boost,
           f"boost {state['boost']} chosen; this stand-in's eye opens widest at boost {frontend.best_boost}")

    # PI code from the last change of boost to ready, unwrapped
    boosts = np.array([entry["boost"] for entry in trace])
    switch = int(np.flatnonzero(np.diff(boosts))[-1]) + 1
    codes = np.array([entry["pi"] for entry in trace[switch:]])
    codes = codes[0] + np.cumsum(np.r_[0, (np.diff(codes) + 32) % 64 - 32])
    held = sum(not entry["enable"] for entry in trace[switch:])
    integral = max((entry["integral"] for entry in trace[switch:]), key=abs)
    record("boost_return", "return_within_8_codes", np.ptp(codes) <= 8,
           f"PI code over {codes.min()}..{codes.max()} in the {len(codes)} words from boost "
           f"{boosts[switch - 1]} to {boosts[switch]} to ready, dLev {trace[switch]['dlev']} to "
           f"{state['dlev']}, votes held in {held} words, integral at most {integral}",
           int(np.ptp(codes)))

    await check_prbs(bench, "boost_return", 0b0111)
    check_pi_steps("boost_return", bench.trace)
    check_line_steps("boost_return", bench.trace)
    check_copies("boost_return", bench.trace)


# run on and rx_cg's trim off, so that a common offset stays on the levels
NO_CG_TRIM = 0b0001


async def mid_case(dut, case, mid, seed):
    # rx_cg's offset with its trim off puts the levels' midpoint mid codes from E's code 0, as an
    # error line that steps unequally above and below code 0 does; the stand-in opens widest at
    # a boost that is not the lowest
    frontend = FrontEnd(seed=seed, cg_offset_mv=LSB_MV * mid)
    bench = Bench(dut, frontend)
    bench.writes.append((0, NO_CG_TRIM))
    await train(bench, case)
    state = bench.trace[-1]
    opening = await bench.read(11) & 0x7F
    record(case, "mid_as_set", abs(state["mid"] - mid) <= 1, f"mid {state['mid']} at ready against {mid}",
           state["mid"])
    record(case, "boost_opens_eye", state["boost"] == frontend.best_boost != 0,
           f"boost {state['boost']} chosen with {opening} clean windows; this stand-in's eye opens widest at "
           f"boost {frontend.best_boost}", state["boost"])

    await check_prbs(bench, case, NO_CG_TRIM | 0b0010)
    check_pi_steps(case, bench.trace)
    check_line_steps(case, bench.trace)


@cocotb.test()
async def mid_minus_2(dut):
    await mid_case(dut, "mid_minus_2", -2, 22)


@cocotb.test()
async def mid_minus_6(dut):
    await mid_case(dut, "mid_minus_6", -6, 23)


@cocotb.test()
async def mid_plus_2(dut):
    await mid_case(dut, "mid_plus_2", 2, 24)


@cocotb.test()
async def mid_plus_6(dut):
    await mid_case(dut, "mid_plus_6", 6, 25)


class StuckErrorFrontEnd(FrontEnd):
    """Stand-in whose error line goes far above the signal at every boost but the lowest while stuck is set."""

    def __init__(self, **settings):
        super().__init__(**settings)
        self.stuck = True
        self.free_offset = self.line_offsets["E"]

    def word(self, pi_code, codes, trims, boost, cal, cg_trim):
        self.line_offsets["E"] = 1000.0 if self.stuck and boost else self.free_offset
        return super().word(pi_code, codes, trims, boost, cal, cg_trim)


@cocotb.test()
async def boost_unsettled(dut):
    # E reads every symbol as below it, so dLev runs down by a code every 32 words and is still
    # moving when the hold's checks run out
    bench = Bench(dut, StuckErrorFrontEnd(seed=19))
    await bench.start()
    # The boost step's time-out alone is 32768 words, and it starts only after the trim, both waits
    # for cal's edges and the first line calibration.
    await bench.words(48000, stop=lambda s: s["beyond_reach"] or s["ready"])
    state = bench.trace[-1]
    record("boost_unsettled", "beyond_reach_raised", state["beyond_reach"] and not state["ready"],
           f"beyond_reach {state['beyond_reach']}, ready {state['ready']} after {len(bench.trace)} words")
    record("boost_unsettled", "levels_never_steady", state["stage"] == BOOST_STAGES["stalled"],
           f"rx_boost in stage {state['stage']} at boost {state['boost']}")


# register 0 with rx_cg's trim on: run high, and run low
RUN = 0b0101
STOP = 0b0100
# rx_boost's and rx_linecal's first stage
IDLE_STAGE = 0


def cleared(dut):
    """What must be idle once run has fallen: rx_seq's outputs, the calibrations and rx_boost."""
    return {"cal": unsigned(dut.cal), "adapt": unsigned(dut.adapt), "ready": unsigned(dut.ready),
            "trim_active": unsigned(dut.trim_active), "line_stage": unsigned(dut.lines.stage),
            "boost_stage": unsigned(dut.boost_choice.stage), "boost": unsigned(dut.boost),
            "boost_hold": unsigned(dut.boost_hold), "scan": unsigned(dut.scan)}


async def drop_run(bench, case, step):
    """run falls in a step; rx_seq must be back in IDLE within 4 words with everything idle."""
    bench.writes.append((0, STOP))
    start = len(bench.trace)
    await bench.words(8)
    after = [state["step"] for state in bench.trace[start:]]
    words = next((n for n, value in enumerate(after) if value == STEPS["idle"]), None)
    left = {name: value for name, value in cleared(bench.dut).items() if value != IDLE_STAGE}
    record(case, f"idle_from_{step}", words is not None and words <= 4 and not left,
           f"run dropped in {step}: IDLE after {words} words, still set {left or 'nothing'}", words)
    bench.writes.append((0, RUN))


async def retrain(bench, case):
    """run rises again; beyond_reach must clear as the training starts, and READY must come."""
    start = len(bench.trace)
    done = await bench.words(40000, stop=lambda s: s["ready"] or s["beyond_reach"] and s["step"] != STEPS["idle"])
    state = bench.trace[-1]
    record(case, "ready_after_retrain", done and state["ready"] and not state["beyond_reach"],
           f"ready {state['ready']}, beyond_reach {state['beyond_reach']} {len(bench.trace) - start} words "
           f"after run rose again")
    return start


@cocotb.test()
async def run_dropped(dut):
    # run falls in TRIM, LINES, BOOST and LOCK in turn, each time from the middle of its work, and
    # a last training must still reach READY
    case = "run_dropped"
    bench = Bench(dut, FrontEnd(seed=30))
    await bench.start()
    places = (("trim", lambda s: unsigned(dut.trim_active) and s["step"] == STEPS["trim"]),
              ("lines", lambda s: s["step"] == STEPS["lines"] and unsigned(dut.probe) != 0),
              ("boost", lambda s: s["step"] == STEPS["boost"] and s["stage"] == BOOST_STAGES["window"]),
              ("lock", lambda s: s["step"] == STEPS["lock"]))
    for step, reached in places:
        found = await bench.words(40000, stop=reached)
        if not found:
            record(case, f"idle_from_{step}", False, f"the training never reached {step}")
            continue
        await bench.words(40)
        await drop_run(bench, case, step)
    await retrain(bench, case)

    await check_prbs(bench, case, RUN | 0b0010)
    check_pi_steps(case, bench.trace)
    check_line_steps(case, bench.trace)


@cocotb.test()
async def retrain_after_failure(dut):
    # the beyond_reach case's sampler at 90 mV stops the first training; once mended, a retrain
    # must reach READY with beyond_reach cleared
    case = "retrain_after_failure"
    frontend = FrontEnd(seed=14)
    kept = frontend.sampler_offsets[5]
    frontend.sampler_offsets[5] = 90.0
    bench = Bench(dut, frontend)
    await bench.start()
    await bench.words(40000, stop=lambda s: s["beyond_reach"])
    state = bench.trace[-1]
    record(case, "first_training_failed", state["beyond_reach"] and not state["ready"],
           f"beyond_reach {state['beyond_reach']}, ready {state['ready']} after {len(bench.trace)} words")

    frontend.sampler_offsets[5] = kept
    await drop_run(bench, case, "stopped")
    start = await retrain(bench, case)
    raised = [n for n, state in enumerate(bench.trace[start:]) if state["beyond_reach"]]
    record(case, "beyond_reach_cleared", not raised or raised[-1] <= 4,
           f"beyond_reach in the first {len(raised)} words of the retrain" if raised else
           "beyond_reach never raised in the retrain")


@cocotb.test()
async def retrain_after_stall(dut):
    # rx_boost stalls with its votes held, as in boost_unsettled; once E is mended, run falls and
    # rises, and the retrain must find rx_boost idle at the lowest setting until its own step
    case = "retrain_after_stall"
    frontend = StuckErrorFrontEnd(seed=31)
    bench = Bench(dut, frontend)
    await bench.start()
    stalled = await bench.words(40000, stop=lambda s: s["stage"] == BOOST_STAGES["stalled"] or s["beyond_reach"])
    state = bench.trace[-1]
    record(case, "boost_stalled", stalled and state["stage"] == BOOST_STAGES["stalled"],
           f"rx_boost in stage {state['stage']} at boost {state['boost']} after {len(bench.trace)} words")

    frontend.stuck = False
    await drop_run(bench, case, "boost")
    start = await retrain(bench, case)
    before = []
    for state in bench.trace[start:]:
        if state["step"] == STEPS["boost"]:
            break
        before.append(state)
    held = sum(state["stage"] != IDLE_STAGE or state["boost"] != 0 for state in before)
    record(case, "boost_idle_until_its_step", bool(before) and held == 0,
           f"rx_boost off IDLE or off the lowest setting in {held} of the {len(before)} words before its step")


def residual_mv(frontend, state, line):
    """Mean offset of a line's samplers left after their trims."""
    moves = trip_moves_mv(state["trims"])
    return float(np.mean([frontend.sampler_offsets[s] + moves[s] for s in LINE_SAMPLERS[line]]))


def placed_mv(frontend, state, line):
    """Where a line's threshold sits at the line, through its own DAC and samplers."""
    code = state["off_e"] + state["dlev"] if line == "E" else state[line]
    return frontend.threshold_mv(line, code) + residual_mv(frontend, state, line)


def threshold_errors(frontend, trace):
    """Mean distance (mV) of each line's placed threshold from where it belongs."""
    result = {}
    for line in ("T2", "T1", "T0", "E"):
        distances = []
        for state in trace:
            step = frontend.cursor_mv(state["main_phase"], state["boost"])
            common = frontend.cg_offset + 2.0 * state["cg_trim"]
            wanted = {"T2": 2 * step, "T1": 0.0, "T0": -2 * step, "E": 3 * step}[line] + common
            distances.append(placed_mv(frontend, state, line) - wanted)
        result[line] = float(np.mean(distances))
    return result


def intended_errors(frontend, trace):
    """Mean distance (mV) of each threshold line from the level that training places it at: E's
    threshold at the line's level in E's codes (mid + third, mid, mid - third), taken exactly from
    dLev and dLow with their fractional bits."""
    result = {}
    for line, sign in (("T2", 1), ("T1", 0), ("T0", -1)):
        distances = []
        for state in trace:
            top, bottom = state["dlev_fine"] / 16, state["dlow_fine"] / 16
            level = state["off_e"] + (top + bottom) / 2 + sign * (top - bottom) / 3
            intended = frontend.threshold_mv("E", level) + residual_mv(frontend, state, "E")
            distances.append(placed_mv(frontend, state, line) - intended)
        result[line] = float(np.mean(distances))
    return result


async def offset_case(dut, case, frontend, lines):
    bench = Bench(dut, frontend)
    await bench.start()
    done = await bench.words(40000, stop=lambda s: s["ready"] or s["beyond_reach"])
    record(case, "ready", done and bench.trace[-1]["ready"],
           f"ready {bench.trace[-1]['ready']} after {len(bench.trace)} words")
    start = len(bench.trace)
    await bench.words(1500)
    errors = threshold_errors(frontend, bench.trace[start + 1000:])
    for line in lines:
        record(case, f"{line}_within_one_lsb", abs(errors[line]) <= LSB_MV,
               f"{line} placed {errors[line]:+.2f} mV from its level")
    check_line_steps(case, bench.trace)
    return bench


@cocotb.test()
async def line_offsets(dut):
    frontend = FrontEnd(seed=12, line_offsets_mv={"T1": 20.0, "T2": -15.0, "E": 15.0})
    await offset_case(dut, "line_offsets", frontend, ("T2", "T1", "T0", "E"))


@cocotb.test()
async def cg_offset(dut):
    # 2 sigma of rx_cg's offset at the line
    frontend = FrontEnd(seed=13, amplitude_mv=50.0, cg_offset_mv=58.0)
    bench = await offset_case(dut, "cg_offset", frontend, ("T2", "T1", "T0"))
    trim = bench.trace[-1]["cg_trim"]
    record("cg_offset", "cg_trim_against_offset", trim < 0, f"rx_cg trim at {trim} codes")


async def line_step_case(dut, case, steps, offsets, amplitude_mv=55.0):
    # Every line DAC has its own step and offset, and each threshold line must sit within one
    # LSB of E's threshold at the line's level, where training places it.
    frontend = FrontEnd(seed=21, amplitude_mv=amplitude_mv, line_steps_mv=steps, line_offsets_mv=offsets)
    bench = Bench(dut, frontend)
    await train(bench, case)
    start = len(bench.trace)
    await bench.words(1500)
    locked = bench.trace[start + 1000:]
    intended = intended_errors(frontend, locked)
    levels = threshold_errors(frontend, locked)
    for line in ("T2", "T1", "T0"):
        record(case, f"{line}_within_one_lsb", abs(intended[line]) <= LSB_MV,
               f"{line} at {steps[line]:.1f} mV a code placed {intended[line]:+.2f} mV from E's threshold at "
               f"its level, {levels[line]:+.2f} mV from the stand-in's level")

    await check_prbs(bench, case, 0b0111)
    check_line_steps(case, bench.trace)


@cocotb.test()
async def line_steps(dut):
    # T2 below E's step and T1 and T0 above it, -20, +10 and +15 % against E's -5 %
    await line_step_case(dut, "line_steps", {"T2": 3.2, "T1": 4.4, "T0": 4.6, "E": 3.8},
                         {"T2": 6.0, "T1": -5.0, "T0": 4.0, "E": -7.0})


@cocotb.test()
async def line_steps_swapped(dut):
    # the other way: T2 above E's step and T1 and T0 below it
    await line_step_case(dut, "line_steps_swapped", {"T2": 4.6, "T1": 3.6, "T0": 3.2, "E": 4.2},
                         {"T2": -6.0, "T1": 5.0, "T0": -4.0, "E": 7.0})


@cocotb.test()
async def line_step_reach(dut):
    # a top level near 185 mV that T2 at 2.8 mV a code cannot reach, so E comes down to T2's end
    await line_step_case(dut, "line_step_reach", {"T2": 2.8, "T1": 4.0, "T0": 4.0, "E": 4.4},
                         {"T2": 0.0, "T1": 0.0, "T0": 0.0, "E": 0.0}, amplitude_mv=65.0)


@cocotb.test()
async def line_step_reach_low(dut):
    # the same at the bottom: T0 at 2.8 mV a code cannot reach the bottom level, so E comes up to it
    await line_step_case(dut, "line_step_reach_low", {"T2": 4.0, "T1": 4.0, "T0": 2.8, "E": 4.4},
                         {"T2": 0.0, "T1": 0.0, "T0": 0.0, "E": 0.0}, amplitude_mv=65.0)


@cocotb.test()
async def beyond_reach(dut):
    offsets = FrontEnd(seed=14).sampler_offsets
    offsets[5] = 90.0
    bench = Bench(dut, FrontEnd(seed=14, sampler_offsets_mv=offsets))
    await bench.start()
    await bench.words(40000, stop=lambda s: s["beyond_reach"])
    state = bench.trace[-1]
    record("beyond_reach", "beyond_reach_raised", state["beyond_reach"] and not state["ready"],
           f"beyond_reach {state['beyond_reach']}, ready {state['ready']} after {len(bench.trace)} words")


@cocotb.test()
async def top_low(dut):
    # a top level of about 6 codes, under the minimum of 8 at every boost
    bench = Bench(dut, FrontEnd(seed=17, amplitude_mv=8.0))
    await bench.start()
    await bench.words(40000, stop=lambda s: s["beyond_reach"] or s["ready"])
    state = bench.trace[-1]
    record("top_low", "beyond_reach_raised", state["beyond_reach"] and not state["ready"],
           f"beyond_reach {state['beyond_reach']}, ready {state['ready']} after {len(bench.trace)} words")


def votes_by_place(trace, flag="top_high"):
    """Votes cast by the words with a flag raised, (at dLev, at dLow), and how many words each."""
    cast = {False: 0, True: 0}
    words = {False: 0, True: 0}
    for word, after in zip(trace[:-1], trace[1:]):
        if word[flag]:
            words[bool(word["at_low"])] += 1
            cast[bool(word["at_low"])] += after["vote"] != 0
    return cast, words


def check_votes_at_other_level(case, trace, flag="top_high"):
    """With a level's flag raised no word at that level may vote, and the words at the other must."""
    silent = flag == "bottom_low"
    here, there = ("dLow", "dLev") if silent else ("dLev", "dLow")
    cast, words = votes_by_place(trace, flag)
    record(case, f"votes_only_at_{there.lower()}",
           cast[silent] == 0 and cast[not silent] >= words[not silent] // 4 and words[not silent] > 0,
           f"with {flag}, {cast[silent]} votes from {words[silent]} words at {here} and {cast[not silent]} "
           f"from {words[not silent]} words at {there}", cast[silent])


def check_no_votes_with_both(case, trace):
    """With both flags raised no word may vote, wherever E sits."""
    both = [(word, after) for word, after in zip(trace[:-1], trace[1:]) if word["top_high"] and word["bottom_low"]]
    cast = sum(after["vote"] != 0 for _, after in both)
    record(case, "no_votes_with_both_flags", cast == 0 and len(both) > 0,
           f"{cast} votes from {len(both)} words with both flags raised", cast)


async def both_flags_case(dut, case, frontend):
    bench = Bench(dut, frontend)
    await bench.start()
    await bench.words(20000, stop=lambda s: s["beyond_reach"] or s["ready"])
    state = bench.trace[-1]
    record(case, "beyond_reach_raised", state["beyond_reach"] and not state["ready"]
           and state["step"] == STEPS["stopped"],
           f"beyond_reach {state['beyond_reach']}, ready {state['ready']}, step {state['step']} after "
           f"{len(bench.trace)} words")
    record(case, "both_flags_raised", state["top_high"] and state["bottom_low"],
           f"top_high {state['top_high']}, bottom_low {state['bottom_low']} with off_E {state['off_e']}, "
           f"dLev {state['dlev']} and dLow {state['dlow']}")
    # the loops still adapt in STOPPED, so the flags keep silencing the votes there
    await bench.words(256)
    check_no_votes_with_both(case, bench.trace)


@cocotb.test()
async def top_high(dut):
    # top and bottom levels near 71 codes, so E reaches neither
    await both_flags_case(dut, "top_high", FrontEnd(seed=15, amplitude_mv=100.0))


@cocotb.test()
async def both_out_of_reach(dut):
    # E's line 80 mV high puts off_E near -9, and levels near +-75 codes leave E short at both ends,
    # by unequal amounts
    await both_flags_case(dut, "both_out_of_reach",
                          FrontEnd(seed=27, amplitude_mv=106.0, line_offsets_mv={"E": 80.0}))


@cocotb.test()
async def both_out_of_reach_high(dut):
    # both_out_of_reach with E's line 80 mV low: off_E comes out at +12 with this seed, so the
    # levels must lie near +-88 codes to leave E short at the bottom as well as at the top
    await both_flags_case(dut, "both_out_of_reach_high",
                          FrontEnd(seed=33, amplitude_mv=125.0, line_offsets_mv={"E": -80.0}))


def reach(trace):
    """Highest and lowest of E's codes at dLev and dLow outside calibration."""
    adapting = [state for state in trace if not state["cal"] and state["step"] not in (0, 1)]
    return (max(state["off_e"] + state["dlev"] for state in adapting),
            min(state["off_e"] + state["dlow"] for state in adapting))


async def within_reach_case(dut, case, frontend, wanted):
    # both levels within E's reach, so neither flag may rise and every dwell votes
    bench = Bench(dut, frontend)
    bench.writes.append((0, NO_CG_TRIM))
    await train(bench, case)
    start = len(bench.trace)
    await bench.words(1500)
    top, bottom = reach(bench.trace)
    state = bench.trace[-1]
    flagged = sum(state["top_high"] or state["bottom_low"] for state in bench.trace if not state["cal"])
    record(case, "levels_where_set", wanted(state),
           f"off_E {state['off_e']}, dLev {state['dlev']} and dLow {state['dlow']} once locked, so E at "
           f"{state['off_e'] + state['dlev']} and {state['off_e'] + state['dlow']}; E's code at dLev up to {top} "
           f"and at dLow down to {bottom} over the training")
    record(case, "no_flag_raised", flagged == 0, f"a flag raised in {flagged} words", flagged)
    errors = threshold_errors(frontend, bench.trace[start + 1000:])
    for line in ("T2", "T1", "T0"):
        record(case, f"{line}_within_one_lsb", abs(errors[line]) <= LSB_MV,
               f"{line} placed {errors[line]:+.2f} mV from its level")

    await check_prbs(bench, case, NO_CG_TRIM | 0b0010)
    check_pi_steps(case, bench.trace)
    check_line_steps(case, bench.trace)


@cocotb.test()
async def levels_near_full_scale(dut):
    # E at about +59 at the top and -60 at the bottom, as in a seeded part at ss: within reach at
    # both ends, where a flag raised 4 codes inside full scale would silence both dwells
    await within_reach_case(dut, "levels_near_full_scale",
                            FrontEnd(seed=28, amplitude_mv=84.5, cg_offset_mv=-2.0),
                            lambda state: state["off_e"] + state["dlev"] >= 58 and state["off_e"] + state["dlow"] <= -59)


@cocotb.test()
async def bottom_past_63(dut):
    # top_past_63 with every sign flipped: off_E near +5 and a bottom level near -66 codes of dLow,
    # which E reaches at about -61; dLow must pass -63 in its own units
    await within_reach_case(dut, "bottom_past_63",
                            FrontEnd(seed=32, amplitude_mv=82.0, cg_offset_mv=-32.0, line_offsets_mv={"E": -80.0}),
                            lambda state: state["off_e"] >= 5 and state["dlow"] < -63)


@cocotb.test()
async def top_past_63(dut):
    # off_E near -9 and a top level near 66 codes of dLev, which E reaches at about 57; dLev must
    # pass 63 in its own units
    await within_reach_case(dut, "top_past_63",
                            FrontEnd(seed=29, amplitude_mv=82.0, cg_offset_mv=32.0, line_offsets_mv={"E": 80.0}),
                            lambda state: state["off_e"] <= -5 and state["dlev"] > 63)


@cocotb.test()
async def top_out_of_reach(dut):
    # 60 mV of rx_cg's offset with its trim off lifts the top level to 65 to 67 codes by setting,
    # 2 to 4 codes past E's reach, and the bottom one to about -37. The short tails open the
    # sub-eyes wide enough for the thresholds that a dLev held short places.
    frontend = FrontEnd(seed=20, ppm=-200.0, amplitude_mv=70.0, cg_offset_mv=60.0,
                        post_widths=(0.8, 0.7, 0.6, 0.65))
    bench = Bench(dut, frontend, detail=True)
    bench.writes.append((0, 0b00001))
    await train(bench, "top_out_of_reach")

    start = len(bench.trace)
    await bench.words(2000)
    tail = bench.trace[start:]
    locked = phase_error(tail)
    span = locked.max() - locked.min()
    record("top_out_of_reach", "locked_peak_to_peak_at_most_4", span <= 4, f"{span:.2f} codes over 2000 words")

    high = sum(state["top_high"] for state in tail)
    parked = sum(state["at_low"] for state in tail)
    levels = {state["dlev"] for state in tail}
    record("top_out_of_reach", "parked_at_dlow", high == len(tail) and parked == len(tail) and len(levels) == 1,
           f"top_high in {high}, E at dLow in {parked} of {len(tail)} words after ready, dLev at {sorted(levels)}")
    # dLev climbs until E reaches full scale and no further
    reach = max(state["off_e"] + state["dlev"] for state in bench.trace if not state["cal"])
    record("top_out_of_reach", "dlev_stops_at_full_scale", reach == 63, f"off_E + dLev at most {reach} codes",
           reach)
    check_votes_at_other_level("top_out_of_reach", bench.trace)

    await check_prbs(bench, "top_out_of_reach", 0b0011)
    check_pi_steps("top_out_of_reach", bench.trace)
    check_line_steps("top_out_of_reach", bench.trace)
    check_copies("top_out_of_reach", bench.trace)


@cocotb.test()
async def bottom_out_of_reach(dut):
    # top_out_of_reach with the offset's sign flipped: the bottom level lies 2 to 4 codes past E's
    # reach and the top one near 37
    case = "bottom_out_of_reach"
    frontend = FrontEnd(seed=26, ppm=200.0, amplitude_mv=70.0, cg_offset_mv=-60.0,
                        post_widths=(0.8, 0.7, 0.6, 0.65))
    bench = Bench(dut, frontend, detail=True)
    bench.writes.append((0, NO_CG_TRIM))
    await train(bench, case)

    start = len(bench.trace)
    await bench.words(2000)
    tail = bench.trace[start:]
    locked = phase_error(tail)
    span = locked.max() - locked.min()
    record(case, "locked_peak_to_peak_at_most_4", span <= 4, f"{span:.2f} codes over 2000 words")

    low = sum(state["bottom_low"] for state in tail)
    parked = sum(not state["at_low"] for state in tail)
    levels = {state["dlow"] for state in tail}
    record(case, "parked_at_dlev", low == len(tail) and parked == len(tail) and len(levels) == 1,
           f"bottom_low in {low}, E at dLev in {parked} of {len(tail)} words after ready, dLow at {sorted(levels)}")
    _, bottom = reach(bench.trace)
    record(case, "dlow_stops_at_full_scale", bottom == -63, f"off_E + dLow at least {bottom} codes", bottom)
    check_votes_at_other_level(case, bench.trace, "bottom_low")

    await check_prbs(bench, case, NO_CG_TRIM | 0b0010)
    check_pi_steps(case, bench.trace)
    check_line_steps(case, bench.trace)
    check_copies(case, bench.trace)
