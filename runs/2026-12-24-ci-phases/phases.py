"""Wall time, CPU time and busy cores of each CI phase, from a sample.py log: python3 phases.py LOG [--config TOML]"""

import argparse
import json
import re
import sys
import tomllib
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

FAULT = re.compile(r"/build/signoff/[^/\s]+/faults/([^/\s]+)")
COPY = re.compile(r"\S*/signoff-[a-z0-9_]{8}(?=/|\s|$)")
CHECK = re.compile(r"/build/signoff/[^/\s]+/([^/\s]+)(?:/([^/\s]+))?(?:/([^/\s]+))?")
POST = re.compile(r"\bbenches/\w+\.py\b")
SIGNOFF_RUN = re.compile(r"\bsignoff run ([^\s;]+)")
OWN = [
    ("pip", re.compile(r"-m (?:venv|pip)\b|ensurepip|/pip-build-env-|/pip/")),
    ("cells", re.compile(r"-m heavel\.cells\.build\b")),
    ("extract", re.compile(r"\bsignoff extract\b|/build/signoff/[^/\s]+\.extract\.")),
    ("pytest", re.compile(r"-m pytest\b")),
    ("signoff", SIGNOFF_RUN),
]
SEQUENTIAL = {"pip", "cells", "extract", "pytest"}
HELPERS = {"sh", "bash", "dash", "stdbuf", "time", "make", "env", "timeout"}
CLEAN_COMMAND = "fault clean-command"


class Failure(Exception):
    pass


@dataclass
class Sample:
    t: float
    cores: dict
    tree: list


@dataclass
class Process:
    pid: int
    ppid: int
    first: int
    parent: "Process | None" = None
    seen: list = field(default_factory=list)
    views: list = field(default_factory=list)
    comms: set = field(default_factory=set)
    children: list = field(default_factory=list)


@dataclass
class Row:
    name: str
    start: float | None
    end: float | None
    wall: float
    cpu: float
    cores: float | None
    inside: bool = False

    @property
    def busy(self):
        return self.cpu / self.wall if self.wall > 0 else None


@dataclass
class Result:
    rows: list
    whole: Row
    signoff: Row | None
    one_core: dict
    idle: dict
    held: dict
    periods: list
    notes: list


