"""Builds the logic with the model's top for Icarus (or Verilator) and runs the cases under cocotb."""
import json
import os
import sys
from pathlib import Path

PACKAGE = Path(__file__).resolve().parent
TOP = "nbc_model_top"
CASE_MODULE = "nbc_model.cases"


class SimulationError(RuntimeError):
    pass


def default_rtl():
    """The logic installed with the package, or rtl/ of the repository that holds it."""
    for candidate in (PACKAGE / "rtl", PACKAGE.parent.parent / "rtl"):
        if (candidate / "nbc_logic.sv").is_file():
            return candidate
    return None


def rtl_sources(rtl_dir):
    rtl_dir = Path(rtl_dir)
    sources = sorted(p for p in rtl_dir.glob("*.sv") if not p.name.endswith("_cosim.sv"))
    if not any(p.name == "nbc_logic.sv" for p in sources):
        raise SimulationError(f"no nbc_logic.sv in {rtl_dir}")
    return sources


def model_sources(rtl_dir=None):
    """Sources of the model's simulation top: the logic (without its d_cosim wrapper) and
    hdl/nbc_model_top.sv. Build them with hdl_toplevel nbc_model_top and a 1ns/1fs timescale."""
    rtl_dir = Path(rtl_dir) if rtl_dir else default_rtl()
    if rtl_dir is None:
        raise SimulationError("no RTL directory given and none found beside the package")
    return [str(p) for p in rtl_sources(rtl_dir)] + [str(PACKAGE / "hdl" / "nbc_model_top.sv")]


def run_cases(params_path, workdir, rtl_dir=None, cases="all", seed=1, simulator="verilator", mode=1,
              parameters=None, settings=None):
    """Runs the cases in one simulation and returns the results that the cases wrote. mode is
    the mode of the traced lock (case lock_trace); parameters go to the top (PRESET_* for the
    phase-step case) and settings add to the cases' environment."""
    from cocotb_tools.runner import get_runner

    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    sources = model_sources(rtl_dir)
    build_dir = workdir / f"build_{simulator}"
    results = workdir / "results.json"
    if results.exists():
        results.unlink()

    runner = get_runner(simulator)
    build_args = ["--timing", "-Wno-fatal", "-O2"] if simulator == "verilator" else []
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=str(build_dir), timescale=("1ns", "1fs"),
                     build_args=build_args, parameters=parameters or {}, always=True,
                     log_file=str(workdir / "build.log"))
    except (Exception, SystemExit) as error:
        raise SimulationError(f"{simulator} build failed ({error}); see {workdir / 'build.log'}") from None
    environment = {
        "NBC_MODEL_PARAMS": str(Path(params_path).resolve()),
        "NBC_MODEL_WORKDIR": str(workdir),
        "NBC_MODEL_CASES": cases,
        "NBC_MODEL_SEED": str(seed),
        "NBC_MODEL_LOCK_MODE": str(mode),
        "COCOTB_TRUST_INERTIAL_WRITES": "1",
        "PYTHONPATH": os.pathsep.join([str(PACKAGE.parent)] + sys.path[1:]),
        **(settings or {}),
    }
    try:
        runner.test(test_module=CASE_MODULE, hdl_toplevel=TOP, build_dir=str(build_dir), test_dir=str(workdir),
                    extra_env=environment, results_xml=str(workdir / "cases.xml"), log_file=str(workdir / "sim.log"))
    except (Exception, SystemExit) as error:
        raise SimulationError(f"the simulation failed ({error}); see {workdir / 'sim.log'}") from None
    if not results.is_file():
        raise SimulationError(f"the simulation wrote no results; see {workdir / 'sim.log'}")
    return json.loads(results.read_text())
