import contextlib
import io
import os
import subprocess
import sys
from pathlib import Path

import pytest

from benches import drift
from benches import model as bench
from benches.logic import train
from model import eye, judging, simulation
from tests.test_model_eye import GAINS, SAGGING, make_params, sagging_params

ROOT = Path(__file__).resolve().parent.parent


def figures(offset, threshold, q_miss, q_cross, jtol=0.3):
    return eye.Figures(codes=eye.Codes(offset, threshold), window=(threshold, threshold), q_miss=q_miss,
                       q_cross=q_cross, margin=0.05, eye_width=60e-12, ber=1e-15, jtol=jtol, dither_codes=2,
                       noise_jitter=2e-12, inl=3e-12, residual_pp=40e-12, sample_instant=threshold * 1e-12,
                       opening_centre=50e-12, random_jitter=1e-12, crossings_run1=(7e-12, 15e-12),
                       crossings_longer=(6e-12, -15e-12))


def printed(function, *args):
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        result = function(*args)
    names = {}
    for line in out.getvalue().splitlines():
        name, value = line.split(" = ")
        assert name not in names, f"{name} printed twice"
        names[name] = float(value)
    return names, result


@pytest.fixture
def scripted(monkeypatch):
    # the statistical model replaced by known Q against threshold code, half a sigma lower for each
    # offset code above 30
    table = {18: 5.0, 20: 6.0, 22: 8.5, 24: 9.0, 26: 8.0, 28: 7.0}
    calls = {"scores": 0, "evaluate": 0}

    def q(offset, threshold):
        return table[threshold] - 0.5 * (offset - 30)

    def scores(params, pattern, offset, gains=None):
        calls["scores"] += 1
        return {code: q(offset, code) for code in table}

    def evaluate(params, pattern=None, gains=None, codes=None, jtol=True):
        calls["evaluate"] += 1
        value = q(codes.offset, codes.threshold)
        return figures(codes.offset, codes.threshold, value + 1.0, value, 0.1 * value if jtol else 0.0)

    monkeypatch.setattr(eye, "threshold_scores", scores)
    monkeypatch.setattr(eye, "evaluate", evaluate)
    return calls


# best code

def test_best_code_is_the_largest_smaller_q():
    assert judging.best_code({10: 5.0, 11: 7.5, 12: 6.0}) == 11
    assert judging.best_code({12: 6.0, 11: 7.5, 10: 5.0}) == 11
    assert judging.best_code({10: -1.0, 11: -3.0}) == 10


def test_best_code_tie_goes_to_the_lower_threshold():
    assert judging.best_code({30: 8.0, 20: 8.0, 25: 7.9}) == 20
    assert judging.best_code({20: 8.0, 30: 8.0, 25: 7.9}) == 20


@pytest.mark.parametrize("scores", [{}, {10: float("nan")}, {10: "8.0"}, {10: None}, {"10": 8.0}, {10.0: 8.0}])
def test_best_code_refuses_missing_or_garbled_scores(scores):
    with pytest.raises(eye.ModelError):
        judging.best_code(scores)


# worst over seeds

def test_worst_picks_the_smallest_in_both_orders():
    assert judging.worst({1: 7.9, 2: 6.1, 3: 8.4}) == 2
    assert judging.worst({3: 8.4, 2: 6.1, 1: 7.9}) == 2
    assert judging.worst({1: 6.1, 2: 7.9}) == 1
    assert judging.worst({2: 7.9, 1: 6.1}) == 1


def test_worst_picks_the_largest_loss_in_both_orders():
    assert judging.worst({1: 0.1, 2: 0.6, 3: 0.2}, largest=True) == 2
    assert judging.worst({3: 0.2, 2: 0.6, 1: 0.1}, largest=True) == 2
    assert judging.worst({1: 0.6, 2: 0.1}, largest=True) == 1
    assert judging.worst({2: 0.1, 1: 0.6}, largest=True) == 1


@pytest.mark.parametrize("values", [{}, {1: float("nan"), 2: 7.0}, {1: None}, {1: "7.0"}, {1: True}])
def test_worst_refuses_missing_or_garbled_figures(values):
    with pytest.raises(eye.ModelError):
        judging.worst(values)


