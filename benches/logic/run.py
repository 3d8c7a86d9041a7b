"""Build rx_ctrl in Icarus, run a cocotb test module on it and read the results."""
import json
import os
import pathlib
import shutil
import sys
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parents[2]
TOP = "rx_ctrl"
BENCH_TOP = ROOT / "benches" / "logic" / "rx_ctrl_bench.sv"


class BenchError(RuntimeError):
    pass


def build_root(name):
    """Signoff's run folder when signoff runs us, else build/logic/<name>."""
    if os.environ.get("SIGNOFF_DIR"):
        return pathlib.Path(os.environ["SIGNOFF_DIR"]) / f"logic-{name}"
    return ROOT / "build" / "logic" / name


def rtl_sources(rtl=ROOT / "rtl"):
    sources = sorted(rtl.glob("*.sv"))
    if not any(path.stem == TOP for path in sources):
        raise BenchError(f"no {TOP}.sv in {rtl}")

    # packages before the modules that import them
    return sorted(sources, key=lambda path: (not path.stem.endswith("_pkg"), path.name))


def simulate(test_module, build_dir, settings, testcase=None):
    """Run test_module in Icarus; returns the results.xml path, or BenchError on a crash."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("Icarus (iverilog, vvp) is not on PATH")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed: {error}") from error

    build_dir = pathlib.Path(build_dir)
    build_dir.mkdir(parents=True, exist_ok=True)
    results = build_dir / "results.xml"
    results.unlink(missing_ok=True)
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))

    # the runner checks results itself under pytest, which we never want
    os.environ.pop("PYTEST_CURRENT_TEST", None)

    environment = {f"LOGIC_BENCH_{key.upper()}": str(value) for key, value in settings.items()}

    # OpenBLAS's idle threads spin for CPU while the simulator runs, and the model's
    # products are too short to be split over threads anyway
    environment.setdefault("OPENBLAS_NUM_THREADS", "1")

    # cocotb has pytest rewrite the asserts of every module imported after it starts, numpy,
    # scipy and scikit-rf included, which took 1.7 CPU s a run; the test module is enough
    environment.setdefault("COCOTB_REWRITE_ASSERTION_FILES", test_module.rsplit(".", 1)[-1] + ".py")
    runner = get_runner("icarus")
    try:
        runner.build(sources=rtl_sources() + [BENCH_TOP], hdl_toplevel=BENCH_TOP.stem, build_dir=build_dir,
                     always=True, timescale=("1ps", "1ps"), log_file=build_dir / "build.log")
        runner.test(test_module=test_module, hdl_toplevel=BENCH_TOP.stem, build_dir=build_dir,
                    test_dir=build_dir, results_xml=str(results), extra_env=environment,
                    testcase=testcase, seed=1, log_file=build_dir / "sim.log")
    except (RuntimeError, SystemExit, OSError) as error:
        raise BenchError(f"Icarus or cocotb failed ({error}); see {build_dir}") from error
    return results


def read_results(path):
    """Test name -> passed, from a cocotb results.xml; BenchError if missing or garbled."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"no results file {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise BenchError(f"results file {path} does not parse: {error}") from error
    outcome = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError(f"a testcase in {path} has no name")
        failed = any(case.find(tag) is not None for tag in ("failure", "error", "skipped"))
        outcome[name] = not failed
    if not outcome:
        raise BenchError(f"results file {path} holds no test case")
    return outcome


def read_details(path):
    """Case name -> the detail record a case wrote; a garbled line is an error."""
    path = pathlib.Path(path)
    details = {}
    if not path.is_file():
        return details
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            record = json.loads(line)
            details[record["case"]] = record
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise BenchError(f"{path}:{number}: unreadable case record ({error})") from error
    return details
