"""Logic bench: the self-checking search testbench on the RTL and on the gate netlist, in Icarus."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "logic" / "calibration.v"
TESTBENCH = ROOT / "tb" / "calibration_tb.sv"
FIGURES = ("cases", "ab_cases", "failures", "reset_unknowns", "done_edge")

# W + 6 N + 5 S + 2 clocks with the defaults W = 144, N = 4 and S = 32
DONE_EDGE = 330
# searches with ab raised before done, in the testbench
AB_CASES = 4


class BenchError(RuntimeError):
    pass


def kit_verilog():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    folder = Path(pdk_root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
    for name in ("primitives.v", "sky130_fd_sc_hd.v"):
        if not (folder / name).is_file():
            raise BenchError(f"{folder / name} is missing")
    return folder


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def read_summary(text):
    """Figures and closing count of one testbench run; every one must be there."""
    figures = {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", text, re.MULTILINE)}
    missing = [name for name in FIGURES if name not in figures]
    closing = re.findall(r"^(\d+) passed, (\d+) failed$", text, re.MULTILINE)
    if missing or len(closing) != 1:
        raise BenchError(f"testbench output lacks {', '.join(missing) or 'its closing count'}")
    figures["passed"], figures["failed"] = map(int, closing[0])
    return figures


def simulate(label, sources, work, defines=()):
    executable = work / f"{label}.vvp"
    command = [tool("iverilog"), "-g2012", "-o", str(executable)]
    command += [f"-D{define}" for define in defines] + [str(source) for source in sources]
    compiled = subprocess.run(command, capture_output=True, text=True, timeout=600)
    if compiled.returncode != 0:
        raise BenchError(f"{label}: iverilog failed\n{compiled.stderr[-2000:]}")
    run = subprocess.run([tool("vvp"), "-n", str(executable)], capture_output=True, text=True, timeout=600)
    (work / f"{label}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{label}: vvp exited with {run.returncode}")
    return read_summary(run.stdout)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)
    try:
        if not NETLIST.is_file():
            raise BenchError(f"{NETLIST} is missing; run make logic")
        verilog = kit_verilog()
        runs = {
            "rtl": simulate("rtl", [ROOT / "rtl" / "calibration.sv", TESTBENCH], work),
            "gates": simulate("gates", [verilog / "primitives.v", verilog / "sky130_fd_sc_hd.v", NETLIST, TESTBENCH],
                              work, defines=["GATE_LEVEL", "FUNCTIONAL", "UNIT_DELAY=#1"]),
        }
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    for label, figures in runs.items():
        print(f"# {label}: {figures['passed']} cases passed, {figures['failed']} failed, done at edge {figures['done_edge']}, "
              f"{figures['ab_cases']} class-AB cases")
    # A done edge that differs from the formula, or a class-AB case left out,
    # counts as a failure of its run.
    failures = sum(figures["failures"] + figures["failed"] + int(figures["done_edge"] != DONE_EDGE)
                   + int(figures["ab_cases"] != AB_CASES) for figures in runs.values())
    print(f"failures = {failures}")
    print(f"cases = {min(figures['cases'] for figures in runs.values())}")
    print(f"ab_cases = {min(figures['ab_cases'] for figures in runs.values())}")
    print(f"reset_unknowns = {sum(figures['reset_unknowns'] for figures in runs.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
