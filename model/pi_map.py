CELLS = 16
CODES = 64


class CodeError(ValueError):
    pass


def gray(code):
    return code ^ (code >> 1)


def binary(word):
    code = word
    shift = word >> 1
    while shift:
        code ^= shift
        shift >>= 1
    return code


def selects(code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
        raise CodeError(f"interpolator code {code!r} is not an integer from 0 to {CODES - 1}")

    # cells join q from 0 up in even quadrants and leave it from 15 down in odd ones
    quadrant, position = divmod(code, CELLS)
    on_q = position if quadrant % 2 == 0 else CELLS - position
    s = [int(cell < on_q) for cell in range(CELLS)]

    # gray bit 4 inverts i, gray bit 5 inverts q
    word = gray(code)
    return s, (word >> 4) & 1, (word >> 5) & 1
