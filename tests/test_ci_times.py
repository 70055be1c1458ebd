import importlib.util
import json
import os
import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / ".ci" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


watcher = load("cpu_watch")
walltimes = load("walltimes")

SHELL, SIGNOFF, TEE = 100, 200, 201
SHELL_ARGV = ("bash", ".ci/run")
SIGNOFF_ARGV = ["/opt/eda/bin/python3", "-c", "from signoff.cli import main", "/opt/signoff", "run", "signoff/grulock.toml"]


class FakeProc:
    """A /proc tree of stat, cmdline, fd/1 and cwd, rewritten between samples."""

    def __init__(self, root):
        self.root = root
        root.mkdir(exist_ok=True)

    def put(self, pid, parent, own=0, reaped=0, start=None, argv=("tool",), log=None, state="S", comm="tool"):
        folder = self.root / str(pid)
        folder.mkdir(exist_ok=True)
        fields = [state, parent, pid, pid, 0, -1, 4194560, 0, 0, 0, 0, own, 0, reaped, 0, 20, 0, 1, 0,
                  start if start is not None else pid * 10, 0, 0] + [0] * 30
        (folder / "stat").write_text(f"{pid} ({comm}) " + " ".join(str(value) for value in fields) + "\n")
        (folder / "cmdline").write_bytes(b"\0".join(word.encode() for word in argv) + b"\0")
        (folder / "fd").mkdir(exist_ok=True)
        for name, target in (("fd/1", log or "pipe:[7]"), ("cwd", "/")):
            if (folder / name).is_symlink():
                (folder / name).unlink()
            (folder / name).symlink_to(target)

    def drop(self, pid):
        folder = self.root / str(pid)
        for name in ("stat", "cmdline", "fd/1", "cwd"):
            (folder / name).unlink()
        (folder / "fd").rmdir()
        folder.rmdir()

    def signoff(self, reaped, own=5):
        self.put(SIGNOFF, SHELL, own=own, reaped=reaped, argv=SIGNOFF_ARGV, comm="python3")


def started(tmp_path):
    """A shell with signoff and tee below it, sampled once."""
    proc = FakeProc(tmp_path / "proc")
    proc.put(SHELL, 1, argv=SHELL_ARGV, comm="bash")
    proc.signoff(0)
    proc.put(TEE, SHELL, argv=("tee", "build/signoff-grulock.log"), comm="tee")
    watch = watcher.Watch(SHELL, proc.root)
    assert not watch.sample()
    return proc, watch


def finish(proc, watch, shell_reaped):
    proc.drop(SIGNOFF)
    proc.drop(TEE)
    proc.put(SHELL, 1, reaped=shell_reaped, argv=SHELL_ARGV, comm="bash")
    assert watch.sample()
    return {run["log"]: run for run in watch.result(ticks=100)["runs"]}, watch.result(ticks=100)


def stat_text(pid=42, parent=7, own=(3, 4), reaped=(5, 6), start=900, comm="ngspice"):
    fields = ["S", parent, pid, pid, 0, -1, 0, 0, 0, 0, 0, *own, *reaped, 20, 0, 1, 0, start, 0, 0]
    return f"{pid} ({comm}) " + " ".join(str(value) for value in fields)


def test_stat_fields_in_ticks():
    stat = watcher.parse_stat(stat_text(), 42)
    assert (stat.pid, stat.parent, stat.start, stat.own, stat.reaped) == (42, 7, 900, 7, 11)


def test_stat_reads_a_command_name_with_spaces_and_brackets():
    stat = watcher.parse_stat(stat_text(comm="a) (b c"), 42)
    assert (stat.parent, stat.own, stat.reaped) == (7, 7, 11)


@pytest.mark.parametrize("text", [
    "42 ngspice S 7 " + "0 " * 30,
    stat_text().replace(" 900 ", " 9x0 "),
    stat_text().rsplit(" ", 8)[0],
    stat_text(pid=43),
])
def test_garbled_stat_fails(text):
    with pytest.raises(watcher.ProcError):
        watcher.parse_stat(text, 42)


