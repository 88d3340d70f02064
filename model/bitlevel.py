import math

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view
from scipy import signal as signal_tools

from model import lane_map as lane_map_module
from model.eye import RANDOM_JITTER_UI, clock_spacing
from model.params import CODES, Params, ParamsError, validate
from model.pi_map import binary

GROUP_BITS = 8
CYCLE_GROUPS = 8
PATTERNS = ("prbs7", "prbs31", "dark")
TAPS = {"prbs7": (6, 7), "prbs31": (28, 31)}
DENSITY_UI = 254


class BitLevelError(ValueError):
    pass


class Pattern:
    def __init__(self, name, seed):
        if name not in PATTERNS:
            raise BitLevelError(f"pattern {name!r} is not one of {PATTERNS}")
        self.name = name
        state = np.random.default_rng(seed).integers(0, 2, 31)
        state[-1] = 1
        self.history = state.astype(np.int8)

    def take(self, count):
        if self.name == "dark":
            return np.zeros(count, dtype=np.int8)
        near, far = TAPS[self.name]
        bits = np.concatenate([self.history, np.zeros(count, dtype=np.int8)])
        start = len(self.history)
        while start < len(bits):
            stop = min(start + near, len(bits))
            bits[start:stop] = bits[start - near:stop - near] ^ bits[start - far:stop - far]
            start = stop
        self.history = bits[-31:]
        return bits[len(bits) - count:]


def prbs(name, count, seed=1):
    return Pattern(name, seed).take(count)


def noise_kernel(rice_hz, step):
    # a gaussian spectrum of rms frequency rice_hz comes from a gaussian kernel in time
    sigma = 1.0 / (2.0 * math.sqrt(2.0) * math.pi * rice_hz)
    half = max(1, int(math.ceil(4.0 * sigma / step)))
    time = np.arange(-half, half + 1) * step
    kernel = np.exp(-time**2 / (2.0 * sigma**2))
    return kernel / math.sqrt(np.sum(kernel**2))


