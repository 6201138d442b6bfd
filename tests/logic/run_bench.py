"""Builds rx_logic in Icarus, runs each cocotb case in a simulator of its own and counts the failed checks."""

import importlib
import json
import os
import re
import resource
import shutil
import sys
import time
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from annexq import spice
from annexq.spice import core
from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
MODULE = "logic_bench"

# cocotb reseeds Python's random for each case from this and the case's name, so a case sees the
# same seed in any order. The cases draw only from their own numpy generators.
SEED = 1

# the runner lets the environment override what it sets for a case
CASE_ENVIRONMENT = ("LOGIC_CHECKS", "COCOTB_TEST_FILTER", "COCOTB_TESTCASE", "COCOTB_RANDOM_SEED")

CHECKS = {
    "lock_plus_200ppm": ["ready", "locked_peak_to_peak_at_most_4", "prbs_errors_zero",
                         "boost_opens_eye", "pi_step_at_most_1", "line_step_at_most_1",
                         "boost_scan_within_2", "mmpd_matches_copy", "loop_matches_copy", "seq_matches_copy"],
    "jitter_1mhz": ["ready", "stays_ready", "locked_peak_to_peak_at_most_4", "pi_step_at_most_1",
                    "mmpd_matches_copy", "loop_matches_copy", "seq_matches_copy"],
    "slip_never_ready": ["never_ready", "seq_matches_copy"],
    "lock_lost": ["ready", "ready_dropped", "not_ready_while_slipping", "seq_matches_copy"],
    "line_offsets": ["ready", "T2_within_one_lsb", "T1_within_one_lsb", "T0_within_one_lsb",
                     "E_within_one_lsb", "line_step_at_most_1"],
    "cg_offset": ["ready", "T2_within_one_lsb", "T1_within_one_lsb", "T0_within_one_lsb",
                  "line_step_at_most_1", "cg_trim_against_offset"],
    "beyond_reach": ["beyond_reach_raised"],
    "top_low": ["beyond_reach_raised"],
    "top_high": ["beyond_reach_raised", "both_flags_raised", "no_votes_with_both_flags"],
    "top_out_of_reach": ["ready", "locked_peak_to_peak_at_most_4", "parked_at_dlow", "dlev_stops_at_full_scale",
                         "votes_only_at_dlow", "prbs_errors_zero", "pi_step_at_most_1", "line_step_at_most_1",
                         "mmpd_matches_copy", "loop_matches_copy", "seq_matches_copy"],
    "boost_return": ["ready", "boost_opens_eye", "return_within_8_codes", "prbs_errors_zero",
                     "pi_step_at_most_1", "line_step_at_most_1", "mmpd_matches_copy", "loop_matches_copy",
                     "seq_matches_copy"],
    "boost_unsettled": ["beyond_reach_raised", "levels_never_steady"],
    "line_steps": ["ready", "T2_within_one_lsb", "T1_within_one_lsb", "T0_within_one_lsb", "prbs_errors_zero",
                   "line_step_at_most_1"],
}
CHECKS["mid_minus_2"] = ["ready", "mid_as_set", "boost_opens_eye", "prbs_errors_zero", "pi_step_at_most_1",
                         "line_step_at_most_1"]
CHECKS["mid_minus_6"] = CHECKS["mid_plus_2"] = CHECKS["mid_plus_6"] = CHECKS["mid_minus_2"]
CHECKS["both_out_of_reach"] = CHECKS["top_high"]
CHECKS["levels_near_full_scale"] = ["ready", "levels_where_set", "no_flag_raised", "T2_within_one_lsb",
                                    "T1_within_one_lsb", "T0_within_one_lsb", "prbs_errors_zero",
                                    "pi_step_at_most_1", "line_step_at_most_1"]
CHECKS["top_past_63"] = CHECKS["levels_near_full_scale"]
CHECKS["bottom_past_63"] = CHECKS["levels_near_full_scale"]
CHECKS["both_out_of_reach_high"] = CHECKS["top_high"]
CHECKS["bottom_out_of_reach"] = ["ready", "locked_peak_to_peak_at_most_4", "parked_at_dlev",
                                 "dlow_stops_at_full_scale", "votes_only_at_dlev", "prbs_errors_zero",
                                 "pi_step_at_most_1", "line_step_at_most_1", "mmpd_matches_copy",
                                 "loop_matches_copy", "seq_matches_copy"]
