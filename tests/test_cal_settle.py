import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
WORD_NS = 2.0


def default_settle_words():
    text = (ROOT / "rtl" / "rx_seq.sv").read_text()
    found = re.search(r"parameter int CAL_SETTLE_WORDS\s*=\s*(\d+)", text)
    assert found, "rx_seq has no CAL_SETTLE_WORDS"
    return int(found.group(1))


def test_wait_covers_five_of_the_row_time_constant():
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "lane.toml").read_text())["spec"]}
    assert rows["cal_settle"]["figure"] == "cal.tau_ns"
    assert 5 * rows["cal_settle"]["max"] <= default_settle_words() * WORD_NS


def trace(tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH, so rx_seq cannot be run")
    image = tmp_path / "cal_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "cal_tb",
                    str(ROOT / "rtl" / "rx_seq.sv"), str(ROOT / "tests" / "logic" / "cal_tb.sv")],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    words = [tuple(int(x) for x in line.split()[1:]) for line in run.stdout.splitlines() if line.startswith("word ")]
    assert words, "cal_tb printed no words"
    return words


def first(words, test, after=0):
    return next(n for n in range(after, len(words)) if test(words[n]))


def test_rx_seq_waits_after_each_cal_edge(tmp_path):
    words = trace(tmp_path)
    settle = default_settle_words()
    rise = first(words, lambda w: w[0] == 1)
    trim = first(words, lambda w: w[1] == 1)
    fall = first(words, lambda w: w[0] == 0, rise)
    adapt = first(words, lambda w: w[3] == 1)
    lines = first(words, lambda w: w[5] == 1)
    boost = first(words, lambda w: w[2] == 1)
    assert trim - rise == settle
    assert rise < trim < fall
    assert lines == adapt and adapt - fall == settle
    assert boost > lines
    # nothing starts and nothing adapts while the front end settles
    assert not any(w[1] or w[2] or w[3] or w[5] for w in words[rise:trim])
    assert not any(w[2] or w[3] or w[5] for w in words[fall:adapt])
    assert words[-1][4] == 3
