import argparse
import json
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import eye  # noqa: E402
from model.judging import best_code  # noqa: E402
from model.params import CODES, load  # noqa: E402

WORD_BITS = 128


def curve(params, offset):
    """Each threshold code's chance of an errored word and its smaller Q, at the instants of the locked loop."""
    pattern = eye.prbs7()
    gains = eye.read_gains()
    chances, scores = {}, {}
    for code in range(CODES):
        codes = eye.Codes(offset, code)
        latch = eye.analyse(params, pattern, codes)
        if not latch.decoded:
            chances[code] = 1.0
            continue
        try:
            found = eye.modes(latch, params, instants=eye.loop_instants(latch, params, pattern, gains))
        except eye.ModelError:
            chances[code] = 1.0
            continue
        rate = (found.misses + found.crossings) / latch.bits
        chances[code] = -math.expm1(-WORD_BITS * rate)
        scores[code] = min(found.q_miss, found.q_cross)
    return chances, scores


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("params", help="a parameter file of model/corners")
    parser.add_argument("offset", type=int, help="the offset code that the logic holds")
    parser.add_argument("output")
    args = parser.parse_args()
    params = load(ROOT / args.params)
    chances, scores = curve(params, args.offset)
    record = {
        "generated_by": f"benches/logic/search_curves.py {args.params} {args.offset} {args.output}",
        "offset_code": args.offset,
        "best_code": best_code(scores),
        "q_min": {str(code): round(score, 3) for code, score in scores.items()},
        "word_error_chance": [chances[code] for code in range(CODES)],
    }
    Path(args.output).write_text(json.dumps(record, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
