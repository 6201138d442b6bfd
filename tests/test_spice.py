import pytest

from annexq import spice


def test_header_comes_only_from_signoff(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SpiceError, match="signoff sim"):
        spice.signoff_header()

    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    assert spice.signoff_header() == header
    assert spice.signoff_header("ss") == header
    with pytest.raises(spice.SpiceError, match="runs this at ss"):
        spice.signoff_header("tt")


def test_figures_read_name_equals_number():
    found = spice.figures("loss_long_db = -8.02\nnot a figure\n  Gain = 3e-3  \nx = nan\n")
    assert found == {"loss_long_db": -8.02, "gain": 3e-3}


def test_runs_side_by_side_keep_their_order(monkeypatch):
    import threading

    monkeypatch.setenv("ANNEXQ_WORKERS", "3")
    finished = []
    gates = [threading.Event() for _ in range(3)]

    def call(index):
        # the last call ends first and the first ends last
        if index < 2:
            gates[index + 1].wait(5)
        finished.append(index)
        gates[index].set()
        return index * 10

    assert spice.side_by_side(lambda index=index: call(index) for index in range(3)) == [0, 10, 20]
    assert finished == [2, 1, 0]
    assert spice.side_by_side([]) == []


def test_runs_side_by_side_end_before_an_error(monkeypatch):
    monkeypatch.setenv("ANNEXQ_WORKERS", "1")
    ran = []

    def fails():
        ran.append("fails")
        raise spice.SpiceError("run 0 failed")

    with pytest.raises(spice.SpiceError, match="run 0 failed"):
        spice.side_by_side([fails, lambda: ran.append("after")])
    assert ran == ["fails", "after"]


@pytest.mark.parametrize("text", ["0", "-2", "two", "", "1.5", " 3"])
def test_workers_must_be_a_count(monkeypatch, text):
    monkeypatch.setenv("ANNEXQ_WORKERS", text)
    with pytest.raises(ValueError, match="ANNEXQ_WORKERS"):
        spice.workers()


def test_workers_default_to_the_cores(monkeypatch):
    import os

    monkeypatch.delenv("ANNEXQ_WORKERS", raising=False)
    assert spice.workers() == len(os.sched_getaffinity(0))
    monkeypatch.setenv("ANNEXQ_WORKERS", "5")
    assert spice.workers() == 5


def test_cores_held_at_once_are_different(monkeypatch, tmp_path):
    import os

    monkeypatch.setattr(spice.tempfile, "gettempdir", lambda: str(tmp_path))
    monkeypatch.setattr(spice.os, "sched_getaffinity", lambda pid: {0, 1})
    with spice.core() as first, spice.core() as second:
        assert {first, second} == {0, 1}
    # both are free again
    with spice.core() as again:
        assert again == 0
    assert sorted(os.listdir(tmp_path / f"annexq-cores-{os.getuid()}")) == ["core0", "core1"]


def _cores_in(monkeypatch, tmp_path, count=2):
    import os

    monkeypatch.setattr(spice.tempfile, "gettempdir", lambda: str(tmp_path))
    monkeypatch.setattr(spice.os, "sched_getaffinity", lambda pid: set(range(count)))
    folder = tmp_path / f"annexq-cores-{os.getuid()}"
    folder.mkdir()
    return folder


class Waited(Exception):
    pass


def test_a_run_lets_a_waiting_chain_go_first(monkeypatch, tmp_path):
    import fcntl

    folder = _cores_in(monkeypatch, tmp_path)
    waiting = open(folder / "wait0.1.1", "w")
    fcntl.flock(waiting, fcntl.LOCK_EX)

    def sleep(seconds):
        raise Waited

    monkeypatch.setattr(spice.time, "sleep", sleep)
    # a free core, but a chain's run is waiting, so both the side and the bulk ranks wait
    for rank in (spice.SIDE, spice.BULK):
        with pytest.raises(Waited):
            with spice.core(rank):
                pass
    # the chain itself and a run of its own rank go ahead
    with spice.core(spice.CHAIN) as index:
        assert index == 0
    waiting.close()
    with spice.core(spice.BULK) as index:
        assert index == 0
    # the flag of a process that ended is removed, and no waiter's flag is left behind
    assert sorted(path.name for path in folder.iterdir()) == ["core0"]


def test_a_run_waits_for_a_free_core(monkeypatch, tmp_path):
    folder = _cores_in(monkeypatch, tmp_path, count=1)
    waits = []

    def sleep(seconds):
        waits.append(seconds)
        raise Waited

    monkeypatch.setattr(spice.time, "sleep", sleep)
    with spice.core(spice.CHAIN):
        with pytest.raises(Waited):
            with spice.core(spice.CHAIN):
                pass
    assert len(waits) == 1
    assert sorted(path.name for path in folder.iterdir()) == ["core0"]
