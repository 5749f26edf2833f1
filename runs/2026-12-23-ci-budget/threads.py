"""Threads and CPU time of one ngspice run of a signoff deck: python3 threads.py SPICEINIT_DIR DECK_DIR"""

import os
import resource
import subprocess
import sys
import time

RUNS = 5


def main(spiceinit, folder):
    environment = dict(os.environ, SPICE_USERINIT_DIR=spiceinit, PDK="ihp-sg13g2")
    used = 0.0
    for _ in range(RUNS):
        start = time.time()
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
        threads = 0
        while process.poll() is None:
            try:
                with open(f"/proc/{process.pid}/status") as status:
                    for line in status:
                        if line.startswith("Threads:"):
                            threads = max(threads, int(line.split()[1]))
            except FileNotFoundError:
                pass
            time.sleep(0.0005)
        wall = time.time() - start
        if process.returncode != 0:
            print(f"ngspice exited with {process.returncode}", file=sys.stderr)
            return 1
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu, used = usage.ru_utime + usage.ru_stime - used, usage.ru_utime + usage.ru_stime
        print(f"wall {wall:.3f} s, cpu {cpu:.3f} s, most threads seen {threads}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
