import json
import sys
from pathlib import Path
from xml.etree import ElementTree

from cocotb_tools.runner import get_runner

from model import lane_map

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl"


class SimulationError(RuntimeError):
    pass


def build(folder, toplevel="lane_logic"):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    lane_map.write_scalar_include(folder)
    runner = get_runner("icarus")
    runner.build(
        sources=sorted(RTL.glob("*.sv")),
        includes=[RTL, folder],
        hdl_toplevel=toplevel,
        build_dir=folder / "sim_build",
        timescale=("1ns", "1ps"),
        always=True,
        log_file=folder / "build.log",
    )
    return runner


def results(path):
    if not Path(path).is_file():
        raise SimulationError(f"the simulation wrote no {path}")
    cases = []
    for case in ElementTree.parse(path).getroot().iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        cases.append((case.get("name"), not failed))
    return cases


def simulate(folder, module, settings, testcase=None, seed=1, toplevel="lane_logic"):
    folder = Path(folder).resolve()
    runner = build(folder, toplevel)
    # the runner hands its own sys.path to the simulator's python
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    # numpy in the simulator gets one thread: benches run side by side
    environment = {"LOGIC_SETTINGS": json.dumps(settings), "OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1"}
    xml = folder / f"{module.rsplit('.', 1)[-1]}_results.xml"
    if xml.exists():
        xml.unlink()
    # under pytest the runner exits on a failing case; the results file still holds every case
    try:
        run_cases(runner, folder, module, toplevel, testcase, seed, xml, environment)
    except SystemExit as stop:
        if not xml.is_file():
            raise SimulationError(f"the simulation stopped ({stop}) and wrote no results") from None
    return results(xml)


def run_cases(runner, folder, module, toplevel, testcase, seed, xml, environment):
    runner.test(
        test_module=module,
        hdl_toplevel=toplevel,
        testcase=testcase,
        seed=seed,
        build_dir=folder / "sim_build",
        test_dir=folder,
        results_xml=str(xml),
        extra_env=environment,
        log_file=folder / f"{module.rsplit('.', 1)[-1]}.log",
    )

