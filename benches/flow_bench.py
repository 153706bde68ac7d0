"""Flow bench: the calibration logic from RTL to a routed block in the kit's OpenROAD flow, timed at its slow and fast corners."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "logic" / "flow" / "config.mk"
SDC = ROOT / "logic" / "flow" / "calibration.sdc"
CORES = 2
FLOW_MINUTES = 30

# extraction rules of each timing corner
RULES = {"slow": "max", "fast": "min"}

# One session for each corner, with that corner's Liberty alone, because a
# session with both mixes their clock latencies. The flow's own parasitics are
# nominal, so each corner extracts its own from the routed database.
CORNER_SCRIPT = """
if {[catch {
    read_liberty $liberty
    read_db $odb
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file $rules
    write_spef $spef
    read_spef $spef
    set ::clock_tree_built 1
    read_sdc $sdc
    set_propagated_clock [all_clocks]
    sta::set_recovery_removal_checks_enabled 1
    # A load set after the parasitics is timed wrongly until they are read again.
    read_spef $spef
    report_parasitic_annotation
    report_checks -path_delay max -digits 4
    report_checks -path_delay min -digits 4
    puts "worst_seconds max [sta::worst_slack_cmd max]"
    puts "worst_seconds min [sta::worst_slack_cmd min]"
} message]} {
    puts stderr "corner timing failed: $message"
    exit 1
}
exit 0
"""


class BenchError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not Path(home, "Makefile").is_file():
        raise BenchError("FLOW_HOME is not set to the OpenROAD flow's folder")
    return Path(home)


def kit_file(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    path = Path(root, "sky130A", *parts)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path


def read_worst_slacks(text):
    """Worst setup and hold slack in ns from one corner's timing log, which prints them in seconds."""
    found = {}
    for side, value in re.findall(r"^worst_seconds (max|min) (\S+)\s*$", text, re.MULTILINE):
        if side in found:
            raise BenchError(f"the timing log prints the worst {side} slack twice")
        try:
            seconds = float(value)
        except ValueError:
            raise BenchError(f"the worst {side} slack '{value}' is no number") from None
        # The timer gives a huge slack when no path is constrained.
        if not abs(seconds) < 1e-3:
            raise BenchError(f"the worst {side} slack is {value} s, so no path was timed")
        found[side] = seconds * 1e9
    missing = [side for side in ("max", "min") if side not in found]
    if missing:
        raise BenchError(f"the timing log lacks the worst {' and '.join(missing)} slack")
    return found["max"], found["min"]


def worst_over_corners(slacks):
    """The least setup and the least hold slack over {corner: (setup, hold)}."""
    if not slacks:
        raise BenchError("no corner was timed")
    return min(setup for setup, _ in slacks.values()), min(hold for _, hold in slacks.values())


def read_route_violations(log, report):
    """Violations left by the detailed router: its last count, checked against the entries of its report."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", log, re.MULTILINE)
    if not counts:
        raise BenchError("the routing log has no violation count")
    count = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    if listed != count:
        raise BenchError(f"the router counts {count} violations and its report lists {listed}")
    return count


def flow_variable(home, work, name):
    command = [tool("make"), "-s", "-C", str(home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work / 'orfs'}", f"print-{name}"]
    done = subprocess.run(command,
                          capture_output=True, text=True, timeout=120)
    match = re.search(rf"^{name}: (.+)$", done.stdout, re.MULTILINE)
    if done.returncode != 0 or not match:
        raise BenchError(f"the flow configuration gives no {name}\n{done.stderr[-1000:]}")
    return match[1].split()


def run_flow(home, work):
    orfs = work / "orfs"
    shutil.rmtree(orfs, ignore_errors=True)
    folders = {"WORK_HOME": orfs, "RESULTS_DIR": orfs / "results", "LOG_DIR": orfs / "logs",
               "REPORTS_DIR": orfs / "reports", "OBJECTS_DIR": orfs / "objects"}
    command = [tool("make"), "-C", str(home), f"DESIGN_CONFIG={CONFIG}", f"NUM_CORES={CORES}"]
    command += [f"{name}={folder}" for name, folder in folders.items()] + ["finish"]
    # abc hangs on a long TMPDIR.
    environment = dict(os.environ, TMPDIR="/tmp")
    with open(work / "flow.log", "w") as log:
        try:
            done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment,
                                  timeout=FLOW_MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise BenchError(f"the flow ran past {FLOW_MINUTES} minutes; see {work / 'flow.log'}") from None
    if done.returncode != 0:
        raise BenchError(f"the flow failed with {done.returncode}; see {work / 'flow.log'}")
    return folders


def results(folders):
    paths = {"odb": folders["RESULTS_DIR"] / "6_final.odb", "gds": folders["RESULTS_DIR"] / "6_final.gds",
             "route_log": folders["LOG_DIR"] / "5_2_route.log", "route_report": folders["REPORTS_DIR"] / "5_route_drc.rpt"}
    for path in paths.values():
        if not path.is_file():
            raise BenchError(f"the flow left no {path}")
    return paths


def time_corner(corner, liberty, odb, work):
    files = {"liberty": liberty, "odb": odb, "sdc": SDC, "spef": work / f"{corner}.spef",
             "rules": kit_file("libs.tech", "openlane", f"rules.openrcx.sky130A.{RULES[corner]}.calibre")}
    settings = "".join(f"set {name} {{{path}}}\n" for name, path in files.items())
    (work / f"{corner}.tcl").write_text(settings + CORNER_SCRIPT)
    try:
        done = subprocess.run([tool("openroad"), "-no_init", "-no_splash", "-threads", "1", "-exit", f"{corner}.tcl"],
                              cwd=work, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise BenchError(f"timing at the {corner} corner ran past 10 minutes") from None
    (work / f"{corner}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"timing at the {corner} corner failed; see {work / f'{corner}.log'}")
    return read_worst_slacks(done.stdout)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    work.mkdir(parents=True, exist_ok=True)
    try:
        for name in ("yosys", "openroad", "klayout"):
            tool(name)
        home = flow_home()
        corners = flow_variable(home, work, "CORNERS")
        if sorted(corners) != sorted(RULES):
            raise BenchError(f"the flow's corners are {' '.join(corners)}, not slow and fast")
        libraries = {corner: flow_variable(home, work, f"{corner.upper()}_LIB_FILES") for corner in corners}
        if any(len(files) != 1 for files in libraries.values()):
            raise BenchError("each corner needs exactly one Liberty file")

        paths = results(run_flow(home, work))
        slacks = {corner: time_corner(corner, files[0], paths["odb"], work) for corner, files in libraries.items()}
        setup, hold = worst_over_corners(slacks)
        violations = read_route_violations(paths["route_log"].read_text(), paths["route_report"].read_text())
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        return 1

    for corner, (corner_setup, corner_hold) in slacks.items():
        print(f"# {corner} ({Path(libraries[corner][0]).stem}): setup {corner_setup:.4f} ns, hold {corner_hold:.4f} ns")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
