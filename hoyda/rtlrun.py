# ------------------------------------------------------------------------------
# rtlrun.py   the logic's RTL in Icarus through cocotb
# ------------------------------------------------------------------------------

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "hoyda_logic"


class RtlError(RuntimeError):
    pass


def sources():
    """Every SystemVerilog file of rtl/, which must hold the top module."""
    found = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(path.stem == TOP for path in found):
        raise RtlError(f"rtl/{TOP}.sv is missing")
    return found


def run_module(folder, test_module, results, environment):
    """Build the RTL and run one cocotb test module against it in folder. The module appends
    its records to results, whose path it reads from the named environment variable."""
    from cocotb_tools.runner import get_runner

    variable, path = results
    path.unlink(missing_ok=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=folder / "sim_build",
                     always=True, log_file=folder / "build.log")
        runner.test(test_module=test_module, hdl_toplevel=TOP, build_dir=folder / "sim_build",
                    test_dir=folder, extra_env={**environment, variable: str(path)},
                    log_file=folder / "cocotb.log")
    except SystemExit as stop:
        raise RtlError(f"the simulator failed ({stop.code}), see {folder / 'cocotb.log'}") from None
    except subprocess.CalledProcessError as error:
        raise RtlError(f"the Icarus build failed ({error.returncode}), see {folder / 'build.log'}") from None
    return path
