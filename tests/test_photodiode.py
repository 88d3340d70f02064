import shutil
import subprocess

import numpy as np
import pytest

from model import photodiode
from model.photodiode import ParameterError, Photodiode

CHANNELS = list(photodiode.CHANNELS)
PERIOD = 127 * photodiode.BIT_TIME
SWING = photodiode.HIGH - photodiode.LOW


def run_ngspice(folder, deck, columns):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH; these tests need it")
    path = folder / "deck.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    if done.returncode != 0 or "error" in log.lower():
        pytest.fail(f"ngspice failed:\n{log[-3000:]}")
    data = np.loadtxt(folder / "out.txt", ndmin=2)
    assert data.shape[1] == columns, log[-3000:]
    return data


def deck(name, body, analysis, vectors):
    return "\n".join([
        f"* {name} check",
        f".include {photodiode.subcircuit_path(name)}",
        *body,
        analysis,
        ".control",
        "set num_threads=1",
        "run",
        "set wr_singlescale",
        f"wrdata out.txt {vectors}",
        ".endc",
        ".end",
    ]) + "\n"


def trapezoid_spectrum(f, first, second, ramp, amplitude):
    # unit-height ramps of full width ramp centred on first (up) and second (down)
    omega = 2 * np.pi * f
    safe = np.where(f == 0, 1.0, omega)
    shape = amplitude * np.sinc(f * ramp) * (np.exp(-1j * safe * first) - np.exp(-1j * safe * second)) / (1j * safe)
    return np.where(f == 0, amplitude * (second - first), shape)


def ifft_pulse(transfer, first, second, ramp, amplitude, t):
    step, count = 0.25e-12, 2 ** 18
    f = np.fft.rfftfreq(count, step)
    wave = np.fft.irfft(trapezoid_spectrum(f, first, second, ramp, amplitude) * transfer(f), count) / step
    return np.interp(t, np.arange(count) * step, wave)


# fit

@pytest.mark.parametrize("name", CHANNELS)
def test_fit_meets_loss_and_dc(name):
    result = photodiode.fit(name)
    model = photodiode.realisation(name)
    for response in (result.response, model.transfer):
        loss = 20 * np.log10(abs(response(np.array([photodiode.LOSS_FREQUENCY]))[0]))
        assert abs(loss - result.params.loss_db) < 0.3
        assert abs(response(np.array([0.0]))[0] - 1) < 0.01


@pytest.mark.parametrize("name", CHANNELS)
def test_fit_is_passive_and_stable(name):
    result = photodiode.fit(name)
    assert len(result.violations) == 0
    assert np.all(result.poles.real < 0)
    f = np.geomspace(1e3, 1e12, 4000)
    assert np.max(np.abs(photodiode.realisation(name).transfer(f))) <= 1 + 1e-9


def test_long_channel_has_its_tail_and_drift_share():
    result = photodiode.fit("pd_long")
    assert result.params.drift_share == pytest.approx(0.17)
    assert -1 / result.poles.real.max() == pytest.approx(3e-9, rel=0.02)


def test_diffusion_closed_form_matches_its_modes():
    f = np.array([1e7, 1e8, 1e9, 5e9, 2e10, 1e11])
    s = 2j * np.pi * f
    for biot in (0.3, 5.0, 300.0):
        weights, taus = photodiode.diffusion_modes(3e-9, 0.28, biot, count=4000)
        assert weights.sum() == pytest.approx(1, abs=1e-6)
        modes = (weights / (1 + s[:, None] * taus)).sum(axis=1)
        closed = photodiode.diffusion_response(s, 3e-9, 0.28, biot)
        assert np.max(np.abs(modes - closed)) < 1e-6
        assert taus[0] == pytest.approx(3e-9)


def test_stored_subcircuits_are_current():
    assert photodiode.check() == []
    for name in CHANNELS:
        text = photodiode.subcircuit_path(name).read_text()
        assert text.splitlines()[0] == photodiode.HEADER
        assert f".subckt {name} in out ref" in text


# ngspice against the spectra

@pytest.mark.parametrize("name", CHANNELS)
def test_ngspice_pulse_matches_inverse_fft(name, tmp_path):
    # one 100 ps bit of 200 uA with 25 ps ramps, out shorted through the ammeter, at the lane's 1 ps
    # maximum step. Against the fitted H the only error is ngspice's trapezoidal rule on the fastest
    # state (about 5 ps): second order in the step, 1.2 to 1.5e-4 of the peak at 1 ps and 16 times less
    # at 0.25 ps. The 65 ns FFT window leaves exp(-22) of the 3 ns tail. Hence 3e-4 of the peak. Against
    # the physical H the fit's own error adds, about 1.5e-3 of the peak, hence 5e-3.
    ramp, amplitude, first, second = 25e-12, 200e-6, 100e-12, 200e-12
    knots = [(0, 0), (first - ramp / 2, 0), (first + ramp / 2, amplitude), (second - ramp / 2, amplitude),
             (second + ramp / 2, 0)]
    body = [
        f"ipd 0 in {photodiode.pwl_text(knots)}",
        f"xpd in out 0 {name}",
        "vout out 0 0",
    ]
    data = run_ngspice(tmp_path, deck(name, body, ".tran 1p 20n 0 1p", "i(vout)"), 2)
    t, wave = data[:, 0], data[:, 1]
    fitted = ifft_pulse(photodiode.realisation(name).transfer, first, second, ramp, amplitude, t)
    physical = ifft_pulse(photodiode.fit(name).target, first, second, ramp, amplitude, t)
    peak = fitted.max()
    assert np.max(np.abs(wave - fitted)) < 3e-4 * peak
    assert np.max(np.abs(wave - physical)) < 5e-3 * peak