class Latch:
    def __init__(self, params, state=0):
        self.params = params
        self.window = int(round(params.ui / params.step))
        self.first_state = int(state)
        self.state = int(state)
        self.done = 0
        self.times = np.zeros(0)
        self.states = np.zeros(0, dtype=np.int8)
        self.indices = np.zeros(0, dtype=np.int64)

    def run(self, start, signal, upper, lower, stop, clean=None):
        """Run the latch over signal[done - start:stop - start]; signal runs a UI past stop.

        clean is the same input without its noise, of the same length."""
        clean = signal if clean is None else clean
        first = self.done - start
        last = stop - start
        piece = signal[first:last]
        above = piece > upper
        below = piece < lower
        events = np.where(above, 1, np.where(below, -1, 0))
        index = np.where(events != 0, np.arange(len(piece)), -1)
        latest = np.maximum.accumulate(index)
        level = np.where(latest >= 0, (events[np.maximum(latest, 0)] > 0).astype(np.int8), self.state)
        previous = np.concatenate([[self.state], level[:-1]])
        changes = np.nonzero(level != previous)[0]
        if len(changes):
            rising = level[changes] == 1
            threshold = np.where(rising, upper, lower)
            where = changes + first

            # crossing time by linear interpolation between the samples about the threshold
            before = signal[np.maximum(where - 1, 0)]
            after = signal[where]
            slope = np.where(after != before, after - before, 1.0)
            fraction = np.clip((threshold - before) / slope, 0.0, 1.0)
            crossing = (where + start - 1.0 + fraction) * self.params.step

            # The overdrive is the noiseless excess over the threshold within a UI after the crossing, with the noise
            # held at its value at the crossing. The latch integrates its input: on the typical latch at code 27, 8 mV
            # above threshold, a 16 ps blip of 20 mV 30 ps on gained 8.4 ps of the 21 ps that a step to 28 mV gives,
            # and a dip of 6 mV lost 3.8 ps, so the largest noisy value within the UI overstates the noise's gain.
            span = sliding_window_view(clean, self.window)[np.minimum(where, len(clean) - self.window)]
            before_clean = clean[np.maximum(where - 1, 0)]
            at_crossing = before_clean + fraction * (clean[where] - before_clean)
            excess = np.where(rising, span.max(axis=1) - at_crossing, at_crossing - span.min(axis=1))
            delay = np.interp(np.maximum(excess, 0.0), self.params.delay_overdrive, self.params.delay_seconds)
            output = crossing + delay
            floor = self.times[-1] if len(self.times) else -np.inf
            output = np.maximum.accumulate(np.maximum(output, floor))
            self.times = np.concatenate([self.times, output])
            self.states = np.concatenate([self.states, level[changes]])
            self.indices = np.concatenate([self.indices, where + start])
        if len(level):
            self.state = int(level[-1])
        self.done = stop

    def rewind(self, index):
        """Forget every decision from sample index on, so it can be made again with new codes."""
        if index >= self.done:
            return
        keep = np.searchsorted(self.indices, index)
        self.times = self.times[:keep]
        self.states = self.states[:keep]
        self.indices = self.indices[:keep]
        self.state = int(self.states[-1]) if keep else self.first_state
        self.done = index

    def value(self, instants):
        index = np.searchsorted(self.times, instants, side="right") - 1
        held = self.states[np.maximum(index, 0)] if len(self.states) else np.zeros(len(instants), dtype=np.int8)
        return np.where(index >= 0, held, self.first_state).astype(np.int8)

    def nearest(self, instants):
        if not len(self.times):
            return np.full(len(instants), np.inf)
        index = np.searchsorted(self.times, instants)
        left = self.times[np.clip(index - 1, 0, len(self.times) - 1)]
        right = self.times[np.clip(index, 0, len(self.times) - 1)]
        return np.minimum(np.abs(instants - left), np.abs(right - instants))

    def forget(self, before):
        keep = np.searchsorted(self.times, before) - 1
        if keep > 0:
            self.first_state = int(self.states[keep - 1])
            self.times = self.times[keep:]
            self.states = self.states[keep:]
            self.indices = self.indices[keep:]


