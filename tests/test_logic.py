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
SUBCKT_LINE = ".subckt calibration vdd vss clk rst_n cmp code5 code4 code3 code2 code1 code0 step cal_en done"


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
    for name in ("cases", "failures", "reset_unknowns", "done_edge"):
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
    assert passed == 69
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
    assert passed == 69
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


TRANSCRIPT = "done_edge = 330\ncases = 64\nfailures = 0\nreset_unknowns = 0\n69 passed, 0 failed\n"


def test_logic_bench_reads_a_whole_transcript(logic_bench):
    figures = logic_bench.read_summary(TRANSCRIPT)
    assert figures == {"done_edge": 330, "cases": 64, "failures": 0, "reset_unknowns": 0,
                       "passed": 69, "failed": 0}


@pytest.mark.parametrize("transcript", [
    "",
    TRANSCRIPT.replace("done_edge = 330\n", ""),
    TRANSCRIPT.replace("done_edge = 330", "done_edge = -1"),
    TRANSCRIPT.replace("failures = 0", "failures = x"),
    TRANSCRIPT.replace("69 passed, 0 failed\n", ""),
    TRANSCRIPT + "69 passed, 0 failed\n",
    "FAIL at 0 ns: \x00\x7f garbled\n",
])
def test_logic_bench_rejects_a_short_or_garbled_transcript(logic_bench, transcript):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_summary(transcript)
