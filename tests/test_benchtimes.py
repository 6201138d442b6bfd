import os

from annexq import benchtimes


def test_bench_times_read_each_run(tmp_path):
    lane = tmp_path / "spec" / "lane" / "tt"
    lane.mkdir(parents=True)
    (lane / "command.log").write_text("cpu_whole_s = 900\ncpu_s = 1900.5\n")
    model = tmp_path / "spec" / "model" / "ss"
    model.mkdir(parents=True)
    (model / "command.log").write_text("model failed: no header\n")
    deck = tmp_path / "faults" / "ctle" / "run" / "spec" / "ctle" / "ss"
    deck.mkdir(parents=True)
    (deck / "run.log.cmd").write_text("ngspice -b run.sp\n")
    (deck / "run.log").write_text("peak_high_db = 6.5\n")
    os.utime(deck / "run.log.cmd", (1000, 1000))
    os.utime(deck / "run.log", (1012, 1012))

    rows = benchtimes.bench_times(tmp_path)
    assert rows == [("spec/lane/tt", 1900.5, "CPU"), ("spec/model/ss", None, "CPU"),
                    ("faults/ctle/run/spec/ctle/ss", 12.0, "wall")]


def test_bench_times_fail_on_an_empty_folder(tmp_path, capsys):
    assert benchtimes.main([str(tmp_path)]) == 1
    assert "no bench runs" in capsys.readouterr().err