@pytest.mark.parametrize("name", CHANNELS)
def test_ngspice_ac_matches_fit_and_junction(name, tmp_path):
    load = 1e3
    body = [
        "ipd 0 in dc 0 ac 1",
        f"xpd in out 0 {name}",
        "vout out mid 0",
        f"rload mid 0 {load}",
    ]
    data = run_ngspice(tmp_path, deck(name, body, ".ac dec 20 1meg 40g", "i(vout)"), 3)
    f, wave = data[:, 0], data[:, 1] + 1j * data[:, 2]
    model = photodiode.realisation(name)
    expected = model.transfer(f) / (1 + 2j * np.pi * f * load * 100e-15)
    assert model.junction_capacitance == pytest.approx(100e-15)
    assert np.max(np.abs(wave - expected)) < 1e-6


# linear responses

@pytest.mark.parametrize("name", CHANNELS)
def test_pulse_and_step_responses_match_inverse_fft(name):
    # sampled on the FFT's own grid, so nothing is interpolated; the spectrum stops at 2 THz, where
    # the pulse falls as 1/f^2 and H as 1/f, and the differences are about 1.5e-7 of the peak.
    t = np.arange(-800, 40001, 10) * 0.25e-12
    ramp = photodiode.RISE_TIME / 0.8
    pulse = photodiode.pulse_response(name, t)
    expected = ifft_pulse(photodiode.realisation(name).transfer, 0.0, photodiode.BIT_TIME, ramp, 1.0, t % 65.536e-9)
    assert np.max(np.abs(pulse - expected)) < 1e-6 * pulse.max()
    step = photodiode.step_response(name, np.array([0.0, 1e-9, 40e-9]))
    assert step[0] == pytest.approx(0, abs=1e-12)
    assert step[-1] == pytest.approx(1, abs=1e-4)


def test_long_channel_fast_step_is_its_drift_share():
    step = photodiode.step_response("pd_long", np.array([100e-12, 200e-12]))
    assert 0.17 < step[0] < 0.25
    assert step[1] - step[0] < 0.05


# periodic steady state

@pytest.mark.parametrize("name", CHANNELS)
def test_periodic_state_repeats_in_ngspice(name, tmp_path):
    # ref at a 2.5 V supply and out held at 0.9 V, as in the lane, so the .ic values must not depend on
    # either. The state starts mid-ramp (pattern time 37 ps). With the exact state the two periods differ
    # only by ngspice's integration error, 0.4 to 1.4e-4 of the swing at 1 ps; from the dc operating point
    # they differ by 18 to 38 % of it.
    bits = photodiode.prbs7()
    start = 37e-12
    state = photodiode.periodic_state(name, bits, photodiode.BIT_TIME, photodiode.LOW, photodiode.HIGH, 20e-12, start)
    assert list(state) == list(photodiode.realisation(name).states)
    points = photodiode.photocurrent_pwl(bits, photodiode.BIT_TIME, photodiode.LOW, photodiode.HIGH, 20e-12, start,
                                         2 * PERIOD)
    body = [
        "vcc vcc 0 2.5",
        f"ipd vcc in {photodiode.pwl_text(points)}",
        f"xpd in out vcc {name}",
        "vbias bias 0 0.9",
        "vout out bias 0",
    ]
    conditions = [f".ic v(xpd.{node})={value:.9e}" for node, value in state.items()]
    analysis = f".tran 1p {2 * PERIOD:.6e} 0 1p"
    grid = np.arange(0, PERIOD, 0.5e-12)

    def mismatch(extra):
        data = run_ngspice(tmp_path, deck(name, body + extra, analysis, "i(vout)"), 2)
        first = np.interp(grid, data[:, 0], data[:, 1])
        second = np.interp(grid + PERIOD, data[:, 0], data[:, 1])
        return first, np.max(np.abs(first - second)) / SWING

    first, error = mismatch(conditions)
    assert error < 5e-4
    exact = photodiode.linear_response(name, *np.array(points).T, grid, start_state=np.array(list(state.values())))
    assert np.max(np.abs(first - exact)) < 5e-4 * SWING
    assert np.mean(first) == pytest.approx((photodiode.LOW + photodiode.HIGH) / 2 + SWING / 254, rel=2e-3)
    _, cold = mismatch([])
    assert cold > 100 * 5e-4


