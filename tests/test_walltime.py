import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import walltime  # noqa: E402


def make_run(folder, seconds):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n")
    (folder / "run.log").write_text("log\n")
    os.utime(folder / "run.sp", (1000, 1000))
    os.utime(folder / "run.log", (1000 + seconds, 1000 + seconds))


def test_each_run_and_the_total(tmp_path, capsys):
    make_run(tmp_path / "spec/system/tt", 300)
    make_run(tmp_path / "spec/peak/ss_cold", 60)
    assert walltime.main(["walltime.py", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "spec/system/tt 300 s" in out and "spec/peak/ss_cold 60 s" in out
    assert "2 runs, 6.0 CPU-minutes" in out


def test_no_run_fails(tmp_path):
    assert walltime.main(["walltime.py", str(tmp_path)]) == 1


def test_missing_folder_fails(tmp_path):
    assert walltime.main(["walltime.py", str(tmp_path / "none")]) == 2
