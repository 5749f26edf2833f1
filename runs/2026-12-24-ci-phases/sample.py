"""Samples a process tree and a set of cores every half second, for the CI phase timing."""

import argparse
import json
import os
import time
from pathlib import Path

TICK = os.sysconf("SC_CLK_TCK")


def core_ticks(cores):
    """Busy and total ticks of each core named."""
    found = {}
    for line in Path("/proc/stat").read_text().splitlines():
        words = line.split()
        if words[0].startswith("cpu") and words[0][3:].isdigit() and int(words[0][3:]) in cores:
            values = [int(word) for word in words[1:]]
            idle = values[3] + values[4]
            found[int(words[0][3:])] = (sum(values) - idle, sum(values))
    return found


def processes():
    """pid to (ppid, comm, CPU seconds) of every process."""
    table = {}
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            text = (entry / "stat").read_text()
        except OSError:
            continue
        comm = text[text.index("(") + 1:text.rindex(")")]
        fields = text[text.rindex(")") + 2:].split()
        table[int(entry.name)] = (int(fields[1]), comm, (int(fields[11]) + int(fields[12])) / TICK)
    return table


def descendants(root, table):
    children = {}
    for pid, (parent, _, _) in table.items():
        children.setdefault(parent, []).append(pid)
    found, queue = [], [root]
    while queue:
        pid = queue.pop()
        found.append(pid)
        queue.extend(children.get(pid, []))
    return found


def describe(pid):
    try:
        cwd = os.readlink(f"/proc/{pid}/cwd")
        command = Path(f"/proc/{pid}/cmdline").read_bytes().replace(b"\0", b" ").decode(errors="replace")
    except OSError:
        return None, None
    return cwd, command[:300]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", type=int)
    parser.add_argument("output", type=Path)
    parser.add_argument("--cores", default="0,1")
    parser.add_argument("--interval", type=float, default=0.5)
    options = parser.parse_args()
    cores = {int(core) for core in options.cores.split(",")}

    start = time.monotonic()
    with options.output.open("w") as stream:
        while Path(f"/proc/{options.root}").exists():
            table = processes()
            tree = []
            for pid in descendants(options.root, table):
                if pid not in table:
                    continue
                cwd, command = describe(pid)
                parent, comm, cpu = table[pid]
                tree.append([pid, parent, comm, round(cpu, 2), cwd, command])
            record = {"t": round(time.monotonic() - start, 2), "cores": core_ticks(cores), "tree": tree}
            stream.write(json.dumps(record) + "\n")
            stream.flush()
            time.sleep(options.interval)


if __name__ == "__main__":
    main()