def test_garbled_stat_in_the_tree_fails(tmp_path):
    proc = FakeProc(tmp_path / "proc")
    proc.put(SHELL, 1)
    (proc.root / str(SHELL) / "stat").write_text("100 (bash) S 1 2 3\n")
    with pytest.raises(watcher.ProcError, match="short"):
        watcher.read_stats(proc.root)


def test_missing_or_empty_proc_fails(tmp_path):
    with pytest.raises(watcher.ProcError, match="cannot list"):
        watcher.read_stats(tmp_path / "nothing")
    with pytest.raises(watcher.ProcError, match="no processes"):
        watcher.read_stats(tmp_path)


def test_real_proc_reads_this_process():
    stats = watcher.read_stats()
    assert stats[os.getpid()].parent == os.getppid()
    assert stats[os.getpid()].own >= 0


def test_signoff_in_all_its_forms():
    assert watcher.is_signoff(SIGNOFF_ARGV)
    assert watcher.is_signoff(["/bin/sh", "/usr/local/bin/signoff", "run", "signoff/grulock.toml"])
    assert watcher.is_signoff(["/opt/signoff/bin/signoff", "run", "x.toml"])
    assert not watcher.is_signoff(["tee", "build/signoff-grulock.log"])
    assert not watcher.is_signoff(["build/venv/bin/python", "benches/lane.py"])
    assert not watcher.is_signoff(None)


def test_a_run_ending_alone_takes_the_jump_not_its_last_sample(tmp_path):
    proc, watch = started(tmp_path)
    proc.put(300, SIGNOFF, own=50, log="/b/spec/lane/tt/run.log")
    watch.sample()

    proc.drop(300)
    proc.signoff(reaped=80)
    watch.sample()
    runs, figures = finish(proc, watch, shell_reaped=80 + 5)

    assert runs["/b/spec/lane/tt/run.log"]["cpu_s"] == pytest.approx(0.80)
    assert runs["/b/spec/lane/tt/run.log"]["how"] == "exact"
    assert figures["runs"][0]["cpu_s"] == pytest.approx(0.05)
    assert figures["total_cpu_s"] == pytest.approx(0.85)
    assert figures["shared_intervals"] == 0


@pytest.mark.parametrize("lasts, finals", [((30, 10), (60, 20)), ((10, 30), (20, 60))])
def test_runs_ending_together_split_the_jump_by_their_last_samples(tmp_path, lasts, finals):
    proc, watch = started(tmp_path)
    proc.put(300, SIGNOFF, own=lasts[0], log="/b/spec/ctle/tt/run.log")
    proc.put(301, SIGNOFF, own=lasts[1], log="/b/spec/ctle/tt/post.log")
    watch.sample()

    proc.drop(300)
    proc.drop(301)
    proc.signoff(reaped=80)
    watch.sample()
    runs, figures = finish(proc, watch, shell_reaped=85)

    assert runs["/b/spec/ctle/tt/run.log"]["cpu_s"] == pytest.approx(finals[0] / 100)
    assert runs["/b/spec/ctle/tt/post.log"]["cpu_s"] == pytest.approx(finals[1] / 100)
    assert runs["/b/spec/ctle/tt/run.log"]["how"] == "shared"
    assert figures["shared_intervals"] == 1


def test_a_grandchild_counts_only_through_its_bench(tmp_path):
    proc, watch = started(tmp_path)
    proc.put(300, SIGNOFF, own=2, log="/b/spec/model/tt/run.log", argv=("python", "benches/lane.py"))
    proc.put(400, 300, own=70, log="/b/spec/model/tt/worker.log", argv=("ngspice", "-b", "deck.sp"))
    watch.sample()

    # the worker ends and is reaped by the bench, which ends before the next sample
    proc.drop(400)
    proc.drop(300)
    proc.signoff(reaped=2 + 75)
    watch.sample()
    runs, figures = finish(proc, watch, shell_reaped=77 + 5)

    assert [run["log"] for run in figures["runs"][1:]] == ["/b/spec/model/tt/run.log"]
    assert runs["/b/spec/model/tt/run.log"]["cpu_s"] == pytest.approx(0.77)
    assert figures["total_cpu_s"] == pytest.approx(0.82)


