import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def prbs7(count=127, state=0x7F):
    if not 0 < state < 128:
        raise MeasureError(f"a PRBS7 state must lie in 1..127, not {state}")
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return np.array(bits, dtype=np.int8)


def read_raw(path):
    data = open(path, "rb").read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path} is not a binary ngspice raw file")
    header = data[:marker].decode("latin-1")
    variables = re.search(r"No\. Variables:\s*(\d+)", header)
    points = re.search(r"No\. Points:\s*(\d+)", header)
    if not variables or not points or "Flags: real" not in header:
        raise MeasureError(f"{path} has no real-valued plot header")
    count, length = int(variables[1]), int(points[1])
    names = re.findall(r"(?m)^[ \t]+\d+[ \t]+(\S+)[ \t]+\S+", header.split("Variables:", 1)[1])
    if len(names) != count:
        raise MeasureError(f"{path} lists {len(names)} of {count} variables")
    values = np.frombuffer(data[marker + 8:], dtype="<f8")
    if values.size < count * length:
        raise MeasureError(f"{path} is cut short: {values.size} of {count * length} values")
    table = values[:count * length].reshape(length, count)
    return {name.lower(): table[:, index] for index, name in enumerate(names)}


def read_transient(path):
    if not Path(path).is_file():
        raise MeasureError(f"{path} is missing")
    waves = read_raw(path)
    time = waves["time"]
    if time.size < 10 or np.any(np.diff(time) < 0):
        raise MeasureError(f"{path} holds no transient")
    return time, waves


def signal(waves, name):
    key = name.lower()
    if key == "0":
        return np.zeros_like(waves["time"])
    for candidate in (key, f"v({key})"):
        if candidate in waves:
            return waves[candidate]
    raise MeasureError(f"the waveform {name} is missing")


def crossings(time, value, level=0.0, direction=0):
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[~above[index]]
    elif direction < 0:
        index = index[above[index]]
    left, right = value[index], value[index + 1]
    share = (level - left) / (right - left)
    return time[index] + share * (time[index + 1] - time[index])


def sample(time, value, instants, level=0.0):
    if len(instants) and (instants[0] < time[0] or instants[-1] > time[-1]):
        raise MeasureError("a sampling instant lies outside the waveform")
    return (np.interp(instants, time, value) > level).astype(np.int8)


def align(received, pattern, minimum=None):
    received = np.asarray(received, dtype=np.int8)
    period = len(pattern)
    if len(received) < (2 * period if minimum is None else minimum):
        raise MeasureError(f"{len(received)} bits are too few to align against a period of {period}")
    repeated = np.resize(np.asarray(pattern, dtype=np.int8), period + len(received))
    best = None
    for offset in range(period):
        errors = int(np.count_nonzero(repeated[offset:offset + len(received)] != received))
        if best is None or errors < best[1]:
            best = (offset, errors)
    return best


def worst_setup_hold(data_times, clock_times):
    data_times = np.sort(np.asarray(data_times, dtype=float))
    clock_times = np.asarray(clock_times, dtype=float)
    if len(data_times) == 0 or len(clock_times) == 0:
        raise MeasureError("a retiming point has no data transition or no clock edge")
    setup, hold = np.inf, np.inf
    for edge in clock_times:
        place = np.searchsorted(data_times, edge)
        if place > 0:
            setup = min(setup, edge - data_times[place - 1])
        if place < len(data_times):
            hold = min(hold, data_times[place] - edge)
    if not np.isfinite(setup) or not np.isfinite(hold):
        raise MeasureError("no clock edge has data transitions on both sides")
    return setup, hold


def pulse_margin(time, value, transitions, rising, threshold, window):
    if len(transitions) == 0:
        raise MeasureError("there is no transition to measure a pulse on")
    margins = []
    for instant, up in zip(transitions, rising):
        inside = (time >= instant) & (time <= instant + window)
        if not inside.any():
            raise MeasureError(f"the pulse window at {instant:g} s lies outside the waveform")
        peak = value[inside].max() if up else -value[inside].min()
        margins.append(peak - threshold)
    return min(margins)


def edge_pairing_errors(data, edges, edge_after):
    errors = 0
    for word, samples in zip(data, edges):
        for bit, sample_value in zip(edge_after, samples):
            if bit + 1 >= len(word):
                raise MeasureError(f"the edge after bit {bit} has no following bit in the word")
            if word[bit] == word[bit + 1] and sample_value != word[bit]:
                errors += 1
    return errors