class Link:
    """Bit-level lane from the light to din, one clk cycle at a time."""

    def __init__(self, params, table=None, pattern="prbs7", seed=1, ppm=0.0, noise=True,
                 freeze=None, delay_cycles=2, block_ui=1024):
        if not isinstance(params, Params):
            raise ParamsError("the bit-level model takes a model.params.Params")
        validate(params)
        self.params = params
        self.table = table if table is not None else lane_map_module.read()
        samples = params.ui / params.step
        if abs(samples - round(samples)) > 1e-6:
            raise BitLevelError(f"the step {params.step:g} s must divide the UI {params.ui:g} s")
        if freeze not in (None, 0, 1):
            raise BitLevelError(f"the latch freezes at 0 or 1, not {freeze!r}")
        self.per_ui = int(round(samples))
        pulse = params.pulse_array()
        self.span = int(math.ceil(len(pulse) / self.per_ui))
        padded = np.zeros(self.span * self.per_ui)
        padded[:len(pulse)] = pulse
        self.pulse_matrix = padded.reshape(self.span, self.per_ui)
        self.peak_ui = int(np.argmax(np.abs(padded)) // self.per_ui)
        self.pattern = Pattern(pattern, seed)
        self.noise = noise
        self.freeze = freeze
        self.rng = np.random.default_rng(seed)
        self.sampler_rng = np.random.default_rng(seed + 1)
        self.jitter_rng = np.random.default_rng(seed + 2)
        self.spacing = clock_spacing(params)
        self.kernel = noise_kernel(params.rice_hz, params.step)
        self.la_slope = np.clip(np.gradient(np.asarray(params.la_actual), np.asarray(params.la_linear)), 0.0, None)

        # The path is ac coupled, but the pulse is cut after its span, and on the long channel at typ the cut
        # tail held 5.7 mV of area a ui. Its share is removed at the running density of ones, as the statistical
        # model removes the mean of its periodic waveform.
        self.missing = float(np.sum(pulse)) / self.per_ui
        self.white_tail = self.rng.standard_normal(len(self.kernel) - 1)
        self.ppm = ppm
        self.delay_cycles = delay_cycles
        self.block_ui = block_ui

        # steady light before t = 0, so no start-up transient
        self.bits = self.pattern.take(self.span)
        self.density = float(np.mean(self.bits))
        self.sent = []
        self.base = np.zeros(0)
        self.clean = np.zeros(0)
        self.base_start = 0
        self.latch = Latch(params, state=int(self.bits[-1]) if freeze is None else freeze)
        self.off_code = 32
        self.thr_code = 0
        self.code = None
        self.unwrapped = 0
        self.group = 0
        self.cycle_count = 0
        self.now = 0.0
        self.data = {}
        self.edges = {}

    def set_pattern(self, name):
        history = self.pattern.history
        self.pattern = Pattern(name, 0)
        self.pattern.history = history

    def phase(self, unwrapped):
        period = 2 * self.params.ui
        return self.params.pi_phase[unwrapped % CODES] + (unwrapped // CODES) * period

    def set_code(self, code):
        if self.code is None:
            self.unwrapped = code
        else:
            self.unwrapped += (code - self.code + CODES // 2) % CODES - CODES // 2
        self.code = code

    def sent_bits(self):
        return np.concatenate(self.sent) if self.sent else np.zeros(0, dtype=np.int8)

    def _block(self):
        params = self.params
        count = self.block_ui
        new_bits = self.pattern.take(count)
        self.sent.append(new_bits)
        bits = np.concatenate([self.bits, new_bits])
        windows = sliding_window_view(bits[1:], self.span)[:, ::-1]
        density, _ = signal_tools.lfilter([1.0 / DENSITY_UI], [1.0, 1.0 / DENSITY_UI - 1.0], new_bits.astype(float),
                                          zi=[self.density * (1.0 - 1.0 / DENSITY_UI)])
        self.density = float(density[-1])
        linear = (windows.astype(float) @ self.pulse_matrix - self.missing * density[:, None]).reshape(-1)
        signal = params.compress(linear)
        clean = signal
        if self.noise:
            white = self.rng.standard_normal(count * self.per_ui)
            shaped = signal_tools.oaconvolve(np.concatenate([self.white_tail, white]), self.kernel, mode="valid")
            self.white_tail = white[-(len(self.kernel) - 1):]
            level_bits = bits[self.span - self.peak_ui:self.span - self.peak_ui + count]
            level = np.where(level_bits == 1, params.noise_one, params.noise_zero)

            # The front end's noise passes the la's compression with the signal: a .noise run of the front end
            # with its la driven to 243 mV of output gave 0.885 of the noise at zero drive, the curve's slope there
            # 0.878. So the noise is scaled by the slope at the noiseless input.
            slope = np.interp(linear, params.la_linear, self.la_slope)
            signal = signal + shaped * np.repeat(level, self.per_ui) * slope
        self.bits = bits[-self.span:]

        # keep what the latch may still need
        keep = max(0, min(self.latch.done, int(self.now / params.step)) - 2 * self.per_ui - self.base_start)
        self.base = np.concatenate([self.base[keep:], signal])
        self.clean = np.concatenate([self.clean[keep:], clean])
        self.base_start += keep

    def _latch_to(self, until):
        stop = int(math.ceil(until / self.params.step)) + 1
        while self.latch.done < stop:
            end = self.base_start + len(self.base) - self.per_ui
            if end <= self.latch.done:
                self._block()
                continue
            upper, lower = self.params.thresholds(self.thr_code)
            offset = self.params.offset(self.off_code)
            self.latch.run(self.base_start, self.base + offset, upper, lower, end, self.clean + offset)

    def _set_analog(self, off_code, thr_code):
        if (off_code, thr_code) == (self.off_code, self.thr_code):
            return
        self.off_code, self.thr_code = off_code, thr_code
        self.latch.rewind(int(math.ceil(self.now / self.params.step)))

    def _instants(self, count):
        # The edge core sits the measured data-to-edge spacing after the data core at the same code; the phase
        # table alone puts it exactly half a UI on, since it keeps the spacing error apart.
        params = self.params
        after = np.asarray(self.table.edge_after)
        index = self.group * GROUP_BITS + np.arange(count * GROUP_BITS)
        edge_index = (self.group + np.arange(count))[:, None] * GROUP_BITS + after[None, :]
        scale = params.ui * (1.0 + self.ppm * 1e-6)
        data = index * scale + params.aperture + self.phase(self.unwrapped)
        edges = edge_index.reshape(-1) * scale + params.aperture + self.phase(self.unwrapped) + self.spacing[self.code]

        # random jitter on every sampling instant
        if self.noise:
            random = RANDOM_JITTER_UI * params.ui
            data = data + random * self.jitter_rng.standard_normal(len(data))
            edges = edges + random * self.jitter_rng.standard_normal(len(edges))
        return data, edges

    def _groups(self, count):
        params = self.params
        data_instants, edge_instants = self._instants(count)
        instants = np.concatenate([data_instants, edge_instants])
        if self.freeze is not None:
            values = np.full(len(instants), self.freeze, dtype=np.int8)
        else:
            self._latch_to(np.max(instants))
            values = self.latch.value(instants)

            # a transition inside the sampler window resolves either way, unless the run is noiseless
            if self.noise:
                close = self.latch.nearest(instants) < params.sampler_window / 2
                if np.any(close):
                    values[close] = self.sampler_rng.integers(0, 2, int(np.sum(close)))
        data = values[:len(data_instants)].reshape(count, GROUP_BITS)
        edges = values[len(data_instants):].reshape(count, 2)
        for offset in range(count):
            self.data[self.group + offset] = data[offset]
            self.edges[self.group + offset] = edges[offset]
        self.group += count
        self.now = float(np.max(instants))
        self.latch.forget(float(np.min(instants)) - 10 * params.ui)

    def cycle(self, off_code, thr_code, pi_gray):
        """Return din for this clk cycle; the codes are those the logic drives in it."""
        for name, value in (("off_code", off_code), ("thr_code", thr_code), ("pi_code", pi_gray)):
            if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < CODES:
                raise BitLevelError(f"{name} {value!r} is not a 6-bit code")
        self._set_analog(int(off_code), int(thr_code))
        if self.code is None:
            self.set_code(binary(int(pi_gray)))

        # groups sampled now reach din delay_cycles later, and edges run EDGE_WORD_LEAD groups ahead
        first = (self.cycle_count - self.delay_cycles) * CYCLE_GROUPS
        need = first + CYCLE_GROUPS + self.table.lead
        if need > self.group:
            self._groups(need - self.group)
        self.set_code(binary(int(pi_gray)))
        din = 0
        for j in range(CYCLE_GROUPS):
            group = first + j
            if group < 0:
                continue
            data = self.data.pop(group)
            for k in range(GROUP_BITS):
                din |= int(data[k]) << (GROUP_BITS * k + j)
            edges = self.edges[group + self.table.lead]
            for m in range(2):
                din |= int(edges[m]) << (GROUP_BITS * (GROUP_BITS + m) + j)
            self.edges.pop(group, None)
        self.cycle_count += 1
        return din


def unpack(din):
    """Split one din word into its data bits (time order) and its edge samples by stream."""
    data = np.array([[din >> (GROUP_BITS * k + j) & 1 for k in range(GROUP_BITS)] for j in range(CYCLE_GROUPS)])
    edges = np.array([[din >> (GROUP_BITS * (GROUP_BITS + m) + j) & 1 for m in range(2)] for j in range(CYCLE_GROUPS)])
    return data.reshape(-1), edges
