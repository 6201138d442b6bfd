import pytest

from annexq import rangetable

CASES = rangetable.Path(__file__).parent / "cases" / "range"


def rows(folder):
    return {tuple(line.split(" | ")[:2]): line for line in rangetable.table(folder).splitlines()
            if line.startswith("| ") and " mm | " in line}


def test_each_seed_in_order_with_a_dash_short_of_ready():
    line = rows(CASES)["| route30, 30 mm", "tt"]
    assert "| 544acb4 | 1 / 2 / – | 1 / 1 / 0 | 0 / 2027 / – | 3 / 63 / – | 0.021 / 0.310 / – |" in line
    assert "fail: seed 2 misses: the PRBS checker counted 2027" in line
    assert "seed 3 misses: never reached ready" in line
    assert line.endswith("| 905 |")


def test_a_run_that_stopped_fails_with_its_reason():
    line = rows(CASES)["| long, 40 mm", "ss"]
    assert "failed: range failed: ngspice aborted in front2" in line


def test_every_channel_and_corner_has_a_row_and_the_missing_ones_say_not_run():
    found = rows(CASES)
    assert len(found) == len(rangetable.LENGTHS) * len(rangetable.CORNERS)
    assert "not run" in found["| route20, 20 mm", "ff"]


def test_a_passing_run(tmp_path):
    text = "".join(f"seed{seed}_{name} = {value}\n" for seed in (1, 2, 3)
                   for name, value in (("boost", 0), ("ready", 1), ("prbs_errors", 0), ("pi_span", 2),
                                       ("lock_ui", 0.05)))
    (tmp_path / "short.ff.log").write_text(text + "passed = 1\ncpu_s = 800\n")
    line = rows(tmp_path)["| short, 12 mm", "ff"]
    assert "| unknown | 0 / 0 / 0 |" in line and "| pass | 800 |" in line


def test_a_garbled_log_without_a_verdict_fails(tmp_path):
    (tmp_path / "route15.tt.log").write_text("seed1_ready = x\npassed = \n")
    assert "failed: the log ends before the verdict" in rows(tmp_path)["| route15, 15 mm", "tt"]


def test_no_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        rangetable.table(tmp_path / "absent")