# sg13_lv across any two terminals, npn13G2 collector to emitter
RATINGS = {"npn": 1.6, "mos": 1.32}


def ratings_outside(devices, waves, window, limits):
    outside = []
    for name, kind, terminals in devices:
        traces = {terminal: signal(waves, node)[window] for terminal, node in terminals.items()}
        if kind == "npn":
            worst = np.max(traces["c"] - traces["e"])
        else:
            pairs = [("d", "s"), ("g", "s"), ("g", "d"), ("g", "b"), ("d", "b"), ("s", "b")]
            worst = max(np.max(np.abs(traces[a] - traces[b])) for a, b in pairs)
        if worst > limits[kind]:
            outside.append((name, float(worst)))
    return outside


def edge_votes(data, edges, edge_after):
    # a late vote has the edge sample equal to the bit after the transition
    early = late = 0
    for word, samples in zip(data, edges):
        for bit, sample_value in zip(edge_after, samples):
            if bit + 1 >= len(word):
                raise MeasureError(f"the edge after bit {bit} has no following bit in the word")
            if word[bit] != word[bit + 1]:
                if sample_value == word[bit + 1]:
                    late += 1
                else:
                    early += 1
    return early, late


def eye_width(crossings, ui):
    # ui less the peak-to-peak spread of the crossings about their own best-fit grid of period ui
    crossings = np.asarray(crossings, dtype=float)
    if len(crossings) < 2:
        raise MeasureError("an eye width needs at least two crossings")
    angle = 2 * np.pi * crossings / ui
    centre = np.angle(np.mean(np.exp(1j * angle))) * ui / (2 * np.pi)
    residual = (crossings - centre + ui / 2) % ui - ui / 2
    return ui - (residual.max() - residual.min())


def phase_offset(offsets, late):
    # offsets: each crossing less the sampling clock's crossing beside it; late: the sampler saw the new bit.
    # The sampling instant is where the votes change sign, the split with the fewest contradicting votes;
    # with one kind of vote alone it is bounded by the last crossing, and the offset is a least magnitude
    offsets = np.asarray(offsets, dtype=float)
    late = np.asarray(late, dtype=bool)
    if len(offsets) == 0 or len(offsets) != len(late):
        raise MeasureError("an edge phase needs crossings with a vote each")
    order = np.argsort(offsets)
    ordered, votes = offsets[order], late[order]
    # split k puts the first k crossings before the instant, where they read late
    wrong = [np.count_nonzero(~votes[:k]) + np.count_nonzero(votes[k:]) for k in range(len(ordered) + 1)]
    best = np.nonzero(np.array(wrong) == min(wrong))[0]
    bounds = np.concatenate([[ordered[0]], (ordered[:-1] + ordered[1:]) / 2, [ordered[-1]]])
    instant = (bounds[best[0]] + bounds[best[-1]]) / 2
    return float(np.median(offsets) - instant)


def saturated(devices, waves, window, vce_min, vbe_span, vbe_floor):
    # npn13G2 below vce_min while within vbe_span of their own largest vbe in the window, where the
    # base-collector junction is forward beyond the model's range; (name, worst vce, largest vbe)
    if not np.any(window):
        raise MeasureError("the saturation window holds no time point")
    found = []
    for name, kind, terminals in devices:
        if kind != "npn":
            continue
        collector, base, emitter = (signal(waves, terminals[key])[window] for key in ("c", "b", "e"))
        vbe = base - emitter
        peak = float(np.max(vbe))

        # a device whose vbe never reaches the floor carries no current to take a share of, as the tia's
        # neutralisation devices, whose base and emitter are one node
        if peak < vbe_floor:
            continue
        worst = float(np.min((collector - emitter)[vbe >= peak - vbe_span]))
        if worst < vce_min:
            found.append((name, worst, peak))
    return sorted(found, key=lambda item: item[1])


def relative_error_pct(predicted, measured):
    if not np.isfinite(predicted) or not np.isfinite(measured):
        raise MeasureError(f"a relative error needs finite figures, not {predicted!r} and {measured!r}")
    if measured <= 0:
        raise MeasureError(f"the measured figure {measured!r} is not positive, so no relative error is defined")
    return 100.0 * abs(predicted - measured) / measured


