"""Short tests of tools/run_times.py on run folders made here with known times."""
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
TOOL = os.path.join(HERE, "..", "tools", "run_times.py")


def make_run(d, start, end, spent, cmd="run.log.cmd"):
    os.makedirs(d, exist_ok=True)
    for name, t in ((cmd, start), ("run.log", end)):
        path = os.path.join(d, name)
        with open(path, "w") as f:
            if name == "run.log":
                f.write("".join(f"Total analysis time (seconds) = {c}\n" for c in spent))
        os.utime(path, (t, t))


def run(*args):
    p = subprocess.run([sys.executable, TOOL, *args], capture_output=True, text=True)
    return p.returncode, p.stdout, p.stderr


def test_known_answer_two_runs_and_pieces(tmp_path):
    top = tmp_path / "atilev"
    make_run(top / "spec/step/tt", 1000, 1600, [300])
    make_run(top / "spec/step/ss", 1300, 2200, [240])
    make_run(top / "spec/ramp/tt", 1000, 1060, [], cmd="command.log.cmd")
    make_run(top / "spec/ramp/tt/piece1", 1010, 2200, [600], cmd="run.sp")
    make_run(top / "spec/ramp/tt/piece2", 1010, 1900, [1200], cmd="run.sp")
    rc, out, err = run(str(top))
    assert rc == 0, err
    assert "step, 2 runs, wall 20.0 min, summed run time 9.0 min" in out
    assert "ramp, 1 runs, wall 20.0 min, summed run time 30.0 min" in out


def test_bench_without_analysis_lines_says_so(tmp_path):
    top = tmp_path / "atilev"
    make_run(top / "spec/bias/tt", 0, 6, [])
    rc, out, _ = run(str(top))
    assert rc == 0 and "bias, 1 runs, wall 0.1 min, summed run time not printed" in out


def test_missing_folder_fails(tmp_path):
    rc, out, err = run(str(tmp_path / "none"))
    assert rc == 1 and "no folder" in err
