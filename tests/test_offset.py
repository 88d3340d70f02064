import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.special import ndtr

from benches import offset
from model import pi_map
from model.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
LSB = 6e-3
NOISE = 10e-3


def comparator(offset_volts, falling=False, lsb=LSB):
    # the latch input at a code: a linear dac centred between codes 31 and 32, plus the offset
    def total(code):
        step = (code - 31.5) * lsb
        return offset_volts + (-step if falling else step)
    return total


def counts(total, noise):
    # expected ones in a trial of 512 samples under gaussian noise, or a noiseless latch at noise 0
    if noise == 0:
        return lambda code: 512.0 if total(code) > 0 else 0.0
    return lambda code: 512.0 * float(ndtr(total(code) / noise))


def trimmed(offset_volts, falling=False, noise=NOISE):
    total = comparator(offset_volts, falling)
    ones = counts(total, noise)
    visited = []

    def counted(code):
        visited.append(code)
        return ones(code)
    code = offset.search(counted, falling)
    return code, total(code), visited


def nearest(total):
    return min(range(64), key=lambda code: (abs(total(code)), code))


@pytest.mark.parametrize("falling", [False, True])
@pytest.mark.parametrize("injected, rising_code, falling_code",
                         [(0.040, 25, 38), (0.043, 24, 39), (-0.040, 38, 25), (-0.043, 39, 24)])
def test_search_of_a_known_offset(injected, rising_code, falling_code, falling):
    code, left, _ = trimmed(injected, falling)
    assert code == (falling_code if falling else rising_code)
    assert abs(left) <= LSB / 2


@pytest.mark.parametrize("injected, visited", [
    (0.040, [32, 16, 24, 28, 26, 25, 24]),
    (0.0354, [32, 16, 24, 28, 26, 25, 26]),
])
def test_search_visits_the_codes_of_offset_cal(injected, visited):
    # start at 32, msb first, each trial bit dropped where the latch reads one, then the pair's other code
    assert trimmed(injected)[2] == visited


def test_search_without_a_code_above_63_stops_there():
    code, _, visited = trimmed(-0.25)
    assert code == 63
    assert visited == [32, 48, 56, 60, 62, 63]


@pytest.mark.parametrize("injected, end", [(-0.010, 0), (0.010, 63)])
def test_search_with_the_wrong_polarity_runs_to_an_end(injected, end):
    ones = counts(comparator(injected), NOISE)
    assert offset.search(ones, True) == end


@pytest.mark.parametrize("falling, ones, expected",
                         [(False, 512, 0), (False, 0, 63), (True, 512, 63), (True, 0, 0), (False, 256, 63)])
def test_search_of_a_latch_stuck_at_one_level(falling, ones, expected):
    assert offset.search(lambda trial: ones, falling) == expected


@pytest.mark.parametrize("falling", [False, True])
@pytest.mark.parametrize("noise", [3e-3, 10e-3, 20e-3])
def test_search_every_offset_within_half_an_lsb(noise, falling):
    # the ends of the range included, and no offset exactly between two codes
    past = short = 0
    for injected in np.linspace(-0.2, 0.2, 201) + 0.3e-3:
        total = comparator(float(injected), falling)
        code, left, _ = trimmed(float(injected), falling, noise)
        assert code == nearest(total), (injected, code)
        if 0 < code < 63:
            assert abs(left) <= LSB / 2 + 1e-12, (injected, code)
        lower = code if (total(code) > 0) == falling else code - 1
        past, short = past + (code != lower), short + (code == lower)
    assert past > 50 and short > 50


@pytest.mark.parametrize("falling", [False, True])
def test_search_of_a_noiseless_latch_keeps_the_last_code_short_of_zero(falling):
    for injected in np.linspace(-0.18, 0.18, 181):
        code, left, _ = trimmed(float(injected), falling, noise=0)
        assert -LSB <= (-left if falling else left) <= 0, (injected, code)