SOLVER_COUNTS = {"iterations": "Transient iterations", "timepoints": "Transient timepoints",
                 "accepted": "Accepted timepoints", "rejected": "Rejected timepoints"}


def solver_counts(log):
    # the transient's counts from ngspice's 'rusage all', which no machine's speed moves
    counts = {}
    for key, label in SOLVER_COUNTS.items():
        found = re.findall(rf"(?m)^{label}\s*=\s*(\S+)\s*$", log)
        if len(found) != 1:
            raise MeasureError(f"the log gives '{label}' {len(found)} times, not once")
        if not found[0].isdigit():
            raise MeasureError(f"'{label}' reads {found[0]!r}, not a count")
        counts[key] = int(found[0])
    if counts["accepted"] > counts["timepoints"] or counts["timepoints"] > counts["iterations"]:
        raise MeasureError(f"the counts {counts} are out of order")
    return counts


def isolated(transitions, before, after):
    # the first and last transitions have an unknown neighbour and are never isolated; a gap of whole UI
    # computed in floating point may fall short of its nominal value by a rounding step
    transitions = np.asarray(transitions, dtype=float)
    if len(transitions) < 3 or np.any(np.diff(transitions) <= 0):
        raise MeasureError("isolated pulses need at least three transitions in rising order of time")
    keep = np.zeros(len(transitions), dtype=bool)
    gaps = np.diff(transitions) * (1 + 1e-9)
    keep[1:-1] = (gaps[:-1] >= before) & (gaps[1:] >= after)
    return keep


def pulse_peaks(time, value, starts, window):
    # the instant of the largest value in each window; value carries the pulse's sign
    peaks = []
    for start in starts:
        inside = np.nonzero((time >= start) & (time <= start + window))[0]
        if len(inside) == 0:
            raise MeasureError(f"the pulse window at {start:g} s lies outside the waveform")
        peaks.append(time[inside[np.argmax(value[inside])]])
    return np.array(peaks)


def pulse_shape(time, value, peaks, before, after, step):
    # the mean of the windows about each peak, each less the straight line through its two ends, scaled
    # to a peak of one; value carries the pulse's sign
    if len(peaks) == 0:
        raise MeasureError("a pulse shape needs at least one pulse")
    grid = np.arange(-before, after + step / 2, step)
    windows = []
    for peak in peaks:
        if peak - before < time[0] or peak + after > time[-1]:
            raise MeasureError(f"the pulse at {peak:g} s does not fit its window in the waveform")
        window = np.interp(peak + grid, time, value)
        windows.append(window - np.interp(grid, [grid[0], grid[-1]], [window[0], window[-1]]))
    shape = np.mean(windows, axis=0)
    if not np.isfinite(shape).all() or shape.max() <= 0:
        raise MeasureError("the mean pulse has no positive peak")
    return grid, shape / shape.max()


def pulse_width(grid, shape):
    # full width at half the peak, from the crossings on either side of the peak
    top = int(np.argmax(shape))
    half = shape[top] / 2
    below = np.nonzero(shape[:top] < half)[0]
    beyond = np.nonzero(shape[top:] < half)[0]
    if len(below) == 0 or len(beyond) == 0:
        raise MeasureError("the pulse does not fall to half its peak on both sides of its window")
    left, right = below[-1], top + beyond[0]
    rise = np.interp(half, shape[left:left + 2], grid[left:left + 2])
    fall = np.interp(half, shape[right - 1:right + 1][::-1], grid[right - 1:right + 1][::-1])
    return float(fall - rise)


def circular_phase(instants, references, period):
    # the mean delay of each instant after the latest reference before it, on a circle of one period
    instants = np.asarray(instants, dtype=float)
    references = np.sort(np.asarray(references, dtype=float))
    place = np.searchsorted(references, instants) - 1
    if len(instants) == 0 or np.any(place < 0):
        raise MeasureError("every instant needs a reference before it")
    delays = instants - references[place]
    angle = np.angle(np.mean(np.exp(2j * np.pi * delays / period)))
    return float(angle % (2 * np.pi) * period / (2 * np.pi))


def grid_points(crossings, ui):
    # the instant of the best-fit grid of period ui nearest each crossing; the grid's phase comes from the
    # circular mean, so a spread wider than half a ui about one crossing does not wrap
    crossings = np.asarray(crossings, dtype=float)
    if len(crossings) < 2 or not np.isfinite(crossings).all():
        raise MeasureError("a crossing grid needs at least two finite crossings")
    centre = np.angle(np.mean(np.exp(2j * np.pi * crossings / ui))) * ui / (2 * np.pi)
    index = np.round((crossings - centre) / ui)
    fit = float(np.mean(crossings - index * ui))
    return fit + index * ui


