import pytest

from model import simulation
from model.measure import MeasureError


def scripted_runs(monkeypatch, outcomes):
    # each run takes the next outcome: None finishes, a string fails with it
    runs = []

    def run(text, folder, name):
        runs.append(text)
        outcome = outcomes[len(runs) - 1]
        if outcome is not None:
            raise MeasureError(f"ngspice failed on {name}: {outcome}")
        return 0.0

    monkeypatch.setattr(simulation, "run_ngspice", run)
    return runs


def test_a_stalled_run_is_retried_with_the_next_deck(monkeypatch, tmp_path):
    runs = scripted_runs(monkeypatch, ["doAnalyses: TRAN:  Timestep too small", None])
    failures = simulation.run_tolerant([("as written", "a"), ("looser", "b"), ("loosest", "c")], tmp_path, "x",
                                       simulation.stalled)
    assert runs == ["a", "b"]
    assert len(failures) == 1 and failures[0].startswith("as written: ")


def test_a_failure_that_is_not_retried_stops_at_once(monkeypatch, tmp_path):
    runs = scripted_runs(monkeypatch, ["Error: unknown subckt: tia", None])
    with pytest.raises(MeasureError, match="unknown subckt"):
        simulation.run_tolerant([("as written", "a"), ("looser", "b")], tmp_path, "x", simulation.stalled)
    assert runs == ["a"]


def test_every_attempt_failing_fails(monkeypatch, tmp_path):
    scripted_runs(monkeypatch, ["Error: singular matrix", "Error: singular matrix"])
    with pytest.raises(MeasureError, match="every tolerance"):
        simulation.run_tolerant([("as written", "a"), ("looser", "b")], tmp_path, "x")


def test_run_all_places_the_tolerance_on_the_option_line(monkeypatch, tmp_path):
    runs = scripted_runs(monkeypatch, ["no convergence in operating point", None])
    deck = "* t\n.option method=gear\nr1 a 0 1\n.control\nwrite @name@.raw\n.endc\n.end\n"
    assert simulation.run_all(tmp_path, [("job", deck)]) == ["job"]
    assert runs[0] == deck.replace("@name@", "job")
    assert runs[1].splitlines()[1] == f".option {simulation.RETRIES[1]} method=gear"


def test_code_sources_carry_the_code_bits():
    lines = simulation.code_sources("thr", 0b100101)
    levels = [line.split()[-1] for line in lines if line.startswith("v")]
    assert levels == ["{vdd}", "0", "{vdd}", "0", "0", "{vdd}"]
    assert lines[1] == "rthr0 thr0_src thr0 1k"
    ramped = simulation.code_sources("off", 1, "c8", ramped=True)
    assert ramped[0] == "eoff0c8 off0c8_src 0 ramp 0 {vdd}"


def test_clock_pair_takes_the_clock_on_the_named_sides():
    lines = simulation.clock_pair("l3", "outn", "outp", "vbn_dig")
    assert lines[0].split()[:3] == ["xql3a", "track", "outn"]
    assert lines[1].split()[:3] == ["xql3b", "track", "outp"]
    assert len(lines) == 4
    assert simulation.clock_pair("l3", "outn", "outp", "vbn_dig", "1f")[-1] == "xcl3t taill3 0 cparasitic c=1f"


def test_environment_outside_signoff_fails(monkeypatch):
    for name in simulation.ENVIRONMENT:
        monkeypatch.setenv(name, "x")
    assert simulation.environment()["SIGNOFF_CORNER"] == "x"
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(MeasureError, match="SIGNOFF_NETLIST"):
        simulation.environment()


def test_logic_source_ramps_only_where_the_level_changes():
    lines = simulation.logic_source("s3", [(0.0, 0), (1e-9, 0), (2e-9, 1), (3e-9, 1), (4e-9, 0)], 30e-12, 1e3)
    assert lines[0] == ("vs3 s3_src 0 pwl(0.00000e+00 {0*vdd} 2.00000e-09 {0*vdd} 2.03000e-09 {1*vdd} "
                        "4.00000e-09 {1*vdd} 4.03000e-09 {0*vdd})")
    assert lines[1] == "rs3 s3_src s3 1000"


def test_logic_source_that_never_changes_holds_its_first_level():
    lines = simulation.logic_source("g0", [(0.0, 1), (5e-9, 1)], 30e-12, 100)
    assert lines[0] == "vg0 g0_src 0 pwl(0.00000e+00 {1*vdd})"
