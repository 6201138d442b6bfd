"""Builds rx_logic in Icarus, runs the cocotb cases and prints the count of failed checks."""

import json
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent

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
    "top_high": ["top_high_raised", "no_votes_while_top_high"],
    "boost_return": ["ready", "boost_opens_eye", "return_within_8_codes", "prbs_errors_zero",
                     "pi_step_at_most_1", "line_step_at_most_1", "mmpd_matches_copy", "loop_matches_copy",
                     "seq_matches_copy"],
    "boost_unsettled": ["beyond_reach_raised", "levels_never_steady"],
}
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


def main():
    out = (Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "logic").resolve()
    out.mkdir(parents=True, exist_ok=True)
    checks = out / "checks.jsonl"
    checks.unlink(missing_ok=True)
    results = out / "results.xml"
    results.unlink(missing_ok=True)

    runner = get_runner("icarus")
    runner.build(sources=sorted((ROOT / "rtl").glob("*.sv")), hdl_toplevel="rx_logic",
                 build_dir=out / "sim", always=True, log_file=out / "build.log",
                 timescale=("1ps", "1ps"))
    os.environ["LOGIC_CHECKS"] = str(checks)
    runner.test(test_module="logic_bench", hdl_toplevel="rx_logic", build_dir=out / "sim",
                test_dir=out, results_xml=str(results), log_file=out / "bench.log",
                extra_env={"LOGIC_CHECKS": str(checks)})
    if not results.exists():
        sys.exit("logic bench: the simulation left no results")
    ElementTree.parse(results)

    records = [json.loads(line) for line in checks.read_text().splitlines()] if checks.exists() else []
    failed, unknown, missing = count_failures(records, CHECKS)
    for record in failed:
        print(f"failed: {record['case']} {record['check']}: {record['detail']}", file=sys.stderr)
    for case, check in unknown:
        print(f"not listed: {case} {check}", file=sys.stderr)
    for case, check in missing:
        print(f"never reached: {case} {check}", file=sys.stderr)
    print(f"failures = {len(failed) + len(unknown) + len(missing)}")

    # a figure with a missing value is not printed, so its row fails
    for name, value in figures(records, CHECKS).items():
        if value is None:
            print(f"no value: {name}", file=sys.stderr)
        else:
            print(f"{name} = {value}")


if __name__ == "__main__":
    main()
