import json
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))
import run_bench  # noqa: E402
from run_bench import BenchError, case_records, count_failures, figures, run_cases, workers  # noqa: E402

EXPECTED = {
    "first": ["ready", "loop_matches_copy", "pi_step_at_most_1"],
    "second": ["ready", "loop_matches_copy", "pi_step_at_most_1", "line_step_at_most_1"],
}
RECORDS = {
    "first": [
        {"case": "first", "check": "ready", "passed": True, "detail": "", "value": None},
        {"case": "first", "check": "loop_matches_copy", "passed": False, "detail": "", "value": 2},
        {"case": "first", "check": "pi_step_at_most_1", "passed": False, "detail": "", "value": 3},
    ],
    "second": [
        {"case": "second", "check": "ready", "passed": False, "detail": "", "value": None},
        {"case": "second", "check": "loop_matches_copy", "passed": False, "detail": "", "value": 5},
        {"case": "second", "check": "pi_step_at_most_1", "passed": True, "detail": "", "value": 1},
        {"case": "second", "check": "stray", "passed": True, "detail": "", "value": None},
    ],
}


def xml_of(*names):
    cases = "".join(f'<testcase name="{name}" classname="logic_bench" />' for name in names)
    return f'<testsuites><testsuite name="all" package="all">{cases}</testsuite></testsuites>'


def write_case(folder, name, records, xml=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "results.xml").write_text(xml_of(name) if xml is None else xml)
    (folder / "checks.jsonl").write_text("".join(json.dumps(record) + "\n" for record in records))


def summary(records):
    failed, unknown, missing = count_failures(records, EXPECTED)
    return len(failed), sorted(unknown), sorted(missing), figures(records, EXPECTED)


@pytest.mark.parametrize("order", [("first", "second"), ("second", "first")])
def test_merged_cases_count_as_one_list(tmp_path, order):
    merged = []
    for name in order:
        write_case(tmp_path / name, name, RECORDS[name])
        records, ended = case_records(name, tmp_path / name)
        assert ended is None
        merged.extend(records)

    assert summary(merged) == summary(RECORDS["first"] + RECORDS["second"])
    failed, unknown, missing, values = summary(merged)
    assert failed == 4
    assert unknown == [("second", "stray")]
    assert missing == [("second", "line_step_at_most_1")]
    assert values["loop_mismatches"] == 7
    assert values["pi_step_max"] == 3
    assert values["line_step_max"] is None


def test_missing_results_fail(tmp_path):
    write_case(tmp_path / "first", "first", RECORDS["first"])
    (tmp_path / "first" / "results.xml").unlink()
    with pytest.raises(BenchError, match="first left no results xml"):
        case_records("first", tmp_path / "first")


def test_garbled_results_fail(tmp_path):
    write_case(tmp_path / "first", "first", RECORDS["first"], xml="<testsuites><testsuite>")
    with pytest.raises(BenchError, match="can't be parsed"):
        case_records("first", tmp_path / "first")


@pytest.mark.parametrize("names", [(), ("second",), ("first", "second")])
def test_results_of_other_cases_fail(tmp_path, names):
    write_case(tmp_path / "first", "first", RECORDS["first"], xml=xml_of(*names))
    with pytest.raises(BenchError, match="first ran"):
        case_records("first", tmp_path / "first")


@pytest.mark.parametrize("ending", ["failure", "error", "skipped"])
def test_case_that_stopped_is_reported(tmp_path, ending):
    xml = xml_of("first").replace(' />', f'><{ending} message="timed out" /></testcase>')
    write_case(tmp_path / "first", "first", RECORDS["first"], xml=xml)
    records, ended = case_records("first", tmp_path / "first")
    assert records == RECORDS["first"]
    assert ended == f"{ending} timed out"


def test_garbled_checks_fail(tmp_path):
    write_case(tmp_path / "first", "first", [])
    (tmp_path / "first" / "checks.jsonl").write_text('{"case": "first", "check"\n')
    with pytest.raises(BenchError, match="can't be parsed"):
        case_records("first", tmp_path / "first")


class FakeRunner:
    """Writes each case's checks and results as the simulator would, and crashes on the named cases."""

    def __init__(self, crashing):
        self.crashing = crashing

    def test(self, test_filter, results_xml, extra_env, log_file, **arguments):
        name = test_filter.split(".")[-1].rstrip("$")
        if name in self.crashing:
            raise RuntimeError("Command failed with return code: 134")
        Path(results_xml).write_text(xml_of(name))
        with open(extra_env["LOGIC_CHECKS"], "a") as checks:
            checks.writelines(json.dumps(record) + "\n" for record in RECORDS[name])


@pytest.mark.parametrize("count", [1, 2])
def test_cases_run_apart_and_merge(tmp_path, monkeypatch, count):
    monkeypatch.setattr(run_bench, "get_runner", lambda simulator: FakeRunner(()))
    records, stopped = run_cases(["second", "first"], tmp_path / "sim", tmp_path, count)
    assert records == RECORDS["second"] + RECORDS["first"]
    assert stopped == []
    assert (tmp_path / "cases" / "first" / "checks.jsonl").exists()


def test_crashed_case_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(run_bench, "get_runner", lambda simulator: FakeRunner(("second",)))
    with pytest.raises(BenchError, match="1 of 2 cases did not finish") as error:
        run_cases(["first", "second"], tmp_path / "sim", tmp_path, 2)
    assert str(error.value).splitlines()[1:] == ["second crashed (Command failed with return code: 134), "
                                                 "see bench.second.log"]


@pytest.mark.parametrize("text", ["0", "-1", "two", "", " 3", "1.5"])
def test_bad_worker_count_fails(text):
    with pytest.raises(BenchError, match="ANNEXQ_WORKERS"):
        workers({"ANNEXQ_WORKERS": text})


def test_worker_count():
    assert workers({"ANNEXQ_WORKERS": "3"}) == 3
    assert workers({}) == len(os.sched_getaffinity(0))


def test_every_case_is_listed():
    assert sorted(run_bench.declared_cases("logic_bench")) == sorted(run_bench.CHECKS)


def test_unlisted_case_is_found(tmp_path, monkeypatch):
    (tmp_path / "two_cases.py").write_text(
        "import cocotb\n\n\n@cocotb.test()\nasync def first(dut):\n    pass\n\n\n"
        "@cocotb.test()\nasync def extra(dut):\n    pass\n")
    monkeypatch.syspath_prepend(str(tmp_path))
    assert sorted(run_bench.declared_cases("two_cases")) == ["extra", "first"]