def test_balance_is_the_larger_loss_of_the_channels_in_both_orders():
    assert bench.balance({"long": 0.2, "short": 1.7}) == pytest.approx(1.7)
    assert bench.balance({"short": 1.7, "long": 0.2}) == pytest.approx(1.7)
    assert bench.balance({"long": 0.9, "short": 0.0}) == pytest.approx(0.9)
    assert bench.balance({"short": 0.0, "long": 0.9}) == pytest.approx(0.9)


@pytest.mark.parametrize("losses", [{}, {"long": float("nan"), "short": 0.1}, {"long": None, "short": 0.1}])
def test_balance_refuses_missing_or_garbled_losses(losses):
    with pytest.raises(eye.ModelError):
        bench.balance(losses)

def test_the_lane_seed_is_among_three_or_more_seeds():
    assert len(set(train.SEEDS)) >= 3
    assert train.TRAINING_SEED in train.SEEDS


# trained codes

def test_logic_codes_from_a_training():
    assert train.logic_codes({"off": 28, "thr": 19, "pi": 3, "words": 700}) == eye.Codes(28, 19)


@pytest.mark.parametrize("result", [{"thr": 19}, {"off": 28}, {"off": 64, "thr": 19}, {"off": 28, "thr": -1},
                                    {"off": "28", "thr": 19}, {"off": True, "thr": 19}, None])
def test_logic_codes_refuse_a_garbled_training(result):
    with pytest.raises(train.TrainingError):
        train.logic_codes(result)


def test_a_training_whose_rtl_does_not_build_fails(tmp_path, monkeypatch):
    def failing(*args, **kwargs):
        raise RuntimeError("Command failed with return code: 18")

    monkeypatch.setattr(train.build, "simulate", failing)
    with pytest.raises(train.TrainingError, match="did not build or run"):
        train.train(ROOT / "tests" / "cases" / "synthetic_long.json", tmp_path, 1, "long")

def test_a_seed_that_halts_is_counted_and_left_out(monkeypatch):
    def fake(path, folder, seed, channel):
        if seed == 2:
            raise train.NotTracking("training on x.json ended in halt after 4236 words")
        return {"off": 30, "thr": 20 + seed, "pi": 3, "words": 700 + seed}

    monkeypatch.setattr(train, "train", fake)
    names, (trained, halted) = printed(train.train_seeds, Path("x.json"), Path("run"), "short", "short_")
    assert trained == {1: eye.Codes(30, 21), 3: eye.Codes(30, 23)}
    assert halted == [2]
    assert names == {"short_seed1_training_words": 701, "short_seed3_training_words": 703, "short_training_halts": 1}


def test_a_training_that_cannot_run_stops_the_bench(monkeypatch):
    def fake(path, folder, seed, channel):
        raise train.TrainingError("training on x.json wrote no result")

    monkeypatch.setattr(train, "train", fake)
    with pytest.raises(train.TrainingError):
        train.train_seeds(Path("x.json"), Path("run"), "long", "")

# judging at the logic's codes

def test_judge_measures_the_loss_against_the_best_code(scripted):
    judged = judging.judge(None, None, None, {1: eye.Codes(30, 20), 2: eye.Codes(31, 28), 3: eye.Codes(30, 24)}, True)
    assert [item.seed for item in judged] == [1, 2, 3]
    assert [item.best.codes for item in judged] == [eye.Codes(30, 24), eye.Codes(31, 24), eye.Codes(30, 24)]
    assert [item.loss for item in judged] == pytest.approx([3.0, 2.0, 0.0])
    assert judged[0].logic.jtol == pytest.approx(0.6)
    assert judged[0].best.jtol == pytest.approx(0.9)

    # one score table an offset code, one evaluation a pair of codes
    assert scripted == {"scores": 2, "evaluate": 4}


def test_judge_refuses_no_training(scripted):
    with pytest.raises(eye.ModelError):
        judging.judge(None, None, None, {}, False)


def test_judge_fails_where_no_code_decodes(monkeypatch):
    monkeypatch.setattr(eye, "threshold_scores", lambda params, pattern, offset, gains=None: {})
    with pytest.raises(eye.ModelError):
        judging.judge(None, None, None, {1: eye.Codes(30, 20)}, False)


