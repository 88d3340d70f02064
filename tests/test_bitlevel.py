import dataclasses
import math

import numpy as np
import pytest
from scipy.special import ndtri

from model import bitlevel, lane_map, pi_map
from model.params import ParamsError, load
from tests.cases.synthetic_params import synthetic

UI = 100e-12
STEP = 2.5e-12
PEAK = 0.2
TABLE = lane_map.LaneMap((1, 0), 1)


def square(**changes):
    """A high-passed rectangular pulse: +PEAK for 20 ps at each rising edge, -PEAK at each falling one."""
    base = synthetic("long")
    pulse = np.zeros(48 * 40)
    pulse[0:8] = PEAK
    pulse[40:48] = -PEAK
    fields = dict(
        pulse=list(pulse), la_linear=[-1.0, 1.0], la_actual=[-1.0, 1.0],
        offset_codes=[0, 63], offset_volts=[0.0, 0.0], threshold_codes=[0, 63],
        threshold_upper=[0.0, 0.315], threshold_lower=[0.0, -0.315],
        delay_overdrive=[0.0, 1.0], delay_seconds=[20e-12, 20e-12], aperture=0.0,
        pi_phase=[3.125e-12 * code for code in range(64)],
    )
    fields.update(changes)
    return dataclasses.replace(base, **fields)


def run(params, code, cycles=64, table=TABLE, **options):
    link = bitlevel.Link(params, table, noise=options.pop("noise", False), **options)
    dins = [link.cycle(32, 20, pi_map.gray(code)) for _ in range(cycles)]
    data = np.concatenate([bitlevel.unpack(din)[0] for din in dins[link.delay_cycles:]])
    edges = np.concatenate([bitlevel.unpack(din)[1] for din in dins[link.delay_cycles:]])
    return link, data, edges


def lag(data, sent, skip=16):
    for shift in range(-2, 4):
        if np.array_equal(data[skip:], sent[skip - shift:len(data) - shift]):
            return shift
    return None


def test_square_pulse_gives_the_bits_back():
    # latch output for bit n spans 20 to 120 ps after n UI; code 22 samples at 68.75 ps, code 4 at 12.5 ps
    link, data, _ = run(square(), 22)
    assert lag(data, link.sent_bits()) == 0
    link, data, _ = run(square(), 4)
    assert lag(data, link.sent_bits()) == 1


