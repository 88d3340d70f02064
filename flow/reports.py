import re
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

VIOLATION = re.compile(r"violation type: \S.*")
SOURCES = re.compile(r"\s+srcs:.*")
BOX = re.compile(r"\s+bbox = \( *-?[\d.]+, *-?[\d.]+ *\) - \( *-?[\d.]+, *-?[\d.]+ *\) on Layer \S+")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?")
HEADER = re.compile(r"(slow|fast) (setup|hold)|cells")
VALUE = re.compile(r"  (\w+) (-?\d+(?:\.\d+)?)")
STEP_CPU = re.compile(r"Elapsed time: \S+ CPU time: user ([\d.]+) sys ([\d.]+)")


class ReportError(RuntimeError):
    pass


def _lines(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text().splitlines()


def routing_violations(report, log):
    """Markers in the detailed router's report, checked against the count in its log."""
    count = 0
    for number, line in enumerate(_lines(report), 1):
        if VIOLATION.fullmatch(line):
            count += 1
        elif not (SOURCES.fullmatch(line) or BOX.fullmatch(line) or not line.strip()):
            raise ReportError(f"{report}:{number}: unread line {line!r}")
    counts = [int(found.group(1)) for line in _lines(log) if (found := ROUTE_COUNT.search(line))]
    if not counts:
        raise ReportError(f"{log} gives no count of routing violations")
    if counts[-1] != count:
        raise ReportError(f"{report} lists {count} violations and {log} counts {counts[-1]}")
    return count


def figures(report):
    """Worst slack of each corner and check, and the standard cells with their area."""
    sections = {}
    current = None
    for number, line in enumerate(_lines(report), 1):
        if header := HEADER.fullmatch(line):
            current = header.group(0)
            if current in sections:
                raise ReportError(f"{report}:{number}: section {current!r} appears twice")
            sections[current] = {}
        elif (value := VALUE.fullmatch(line)) and current is not None:
            sections[current][value.group(1)] = float(value.group(2))
        else:
            raise ReportError(f"{report}:{number}: unread line {line!r}")

    found = {}
    for corner in CORNERS:
        for check in CHECKS:
            slacks = sections.get(f"{corner} {check}")
            if not slacks:
                raise ReportError(f"{report} has no section '{corner} {check}'")
            found[f"{check}_{corner}_ns"] = min(slacks.values())
    cells = sections.get("cells", {})
    for name in ("count", "area_um2"):
        if name not in cells:
            raise ReportError(f"{report} gives no cell {name}")
    found["cells"] = int(cells["count"])
    found["area_um2"] = cells["area_um2"]
    return found


def step_cpu(logs):
    """CPU seconds of each step from the time line that ends each of the flow's logs."""
    steps = {}
    for log in sorted(Path(logs).glob("*.log")):
        times = [STEP_CPU.search(line) for line in _lines(log)]
        times = [float(time.group(1)) + float(time.group(2)) for time in times if time]
        if times:
            steps[log.stem] = sum(times)
    return steps