def test_judge_on_a_known_pulse_train():
    # a 200 mV pulse with 5 mV of noise and 4 mV a code: the best code lies near the pulse's middle, and a
    # code held well below it loses Q to the hold side
    params = make_params(rise=0.2, fall=0.2)
    pattern = eye.prbs7()
    offset = eye.offset_code(params)
    scores = eye.threshold_scores(params, pattern, offset)
    best = judging.best_code(scores)
    low = best - 8
    judged = judging.judge(params, pattern, None, {1: eye.Codes(offset, best), 2: eye.Codes(offset, low)}, False)
    assert judged[0].best.codes.threshold == best
    assert judged[0].loss == pytest.approx(0.0)
    assert judging.q_min(judged[0].best) == pytest.approx(max(scores.values()))
    assert judged[1].loss == pytest.approx(scores[best] - scores[low])
    assert judged[1].loss > 1.0


def test_scores_with_a_loop_judge_each_code_at_its_own_locked_instants(monkeypatch):
    # the clock spacing puts the loop 4 ps after half a ui, where the pulses have longer to turn the latch
    monkeypatch.setattr(eye, "edge_map", lambda: ([3, 7], 1))
    params = sagging_params(rice_hz=1e8, delay_overdrive=[0.0, 0.1], delay_seconds=[80e-12, 20e-12],
                            extra={"pi_spacing_codes": [4, 36], "pi_spacing": [46e-12, 46e-12]})
    looped = eye.threshold_scores(params, SAGGING, 32, GAINS)
    plain = eye.threshold_scores(params, SAGGING, 32)
    assert looped.keys() == plain.keys() and 25 in looped
    latch = eye.analyse(params, SAGGING, eye.Codes(32, 25))
    timing, _ = eye.timing_model(latch, params)
    instants = eye.locked_instants(eye.run_cdr(params, timing, SAGGING, GAINS, 0.0))
    assert looped[25] == pytest.approx(judging.q_min(eye.modes(latch, params, counts=False, instants=instants)))
    assert looped[25] > plain[25] + 0.4

    # the best code's figures come from the same instants as its score
    best = judging.best_code(looped)
    judged = judging.judge(params, SAGGING, GAINS, {1: eye.Codes(32, best)}, False)
    assert judging.q_min(judged[0].best) == pytest.approx(looped[best])
    assert judged[0].best.sample_instant > params.ui / 2


def test_zero_offset_code_of_a_known_dac():
    # -100 mV at code 1 to +100 mV at code 63: zero at code 32
    assert eye.offset_code(make_params()) == 32
    assert eye.offset_code(make_params(offset_codes=[0, 63], offset_volts=[-0.2, 0.052])) == 50
    assert eye.offset_code(make_params(offset_codes=[0, 63], offset_volts=[0.052, -0.2])) == 13


def test_ideal_codes_hold_the_largest_q_at_zero_offset():
    params = make_params(offset_codes=[0, 63], offset_volts=[-0.2, 0.052])
    pattern = eye.prbs7()
    scores = eye.threshold_scores(params, pattern, 50)
    figures = judging.ideal(params, pattern, None)
    assert figures.codes == eye.Codes(50, judging.best_code(scores))
    assert judging.q_min(figures) == pytest.approx(max(scores.values()))

# the printed figures

def test_report_channel_takes_each_worst_in_both_orders(scripted):
    trained = {1: eye.Codes(30, 20), 2: eye.Codes(31, 28), 3: eye.Codes(30, 22)}
    for order in (trained, dict(reversed(list(trained.items())))):
        names, loss = printed(bench.report_channel, "", judging.judge(None, None, None, order, True), True)
        assert names["q_min_seed"] == 1
        assert names["q_min"] == pytest.approx(6.0)
        assert names["thr_code"] == 20
        assert names["best_seed"] == 2
        assert names["best_off_code"] == 31
        assert names["best_thr_code"] == 24
        assert names["best_q_min"] == pytest.approx(8.5)
        assert names["jtol_seed"] == 1
        assert names["jtol_uipp"] == pytest.approx(0.6)
        assert names["best_jtol_uipp"] == pytest.approx(0.9)
        assert names["q_loss_seed"] == 1
        assert names["q_loss"] == pytest.approx(3.0) == loss
        assert names["seed2_q_loss"] == pytest.approx(2.0)
        assert names["seed3_q_loss"] == pytest.approx(0.5)


