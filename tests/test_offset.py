import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import offset
from benches.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
LSB = 6e-3


def comparator(offset_volts, falling=False, lsb=LSB):
    # the latch input at a code: a linear dac centred between codes 31 and 32, plus the offset
    def total(code):
        step = (code - 31.5) * lsb
        return offset_volts + (-step if falling else step)
    return total


def trimmed(offset_volts, falling=False):
    total = comparator(offset_volts, falling)
    visited = []

    def reads_one(code):
        visited.append(code)
        return total(code) > 0
    code = offset.search(reads_one, falling)
    return code, total(code), visited


@pytest.mark.parametrize("falling", [False, True])
@pytest.mark.parametrize("injected, rising_code", [(0.040, 24), (-0.040, 38)])
def test_search_of_a_known_offset(injected, rising_code, falling):
    code, left, _ = trimmed(injected, falling)
    expected = rising_code if not falling else 62 - rising_code
    assert code == expected
    assert abs(left) < LSB


def test_search_visits_the_codes_of_offset_cal():
    # start at 32, msb first, each trial bit dropped where the latch reads one
    _, _, visited = trimmed(0.040)
    assert visited == [32, 16, 24, 28, 26, 25]


@pytest.mark.parametrize("injected, end", [(-0.010, 0), (0.010, 63)])
def test_search_with_the_wrong_polarity_runs_to_an_end(injected, end):
    total = comparator(injected)
    assert offset.search(lambda trial: total(trial) > 0, True) == end


@pytest.mark.parametrize("falling, ones, expected",
                         [(False, True, 0), (False, False, 63), (True, True, 63), (True, False, 0)])
def test_search_of_a_latch_stuck_at_one_level(falling, ones, expected):
    assert offset.search(lambda trial: ones, falling) == expected


def test_search_every_offset_within_one_lsb():
    for injected in np.linspace(-0.18, 0.18, 181):
        code, left, _ = trimmed(float(injected))
        assert -LSB <= left <= 0, (injected, code)
        assert code == math.floor(31.5 - injected / LSB)


def test_search_matches_offset_cal_in_icarus(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog is not installed")
    compiled = tmp_path / "offset_cal.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(ROOT / "tests" / "cases" / "offset_cal_tb.sv"),
                    str(ROOT / "rtl" / "offset_cal.sv")], check=True, capture_output=True)
    run = subprocess.run(["vvp", "-n", str(compiled)], check=True, capture_output=True, text=True)
    found = re.findall(r"^search (\d) (-?\d+) (\d+)$", run.stdout, re.MULTILINE)
    assert len(found) == 2 * 66
    for polarity, threshold, code in found:
        falling, threshold = polarity == "1", int(threshold)
        reads_one = (lambda trial: trial < threshold) if falling else (lambda trial: trial > threshold)
        assert offset.search(reads_one, falling) == int(code), (polarity, threshold)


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
    la = (np.array([offset.gray(index) for index in range(count)]) - 31.5) * LSB
    return {"v-sweep": steps, "v(lap)": 1.5 + la / 2, "v(lan)": 1.5 - la / 2,
            "v(hlp)": 2.4 + np.clip(13 * la, -0.31, 0.31) / 2, "v(hln)": 2.4 - np.clip(13 * la, -0.31, 0.31) / 2}


def test_gray_order_moves_one_bit_a_step():
    codes = [offset.gray(index) for index in range(64)]
    assert sorted(codes) == list(range(64))
    assert all(bin(first ^ second).count("1") == 1 for first, second in zip(codes, codes[1:]))
    assert all(offset.ungray(code) == index for index, code in enumerate(codes))


def test_code_table_of_a_known_dac():
    la, out = offset.code_table(code_waves())
    assert la[31] == pytest.approx(-LSB / 2)
    assert la[0] == pytest.approx(-31.5 * LSB)
    assert not offset.falling_dac(la)
    assert offset.falling_dac(la[::-1])
    assert np.count_nonzero(np.diff(out > 0)) == 1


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


@pytest.mark.parametrize("injected, code", [(0.040, 24), (-0.040, 38)])
def test_trim_of_a_known_offset_on_the_schematic(tmp_path, monkeypatch, injected, code):
    env = typical_env(tmp_path)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    figures = offset.trim(env, tmp_path / "run", inject=injected)

    # the nominal dac runs from -188.7 to 188.7 mV, 5.99 mV a code, symmetric about 31.5
    lsb = 1e-3 * figures["dac_lsb_mv"]
    expected = 1e3 * (injected + (figures["offset_code"] - 31.5) * lsb)
    assert figures["offset_code"] == pytest.approx(code, abs=1)
    assert figures["residual_signed_mv"] == pytest.approx(expected, abs=1e3 * lsb)
    assert figures["residual_mv"] <= 1e3 * lsb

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