def read(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise Failure(f"cannot read {path}: {error.strerror}") from None
    samples = []
    for number, line in enumerate(lines, 1):
        try:
            record = json.loads(line)
            cores = {str(core): (int(busy), int(total)) for core, (busy, total) in record["cores"].items()}
            tree = [(int(pid), int(ppid), str(comm), float(cpu), cwd, command)
                    for pid, ppid, comm, cpu, cwd, command in record["tree"]]
            sample = Sample(float(record["t"]), cores, tree)
        except (ValueError, KeyError, TypeError, AttributeError) as error:
            raise Failure(f"{path} line {number}: not a sample ({type(error).__name__}: {error})") from None
        if samples and (sample.t <= samples[-1].t or sample.cores.keys() != samples[0].cores.keys()):
            raise Failure(f"{path} line {number}: time does not advance or the cores differ from line 1")
        if not sample.cores:
            raise Failure(f"{path} line {number}: no core ticks")
        samples.append(sample)
    if len(samples) < 2:
        raise Failure(f"{path}: {len(samples)} samples, at least two are needed")
    return samples


def processes(samples):
    current, found = {}, []
    for index, sample in enumerate(samples):
        fresh = []
        for pid, ppid, comm, cpu, cwd, command in sample.tree:
            process = current.get(pid)
            # A drop in CPU or a new parent means the pid was reused.
            if process is None or process.ppid != ppid or cpu < process.seen[-1][1]:
                process = current[pid] = Process(pid, ppid, index)
                found.append(process)
                fresh.append(process)
            process.seen.append((index, cpu))
            process.comms.add(comm)
            if (cwd or command) and (comm, cwd, command) not in process.views:
                process.views.append((comm, cwd, command))
        for process in fresh:
            process.parent = current.get(process.ppid)
            if process.parent:
                process.parent.children.append(process)
    return found


def load_config(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise Failure(f"cannot read the signoff configuration {path}: {error}") from None


def run_config(found):
    """The configuration named by the sampled signoff run, or None."""
    for process in found:
        for _, cwd, command in process.views:
            match = SIGNOFF_RUN.search(command or "")
            if match and cwd and not FAULT.search(command):
                path = Path(cwd) / match[1]
                return load_config(path) if path.is_file() else None
    return None


class Classifier:
    """Phase of each process.

    Whatever runs under pip, the cell build, extraction, pytest or a fault copy belongs to that phase, the
    outermost one winning. Under signoff run a process goes by its own cwd and command line. A helper (sh,
    make and the like) takes the phase of its nearest classified child, else of its nearest classified
    ancestor. A process that none of this decides is counted under 'other', which is always printed.
    """

    def __init__(self, found, config):
        self.memo, self.owned = {}, {}
        self.posts = defaultdict(list)
        self.commands = defaultdict(list)
        for bench in (config or {}).get("bench", []):
            if match := POST.search(bench.get("post", "")):
                self.posts[match[0]].append(bench["name"])
        for fault in (config or {}).get("fault", []):
            if "command" in fault:
                self.commands[fault["command"]].append(fault["name"])
        self.copies = self.name_copies(found)

    def name_copies(self, found):
        first, texts, names = {}, defaultdict(list), defaultdict(set)
        for process in found:
            for _, cwd, command in process.views:
                text = f"{cwd} {command}"
                for match in COPY.finditer(text):
                    first[match[0]] = min(first.get(match[0], process.first), process.first)
                    texts[match[0]].append(text)
                    if fault := FAULT.search(text):
                        names[match[0]].add(fault[1])
        copies = {copy: f"fault {name}" for copy, (name, *more) in names.items() if not more}

        # A command fault leaves no name in its copy. signoff runs the command once in a clean copy first,
        # so the earliest copy running a command is that clean run and the later ones are the faults.
        waiting = defaultdict(list)
        for copy in sorted(first, key=first.get):
            matched = {command for command in self.commands if any(command in text for text in texts[copy])}
            if copy not in copies and len(matched) == 1:
                waiting[matched.pop()].append(copy)
        for command, order in waiting.items():
            copies[order[0]] = CLEAN_COMMAND
            copies.update(zip(order[1:], (f"fault {name}" for name in self.commands[command])))
        return copies

    def rule(self, cwd, command):
        text = f"{cwd} {command}"
        if match := FAULT.search(text):
            return f"fault {match[1]}"
        if match := COPY.search(text):
            return self.copies.get(match[0])
        for name, pattern in OWN:
            if pattern.search(text):
                return name
        if match := CHECK.search(text):
            if match[1] == "cells":
                return "pex" if match[3] == "rc" else "lvs"
            if match[1] == "spec":
                return match[2] or "spec"
            return match[1]
        if (match := POST.search(command)) and match[0] in self.posts:
            return "+".join(self.posts[match[0]])
        return None

    def own(self, process):
        if id(process) not in self.owned:
            names = (self.rule(cwd or "", command or "") for _, cwd, command in process.views)
            self.owned[id(process)] = next((name for name in names if name), None)
        return self.owned[id(process)]

    def helper(self, process):
        return process.comms <= HELPERS and self.own(process) is None

    def phase(self, process):
        if id(process) not in self.memo:
            self.memo[id(process)] = self.decide(process)
        return self.memo[id(process)]

    def decide(self, process):
        chain, step = [], process
        while step:
            chain.append(step)
            step = step.parent
        outer = [name for name in map(self.own, chain) if name in SEQUENTIAL or (name or "").startswith("fault ")]
        if outer:
            return outer[-1]
        if name := self.own(process):
            return name
        if self.helper(process):
            level = sorted(process.children, key=lambda child: child.first)
            while level:
                for child in level:
                    if (name := self.phase(child)) != "other":
                        return name
                level = sorted((grandchild for child in level for grandchild in child.children), key=lambda child: child.first)
            for ancestor in chain[1:]:
                if name := self.own(ancestor):
                    return name
        return "other"

    def under_signoff(self, process):
        step = process.parent
        while step:
            if self.own(step) == "signoff":
                return True
            step = step.parent
        return False


def analyse(samples, config=None):
    found = processes(samples)
    notes = []
    if config is None:
        config = run_config(found)
        if config is None and any(process.views and SIGNOFF_RUN.search(process.views[0][2] or "") for process in found):
            notes.append("no signoff configuration was read, so bench posts and command faults count under other")
    classifier = Classifier(found, config)

    count, width = len(samples), len(samples[0].cores)
    step = [0.0] + [samples[index].t - samples[index - 1].t for index in range(1, count)]
    busy, total = [0] * count, [0] * count
    for index in range(1, count):
        for core, (now, whole) in samples[index].cores.items():
            before, whole_before = samples[index - 1].cores[core]
            busy[index] += now - before
            total[index] += whole - whole_before
    cores = [busy[index] / total[index] * width if total[index] else 0.0 for index in range(count)]

    # CPU per phase and interval
    # Helpers outlive the phases they start (make spans three), so they add CPU but no wall time.
    cpu = defaultdict(lambda: [0.0] * count)
    active = defaultdict(lambda: [False] * count)
    inside = set()
    for process in found:
        name = classifier.phase(process)
        previous = 0.0
        for index, value in process.seen:
            cpu[name][index] += value - previous
            previous = value
            if not classifier.helper(process):
                active[name][index] = True
        if name not in ("signoff", "other") and classifier.under_signoff(process):
            inside.add(name)

    def row(name, where, spent):
        indices = [index for index in range(1, count) if where[index]]
        ticks = sum(total[index] for index in indices)
        return Row(name, samples[indices[0] - 1].t if indices else None, samples[indices[-1]].t if indices else None,
                   sum(step[index] for index in indices), spent,
                   sum(busy[index] for index in indices) / ticks * width if ticks else None, name in inside)

    def first(name):
        return active[name].index(True) if True in active[name] else count, name in inside, name

    names = sorted((name for name in cpu if name != "other"), key=first)
    rows = [row(name, active[name], sum(cpu[name])) for name in names + ["other"]]
    everything = [True] * count
    whole = row("whole run", everything, sum(sum(values) for values in cpu.values()))
    window = active["signoff"] if True in active["signoff"] else None
    signoff = None
    if window:
        spent = sum(values[index] for values in cpu.values() for index in range(count) if window[index])
        signoff = row("signoff run", window, spent)

    # one core busy
    held, periods = defaultdict(float), []
    one_core, idle = {"whole run": 0.0, "signoff run": 0.0}, {"whole run": 0.0, "signoff run": 0.0}
    for index in range(1, count):
        parts = ["whole run"] + (["signoff run"] if window and window[index] else [])
        if cores[index] < 0.5:
            for part in parts:
                idle[part] += step[index]
            continue
        if cores[index] >= 1.5:
            continue
        for part in parts:
            one_core[part] += step[index]
        spent = {name: values[index] for name, values in cpu.items() if values[index] > 0}
        holder = max(spent, key=spent.get) if spent else "none seen"
        held[holder] += step[index]
        # A gap of up to 1 s in another state does not split a period.
        last = periods[-1] if periods else None
        if last and last[3] == holder and samples[index - 1].t - last[1] <= 1.0:
            last[1], last[2] = samples[index].t, last[2] + step[index]
        else:
            periods.append([samples[index - 1].t, samples[index].t, step[index], holder])
    return Result(rows, whole, signoff, one_core, idle, dict(held), periods, notes)


def number(value, digits=1):
    return "-" if value is None else f"{value:.{digits}f}"


def render(result, shortest=5.0):
    lines = [f"{'phase':<30}{'from s':>9}{'to s':>9}{'wall s':>9}{'CPU s':>9}{'CPU/wall':>10}{'cores':>7}"]
    for row in [*result.rows, result.whole] + ([result.signoff] if result.signoff else []):
        label = ("  " if row.inside else "") + row.name
        lines.append(f"{label:<30}{number(row.start):>9}{number(row.end):>9}{number(row.wall):>9}{number(row.cpu):>9}"
                     f"{number(row.busy, 2):>10}{number(row.cores, 2):>7}")
    lines.append("")
    lines.append(f"one core busy: {result.one_core['whole run']:.1f} s of the whole run, "
                 f"{result.one_core['signoff run']:.1f} s of it in signoff run")
    lines.append(f"no core busy: {result.idle['whole run']:.1f} s of the whole run, "
                 f"{result.idle['signoff run']:.1f} s of it in signoff run")
    holders = sorted(result.held.items(), key=lambda item: -item[1])
    lines.append("one core held by: " + ", ".join(f"{name} {seconds:.1f} s" for name, seconds in holders))
    lines.append(f"periods of one core busy, {shortest:g} s or longer:")
    lines.append(f"{'from s':>9}{'to s':>9}{'one-core s':>12}  phase")
    for start, end, seconds, holder in result.periods:
        if seconds >= shortest:
            lines.append(f"{start:>9.1f}{end:>9.1f}{seconds:>12.1f}  {holder}")
    lines += [f"note: {note}" for note in result.notes]
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", type=Path)
    parser.add_argument("--config", type=Path, help="signoff configuration (default: the one the sampled signoff run read)")
    parser.add_argument("--shortest", type=float, default=5.0, help="shortest one-core period listed, in seconds")
    options = parser.parse_args(arguments)
    try:
        config = load_config(options.config) if options.config else None
        print(render(analyse(read(options.log), config), options.shortest))
    except Failure as error:
        sys.exit(f"phases.py: {error}")


if __name__ == "__main__":
    main()