CHECKS["run_dropped"] = ["idle_from_trim", "idle_from_lines", "idle_from_boost", "idle_from_lock",
                         "ready_after_retrain", "prbs_errors_zero", "pi_step_at_most_1", "line_step_at_most_1"]
CHECKS["retrain_after_failure"] = ["first_training_failed", "idle_from_stopped", "ready_after_retrain",
                                   "beyond_reach_cleared"]
CHECKS["retrain_after_stall"] = ["boost_stalled", "idle_from_boost", "ready_after_retrain",
                                 "boost_idle_until_its_step"]
CHECKS["line_steps_swapped"] = CHECKS["line_steps"]
CHECKS["line_step_reach"] = CHECKS["line_steps"]
CHECKS["line_step_reach_low"] = CHECKS["line_steps"]
CHECKS["lock_minus_200ppm"] = CHECKS["lock_plus_200ppm"]
CHECKS["jitter_1mhz_plus"] = CHECKS["jitter_1mhz"]

# printed figures: name, the checks whose values they gather, and how
FIGURES = {
    "loop_mismatches": (("mmpd_matches_copy", "loop_matches_copy", "seq_matches_copy"), sum),
    "pi_step_max": (("pi_step_at_most_1",), max),
    "line_step_max": (("line_step_at_most_1",), max),
}


def count_failures(records, expected):
    """Failed checks, plus every expected check that a case never reached."""
    seen = {(r["case"], r["check"]) for r in records}
    failed = [r for r in records if not r["passed"]]
    unknown = [key for key in seen if key[0] not in expected or key[1] not in expected[key[0]]]
    missing = [(case, check) for case, checks in expected.items() for check in checks
               if (case, check) not in seen]
    return failed, unknown, missing


def figures(records, expected):
    """Each figure over every case that lists its checks; None where a value is missing."""
    values = {(r["case"], r["check"]): r.get("value") for r in records}
    result = {}
    for name, (checks, combine) in FIGURES.items():
        keys = [(case, check) for case, listed in expected.items() for check in checks if check in listed]
        gathered = [values.get(key) for key in keys]
        result[name] = None if not keys or None in gathered else combine(gathered)
    return result


class BenchError(Exception):
    pass


def workers(environ=os.environ):
    """Simulators at a time, as every bench takes them."""
    try:
        return spice.workers(environ)
    except ValueError as error:
        raise BenchError(str(error)) from None


def declared_cases(module):
    """Names of the cocotb cases in a module, found as cocotb finds them."""
    from cocotb.regression import Test, TestGenerator

    names = []
    for value in vars(importlib.import_module(module)).values():
        if isinstance(value, Test):
            names.append(value.name)
        elif isinstance(value, TestGenerator):
            names.extend(test.name for test in value.generate_tests())
    return names


def case_records(case, folder):
    """The checks one case wrote, once its results file shows that it ran, and how cocotb says it ended
    where it did not pass."""
    results = folder / "results.xml"
    if not results.exists():
        raise BenchError(f"{case} left no results xml")
    try:
        root = ElementTree.parse(results).getroot()
    except ElementTree.ParseError as error:
        raise BenchError(f"{case} left a results xml that can't be parsed ({error})") from None
    ran = list(root.iter("testcase"))
    names = [element.get("name") for element in ran]
    if names != [case]:
        raise BenchError(f"{case} ran {names or 'no case'} in its simulator")
    ended = [f"{element.tag} {element.get('message', '')}".strip()
             for element in ran[0] if element.tag in ("failure", "error", "skipped")]

    checks = folder / "checks.jsonl"
    try:
        records = [json.loads(line) for line in checks.read_text().splitlines()] if checks.exists() else []
    except json.JSONDecodeError as error:
        raise BenchError(f"{case} wrote a check that can't be parsed ({error})") from None
    return records, "; ".join(ended) or None