def test_report_channel_prints_the_timing_of_the_worst_seed(scripted):
    trained = {1: eye.Codes(30, 24), 2: eye.Codes(30, 20), 3: eye.Codes(30, 22)}
    for order in (trained, dict(reversed(list(trained.items())))):
        names, _ = printed(bench.report_channel, "", judging.judge(None, None, None, order, True), True, True, True)
        assert names["q_min_seed"] == 2
        assert names["sample_instant_ps"] == pytest.approx(20.0)
        assert names["sample_centring_ps"] == pytest.approx(-30.0)
    names, _ = printed(bench.report_channel, "", judging.judge(None, None, None, trained, True), True)
    assert "sample_instant_ps" not in names


def test_report_channel_keeps_jtol_out_of_the_short_channel(scripted):
    names, _ = printed(bench.report_channel, "short_", judging.judge(None, None, None, {1: eye.Codes(30, 26)}, False),
                       False)
    assert not [name for name in names if "jtol" in name]
    assert names["short_q_min"] == pytest.approx(8.0)
    assert names["short_q_loss"] == pytest.approx(1.0)


def test_report_channel_leaves_the_judged_figures_out_after_a_halt(scripted):
    judged = judging.judge(None, None, None, {1: eye.Codes(30, 20), 3: eye.Codes(30, 24)}, True)
    names, loss = printed(bench.report_channel, "", judged, True, False)
    assert loss is None
    assert names["seed1_q_min"] == pytest.approx(6.0)
    assert not {"q_min", "best_q_min", "jtol_uipp", "q_loss"} & set(names)

def test_the_timing_figures_print_in_picoseconds():
    figures = eye.Figures(codes=eye.Codes(32, 19), window=(19, 19), q_miss=7.0, q_cross=8.0, margin=0.09,
                          eye_width=64e-12, ber=1e-12, jtol=0.1, dither_codes=2, noise_jitter=2.9e-12, inl=0.1e-12,
                          residual_pp=36e-12, sample_instant=58.9e-12, opening_centre=50.1e-12, random_jitter=1e-12,
                          crossings_run1=(7e-12, 15e-12), crossings_longer=(6e-12, -15e-12))
    names, _ = printed(bench.report_timing, "", figures)
    assert names == pytest.approx({
        "crossing_spread_ps": 36.0, "crossing_spread_run1_ps": 7.0, "crossing_mean_run1_ps": 15.0,
        "crossing_spread_longer_ps": 6.0, "crossing_mean_longer_ps": -15.0, "sample_instant_ps": 58.9,
        "opening_centre_ps": 50.1, "sample_centring_ps": 8.8, "random_jitter_ps": 1.0, "noise_jitter_ps": 2.9,
        "pi_inl_ps": 0.1, "dither_codes": 2})

    # without the loop's instant or a one-ui run there is nothing to print
    with pytest.raises(eye.ModelError):
        printed(bench.report_timing, "", figures.__class__(**{**figures.__dict__, "sample_instant": float("nan")}))
    with pytest.raises(eye.ModelError):
        printed(bench.report_timing, "", figures.__class__(**{**figures.__dict__,
                                                               "crossings_run1": (float("nan"), float("nan"))}))


def test_drift_report_names_each_figure_once(scripted):
    judged = judging.judge(None, None, None, {1: eye.Codes(30, 18)}, False)
    names, _ = printed(drift.report, "cold_to_hot_", judged[0])
    assert names["cold_to_hot_q_min"] == pytest.approx(5.0)
    assert names["cold_to_hot_best_thr_code"] == 24
    assert names["cold_to_hot_q_loss"] == pytest.approx(4.0)


# cpu and running outside signoff

def test_cpu_seconds_counts_child_processes():
    before = simulation.cpu_seconds()
    subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.5\n"
                    "while time.process_time() < end: pass"], check=True)
    assert simulation.cpu_seconds() - before >= 0.4


@pytest.mark.parametrize("script", ["model.py", "drift.py"])
def test_bench_outside_signoff_fails(script, tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / script)], cwd=tmp_path, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "runs under signoff" in result.stderr
    assert not result.stdout.strip()

