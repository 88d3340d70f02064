import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

CODES = 64


class ParamsError(ValueError):
    pass


@dataclass
class Params:
    corner: str
    ui: float
    step: float
    pulse: list
    la_linear: list
    la_actual: list
    offset_codes: list
    offset_volts: list
    threshold_codes: list
    threshold_upper: list
    threshold_lower: list
    noise_zero: float
    noise_one: float
    rice_hz: float
    delay_overdrive: list
    delay_seconds: list
    sampler_window: float
    aperture: float
    pi_phase: list
    generated_by: str = ""
    extra: dict = field(default_factory=dict)

    def pulse_array(self):
        return np.asarray(self.pulse, dtype=float)

    def compress(self, linear):
        return np.interp(linear, self.la_linear, self.la_actual)

    def offset(self, code):
        return float(np.interp(code, self.offset_codes, self.offset_volts))

    def thresholds(self, code):
        upper = float(np.interp(code, self.threshold_codes, self.threshold_upper))
        lower = float(np.interp(code, self.threshold_codes, self.threshold_lower))
        return upper, lower

    def latch_delay(self, overdrive):
        return float(np.interp(overdrive, self.delay_overdrive, self.delay_seconds))

    def phase(self, code):
        return self.pi_phase[code % CODES]

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")


def _numbers(name, values, length=None, minimum=1):
    if not isinstance(values, list) or len(values) < minimum:
        raise ParamsError(f"{name} must be a list of at least {minimum} numbers")
    if length is not None and len(values) != length:
        raise ParamsError(f"{name} must hold {length} numbers, not {len(values)}")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParamsError(f"{name} holds {value!r}, which is not a finite number")


def _rising(name, values):
    if np.any(np.diff(values) <= 0):
        raise ParamsError(f"{name} must rise strictly")


def validate(params):
    for name in ("ui", "step", "noise_zero", "noise_one", "rice_hz", "sampler_window"):
        value = getattr(params, name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ParamsError(f"{name} must be a positive number, not {value!r}")
    if isinstance(params.aperture, bool) or not isinstance(params.aperture, (int, float)) or not math.isfinite(params.aperture):
        raise ParamsError(f"aperture must be a finite number, not {params.aperture!r}")
    if params.step > params.ui / 4:
        raise ParamsError(f"a step of {params.step:g} s resolves a UI of {params.ui:g} s too coarsely")
    _numbers("pulse", params.pulse, minimum=int(round(4 * params.ui / params.step)))
    _numbers("la_linear", params.la_linear, minimum=2)
    _numbers("la_actual", params.la_actual, length=len(params.la_linear))
    _rising("la_linear", params.la_linear)
    _numbers("offset_codes", params.offset_codes, minimum=2)
    _numbers("offset_volts", params.offset_volts, length=len(params.offset_codes))
    _rising("offset_codes", params.offset_codes)
    _numbers("threshold_codes", params.threshold_codes, minimum=2)
    _numbers("threshold_upper", params.threshold_upper, length=len(params.threshold_codes))
    _numbers("threshold_lower", params.threshold_lower, length=len(params.threshold_codes))
    _rising("threshold_codes", params.threshold_codes)
    _numbers("delay_overdrive", params.delay_overdrive, minimum=2)
    _numbers("delay_seconds", params.delay_seconds, length=len(params.delay_overdrive))
    _rising("delay_overdrive", params.delay_overdrive)
    _numbers("pi_phase", params.pi_phase, length=CODES)
    if not isinstance(params.extra, dict):
        raise ParamsError("extra must be a mapping")
    return params


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ParamsError(f"{path} does not exist")
    try:
        raw = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParamsError(f"{path} is not JSON: {error}") from None
    if not isinstance(raw, dict):
        raise ParamsError(f"{path} holds no mapping")
    names = set(Params.__dataclass_fields__)
    missing = sorted(names - set(raw) - {"generated_by", "extra"})
    unknown = sorted(set(raw) - names)
    if missing or unknown:
        raise ParamsError(f"{path}: missing {missing}, unknown {unknown}")
    return validate(Params(**raw))