def test_code_wrap_keeps_every_bit():
    link = bitlevel.Link(square(), TABLE, noise=False)
    codes = [60 + step // 8 for step in range(64)]
    dins = [link.cycle(32, 20, pi_map.gray(code % 64)) for code in codes]
    data = np.concatenate([bitlevel.unpack(din)[0] for din in dins[2:]])
    sent = link.sent_bits()
    # codes 60 to 67 sample 187.5 to 209.4 ps into each UI, the next bit's eye on both sides of the wrap
    assert lag(data, sent) == -1


def test_kept_edges_follow_the_lane_map():
    # code 26 puts the edge samplers 11.25 ps after each latch transition, so each edge reads the bit after it
    link, data, edges = run(square(), 26, cycles=40)
    assert lag(data, link.sent_bits()) == 0
    groups = data.reshape(-1, 8)
    checked = 0
    for group in range(len(groups) - 2):
        for m, after in enumerate(TABLE.edge_after):
            bit, following = groups[group + 1][after], np.append(groups[group + 1], groups[group + 2][0])[after + 1]
            if bit != following:
                assert edges[group][m] == following
                checked += 1
    assert checked > 100


def test_a_swapped_edge_map_is_caught():
    link, data, edges = run(square(), 26, cycles=40)
    swapped = lane_map.LaneMap(TABLE.edge_after[::-1], TABLE.lead)
    groups = data.reshape(-1, 8)
    wrong = 0
    for group in range(len(groups) - 2):
        for m, after in enumerate(swapped.edge_after):
            row = np.append(groups[group + 1], groups[group + 2][0])
            if row[after] != row[after + 1] and edges[group][m] != row[after + 1]:
                wrong += 1
    assert wrong > 50


def test_edge_lead_moves_edges_by_groups():
    _, _, edges_one = run(square(), 26, cycles=40)
    _, _, edges_two = run(square(), 26, cycles=40, table=lane_map.LaneMap(TABLE.edge_after, 2))
    assert np.array_equal(edges_two[:-1], edges_one[1:])


def test_frequency_offset_slips_one_bit_in_ten_thousand_ui_at_100_ppm():
    link, data, _ = run(square(), 22, cycles=200, ppm=100.0)
    sent = link.sent_bits()
    assert lag(data[:2000], sent) == 0
    later = data[11000:12500]
    assert np.array_equal(later, sent[11001:12501])


def test_frozen_latch():
    for level in (0, 1):
        _, data, edges = run(square(), 22, freeze=level)
        assert np.all(data == level) and np.all(edges == level)


def test_positive_offset_reads_as_one():
    params = square(offset_volts=[0.008, 0.008], noise_zero=0.008, noise_one=0.008)
    link = bitlevel.Link(params, TABLE, pattern="dark", noise=True, seed=5)
    dins = [link.cycle(32, 0, 0) for _ in range(200)]
    ones = np.mean(np.concatenate([bitlevel.unpack(din)[0] for din in dins[2:]]))
    # one sigma of offset gives 84 % ones; sampled noise is correlated, so allow a few percent
    assert 0.78 < ones < 0.90
    params = square(offset_volts=[-0.008, -0.008])
    link = bitlevel.Link(params, TABLE, pattern="dark", noise=True, seed=5)
    dins = [link.cycle(32, 0, 0) for _ in range(200)]
    assert np.mean(np.concatenate([bitlevel.unpack(din)[0] for din in dins[2:]])) < 0.22


def test_hysteresis_holds_between_thresholds():
    params = square()
    latch = bitlevel.Latch(params, state=0)
    signal = np.array([0.0, 0.05, 0.12, 0.05, -0.05, -0.12, -0.05, 0.05] + [0.0] * 60)
    latch.run(0, signal, 0.1, -0.1, 8)
    assert list(latch.states) == [1, 0]
    assert latch.indices.tolist() == [2, 5]


def test_larger_overdrive_switches_sooner():
    params = square(delay_overdrive=[0.0, 0.1], delay_seconds=[40e-12, 10e-12])
    times = []
    for peak in (0.11, 0.2):
        latch = bitlevel.Latch(params, state=0)
        signal = np.concatenate([[0.0, peak], np.full(60, peak)])
        latch.run(0, signal, 0.1, -0.1, 2)
        times.append(latch.times[0])
    crossing_small = (0.1 / 0.11) * STEP
    crossing_large = 0.5 * STEP
    assert times[0] == pytest.approx(crossing_small + 40e-12 - 0.01 / 0.1 * 30e-12, abs=1e-14)
    assert times[1] == pytest.approx(crossing_large + 10e-12, abs=1e-14)


@pytest.mark.parametrize("blip", [0.05, -0.005])
def test_overdrive_holds_the_noise_at_its_crossing(blip):
    # a clean step from 50 to 150 mV crosses 100 mV half a step in with 50 mV of overdrive and 25 ps of
    # delay, and a blip of noise three samples later changes nothing
    params = square(delay_overdrive=[0.0, 0.1], delay_seconds=[40e-12, 10e-12])
    clean = np.concatenate([[0.05, 0.15], np.full(60, 0.15)])
    noise = np.zeros_like(clean)
    noise[4] = blip
    latch = bitlevel.Latch(params, state=0)
    latch.run(0, clean + noise, 0.1, -0.1, 2, clean)
    assert latch.times[0] == pytest.approx(0.5 * STEP + 25e-12, abs=1e-15)

    # 20 mV of noise throughout crosses at 0.3 of the step, where the clean input is 80 mV, 70 mV under
    # its peak, so the delay is 19 ps
    latch = bitlevel.Latch(params, state=0)
    latch.run(0, clean + 0.02, 0.1, -0.1, 2, clean)
    assert latch.times[0] == pytest.approx(0.3 * STEP + 19e-12, abs=1e-15)


def test_noise_levels_and_crossing_rate():
    params = square(pulse=list(np.zeros(48 * 40)), noise_zero=0.004, noise_one=0.012, rice_hz=5e9)
    link = bitlevel.Link(params, TABLE, pattern="prbs7", noise=True, seed=3)
    link._block()
    signal = link.base
    assert np.std(signal) == pytest.approx(math.sqrt((0.004**2 + 0.012**2) / 2), rel=0.05)

    # rice frequency from the derivative's rms
    unit = signal / np.repeat(np.where(link.sent_bits()[-link.block_ui - link.peak_ui:-link.peak_ui] == 1, 0.012, 0.004)
                              if link.peak_ui else np.where(link.sent_bits() == 1, 0.012, 0.004), link.per_ui)
    rate = np.std(np.diff(unit)) / STEP / (2 * math.pi) / np.std(unit)
    assert rate == pytest.approx(5e9, rel=0.1)


def test_noise_is_scaled_by_the_slope_of_the_la_curve():
    # an la of half gain everywhere halves the noise at the latch input
    params = square(pulse=list(np.zeros(48 * 40)), noise_zero=0.008, noise_one=0.008, rice_hz=5e9,
                    la_linear=[-1.0, 1.0], la_actual=[-0.5, 0.5])
    link = bitlevel.Link(params, TABLE, pattern="prbs7", noise=True, seed=3)
    link._block()
    assert np.std(link.base) == pytest.approx(0.004, rel=0.05)


def test_prbs_generators():
    bits = bitlevel.prbs("prbs7", 400, seed=2)
    assert np.array_equal(bits[7:], bits[1:-6] ^ bits[:-7])
    assert np.array_equal(bits[:127], bits[127:254])
    bits = bitlevel.prbs("prbs31", 400, seed=2)
    assert np.array_equal(bits[31:], bits[3:-28] ^ bits[:-31])
    with pytest.raises(bitlevel.BitLevelError):
        bitlevel.prbs("prbs9", 10)


def test_garbled_params_fail():
    params = square()
    with pytest.raises(ParamsError):
        bitlevel.Link(dataclasses.replace(params, pulse=[float("nan")] * 200), TABLE)
    with pytest.raises(ParamsError):
        bitlevel.Link(dataclasses.asdict(params), TABLE)
    with pytest.raises(ParamsError):
        bitlevel.Link(dataclasses.replace(params, pi_phase=params.pi_phase[:63]), TABLE)
    with pytest.raises(bitlevel.BitLevelError):
        bitlevel.Link(dataclasses.replace(params, step=3e-12), TABLE)
    with pytest.raises(bitlevel.BitLevelError):
        bitlevel.Link(params, TABLE, freeze=2)
    link = bitlevel.Link(params, TABLE)
    with pytest.raises(bitlevel.BitLevelError):
        link.cycle(64, 0, 0)


def test_synthetic_sets_load(tmp_path):
    for channel in ("long", "short"):
        path = tmp_path / f"{channel}.json"
        synthetic(channel).save(path)
        assert load(path).corner == f"synthetic_{channel}"


def test_random_jitter_on_every_sampling_instant():
    # the edge clock sits the measured spacing after the data clock, here 2 ps beyond half a UI
    params = square(extra={"pi_spacing_codes": [4], "pi_spacing": [52e-12]})
    instants = {}
    for noise in (False, True):
        link = bitlevel.Link(params, TABLE, noise=noise, seed=4)
        link.set_code(22)
        instants[noise] = link._instants(2000)
    data, edges = instants[False]
    index = np.arange(2000 * 8)
    assert np.allclose(data, index * UI + 22 * 3.125e-12, rtol=0, atol=1e-18)
    edge_index = (np.arange(2000)[:, None] * 8 + np.array(TABLE.edge_after)[None, :]).reshape(-1)
    assert np.allclose(edges, edge_index * UI + 22 * 3.125e-12 + 52e-12, rtol=0, atol=1e-18)

    # the rms of 16000 data and 4000 edge draws has a standard error of 0.6 and 1.1 %
    for noisy, clean in zip(instants[True], instants[False]):
        jitter = noisy - clean
        assert abs(np.mean(jitter)) < 0.05e-12
        assert np.sqrt(np.mean(jitter**2)) == pytest.approx(0.01 * UI, rel=0.04)


def test_the_latch_is_read_at_the_jittered_instants():
    # Every output transition lies 18.75 ps into its UI, and the data samplers sit 1 ps after it, one rms of
    # jitter, so a sample after a transition reads the bit before it with a chance of 15.9 %. The sampler
    # window is made negligible and the input noise small, so the jitter alone decides.
    params = square(aperture=19.75e-12, sampler_window=1e-15, noise_zero=0.001, noise_one=0.001)
    _, clean, _ = run(params, 0, cycles=400, seed=6)
    _, clean_again, _ = run(params, 0, cycles=400, seed=6)
    _, noisy, _ = run(params, 0, cycles=400, seed=6, noise=True)
    assert np.array_equal(clean, clean_again)
    after = np.concatenate([[False], clean[1:] != clean[:-1]])
    assert np.count_nonzero(noisy[~after] != clean[~after]) == 0
    wrong = np.mean(noisy[after] != clean[after])
    assert 1e-12 / -ndtri(wrong) == pytest.approx(0.01 * UI, rel=0.06)