def test_search_matches_offset_cal_in_icarus(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog is not installed")
    compiled = tmp_path / "offset_cal.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(ROOT / "tests" / "cases" / "offset_cal_tb.sv"),
                    str(ROOT / "rtl" / "offset_cal.sv")], check=True, capture_output=True)
    run = subprocess.run(["vvp", "-n", str(compiled)], check=True, capture_output=True, text=True)
    found = re.findall(r"^search (\d) (\d+) (-?\d+) (\d+) (\d+)$", run.stdout, re.MULTILINE)
    assert len(found) == 2 * 3 * 273
    timeout = int(re.search(r"cal_timeout\s*<=\s*16'd(\d+)", (ROOT / "rtl" / "regs.sv").read_text()).group(1))
    seen = set()
    for polarity, gain, zero, code, words in found:
        falling, gain, zero, code = polarity == "1", int(gain), int(zero), int(code)

        # the testbench's latch: 16 + gain * input ones a word among the picked bits, the input in quarter codes
        def ones(trial):
            visited.append(trial)
            level = gain * ((zero - 4 * trial) if falling else (4 * trial - zero))
            return 16 * min(32, max(0, 16 + level))
        visited = []
        assert offset.search(ones, falling) == code, (polarity, gain, zero)
        assert int(words) == 19 * len(visited) <= timeout // 2, (polarity, gain, zero, words)

        # a 16-word count resolves the pair at gains 1 and 3; at 64 only an exact zero stands out of a tie
        lower = min(max(zero // 4 if not falling else -(-zero // 4) - 1, 0), 63)
        best = min(range(64), key=lambda trial: (abs(4 * trial - zero), trial))
        if gain < 64 or zero % 4 == 0:
            assert code == best, (polarity, gain, zero)
        else:
            assert code == lower, (polarity, gain, zero)
        seen.add((falling, "past" if code != lower else "short", code in (0, 63)))
    assert seen == {(falling, side, end) for falling in (False, True) for side in ("past", "short")
                    for end in (False, True)}


def sweep_waves(crossing, direction, gain=13.0, trip=0.0, points=321, center=None):
    center = crossing if center is None else center
    sweep = np.linspace(center - 0.04, center + 0.04, points)
    if direction < 0:
        sweep = sweep[::-1]
    out = np.clip(gain * (sweep - crossing), -0.31, 0.31)
    return {"v-sweep": sweep, "v(hlp)": 2.4 + out / 2, "v(hln)": 2.4 - out / 2,
            "v(latp)": 1.7 + sweep - crossing + trip, "v(lan)": np.full_like(sweep, 1.7)}


def test_residual_of_a_known_switching_point():
    figures = offset.residual(sweep_waves(0.004, +1), sweep_waves(0.004, -1))
    assert figures["residual_signed_mv"] == pytest.approx(-4.0, abs=1e-3)
    assert figures["residual_mv"] == pytest.approx(4.0, abs=1e-3)
    assert figures["hysteresis_mv"] == pytest.approx(0.0, abs=1e-3)


def test_residual_takes_the_farther_switching_point_in_either_order():
    for up, down in ((0.005, 0.003), (-0.003, -0.005)):
        figures = offset.residual(sweep_waves(up, +1), sweep_waves(down, -1))
        assert figures["residual_mv"] == pytest.approx(5.0, abs=1e-3)
        assert figures["hysteresis_mv"] == pytest.approx(2.0, abs=1e-3)
        assert figures["residual_signed_mv"] == pytest.approx(-1e3 * (up + down) / 2, abs=1e-3)


def test_residual_reads_the_latch_trip_point():
    figures = offset.residual(sweep_waves(-0.002, +1, trip=0.0015), sweep_waves(-0.002, -1, trip=0.0015))
    assert figures["latch_trip_mv"] == pytest.approx(1.5, abs=1e-3)
    assert figures["residual_signed_mv"] == pytest.approx(2.0, abs=1e-3)


def test_residual_of_an_inverted_latch_fails():
    up, down = sweep_waves(0.0, +1), sweep_waves(0.0, -1)
    for waves in (up, down):
        waves["v(hlp)"], waves["v(hln)"] = waves["v(hln)"], waves["v(hlp)"]
    with pytest.raises(MeasureError):
        offset.residual(up, down)


def test_residual_without_a_crossing_fails():
    with pytest.raises(MeasureError):
        offset.residual(sweep_waves(0.06, +1, center=0.0), sweep_waves(0.004, -1))


def test_residual_of_a_ringing_output_fails():
    up = sweep_waves(0.0, +1)
    up["v(hlp)"] = up["v(hlp)"] + 0.2 * np.sin(np.arange(up["v-sweep"].size))
    with pytest.raises(MeasureError):
        offset.residual(up, sweep_waves(0.0, -1))


def test_residual_of_a_missing_or_garbled_sweep_fails():
    up = sweep_waves(0.0, +1)
    del up["v(hln)"]
    with pytest.raises(MeasureError):
        offset.residual(up, sweep_waves(0.0, -1))
    with pytest.raises(MeasureError):
        offset.residual(sweep_waves(0.0, -1), sweep_waves(0.0, -1))


def code_waves(count=64):
    # the run steps the code in gray order
    steps = np.arange(count, dtype=float)
    la = (np.array([pi_map.gray(index) for index in range(count)]) - 31.5) * LSB
    return {"v-sweep": steps, "v(lap)": 1.5 + la / 2, "v(lan)": 1.5 - la / 2,
            "v(hlp)": 2.4 + np.clip(13 * la, -0.31, 0.31) / 2, "v(hln)": 2.4 - np.clip(13 * la, -0.31, 0.31) / 2}


def test_gray_order_moves_one_bit_a_step():
    codes = [pi_map.gray(index) for index in range(64)]
    assert sorted(codes) == list(range(64))
    assert all(bin(first ^ second).count("1") == 1 for first, second in zip(codes, codes[1:]))
    assert all(pi_map.binary(code) == index for index, code in enumerate(codes))


def test_code_table_of_a_known_dac():
    la, out = offset.code_table(code_waves())
    assert la[31] == pytest.approx(-LSB / 2)
    assert la[0] == pytest.approx(-31.5 * LSB)
    assert not offset.falling_dac(la)
    assert offset.falling_dac(la[::-1])
    assert np.count_nonzero(np.diff(out > 0)) == 1


def test_densities_of_a_known_dac_and_latch_trip():
    la, out = offset.code_table(code_waves())
    ones = offset.densities(la, out)
    assert ones[32] == pytest.approx(512 * ndtr(0.3), abs=0.5)
    assert ones[31] == pytest.approx(512 * ndtr(-0.3), abs=0.5)

    # a latch that trips 2 mV up, on a falling dac
    tripped = np.clip(13 * (la[::-1] - 2e-3), -0.31, 0.31)
    ones = offset.densities(la[::-1], tripped)
    assert ones[31] == pytest.approx(512 * ndtr(0.1), abs=0.5)
    assert ones[32] == pytest.approx(512 * ndtr(-0.5), abs=0.5)
    assert offset.search(lambda trial: float(ones[trial]), True) == 31


def test_search_on_densities_rounds_to_the_nearer_code():
    # zero at code 24.83 and 24.33
    la, out = offset.code_table(code_waves())
    for shift, code in ((0.040, 25), (0.043, 24)):
        ones = offset.densities(la + shift, np.clip(13 * (la + shift), -0.31, 0.31))
        assert offset.search(lambda trial: float(ones[trial]), False) == code


def test_densities_without_one_decision_change():
    la, out = offset.code_table(code_waves())
    ones = offset.densities(la, np.full(64, 0.31))
    assert np.all(ones == 512)
    assert offset.search(lambda trial: float(ones[trial]), False) == 0
    ringing = out.copy()
    ringing[10] = 0.31
    with pytest.raises(MeasureError):
        offset.densities(la, ringing)


def test_code_table_short_garbled_or_flat_fails():
    with pytest.raises(MeasureError):
        offset.code_table(code_waves(40))
    garbled = code_waves()
    garbled["v(hlp)"][12] = np.nan
    with pytest.raises(MeasureError):
        offset.code_table(garbled)
    with pytest.raises(MeasureError):
        offset.falling_dac(np.zeros(64))


def test_nodesets_take_the_found_code():
    waves = {"v-sweep": np.arange(64.0), "v(vcc)": np.full(64, 2.5), "v(off0_src)": np.zeros(64),
             "i(vtest)": np.zeros(64)}
    waves.update({f"v(n{index})": np.arange(64.0) + index for index in range(30)})
    lines = offset.nodesets(waves, 17)
    assert len(lines) == 30
    assert ".nodeset v(n3)=2.000000e+01" in lines
    with pytest.raises(MeasureError):
        offset.nodesets({"v(n1)": np.zeros(64)}, 17)


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "codes.raw"
    names = ["v-sweep", "v(lap)"]
    header = ["Title: test", "Plotname: DC transfer characteristic", "Flags: real",
              f"No. Variables: {len(names)}", "No. Points: 64", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.zeros(50, dtype="<f8").tobytes())
    with pytest.raises(MeasureError):
        offset.measure.read_raw(path)


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(MeasureError):
        offset.environment()


# the nominal schematic at the typical corner, a known offset injected at the latch input

CELLS = ["bias", "pad_esd", "tia", "hpf", "la", "hyst_latch"]


def typical_env(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "ngspice")
    if not kit.is_dir() or shutil.which("ngspice") is None:
        pytest.fail("the ihp-sg13g2 kit or ngspice is not installed")
    models = kit / "models"
    sections = {"MOSlv": "mos_tt", "MOShv": "mos_tt", "RES": "res_typ", "CAP": "cap_typ", "HBT": "hbt_typ",
                "DIO": "dio_tt"}
    header = [f".lib {models}/corner{name}.lib {section}" for name, section in sections.items()]
    header += [f".include {models}/sg13g2_bondpad.lib", ".option seed=1", ".temp 27", ".param vdd=1.2",
               ".param vcc=2.5"]
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    (folder / "cells.spice").write_text("".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in CELLS))
    osdi = [f"osdi {path}" for path in sorted((kit / "osdi").glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(["set ng_nomodcheck", "set num_threads=1", *osdi]) + "\n")
    return {"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
            "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.2", "SIGNOFF_VCC": "2.5"}


@pytest.mark.parametrize("injected, code", [(0.040, 25), (-0.040, 38)])
def test_trim_of_a_known_offset_on_the_schematic(tmp_path, monkeypatch, injected, code):
    env = typical_env(tmp_path)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    figures = offset.trim(env, tmp_path / "run", inject=injected)

    # the nominal dac runs from -188.7 to 188.7 mV, 5.99 mV a code, symmetric about 31.5
    lsb = 1e-3 * figures["dac_lsb_mv"]
    expected = 1e3 * (injected + (figures["offset_code"] - 31.5) * lsb)
    assert figures["offset_code"] == code
    assert figures["residual_signed_mv"] == pytest.approx(expected, abs=1e3 * lsb / 2)
    assert figures["residual_mv"] <= 1e3 * lsb / 2

    # the sweep's switching point against the code run's la output and the latch's own trip point
    given = figures["la_offset_mv"] + 1e3 * injected - figures["latch_trip_mv"]
    assert figures["residual_signed_mv"] == pytest.approx(given, abs=0.3)
    assert abs(figures["hysteresis_mv"]) < 1e3 * offset.HYSTERESIS_LIMIT


def test_trim_with_a_broken_netlist_fails(tmp_path, monkeypatch):
    env = typical_env(tmp_path)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    cells = (tmp_path / "cells.spice").read_text()
    (tmp_path / "cells.spice").write_text(cells.replace(".subckt hyst_latch", ".subckt nolatch"))
    with pytest.raises(MeasureError):
        offset.trim(env, tmp_path / "run")