def test_a_fault_signoff_keeps_its_own_cpu_apart_from_its_runs(tmp_path):
    proc, watch = started(tmp_path)
    nested = ("/bin/sh", "/opt/signoff/bin/signoff", "run", "signoff/grulock.toml", "--only", "=spec")
    proc.put(250, SIGNOFF, own=3, log="/b/faults/dqfd/run.log", argv=nested)
    watch.sample()
    proc.put(350, 250, own=40, log="/b/faults/dqfd/run/spec/model/tt/run.log")
    watch.sample()

    proc.drop(350)
    proc.put(250, SIGNOFF, own=9, reaped=60, log="/b/faults/dqfd/run.log", argv=nested)
    watch.sample()
    proc.drop(250)
    proc.signoff(reaped=9 + 60 + 1)
    watch.sample()
    runs, figures = finish(proc, watch, shell_reaped=70 + 5)

    assert runs["/b/faults/dqfd/run/spec/model/tt/run.log"]["cpu_s"] == pytest.approx(0.60)
    assert runs["/b/faults/dqfd/run.log"]["cpu_s"] == pytest.approx(0.10)
    assert runs["/b/faults/dqfd/run.log"]["signoff"]
    assert figures["total_cpu_s"] == pytest.approx(0.75)


def test_a_run_caught_between_fork_and_exec_is_named_after_exec(tmp_path):
    proc, watch = started(tmp_path)
    proc.put(300, SIGNOFF, own=1, argv=SIGNOFF_ARGV, comm="python3")
    watch.sample()
    proc.put(300, SIGNOFF, own=20, log="/b/spec/vco/tt/run.log", argv=("stdbuf", "-oL", "ngspice"))
    watch.sample()
    proc.drop(300)
    proc.signoff(reaped=30)
    watch.sample()
    runs, figures = finish(proc, watch, shell_reaped=35)
    assert [run["log"] for run in figures["runs"]] == ["pipe:[7]", "/b/spec/vco/tt/run.log"]
    assert not runs["/b/spec/vco/tt/run.log"]["signoff"]
    assert runs["/b/spec/vco/tt/run.log"]["cpu_s"] == pytest.approx(0.30)


def test_signoff_is_found_after_the_shell_forks_it(tmp_path):
    proc = FakeProc(tmp_path / "proc")
    proc.put(SHELL, 1, argv=SHELL_ARGV, comm="bash")
    proc.put(SIGNOFF, SHELL, argv=SHELL_ARGV, log="/b/signoff.log", comm="bash")
    watch = watcher.Watch(SHELL, proc.root)
    watch.sample()
    assert watch.signoff is None
    proc.signoff(0)
    watch.sample()
    assert watch.signoff == (SIGNOFF, SIGNOFF * 10)


def test_cpu_reaped_with_no_run_seen_ending_is_kept_apart(tmp_path):
    proc, watch = started(tmp_path)
    proc.signoff(reaped=12)
    watch.sample()
    runs, figures = finish(proc, watch, shell_reaped=12 + 5)
    assert figures["runs"][0]["unseen_cpu_s"] == pytest.approx(0.12)
    assert figures["runs"][0]["cpu_s"] == pytest.approx(0.05)
    assert figures["total_cpu_s"] == pytest.approx(0.17)


def test_a_reused_pid_is_a_new_run(tmp_path):
    proc, watch = started(tmp_path)
    proc.put(300, SIGNOFF, own=10, start=5000, log="/b/spec/a/tt/run.log")
    watch.sample()
    proc.put(300, SIGNOFF, own=1, start=6000, log="/b/spec/b/tt/run.log")
    proc.signoff(reaped=25)
    watch.sample()
    proc.drop(300)
    proc.signoff(reaped=25 + 4)
    watch.sample()
    runs, _ = finish(proc, watch, shell_reaped=29 + 5)
    assert runs["/b/spec/a/tt/run.log"]["cpu_s"] == pytest.approx(0.25)
    assert runs["/b/spec/b/tt/run.log"]["cpu_s"] == pytest.approx(0.04)


