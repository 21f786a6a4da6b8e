import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = "regstrobe_logic"


class LogicSimulationError(RuntimeError):
    pass


def sources(folder=None):
    # packages ahead of the modules that import them
    found = sorted(Path(folder or ROOT / "rtl").glob("*.sv"), key=lambda path: ("package" not in path.read_text(), path.name))
    if not any(path.stem == TOP for path in found):
        raise FileNotFoundError(f"no {TOP}.sv in {folder or ROOT / 'rtl'}")
    return found


def runner(build_dir, rtl=None):
    """The Verilator build of the logic, one make job, for cocotb."""
    from cocotb_tools import runner as tools

    # the build counts against the bench's processor time, and its cores are shared
    tools.MAX_PARALLEL_BUILD_JOBS = 1
    simulator = tools.get_runner("verilator")
    log = Path(build_dir) / "build.log"
    Path(build_dir).mkdir(parents=True, exist_ok=True)
    try:
        simulator.build(sources=sources(rtl), hdl_toplevel=TOP, build_dir=build_dir, build_args=["-Wno-fatal"],
                        log_file=log)
    except (SystemExit, Exception) as problem:
        raise LogicSimulationError(f"the Verilator build failed ({problem}); see {log}") from None
    return simulator


def run(simulator, module, test_dir, environment, testcase=None):
    """Run one cocotb module; returns [(test name, passed, message)] from its results file."""
    test_dir = Path(test_dir)
    test_dir.mkdir(parents=True, exist_ok=True)
    # the runner hands this process's own path to the simulator's Python, where a relative entry
    # would name the test folder
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    environment = {"COCOTB_RANDOM_SEED": "1", **environment}
    log = test_dir / f"{module.rsplit('.', 1)[-1]}.log"
    try:
        results = simulator.test(test_module=module, hdl_toplevel=TOP, test_dir=test_dir, extra_env=environment,
                                 test_filter=testcase, results_xml=f"{module}.xml", log_file=log)
    except SystemExit as stop:
        raise LogicSimulationError(f"the simulation stopped with {stop.code}; see {log}") from None
    return results_of(results)


def results_of(path):
    path = Path(path)
    if not path.is_file():
        raise LogicSimulationError(f"no results file {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as problem:
        raise LogicSimulationError(f"{path} is not a results file: {problem}") from None
    cases = []
    for case in tree.iter("testcase"):
        problem = case.find("failure")
        if problem is None:
            problem = case.find("error")
        message = "" if problem is None else (problem.get("message") or problem.text or "failed").strip()
        cases.append((case.get("name"), problem is None, message))
    if not cases:
        raise LogicSimulationError(f"{path} holds no test cases")
    return cases


if __name__ == "__main__":
    build = Path(sys.argv[1])
    simulator = runner(build / "build", sys.argv[2] if len(sys.argv) > 2 else None)
    for name, passed, message in run(simulator, sys.argv[3] if len(sys.argv) > 3 else "regstrobe.logic_cases",
                                     build / "run", {}, sys.argv[4] if len(sys.argv) > 4 else None):
        print(name, "pass" if passed else "FAIL", message)
