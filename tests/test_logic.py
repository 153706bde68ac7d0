"""Calibration logic: RTL and gate-level testbench, synthesis and SPICE conversion."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "verilog_to_spice"
BUILD = ROOT / "build" / "logic"
CONVERTER = ROOT / "scripts" / "verilog_to_spice.py"
# defaults of rtl/calibration.sv, which the gate netlist is built with
W, S, N = 144, 32, 4
DONE_EDGE = W + 6 * N + 5 * S + 2
PINS = "vdd vss clk rst_n cmp ab code5 code4 code3 code2 code1 code0 step cal_en done ab_en"
SUBCKT_LINE = f".subckt calibration {PINS}"
# 64 targets, 5 interrupted searches and 4 searches with ab raised before done
CASES_PASSED = 73


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def kit_path(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    path = Path(root, "sky130A", "libs.ref", "sky130_fd_sc_hd", *parts)
    if not path.exists():
        pytest.fail(f"{path} is missing")
    return path


def run(command, **options):
    return subprocess.run([str(part) for part in command], cwd=ROOT, capture_output=True, text=True,
                          timeout=600, **options)


def read_summary(output):
    """Figures and the closing count of the testbench, which must all be there."""
    figures = dict(re.findall(r"^(\w+) = (\d+)$", output, re.MULTILINE))
    closing = re.findall(r"^(\d+) passed, (\d+) failed$", output, re.MULTILINE)
    assert closing, f"testbench printed no closing count:\n{output[-2000:]}"
    for name in ("cases", "ab_cases", "failures", "reset_unknowns", "done_edge"):
        assert name in figures, f"testbench printed no {name}"
    passed, failed = map(int, closing[-1])
    return {name: int(value) for name, value in figures.items()}, passed, failed


def run_testbench(sources, executable, defines=(), parameters=()):
    BUILD.mkdir(parents=True, exist_ok=True)
    command = [tool("iverilog"), "-g2012", "-o", executable]
    command += [f"-D{define}" for define in defines]
    command += [f"-Pcalibration_tb.{name}={value}" for name, value in parameters]
    compiled = run(command + list(sources))
    assert compiled.returncode == 0, compiled.stderr
    simulated = run([tool("vvp"), "-n", executable])
    assert simulated.returncode == 0, simulated.stderr
    return read_summary(simulated.stdout)


# RTL

@pytest.mark.parametrize("w, s, n", [(W, S, N), (32, 32, 4), (8, 5, 2)])
def test_rtl_testbench(w, s, n):
    figures, passed, failed = run_testbench(
        [ROOT / "rtl" / "calibration.sv", ROOT / "tb" / "calibration_tb.sv"],
        BUILD / f"calibration_tb_{w}_{s}_{n}.vvp",
        parameters=[("W", w), ("S", s), ("N", n)])

    assert failed == 0 and figures["failures"] == 0
    assert figures["reset_unknowns"] == 0
    assert figures["cases"] == 64
    assert figures["ab_cases"] == 4
    assert passed == CASES_PASSED
    assert figures["done_edge"] == w + 6 * n + 5 * s + 2
    if (w, s, n) == (W, S, N):
        assert figures["done_edge"] == 330
    if (w, s, n) == (32, 32, 4):
        assert figures["done_edge"] == 218


def test_done_edge_is_observed_not_the_testbench_constant():
    # The design keeps its defaults here while the testbench expects W = 130,
    # so done still rises at edge 330 and every complete search fails.
    figures, passed, failed = run_testbench(
        [ROOT / "rtl" / "calibration.sv", ROOT / "tb" / "calibration_tb.sv"],
        BUILD / "calibration_tb_unmatched.vvp",
        defines=["GATE_LEVEL"], parameters=[("W", 130)])

    assert figures["done_edge"] == 330
    assert failed > 0 and figures["failures"] > 0


# synthesis

@pytest.fixture(scope="module")
def gate_netlist():
    environment = dict(os.environ, TMPDIR="/tmp")
    result = run([tool("yosys"), "-q", "-c", ROOT / "logic" / "synth.tcl"], env=environment)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    netlist = BUILD / "calibration.v"
    assert netlist.exists()
    return netlist


def test_gate_level_testbench(gate_netlist):
    verilog = kit_path("verilog")
    figures, passed, failed = run_testbench(
        [verilog / "primitives.v", verilog / "sky130_fd_sc_hd.v", gate_netlist, ROOT / "tb" / "calibration_tb.sv"],
        BUILD / "calibration_gate_tb.vvp",
        defines=["GATE_LEVEL", "FUNCTIONAL", "UNIT_DELAY=#1"])

    assert failed == 0 and figures["failures"] == 0
    assert figures["reset_unknowns"] == 0
    assert figures["ab_cases"] == 4
    assert passed == CASES_PASSED
    assert figures["done_edge"] == DONE_EDGE == 330


def test_gate_netlist_uses_kit_cells_only(gate_netlist):
    cells = set(re.findall(r"^\s*(\S+)\s+\S+\s*\($", gate_netlist.read_text(), re.MULTILINE))
    assert cells
    assert all(cell.startswith("sky130_fd_sc_hd__") for cell in cells), cells
    assert not any(cell.startswith("sky130_fd_sc_hd__lpflow") for cell in cells)


def test_gate_netlist_converts(gate_netlist):
    output = BUILD / "calibration.spice"
    result = run([sys.executable, CONVERTER, gate_netlist, "-o", output])
    assert result.returncode == 0, result.stderr

    lines = output.read_text().splitlines()
    assert lines[0].startswith("* Generated by scripts/verilog_to_spice.py")
    assert lines[1] == SUBCKT_LINE
    assert lines[-1] == ".ends calibration"

    sys.path.insert(0, str(CONVERTER.parent))
    from verilog_to_spice import read_cell_ports
    kit = read_cell_ports(kit_path("spice", "sky130_fd_sc_hd.spice"))
    instances = lines[2:-1]
    instance_count = len(re.findall(r"^\s*sky130_fd_sc_hd__\S+\s+\S+\s*\($", gate_netlist.read_text(), re.MULTILINE))
    assert len(instances) == instance_count
    for line in instances:
        fields = line.split()
        assert fields[0].startswith("X")
        assert len(fields) - 2 == len(kit[fields[-1]]), line


def spice_statements(path):
    """Statements of a SPICE file with continuation lines joined and comments dropped."""
    statements = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            statements.append(line)
    return statements


def port_bits(module, direction):
    bits = []
    for port in module.port_order:
        if module.directions[port] != direction:
            continue
        width = module.ranges[port]
        if width is None:
            bits.append(port)
        else:
            msb, lsb = width
            step = -1 if msb >= lsb else 1
            bits.extend(f"{port}{bit}" for bit in range(msb, lsb + step, step))
    return bits


def test_cosim_follows_the_gate_netlist(gate_netlist):
    sys.path.insert(0, str(CONVERTER.parent))
    from verilog_to_spice import Parser, tokenize
    module, = Parser(tokenize(gate_netlist.read_text())).modules()
    inputs, outputs = port_bits(module, "input"), port_bits(module, "output")
    assert inputs == ["clk", "rst_n", "cmp", "ab"]
    assert outputs[-2:] == ["done", "ab_en"]

    statements = {line.split()[0]: line for line in spice_statements(ROOT / "logic" / "calibration_cosim.spice")}
    assert statements[".subckt"] == f".subckt calibration_cosim {PINS}"

    def vectors(name):
        return [vector.split() for vector in re.findall(r"\[([^]]*)\]", statements[name])]

    # d_cosim takes its inputs and its outputs in the order of the module's ports.
    assert vectors("alogic") == [[f"{pin}_digital" for pin in inputs], [f"{pin}_digital" for pin in outputs]]
    assert vectors("aadc") == [[f"{pin}_buffered" for pin in inputs], [f"{pin}_digital" for pin in inputs]]
    assert vectors("adac") == [[f"{pin}_digital" for pin in outputs], [f"{pin}_bridge" for pin in outputs]]

    buffers = {line.split()[1]: line.split()[-2] for name, line in statements.items() if name.startswith("x")}
    assert all(buffers[pin] == f"{pin}_buffered" for pin in inputs)
    assert all(buffers[f"{pin}_bridge"] == pin for pin in outputs)


def test_kit_cell_deck_follows_the_pins():
    instances = [line.split() for line in spice_statements(ROOT / "benches" / "logic_spice.sp")
                 if line.split()[-1] == "calibration"]
    assert len(instances) == 1
    assert instances[0][1:-1] == PINS.replace("vss", "0").split()


# converter on hand-written cases

def convert(netlist, output):
    return run([sys.executable, CONVERTER, netlist, "-o", output])


def test_converter_small_netlist(tmp_path):
    output = tmp_path / "small.spice"
    result = convert(CASES / "small.v", output)
    assert result.returncode == 0, result.stderr

    lines = output.read_text().splitlines()
    assert lines == (CASES / "small.spice").read_text().splitlines()

    # The netlist lists Y before A, and the kit's subcircuit puts A first and Y last.
    assert "X_1_ data1 vss vss vdd vdd n_0_ sky130_fd_sc_hd__inv_1" in lines
    # dfrtp_1 is connected Q, RESET_B, D, CLK and the kit wants CLK D RESET_B and Q last.
    assert "Xu_count_flop clk n_0_ reset_n vss vss vdd vdd u_count_q sky130_fd_sc_hd__dfrtp_1" in lines


@pytest.mark.parametrize("case, message", [
    ("garbled.v", "unparsed statement"),
    ("truncated.v", "unexpected end of file"),
    ("unknown_cell.v", "unknown cell sky130_fd_sc_hd__inverter_1"),
    ("missing_pin.v", "missing pin B"),
    ("shorted_ports.v", "port y is joined to a"),
    ("no_such_netlist.v", "No such file"),
])
def test_converter_rejects(tmp_path, case, message):
    output = tmp_path / "out.spice"
    result = convert(CASES / case, output)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


# logic bench

@pytest.fixture
def logic_bench(tmp_path, monkeypatch):
    sys.path.insert(0, str(ROOT / "benches"))
    import logic_bench
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return logic_bench


def test_logic_bench_counts_a_wrong_done_edge(logic_bench, monkeypatch, capsys):
    if not logic_bench.NETLIST.is_file():
        pytest.fail(f"{logic_bench.NETLIST} is missing; run make logic")
    summary = logic_bench.read_summary

    assert logic_bench.main() == 0
    assert "failures = 0" in capsys.readouterr().out.splitlines()

    monkeypatch.setattr(logic_bench, "read_summary", lambda text: dict(summary(text), done_edge=331))
    assert logic_bench.main() == 0
    assert "failures = 2" in capsys.readouterr().out.splitlines()


def test_logic_bench_counts_a_missing_class_ab_case(logic_bench, monkeypatch, capsys):
    if not logic_bench.NETLIST.is_file():
        pytest.fail(f"{logic_bench.NETLIST} is missing; run make logic")
    summary = logic_bench.read_summary

    # the RTL run short of one case, and the gate run with one too many
    counts = iter([3, 5])
    monkeypatch.setattr(logic_bench, "read_summary", lambda text: dict(summary(text), ab_cases=next(counts)))
    assert logic_bench.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert "failures = 2" in lines
    assert "ab_cases = 3" in lines


def test_logic_bench_without_its_netlist_fails(logic_bench, monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(logic_bench, "NETLIST", tmp_path / "calibration.v")
    assert logic_bench.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "calibration.v is missing" in captured.err


def test_logic_bench_with_a_garbled_netlist_fails(logic_bench, monkeypatch, tmp_path, capsys):
    garbled = tmp_path / "calibration.v"
    garbled.write_text("module calibration (clk, rst_n;\n  sky130_fd_sc_hd__inv_1 _1_ (.A(clk)\n")
    monkeypatch.setattr(logic_bench, "NETLIST", garbled)
    assert logic_bench.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "gates: iverilog failed" in captured.err


def test_logic_bench_without_the_kit_fails(logic_bench, monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(logic_bench, "NETLIST", CASES / "small.v")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert logic_bench.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "PDK_ROOT is not set" in captured.err


TRANSCRIPT = "done_edge = 330\ncases = 64\nab_cases = 4\nfailures = 0\nreset_unknowns = 0\n73 passed, 0 failed\n"


def test_logic_bench_reads_a_whole_transcript(logic_bench):
    figures = logic_bench.read_summary(TRANSCRIPT)
    assert figures == {"done_edge": 330, "cases": 64, "ab_cases": 4, "failures": 0, "reset_unknowns": 0,
                       "passed": 73, "failed": 0}


@pytest.mark.parametrize("transcript", [
    "",
    TRANSCRIPT.replace("done_edge = 330\n", ""),
    TRANSCRIPT.replace("done_edge = 330", "done_edge = -1"),
    TRANSCRIPT.replace("failures = 0", "failures = x"),
    TRANSCRIPT.replace("ab_cases = 4\n", ""),
    TRANSCRIPT.replace("73 passed, 0 failed\n", ""),
    TRANSCRIPT + "73 passed, 0 failed\n",
    "FAIL at 0 ns: \x00\x7f garbled\n",
])
def test_logic_bench_rejects_a_short_or_garbled_transcript(logic_bench, transcript):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_summary(transcript)