def test_periodic_state_accepts_lane_arguments():
    pattern = photodiode.prbs7(127)
    state = photodiode.periodic_state("long", pattern, 100e-12, 28.8e-6, 228.8e-6, 20e-12, 0.0)
    assert set(state) == {f"s{index}" for index in range(1, len(state) + 1)}
    assert photodiode.periodic_state("pd_long") == state


@pytest.mark.parametrize("name", CHANNELS)
def test_periodic_output_of_steady_light_is_its_level(name):
    assert photodiode.periodic_output(name, np.ones(8, int)) == pytest.approx(photodiode.HIGH, rel=1e-6)
    assert photodiode.periodic_output(name, np.zeros(8, int)) == pytest.approx(photodiode.LOW, rel=1e-6)


def test_periodic_output_late_in_a_long_run_nears_its_level():
    # 9 ns into a run of 100 ones on the short channel, whose slowest mode is 0.3 ns; one bit into the run
    # the diffusion share has not yet arrived
    bits = np.array([0] * 27 + [1] * 100)
    late = photodiode.periodic_output("short", bits, start=117 * photodiode.BIT_TIME)
    assert late == pytest.approx(photodiode.HIGH, abs=1e-4 * SWING)
    early = photodiode.periodic_output("short", bits, start=28 * photodiode.BIT_TIME)
    assert photodiode.LOW + 0.3 * SWING < early < photodiode.HIGH - 0.05 * SWING


@pytest.mark.parametrize("name", CHANNELS)
@pytest.mark.parametrize("start", [0.0, 37e-12, 5.05e-9])
def test_periodic_output_matches_a_long_run_from_rest(name, start):
    # forty periods of prbs7 from a zero state end in the periodic state; its output there is far from the
    # pattern's mean at some starts
    bits = photodiode.prbs7()
    points = np.array(photodiode.photocurrent_pwl(bits, start=start, stop=40 * PERIOD))
    settled = photodiode.linear_response(name, points[:, 0], points[:, 1], [40 * PERIOD])[0]
    assert photodiode.periodic_output(name, bits, start=start) == pytest.approx(settled, abs=1e-6 * SWING)


def test_pwl_follows_the_periodic_pattern():
    bits = photodiode.prbs7()
    points = np.array(photodiode.photocurrent_pwl(bits, start=-3e-12, stop=3 * PERIOD))
    t = np.linspace(0, 3 * PERIOD, 20001)
    wave = np.interp(t, points[:, 0], points[:, 1])
    expected = photodiode.periodic_current(t - 3e-12, bits, photodiode.BIT_TIME, photodiode.LOW, photodiode.HIGH,
                                           photodiode.RISE_TIME)
    assert np.max(np.abs(wave - expected)) < 1e-12
    middle = photodiode.periodic_current((np.arange(127) + 0.5) * photodiode.BIT_TIME, bits, photodiode.BIT_TIME,
                                         photodiode.LOW, photodiode.HIGH, photodiode.RISE_TIME)
    assert np.allclose(middle, np.where(bits == 1, photodiode.HIGH, photodiode.LOW))


# parameters

BASE = photodiode.CHANNELS["pd_long"]


@pytest.mark.parametrize("change, message", [
    ({"drift_share": -0.1}, "drift_share must lie in"),
    ({"drift_share": 1.5}, "drift_share must lie in"),
    ({"loss_db": "-15"}, "loss_db must be a finite number"),
    ({"loss_db": float("nan")}, "loss_db must be a finite number"),
    ({"loss_db": 2.0}, "loss_db must be negative"),
    ({"diffusion_tau": 0.0}, "diffusion_tau must be positive"),
    ({"transit_time": None}, "transit_time must be a finite number"),
    ({"junction_capacitance": True}, "junction_capacitance must be a finite number"),
    ({"colour": 3}, "unknown field colour"),
])
def test_bad_parameter_is_named(change, message):
    with pytest.raises(ParameterError, match=message):
        Photodiode.from_mapping("pd_test", {**BASE, **change})


def test_missing_parameter_is_named():
    mapping = {key: value for key, value in BASE.items() if key != "diffusion_tau"}
    with pytest.raises(ParameterError, match="missing field diffusion_tau"):
        Photodiode.from_mapping("pd_test", mapping)


def test_unreachable_loss_is_refused():
    params = Photodiode.from_mapping("pd_test", {**BASE, "loss_db": -40.0})
    with pytest.raises(ParameterError, match="out of reach"):
        photodiode.fit_params(params)


def test_unknown_channel_and_bad_pattern_are_refused():
    with pytest.raises(ParameterError, match="unknown channel"):
        photodiode.periodic_state("pd_medium")
    with pytest.raises(ParameterError, match="0/1 bits"):
        photodiode.periodic_state("pd_long", [0, 2, 1])
    with pytest.raises(ParameterError, match="rise time"):
        photodiode.periodic_state("pd_long", rise_time=90e-12)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="ngspice is not on PATH"):
        run_ngspice(tmp_path, "", 2)
