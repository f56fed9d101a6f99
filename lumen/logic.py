# ----------------------------------------------------------------------
# logic.py  Icarus testbench and reset test of the SAR logic
# ----------------------------------------------------------------------
"""Run the self-checking testbench on the RTL and on the mapped netlist,
and print the failed checks and the unknown outputs of both runs."""

import os
import pathlib
import re
import subprocess
import sys

RTL = "rtl/lumen_sar.sv"
TESTBENCH = "tests/sar/lumen_sar_tb.sv"
MAPPED = "build/sar/lumen_sar.v"
HD_VERILOG = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
FIGURES = ("conversions", "unknown_outputs", "failures")
MIN_CONVERSIONS = 200
TIMEOUT_S = 600


class LogicError(RuntimeError):
    pass


# ---- Testbench log ---------------------------------------------------

def read_figures(log):
    """Figures that the testbench prints last, each exactly once."""
    found = {}
    for name, value in re.findall(r"^(\w+) = (-?\d+)\s*$", log, flags=re.M):
        if name in found:
            raise LogicError(f"{name} is printed twice")
        found[name] = int(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise LogicError(f"the testbench printed no {', '.join(missing)}")
    if found["conversions"] < MIN_CONVERSIONS:
        raise LogicError(f"only {found['conversions']} conversions ran")
    return found


# ---- Views -----------------------------------------------------------

def views(root, pdk_root):
    """Sources and defines of each view of the logic."""
    cells = pathlib.Path(pdk_root) / HD_VERILOG
    return {
        "rtl": ([], [root / RTL]),
        "mapped": (["-DGATE_LEVEL", "-DFUNCTIONAL", "-DUNIT_DELAY=#1"],
                   [cells / "primitives.v", cells / "sky130_fd_sc_hd.v", root / MAPPED]),
    }


def run_view(name, defines, sources, root, folder):
    for source in sources:
        if not source.exists():
            raise LogicError(f"{source} is missing")
    image = folder / f"{name}.vvp"
    compile_log = folder / f"{name}_iverilog.log"
    command = ["iverilog", "-g2012", *defines, "-o", str(image),
               *map(str, sources), str(root / TESTBENCH)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    compile_log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"iverilog failed on the {name} view, see {compile_log}")

    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                            timeout=TIMEOUT_S, cwd=folder)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"vvp failed on the {name} view")
    return read_figures(result.stdout)


def main():
    root = pathlib.Path.cwd()
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if "PDK_ROOT" not in os.environ:
        print("logic.py: PDK_ROOT is not set", file=sys.stderr)
        return 1

    totals = {"failures": 0, "unknown_outputs": 0}
    try:
        for name, (defines, sources) in views(root, os.environ["PDK_ROOT"]).items():
            figures = run_view(name, defines, sources, root, folder)
            print(f"{name}_conversions = {figures['conversions']}")
            print(f"{name}_failures = {figures['failures']}")
            for key in totals:
                totals[key] += figures[key]
    except (LogicError, subprocess.TimeoutExpired) as error:
        print(f"logic.py: {error}", file=sys.stderr)
        return 1

    print(f"failures = {totals['failures']}")
    print(f"unknown_outputs = {totals['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
