import re
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MAP_PATH = ROOT / "rtl" / "lane_map.svh"
GAINS_PATH = ROOT / "rtl" / "cdr_gains.svh"
GROUP_BITS = 8
WORD_GROUPS = 16
GAIN_NAMES = ["PHASE_FRACTION", "FREQ_FRACTION", "KP_RESET", "KI_RESET", "SLEW_LIMIT", "LATENCY_WORDS"]


class LaneMapError(ValueError):
    pass


@dataclass(frozen=True)
class LaneMap:
    edge_after: tuple
    lead: int


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise LaneMapError(f"{path} does not exist")
    return re.sub(r"//[^\n]*", "", path.read_text())


def read(path=MAP_PATH):
    text = _text(path)
    tables = re.findall(r"localparam\s+int\s+EDGE_AFTER\s*\[\s*2\s*\]\s*=\s*'\{([^}]*)\}\s*;", text)
    leads = re.findall(r"localparam\s+int\s+EDGE_WORD_LEAD\s*=\s*([^;]*);", text)
    if len(tables) != 1 or len(leads) != 1:
        raise LaneMapError(f"{path} must hold one EDGE_AFTER [2] table and one EDGE_WORD_LEAD")
    entries = [entry.strip() for entry in tables[0].split(",")]
    if len(entries) != 2 or not all(re.fullmatch(r"\d+", entry) for entry in entries):
        raise LaneMapError(f"{path}: EDGE_AFTER holds {tables[0]!r}, not two bit numbers")
    if not re.fullmatch(r"\d+", leads[0].strip()):
        raise LaneMapError(f"{path}: EDGE_WORD_LEAD is {leads[0]!r}, not a number")
    after = tuple(int(entry) for entry in entries)
    lead = int(leads[0])
    if any(bit >= GROUP_BITS for bit in after) or after[0] == after[1]:
        raise LaneMapError(f"{path}: EDGE_AFTER {after} must name two different bits of an 8-bit group")
    if lead >= WORD_GROUPS:
        raise LaneMapError(f"{path}: EDGE_WORD_LEAD {lead} must be below {WORD_GROUPS} groups")
    return LaneMap(after, lead)


def write_scalar_include(folder, path=MAP_PATH):
    table = read(path)
    target = Path(folder) / "lane_map_scalar.svh"
    target.write_text(
        f"localparam int EDGE_AFTER_0 = {table.edge_after[0]};\n"
        f"localparam int EDGE_AFTER_1 = {table.edge_after[1]};\n"
        f"localparam int EDGE_WORD_LEAD = {table.lead};\n"
    )
    return target


def localparams(path=GAINS_PATH):
    text = _text(path)
    found = re.findall(r"localparam\s+int\s+(\w+)\s*=\s*([^;]*);", text)
    values = {}
    for name, value in found:
        if not re.fullmatch(r"-?\d+", value.strip()):
            raise LaneMapError(f"{path}: {name} is {value!r}, not a number")
        if name in values:
            raise LaneMapError(f"{path} states {name} twice")
        values[name] = int(value)
    return values


def gains(path=GAINS_PATH):
    values = localparams(path)
    missing = [name for name in GAIN_NAMES if name not in values]
    if missing:
        raise LaneMapError(f"{path} lacks {', '.join(missing)}")
    return {name: values[name] for name in GAIN_NAMES}