def run_case(case, build, out):
    """One case in its own simulator, in its own folder; the wall seconds it took."""
    folder = out / "cases" / case
    folder.mkdir(parents=True)
    start = time.monotonic()
    try:
        with core():
            run_alone(case, build, out, folder)
    except (RuntimeError, OSError, SystemExit) as error:
        reason = f"exit code {error.code}" if isinstance(error, SystemExit) else str(error)
        raise BenchError(f"{case} crashed ({reason}), see bench.{case}.log") from None
    return time.monotonic() - start


def run_alone(case, build, out, folder):
    get_runner("icarus").test(
        test_module=MODULE, hdl_toplevel="rx_logic", hdl_toplevel_lang="verilog", build_dir=build,
        test_dir=folder, test_filter=rf"^{MODULE}\.{re.escape(case)}$", seed=SEED,
        results_xml=str(folder / "results.xml"), log_file=out / f"bench.{case}.log",
        extra_env={"LOGIC_CHECKS": str(folder / "checks.jsonl")})


def run_cases(cases, build, out, count):
    """Every case, count at a time; all their checks in the order of cases, and the cases that stopped."""
    shutil.rmtree(out / "cases", ignore_errors=True)
    with ThreadPoolExecutor(max_workers=count) as pool:
        runs = {case: pool.submit(run_case, case, build, out) for case in cases}

    records, stopped, problems = [], [], []
    for case, run in runs.items():
        try:
            seconds = run.result()
            case_checks, ended = case_records(case, out / "cases" / case)
        except BenchError as error:
            problems.append(str(error))
            continue
        records.extend(case_checks)
        if ended:
            stopped.append((case, ended))
        print(f"time: {case} {seconds:.0f} s wall", file=sys.stderr)
    if problems:
        raise BenchError("\n".join([f"{len(problems)} of {len(cases)} cases did not finish"] + problems))
    return records, stopped


def main():
    out = (Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "logic").resolve()
    # a few cases by name while designing; the bench's figures then cover those alone
    chosen = sys.argv[2:] or list(CHECKS)
    unknown_cases = [case for case in chosen if case not in CHECKS]
    if unknown_cases:
        sys.exit(f"logic bench: no case named {', '.join(unknown_cases)}")
    expected = {case: CHECKS[case] for case in chosen}
    out.mkdir(parents=True, exist_ok=True)
    checks = out / "checks.jsonl"
    checks.unlink(missing_ok=True)
    for name in CASE_ENVIRONMENT:
        os.environ.pop(name, None)

    try:
        count = workers()
        unlisted = [case for case in declared_cases(MODULE) if case not in CHECKS]
        runner = get_runner("icarus")
        runner.build(sources=sorted((ROOT / "rtl").glob("*.sv")), hdl_toplevel="rx_logic",
                     build_dir=out / "sim", always=True, log_file=out / "build.log",
                     timescale=("1ps", "1ps"))
        start = time.monotonic()
        records, stopped = run_cases(list(expected), out / "sim", out, count)
    except BenchError as error:
        sys.exit(f"logic bench: {error}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = cpu.ru_utime + cpu.ru_stime + time.process_time()
    print(f"time: {len(expected)} cases, {count} at a time, {time.monotonic() - start:.0f} s wall", file=sys.stderr)
    print(f"cpu_s = {cpu_s:.1f}")
    checks.write_text("".join(json.dumps(record) + "\n" for record in records))

    failed, unknown, missing = count_failures(records, expected)
    for record in failed:
        print(f"failed: {record['case']} {record['check']}: {record['detail']}", file=sys.stderr)
    for case, ended in stopped:
        print(f"stopped: {case}: {ended}", file=sys.stderr)
    for case in unlisted:
        print(f"not listed: {case}", file=sys.stderr)
    for case, check in unknown:
        print(f"not listed: {case} {check}", file=sys.stderr)
    for case, check in missing:
        print(f"never reached: {case} {check}", file=sys.stderr)
    print(f"failures = {len(failed) + len(stopped) + len(unlisted) + len(unknown) + len(missing)}")

    # a figure with a missing value is not printed, so its row fails
    for name, value in figures(records, expected).items():
        if value is None:
            print(f"no value: {name}", file=sys.stderr)
        else:
            print(f"{name} = {value}")


if __name__ == "__main__":
    main()
