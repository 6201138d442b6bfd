"""rx_loop alone in Icarus against its bit-exact copy, word by word."""

import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from annexq.loop import QUIET, TRACK, VOTE_LIMIT, WIDE, filter_step, gray

ROOT = Path(__file__).resolve().parents[2]
# loop_tb's INITIAL_CODE
START_CODE = 17


class BenchError(Exception):
    pass


def vote_rows(seed=7):
    """Votes and gears that reach both integral limits on every gear and wrap the accumulator."""
    rng = np.random.default_rng(seed)
    rows = []
    for sign in (1, -1, 1):
        rows += [(sign * VOTE_LIMIT, WIDE)] * 1500
        rows += [(sign * VOTE_LIMIT, TRACK)] * 300
        rows += [(sign * VOTE_LIMIT, QUIET)] * 300
    rows += [(int(vote), n % 3) for n, vote in enumerate(rng.integers(-VOTE_LIMIT, VOTE_LIMIT + 1, 2000))]
    return rows


def write_votes(path, rows):
    path = Path(path)
    path.write_text("".join(f"{vote} {gear}\n" for vote, gear in rows))
    return path


def read_states(output):
    """(integral, accumulator, gray) after each word from loop_tb's output, which must end on its word count."""
    states, count = [], None
    for line in output.splitlines():
        words = line.split()
        if not words or words[0] == "reset" or "$finish called at" in line:
            continue
        try:
            if words[0] == "state" and len(words) == 4:
                states.append(tuple(int(word) for word in words[1:]))
                continue
            if words[0] == "votes" and len(words) == 2:
                count = int(words[1])
                continue
        except ValueError:
            pass
        raise BenchError(f"loop_tb printed a line that can't be read: {line!r:.80}")
    if count is None:
        raise BenchError("loop_tb never printed its word count, so its run did not end")
    if count != len(states):
        raise BenchError(f"loop_tb counted {count} words but printed {len(states)} states")
    return states


def mismatches(rows, states):
    """Words on which rx_loop's state differs from filter_step's, from the same reset."""
    if len(states) != len(rows):
        raise BenchError(f"{len(states)} states for {len(rows)} votes")
    integral, accumulator = 0, START_CODE << 16
    differ = 0
    for (vote, gear), state in zip(rows, states):
        integral, accumulator = filter_step(integral, accumulator, vote, gear)
        differ += state != (integral, accumulator, gray(accumulator >> 16))
    return differ


def simulate(folder, votes):
    """loop_tb's printed output on rtl/rx_loop.sv for a vote file."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    image = Path(folder) / "loop_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "loop_tb",
                            str(ROOT / "rtl" / "rx_loop.sv"), str(ROOT / "tests" / "logic" / "loop_tb.sv")],
                           capture_output=True, text=True)
    if build.returncode:
        raise BenchError(f"iverilog failed: {build.stderr.strip()[:400]}")
    run = subprocess.run(["vvp", "-n", str(image), f"+votes={votes}"], capture_output=True, text=True)
    if run.returncode:
        raise BenchError(f"vvp failed: {(run.stderr or run.stdout).strip()[:400]}")
    return run.stdout


def main():
    started = time.process_time()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "loop")
    folder.mkdir(parents=True, exist_ok=True)
    rows = vote_rows()
    try:
        states = read_states(simulate(folder, write_votes(folder / "votes.txt", rows)))
        differ = mismatches(rows, states)
    except BenchError as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"words = {len(rows)}")
    print(f"loop_mismatches = {differ}")
    print(f"cpu_s = {time.process_time() - started + children.ru_utime + children.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