def first_after(references, instants, span):
    # for each reference, the first instant after it and within span
    references = np.asarray(references, dtype=float)
    instants = np.sort(np.asarray(instants, dtype=float))
    place = np.searchsorted(instants, references, side="right")
    if len(references) == 0 or np.any(place >= len(instants)):
        raise MeasureError("a reference has no instant after it")
    found = instants[place]
    late = found - references > span
    if np.any(late):
        raise MeasureError(f"no instant follows the reference at {references[late][0]:g} s within {span:g} s")
    return found


def nearest(references, instants, span):
    # for each reference, the instant nearest it, which must lie within span
    references = np.asarray(references, dtype=float)
    instants = np.sort(np.asarray(instants, dtype=float))
    if len(references) == 0 or len(instants) == 0:
        raise MeasureError("nearest instants need references and instants")
    place = np.clip(np.searchsorted(instants, references), 1, max(len(instants) - 1, 1))
    left, right = instants[place - 1], instants[np.minimum(place, len(instants) - 1)]
    found = np.where(np.abs(references - left) <= np.abs(right - references), left, right)
    far = np.abs(found - references) > span
    if np.any(far):
        raise MeasureError(f"no instant lies within {span:g} s of the reference at {references[far][0]:g} s")
    return found


def hold_ends(openings, lengths, delays, ui, window):
    # A hold lasts until the last data sampling instant of its run: half a ui past the grid instant of the
    # run's last bit on the latch output. It is referred to the latch input by the latch's delay at the run's
    # opening pulse and ends half the sampler window before it, since a later crossing only moves the next edge.
    openings = np.asarray(openings, dtype=float)
    lengths = np.asarray(lengths, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if len(openings) == 0 or len(lengths) != len(openings) or len(delays) != len(openings):
        raise MeasureError("every run needs its opening instant, its length and its latch delay")
    if np.any(lengths < 1) or np.any(lengths != np.round(lengths)):
        raise MeasureError("a run lasts a whole number of bits, at least one")
    if not window >= 0 or np.any(~np.isfinite(delays)):
        raise MeasureError("the sampler window and the latch delays must be finite, the window not negative")
    return openings + (lengths - 0.5) * ui - delays - window / 2


def hold_margin(time, value, starts, ends, holding, upper, lower):
    # the smallest distance to the opposite threshold over every hold, with the hold and the instant of it;
    # a run too short to hold past its pulse has an empty hold
    if not upper >= lower:
        raise MeasureError(f"the upper threshold {upper:g} V lies below the lower {lower:g} V")
    starts, ends = np.asarray(starts, dtype=float), np.asarray(ends, dtype=float)
    if len(starts) == 0 or len(ends) != len(starts) or len(holding) != len(starts):
        raise MeasureError("every hold needs a start, an end and the state it holds")
    worst = (np.inf, -1, np.nan)
    for index, (start, end, one) in enumerate(zip(starts, ends, holding)):
        if end <= start:
            continue
        if start < time[0] or end > time[-1]:
            raise MeasureError(f"the hold from {start:g} s to {end:g} s lies outside the waveform")
        inside = np.nonzero((time >= start) & (time <= end))[0]
        if len(inside) == 0:
            continue
        distance = value[inside] - lower if one else upper - value[inside]
        place = int(np.argmin(distance))
        if distance[place] < worst[0]:
            worst = (float(distance[place]), index, float(time[inside[place]]))
    if worst[1] < 0:
        raise MeasureError("no run holds past its pulse")
    return worst


def differential(waves, positive, negative):
    return signal(waves, positive) - signal(waves, negative)


def front_delay(time, value, transitions, rising, span):
    lags = np.arange(0.0, span, 1e-12)
    signs = np.where(np.asarray(rising, dtype=bool), 1.0, -1.0)
    instants = np.asarray(transitions, dtype=float)[:, None] + lags[None, :]
    scores = signs @ np.interp(instants.ravel(), time, value).reshape(instants.shape)
    return lags[int(np.argmax(scores))]


def crossing_transitions(crossings, rising, transitions, sent_rising, window, ui, span):
    # The index of the transition that each crossing ends, both in time order, the crossings all those inside
    # window. One shift of the sequence must fit, in which every crossing follows its transition in its own
    # direction within span and the lags spread less than a ui: a lost or extra pair of crossings moves the
    # rest by two or more ui. A transition whose crossing lies inside the window at any lag within half a ui
    # of those seen must have one, so a pair lost at either end fails too.
    crossings, transitions = np.asarray(crossings, dtype=float), np.asarray(transitions, dtype=float)
    rising, sent_rising = np.asarray(rising, dtype=bool), np.asarray(sent_rising, dtype=bool)
    start, stop = window
    if len(crossings) == 0 or len(rising) != len(crossings) or len(sent_rising) != len(transitions):
        raise MeasureError("every crossing and every transition needs its direction")
    if not np.isfinite(crossings).all() or not np.isfinite(transitions).all() or not (ui > 0 and span > 0):
        raise MeasureError("crossings, transitions, the ui and the span must be finite, the ui and span positive")
    if np.any(np.diff(crossings) <= 0) or np.any(np.diff(transitions) <= 0):
        raise MeasureError("crossings and transitions must come in rising order of time")
    if crossings[0] <= start or crossings[-1] >= stop:
        raise MeasureError("a crossing lies outside its window")
    fits = []
    for shift in range(len(transitions) - len(crossings) + 1):
        chosen = slice(shift, shift + len(crossings))
        lags = crossings - transitions[chosen]
        if (np.array_equal(rising, sent_rising[chosen]) and np.all(lags > 0) and np.all(lags <= span)
                and np.ptp(lags) < ui):
            fits.append(shift)
    if len(fits) != 1:
        raise MeasureError(f"{len(fits)} pairings of {len(crossings)} crossings with {len(transitions)} transitions fit, not one")
    found = fits[0] + np.arange(len(crossings))
    lags = crossings - transitions[found]
    due = np.nonzero((transitions + lags.min() - ui / 2 > start) & (transitions + lags.max() + ui / 2 < stop))[0]
    missed = np.setdiff1d(due, found)
    if len(missed):
        raise MeasureError(f"the transition at {transitions[missed[0]]:g} s has no crossing inside the window")
    return found


def spread_by_run(residuals, lengths):
    # peak-to-peak spread, mean and count of the crossings' residuals about their grid: all of them, those that
    # end a one-ui run and those that end longer runs, each run's length in whole ui
    residuals = np.asarray(residuals, dtype=float)
    lengths = np.asarray(lengths, dtype=float)
    if len(residuals) < 2 or len(lengths) != len(residuals) or not np.isfinite(residuals).all():
        raise MeasureError("a crossing spread needs two or more finite residuals, each with its run's length")
    if not np.isfinite(lengths).all() or np.any(lengths < 1) or np.any(lengths != np.round(lengths)):
        raise MeasureError("a run lasts a whole number of ui, at least one")
    groups = {"all": np.ones(len(residuals), dtype=bool), "run1": lengths == 1, "longer": lengths > 1}
    found = {}
    for name, chosen in groups.items():
        if not chosen.any():
            raise MeasureError(f"no crossing ends a run of the {name} group")
        found[name] = (float(np.ptp(residuals[chosen])), float(np.mean(residuals[chosen])), int(np.count_nonzero(chosen)))
    return found


def grid_offset(instants, crossings, ui):
    # the mean delay of the instants after the crossings' grid points, on a circle of one ui, from 0 to ui
    instants = np.asarray(instants, dtype=float)
    if len(instants) == 0 or not np.isfinite(instants).all():
        raise MeasureError("a grid offset needs one or more finite instants")
    phase = grid_points(crossings, ui)[0]
    angle = np.angle(np.mean(np.exp(2j * np.pi * (instants - phase) / ui)))
    return float(angle % (2 * np.pi) * ui / (2 * np.pi))


def opening_centre(residuals, ui):
    # midway between the latest crossing and the earliest one a ui later, from the grid point
    residuals = np.asarray(residuals, dtype=float)
    if len(residuals) < 2 or not np.isfinite(residuals).all():
        raise MeasureError("an opening needs two or more finite residuals")
    if not np.ptp(residuals) < ui:
        raise MeasureError(f"crossings spread over {np.ptp(residuals):g} s leave no opening in a ui of {ui:g} s")
    return float(ui / 2 + (residuals.max() + residuals.min()) / 2)
