#!/usr/bin/env python3
"""CPU seconds of every tool run below a signoff process, read from /proc beside it."""

import argparse
import json
import os
import signal
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

# The shell signals once its signoff pipeline has returned, so a watcher that never saw signoff
# stops there. The handler goes in before anything slow, because signoff can fail within a second.
stopping = False


def _stop(*_):
    global stopping
    stopping = True


signal.signal(signal.SIGUSR1, _stop)

TICKS = os.sysconf("SC_CLK_TCK")


class ProcError(Exception):
    pass


@dataclass
class Stat:
    pid: int
    parent: int
    start: int
    state: str
    own: int
    reaped: int

    @property
    def total(self):
        return self.own + self.reaped

    @property
    def key(self):
        return self.pid, self.start


def parse_stat(text, pid=None):
    """Fields of one /proc/PID/stat line, times in clock ticks."""
    head, close, tail = text.rpartition(")")
    if not close or "(" not in head:
        raise ProcError(f"no command name in stat line {text[:80]!r}")
    words = tail.split()
    try:
        number = int(head[:head.index("(")])
        values = [int(word) for word in words[1:20]]
    except ValueError:
        raise ProcError(f"garbled stat line {text[:80]!r}") from None
    if len(words) < 20 or len(words[0]) != 1:
        raise ProcError(f"short stat line {text[:80]!r}")
    if pid is not None and number != pid:
        raise ProcError(f"stat of {pid} names pid {number}")

    # fields 14 to 17 are utime, stime, cutime and cstime, field 22 the start time
    return Stat(pid=number, parent=values[0], start=values[18], state=words[0],
                own=values[10] + values[11], reaped=values[12] + values[13])


def read_stats(root="/proc"):
    """Every process under root by pid. A process that ends while it is read is left out."""
    root = str(root)
    try:
        names = [name for name in os.listdir(root) if name.isdigit()]
    except OSError as error:
        raise ProcError(f"cannot list {root}: {error}") from None
    if not names:
        raise ProcError(f"{root} holds no processes")

    # plain os calls, because a sample reads a few hundred of these five times a second
    stats = {}
    for name in names:
        path = f"{root}/{name}/stat"
        try:
            handle = os.open(path, os.O_RDONLY)
            try:
                text = os.read(handle, 4096).decode(errors="replace")
            finally:
                os.close(handle)
        except (FileNotFoundError, ProcessLookupError):
            continue
        except OSError as error:
            raise ProcError(f"cannot read {path}: {error}") from None
        stats[int(name)] = parse_stat(text, int(name))
    return stats


def read_details(root, pid):
    """argv, the target of stdout and the working folder; None for what cannot be read."""
    folder = Path(root) / str(pid)
    try:
        argv = (folder / "cmdline").read_bytes().split(b"\0")
        argv = [word.decode(errors="replace") for word in argv if word] or None
    except OSError:
        argv = None
    links = []
    for name in ("fd/1", "cwd"):
        try:
            links.append(os.readlink(folder / name))
        except OSError:
            links.append(None)
    return argv, *links


def is_signoff(argv):
    if not argv:
        return False
    if any("signoff.cli" in word for word in argv):
        return True
    return Path(argv[0]).name == "signoff" or (len(argv) > 1 and Path(argv[1]).name == "signoff")


@dataclass
class Run:
    """A direct child of a watched parent."""
    pid: int
    start: int
    parent: tuple
    last: int = 0
    final: float | None = None
    how: str = ""
    argv: list | None = None
    log: str | None = None
    cwd: str | None = None
    signoff: bool = False
    settled: bool = False
    unseen: float = 0.0
    unseen_intervals: int = 0


@dataclass
class Parent:
    pid: int
    start: int
    reaped: int
    argv: list | None = None
    children: set = field(default_factory=set)