def test_a_run_still_alive_when_signoff_is_gone_keeps_its_last_sample(tmp_path):
    proc, watch = started(tmp_path)
    proc.put(300, SIGNOFF, own=10, log="/b/spec/a/tt/run.log")
    watch.sample()
    proc.put(300, 1, own=12, log="/b/spec/a/tt/run.log")
    runs, figures = finish(proc, watch, shell_reaped=20)
    assert runs["/b/spec/a/tt/run.log"]["how"] == "parent ended"
    assert runs["/b/spec/a/tt/run.log"]["cpu_s"] == pytest.approx(0.10)
    assert figures["ended_with_parent"] == 1


def test_a_jump_below_the_last_samples_keeps_them_and_is_counted(tmp_path):
    proc, watch = started(tmp_path)
    proc.put(300, SIGNOFF, own=30, log="/b/spec/a/tt/run.log")
    watch.sample()
    proc.drop(300)
    proc.signoff(reaped=20)
    watch.sample()
    runs, figures = finish(proc, watch, shell_reaped=25)
    assert runs["/b/spec/a/tt/run.log"]["how"] == "last sample"
    assert runs["/b/spec/a/tt/run.log"]["cpu_s"] == pytest.approx(0.30)
    assert figures["short_jump_runs"] == 1


def test_a_shell_that_ends_before_signoff_is_seen_fails(tmp_path):
    proc = FakeProc(tmp_path / "proc")
    proc.put(SHELL, 1)
    proc.put(TEE, SHELL, argv=("tee", "x.log"))
    watch = watcher.Watch(SHELL, proc.root)
    watch.sample()
    with pytest.raises(watcher.ProcError, match="no signoff"):
        watch.result()
    proc.drop(SHELL)
    with pytest.raises(watcher.ProcError, match="before signoff"):
        watch.sample()


def test_watcher_exits_non_zero_when_it_never_sees_signoff(tmp_path):
    command = [sys.executable, str(ROOT / ".ci/cpu_watch.py"), "--parent", "999999999", "--out", str(tmp_path / "cpu.json")]
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode == 1
    assert "before signoff was seen" in done.stderr
    assert not (tmp_path / "cpu.json").exists()


