import argparse
import math
import sys
from pathlib import Path

from scipy.special import erfcinv

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "thresh_search.sv"
START = "  // tail table begins"
END = "  // tail table ends"

COUNT_WORDS = 256
MOST = 240
WORD_CHANCES = 64
Q_STEPS = 32


def tail_q(count):
    # Q in 1/32 for count errored words of COUNT_WORDS, each word taken as WORD_CHANCES chances of an error
    chance = 1.0 - (1.0 - count / COUNT_WORDS) ** (1.0 / WORD_CHANCES)
    return round(Q_STEPS * math.sqrt(2.0) * erfcinv(2.0 * chance))


def table_text():
    runs = {}
    for count in range(1, MOST + 1):
        runs.setdefault(tail_q(count), []).append(count)
    lines = [START, "  function automatic logic [6:0] tail_q(input logic [8:0] count);", "    case (count)"]
    for q, counts in runs.items():
        labels = ", ".join(f"9'd{count}" for count in counts)
        lines.append(f"      {labels}: tail_q = 7'd{q};")
    lines += ["      default: tail_q = 7'd0;", "    endcase", "  endfunction", END]
    return "\n".join(lines) + "\n"


def written(text):
    start = text.index(START)
    end = text.index(END) + len(END) + 1
    return text[start:end]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--check", action="store_true", help="exit 1 if the search's table differs")
    args = parser.parse_args()
    text = RTL.read_text()
    try:
        current = written(text)
    except ValueError:
        print(f"{RTL.name} has no tail table markers", file=sys.stderr)
        return 1
    wanted = table_text()
    if args.check:
        return 0 if current == wanted else 1
    RTL.write_text(text.replace(current, wanted))
    return 0


if __name__ == "__main__":
    sys.exit(main())
