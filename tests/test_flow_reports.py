from pathlib import Path

import pytest

from flow import reports

CASES = Path(__file__).parent / "cases"
FIGURES = CASES / "flow_figures.rpt"
DRC = CASES / "flow_route_drc.rpt"
ROUTE_LOG = CASES / "flow_route.log"


def write(tmp_path, text, name="figures.rpt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_known_report_gives_known_figures():
    found = reports.figures(FIGURES)
    assert found == {"setup_slow_ns": 0.412, "hold_slow_ns": 0.061, "setup_fast_ns": 2.903, "hold_fast_ns": 0.073,
                     "cells": 8123, "area_um2": 101234.5}


def test_setup_is_not_read_as_hold_nor_corners_swapped(tmp_path):
    text = FIGURES.read_text().replace("slow setup", "slow tmp").replace("fast setup", "slow setup").replace("slow tmp", "fast setup")
    found = reports.figures(write(tmp_path, text))
    assert found["setup_slow_ns"] == 2.903 and found["setup_fast_ns"] == 0.412
    assert found["hold_slow_ns"] == 0.061 and found["hold_fast_ns"] == 0.073


@pytest.mark.parametrize("values", [("0.900", "-0.250"), ("-0.250", "0.900")])
def test_worst_of_unequal_slacks_in_either_order(tmp_path, values):
    text = FIGURES.read_text().replace("  inputs 1.8800\n  outputs 2.3010\n", f"  inputs {values[0]}\n  outputs {values[1]}\n")
    assert reports.figures(write(tmp_path, text))["setup_slow_ns"] == -0.25


def test_missing_report_fails(tmp_path):
    with pytest.raises(reports.ReportError, match="missing"):
        reports.figures(tmp_path / "none.rpt")


@pytest.mark.parametrize("section", ["slow hold", "fast setup"])
def test_missing_section_fails(tmp_path, section):
    lines = FIGURES.read_text().splitlines(keepends=True)
    start = lines.index(section + "\n")
    text = "".join(lines[:start] + lines[start + 5:])
    with pytest.raises(reports.ReportError, match=section):
        reports.figures(write(tmp_path, text))


def test_missing_cell_area_fails(tmp_path):
    text = FIGURES.read_text().replace("  area_um2 101234.5\n", "")
    with pytest.raises(reports.ReportError, match="area_um2"):
        reports.figures(write(tmp_path, text))


@pytest.mark.parametrize("line", ["  registers INF", "Error: STA-0511", "slow  setup"])
def test_unread_line_fails(tmp_path, line):
    text = FIGURES.read_text().replace("  registers 0.0730", line)
    with pytest.raises(reports.ReportError, match="unread line"):
        reports.figures(write(tmp_path, text))


def test_repeated_section_fails(tmp_path):
    text = FIGURES.read_text() + "slow setup\n  all 5.0\n"
    with pytest.raises(reports.ReportError, match="twice"):
        reports.figures(write(tmp_path, text))


def test_routing_violations_counted():
    assert reports.routing_violations(DRC, ROUTE_LOG) == 2


def test_clean_route_gives_zero(tmp_path):
    log = write(tmp_path, ROUTE_LOG.read_text().replace("= 2.", "= 0."), "route.log")
    assert reports.routing_violations(write(tmp_path, "", "drc.rpt"), log) == 0


def test_route_report_and_log_disagreeing_fails(tmp_path):
    with pytest.raises(reports.ReportError, match="counts 2"):
        reports.routing_violations(write(tmp_path, "", "drc.rpt"), ROUTE_LOG)


def test_missing_route_report_fails(tmp_path):
    with pytest.raises(reports.ReportError, match="missing"):
        reports.routing_violations(tmp_path / "drc.rpt", ROUTE_LOG)


def test_route_log_without_count_fails(tmp_path):
    with pytest.raises(reports.ReportError, match="no count"):
        reports.routing_violations(DRC, write(tmp_path, "[INFO DRT-0198] Complete detail routing.\n", "route.log"))


def test_garbled_route_report_fails(tmp_path):
    text = DRC.read_text().replace("\tbbox = ( 12.0, 230.58 )", "\tbbox = ( 12.0 230.58 )")
    with pytest.raises(reports.ReportError, match="unread line"):
        reports.routing_violations(write(tmp_path, text, "drc.rpt"), ROUTE_LOG)


def test_step_cpu_adds_user_and_system(tmp_path):
    write(tmp_path, ROUTE_LOG.read_text(), "5_2_route.log")
    write(tmp_path, "no time line\n", "5_1_grt.tmp")
    assert reports.step_cpu(tmp_path) == {"5_2_route": pytest.approx(131.75)}