def test_watcher_on_a_real_signoff_tree(tmp_path):
    # A stand-in named signoff runs two tools that burn CPU, the first with a child of its own,
    # and prints the CPU of itself and all it reaped, as each tool does. It waits a little before it exits, as
    # signoff does while it writes its report, so the last tool is reaped between samples.
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "burn.py").write_text(textwrap.dedent("""\
        import os, subprocess, sys, time
        end = time.process_time() + float(sys.argv[1])
        while time.process_time() < end:
            pass
        if len(sys.argv) > 2:
            subprocess.run([sys.executable, __file__, sys.argv[2]], check=True, stdout=subprocess.DEVNULL)
        times = os.times()
        print(times.user + times.system + times.children_user + times.children_system, flush=True)
        os._exit(0)
        """))
    (folder / "signoff").write_text(textwrap.dedent(f"""\
        import os, subprocess, sys, time
        for name, seconds in (("a", ["0.6", "0.4"]), ("b", ["0.3"])):
            os.makedirs(f"{{sys.argv[1]}}/{{name}}")
            with open(f"{{sys.argv[1]}}/{{name}}/run.log", "w") as log:
                subprocess.run([sys.executable, "{folder / 'burn.py'}", *seconds], stdout=log, check=True,
                               cwd=f"{{sys.argv[1]}}/{{name}}")
        time.sleep(1.0)
        times = os.times()
        print(times.user + times.system + times.children_user + times.children_system, flush=True)
        os._exit(0)
        """))
    script = (f"{sys.executable} {ROOT / '.ci/cpu_watch.py'} --parent $$ --out {tmp_path}/cpu.json & watch=$!\n"
              f"{sys.executable} {folder / 'signoff'} {tmp_path}/runs > {tmp_path}/said\n"
              "kill -USR1 $watch 2>/dev/null; wait $watch\n")
    done = subprocess.run(["bash", "-c", script], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr

    figures = json.loads((tmp_path / "cpu.json").read_text())
    itself = float((tmp_path / "said").read_text())
    runs = {Path(run["log"]).parent.name: run for run in figures["runs"][1:]}
    assert itself - 1e-9 <= figures["total_cpu_s"] <= itself + 4 / watcher.TICKS + 1e-9
    for name, burnt in (("a", 1.0), ("b", 0.3)):
        said = float((tmp_path / "runs" / name / "run.log").read_text())
        assert said > burnt
        # the tool's own sum floors four figures to a tick each, the reaped jump only one
        assert said - 1e-9 <= runs[name]["cpu_s"] <= said + 4 / watcher.TICKS + 1e-9
    assert runs["a"]["how"] == runs["b"]["how"] == "exact"


def make_runs(root, runs):
    """NAME.log.cmd and NAME.log of each run, the log's time minutes after the command's."""
    for relative, minutes in runs.items():
        log = root / relative
        log.parent.mkdir(parents=True, exist_ok=True)
        cmd = log.with_name(log.name + ".cmd")
        cmd.write_text("cd x && tool\n")
        os.utime(cmd, (1000, 1000))
        if minutes is not None:
            log.write_text("done\n")
            os.utime(log, (1000 + 60 * minutes, 1000 + 60 * minutes))


def cpu_file(path, root, runs, total, own=2.0, unseen=0.0):
    rows = [{"pid": 1, "log": None, "cpu_s": own, "how": "shared", "signoff": True, "unseen_cpu_s": unseen,
             "unseen_intervals": 1 if unseen else 0, "depth": 0, "argv": ["signoff"]}]
    for relative, seconds in runs.items():
        rows.append({"pid": 2, "log": str((root / relative).resolve()), "cpu_s": seconds, "how": "exact",
                     "signoff": relative.endswith("faults/dqfd/run.log"), "unseen_cpu_s": 0.0,
                     "unseen_intervals": 0, "depth": 1, "argv": ["tool"]})
    path.write_text(json.dumps({"total_cpu_s": total, "signoff_how": "exact", "shared_intervals": 1, "short_jump_runs": 0,
                                "ended_with_parent": 0, "watcher_cpu_s": 0.5, "samples": 40, "runs": rows}))
    return path


@pytest.fixture
def tree(tmp_path):
    root = tmp_path / "signoff"
    make_runs(root, {"g/spec/lane/tt/run.log": 12, "g/spec/lane/tt/post.log": 0.5,
                     "g/spec/slicer/tt_sample_1/run.log": 0.2, "g/spec/slicer/tt_sample_2/run.log": 0.3,
                     "g/spec/ctle/tt/run.log": 2, "g/faults/dqfd/run.log": 4,
                     "g/faults/dqfd/run/spec/model/tt/run.log": 3.5})
    cpu = {"g/spec/lane/tt/run.log": 500.0, "g/spec/lane/tt/post.log": 20.0, "g/spec/slicer/tt_sample_1/run.log": 7.0,
           "g/spec/slicer/tt_sample_2/run.log": 9.0, "g/spec/ctle/tt/run.log": 30.0, "g/faults/dqfd/run.log": 3.0,
           "g/faults/dqfd/run/spec/model/tt/run.log": 200.0}
    return root, cpu


def test_report_sums_rows_and_faults_apart(tmp_path, tree, capsys):
    root, cpu = tree
    path = cpu_file(tmp_path / "cpu.json", root, cpu, total=500 + 20 + 7 + 9 + 30 + 3 + 200 + 2.0 + 1.5, unseen=1.5)
    assert walltimes.main([str(root), str(path)]) == 0
    text = capsys.readouterr().out
    lines = {line.split()[0]: line for line in text.splitlines() if line and not line[0].isspace()}
    assert lines["rows"].split()[1] == "566.0"
    assert lines["faults"].split()[1] == "203.0"
    assert "1.5 s" in text.split("no run seen")[1].splitlines()[0]
    assert lines["total"].split()[1] == "772.5"
    assert "runs the CPU watcher did not see: 0; runs with no log yet: 0" in text


def test_report_puts_the_longest_cpu_first_in_both_orders(tmp_path, tree, capsys):
    root, cpu = tree
    for swapped in (False, True):
        if swapped:
            cpu["g/spec/slicer/tt_sample_1/run.log"], cpu["g/spec/slicer/tt_sample_2/run.log"] = 9.0, 7.0
        path = cpu_file(tmp_path / "cpu.json", root, cpu, total=sum(cpu.values()) + 2.0)
        assert walltimes.main([str(root), str(path)]) == 0
        text = capsys.readouterr().out
        order = [line.split()[3] for line in text.splitlines() if line.startswith(" ") and "min  g/" in line]
        assert order == ["g/spec/lane/tt", "g/faults/dqfd/run/spec/model/tt/run.log", "g/spec/ctle/tt/run.log",
                         "g/spec/slicer/tt", "g/faults/dqfd/run.log"]
        slicer = text.split("g/spec/slicer/tt (2 runs)")[1].splitlines()[1:3]
        assert [float(line.split()[0]) for line in slicer] == [9.0, 7.0]
        assert [line.split()[1] for line in slicer] == (["0.2", "0.3"] if swapped else ["0.3", "0.2"])


def test_report_with_a_run_the_watcher_missed_and_one_unfinished(tmp_path, tree, capsys):
    root, cpu = tree
    make_runs(root, {"g/spec/vco/tt/run.log": None, "g/spec/bias/tt/run.log": 0.1})
    path = cpu_file(tmp_path / "cpu.json", root, cpu, total=sum(cpu.values()) + 2.0)
    assert walltimes.main([str(root), str(path)]) == 0
    text = capsys.readouterr().out
    vco = [line for line in text.splitlines() if "g/spec/vco/tt/run.log" in line][0]
    bias = [line for line in text.splitlines() if "g/spec/bias/tt/run.log" in line][0]
    assert vco.split()[:3] == ["not", "seen", "unfinished"]
    assert bias.split()[:4] == ["not", "seen", "0.1", "min"]
    assert "runs the CPU watcher did not see: 2; runs with no log yet: 1" in text


def test_report_fails_when_the_runs_do_not_add_up(tmp_path, tree, capsys):
    root, cpu = tree
    path = cpu_file(tmp_path / "cpu.json", root, cpu, total=sum(cpu.values()) + 2.0 + 40)
    assert walltimes.main([str(root), str(path)]) == 1
    assert "not the total" in capsys.readouterr().out


def test_report_fails_on_a_missing_or_garbled_cpu_file(tmp_path, tree, capsys):
    root, cpu = tree
    assert walltimes.main([str(root), str(tmp_path / "absent.json")]) == 1
    assert "missing" in capsys.readouterr().err

    (tmp_path / "bad.json").write_text('{"total_cpu_s": 3')
    assert walltimes.main([str(root), str(tmp_path / "bad.json")]) == 1
    assert "cannot be read" in capsys.readouterr().err

    path = cpu_file(tmp_path / "cpu.json", root, cpu, total=sum(cpu.values()) + 2.0)
    figures = json.loads(path.read_text())
    figures["runs"][3]["cpu_s"] = "7"
    path.write_text(json.dumps(figures))
    assert walltimes.main([str(root), str(path)]) == 1
    assert "run 3 has no valid cpu_s" in capsys.readouterr().err


def test_report_fails_with_no_runs(tmp_path, capsys):
    (tmp_path / "empty").mkdir()
    assert walltimes.main([str(tmp_path / "empty")]) == 1
    assert walltimes.main([str(tmp_path / "absent")]) == 1
