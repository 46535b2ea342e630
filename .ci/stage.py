"""Run one CI stage and print its wall time and the CPU time of its processes."""
import resource
import subprocess
import sys
import time

name, command = sys.argv[1], sys.argv[2:]
print(f"=== stage {name}: {' '.join(command)}", flush=True)
start = time.monotonic()
code = subprocess.call(command)
wall = time.monotonic() - start
usage = resource.getrusage(resource.RUSAGE_CHILDREN)
cpu = usage.ru_utime + usage.ru_stime
print(f"=== stage {name}: exit {code}, wall {wall / 60:.2f} min, cpu {cpu / 60:.2f} min", flush=True)
with open("build/ci_times.txt", "a") as log:
    log.write(f"{name} {wall:.1f} {cpu:.1f}\n")
sys.exit(code)