class Watch:
    """Attributes the CPU below a signoff process to its tool runs, one sample at a time.

    A run's figure is the jump in its parent's cutime+cstime over the interval in which it was
    reaped, because its last moments and its children's fall between samples. Runs reaped in one
    interval share that jump in proportion to their last samples.
    """

    def __init__(self, shell, root="/proc"):
        self.shell = shell
        self.root = root
        self.shell_key = None
        self.parents = {}
        self.runs = {}
        self.signoff = None
        self.samples = 0
        self.shared = 0
        self.short = 0
        self.orphaned = 0

    def sample(self):
        """Read the tree once; True once signoff has ended and has its figure."""
        stats = read_stats(self.root)
        self.samples += 1
        shell = stats.get(self.shell)
        if shell is None and self.signoff is None:
            raise ProcError(f"process {self.shell} ended before signoff was seen below it")
        if shell is not None and self.shell_key is None:
            self.shell_key = shell.key
            argv = read_details(self.root, shell.pid)[0]
            self.parents[shell.key] = Parent(shell.pid, shell.start, shell.reaped, argv=argv)

        children = {}
        for stat in stats.values():
            children.setdefault(stat.parent, []).append(stat)

        # a signoff found below a parent joins the queue and is read in the same sample
        queue = list(self.parents)
        while queue:
            key = queue.pop(0)
            parent = self.parents[key]
            now = stats.get(parent.pid)
            alive = now is not None and now.start == parent.start
            current = {child.key: child for child in children.get(parent.pid, [])} if alive else {}
            self._close(parent, current, now.reaped if alive else None)
            if not alive:
                del self.parents[key]
                continue
            for child in current.values():
                if self._see(parent, child):
                    queue.append(child.key)
            parent.reaped = now.reaped
            parent.children = set(current)

        return self.signoff is not None and self.runs[self.signoff].final is not None

    def _see(self, parent, child):
        """Note a child's figure; True when it is a signoff whose own children are to be watched."""
        key = parent.pid, parent.start
        run = self.runs.get(child.key)
        if run is None:
            run = self.runs[child.key] = Run(child.pid, child.start, key)
        run.last = child.total
        watched = key != self.shell_key or self.signoff in (None, child.key)
        if not watched or run.settled or child.state == "Z":
            return False

        # Between fork and exec a child still runs its parent's program, and its stdout and folder
        # are set there, so it is read again until it has a log file and a program of its own.
        # A signoff is read every time, because its shell script execs Python.
        argv, log, cwd = read_details(self.root, child.pid)
        run.argv = argv or run.argv
        run.log = log or run.log
        run.cwd = cwd or run.cwd
        if not run.argv or run.argv == parent.argv:
            return False
        if not is_signoff(run.argv):
            run.settled = bool(run.log and run.log.startswith("/"))
            return False
        if run.signoff:
            self.parents[child.key].argv = run.argv
            return False
        if key == self.shell_key:
            if self.signoff is not None:
                return False
            self.signoff = child.key
        run.signoff = True
        self.parents[child.key] = Parent(child.pid, child.start, child.reaped, argv=run.argv)
        return True

    def _close(self, parent, current, reaped):
        """Give the runs that left parent since the last sample their final figures."""
        if parent is None:
            return
        ended = [self.runs[key] for key in parent.children if key not in current]
        if reaped is None:
            for run in ended:
                run.final, run.how = float(run.last), "parent ended"
                self.orphaned += 1
            return

        jump = reaped - parent.reaped
        if not ended:
            if jump and (parent.pid, parent.start) in self.runs:
                owner = self.runs[(parent.pid, parent.start)]
                owner.unseen += jump
                owner.unseen_intervals += 1
            return
        lasts = sum(run.last for run in ended)
        if jump < lasts:
            self.short += len(ended)
            for run in ended:
                run.final, run.how = float(run.last), "last sample"
            return
        if len(ended) == 1:
            ended[0].final, ended[0].how = float(jump), "exact"
            return
        # the shell's own children (signoff and tee) end together every time, so only splits
        # below signoff are counted
        if (parent.pid, parent.start) != self.shell_key:
            self.shared += 1
        for run in ended:
            share = run.last / lasts if lasts else 1 / len(ended)
            run.final, run.how = jump * share, "shared"

    def result(self, ticks=TICKS):
        if self.signoff is None:
            raise ProcError(f"no signoff process was seen below process {self.shell}")
        top = self.runs[self.signoff]
        if top.final is None:
            raise ProcError("signoff has not ended")

        below = {}
        for run in self.runs.values():
            below.setdefault(run.parent, []).append(run)

        rows = []

        def add(run, depth):
            children = below.get((run.pid, run.start), []) if run.signoff else []
            for child in children:
                if child.final is None:
                    raise ProcError(f"run {child.pid} below signoff has no final figure")
            own = run.final - sum(child.final for child in children) - run.unseen
            rows.append({"pid": run.pid, "log": run.log, "cwd": run.cwd, "argv": run.argv,
                         "cpu_s": own / ticks, "how": run.how, "signoff": run.signoff,
                         "unseen_cpu_s": run.unseen / ticks, "unseen_intervals": run.unseen_intervals,
                         "depth": depth})
            for child in children:
                add(child, depth + 1)

        add(top, 0)
        return {
            "parent": self.shell,
            "signoff_pid": top.pid,
            "signoff_argv": top.argv,
            "total_cpu_s": top.final / ticks,
            "signoff_how": top.how,
            "samples": self.samples,
            "shared_intervals": self.shared,
            "short_jump_runs": self.short,
            "ended_with_parent": self.orphaned,
            "runs": rows,
        }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Record the CPU seconds of each tool run below signoff.")
    parser.add_argument("--parent", type=int, required=True, help="pid of the shell that starts signoff")
    parser.add_argument("--out", type=Path, required=True, help="JSON file of the figures")
    parser.add_argument("--interval", type=float, default=0.2, help="seconds between samples")
    parser.add_argument("--proc", default="/proc")
    args = parser.parse_args(argv)

    watch = Watch(args.parent, args.proc)
    try:
        while not watch.sample():
            if stopping and watch.signoff is None:
                raise ProcError(f"the shell {args.parent} was done before signoff was seen below it")
            time.sleep(args.interval)
        figures = watch.result()
    except ProcError as error:
        print(f"cpu_watch: {error}", file=sys.stderr)
        return 1

    times = os.times()
    figures["watcher_cpu_s"] = times.user + times.system
    figures["interval_s"] = args.interval
    args.out.parent.mkdir(parents=True, exist_ok=True)
    partial = args.out.with_name(args.out.name + ".part")
    partial.write_text(json.dumps(figures, indent=1) + "\n")
    partial.replace(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
