import resource
import shutil
import subprocess
import sys
from pathlib import Path

from flow import reports

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "flow"
PLACE = "ihp-sg13g2/lane_logic/base"


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    # the flow's make keeps any results it finds, so each run starts from an empty folder
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    log = WORK / "flow.log"
    start = children_cpu()
    with open(log, "w") as stream:
        run = subprocess.run(["sh", str(ROOT / "flow" / "run.sh")], cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    cpu = children_cpu() - start
    if run.returncode:
        print("".join(log.read_text().splitlines(keepends=True)[-30:]))
        print(f"the flow stopped with exit status {run.returncode}; its log is {log}")
        return 1

    logs = WORK / "logs" / PLACE
    found = {"violations": reports.routing_violations(WORK / "reports" / PLACE / "5_route_drc.rpt", logs / "5_2_route.log")}
    found.update(reports.figures(WORK / "reports" / PLACE / "6_lane_figures.rpt"))
    for step, seconds in reports.step_cpu(logs).items():
        print(f"step {step}: {seconds:.1f} CPU s")
    for name in ("violations", "setup_slow_ns", "hold_slow_ns", "setup_fast_ns", "hold_fast_ns", "cells", "area_um2"):
        print(f"{name} = {found[name]}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
