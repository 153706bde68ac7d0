import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import core_leakage
from core_leakage import LeakageError

CASES = ROOT / "tests" / "cases" / "core_leakage"
NFET = "msky130_fd_pr__nfet_01v8"


def test_reads_devices_and_continuation_lines():
    devices = core_leakage.read_core(CASES / "small.spice")
    names = [name for name, _, _ in devices]
    assert names == ["x0", "x1", "x14", "x22", "x56", "x80"]
    assert devices[2] == ("x14", ["b1", "b1", "x1", "x1"], "sky130_fd_pr__nfet_01v8")


def test_terms_of_x1_with_their_signs():
    terms = core_leakage.junction_terms(core_leakage.read_core(CASES / "small.spice"), "x1")
    assert terms == [
        f"-@m.xdut.xcore.x1.{NFET}[ibs]",
        f"-@m.xdut.xcore.x14.{NFET}[ibd]",
        "+@d.xdut.xcore.x56.dsky130_fd_pr__diode_pw2nd_05v5[id]",
        "-@d.xdut.xwells.dwell1[id]",
    ]


def test_terms_of_x2_count_a_drain_on_the_node_with_another_bulk():
    terms = core_leakage.junction_terms(core_leakage.read_core(CASES / "small.spice"), "x2")
    assert terms == [f"+@m.xdut.xcore.x22.{NFET}[ibd]", "-@d.xdut.xwells.dwell2[id]"]


def test_deck_sums_every_term_and_prints_both_nodes():
    devices = core_leakage.read_core(CASES / "small.spice")
    text = core_leakage.deck("header.spice", "cells.spice", ROOT, devices)
    assert text.count("let leak_x1_pa = leak_x1_pa") == 4
    assert text.count("let leak_x2_pa = leak_x2_pa") == 2
    assert "print leak_x1_pa" in text and "print leak_x2_pa" in text
    assert "option temp=70" in text


def test_worst_by_magnitude_in_both_orders():
    assert core_leakage.worst([1.0, -5.0]) == -5.0
    assert core_leakage.worst([-5.0, 1.0]) == -5.0
    assert core_leakage.worst([3.0, 2.0]) == 3.0
    assert core_leakage.worst([2.0, 3.0]) == 3.0


def test_reads_printed_figures():
    output = "Note: no compatibility mode\nleak_x1_pa = 1.250000e+00\nleak_x2_pa = -3.500000e+00\n"
    assert core_leakage.read_leakage(output) == [1.25, -3.5]


@pytest.mark.parametrize("output", [
    "leak_x1_pa = 1.0\n",
    "leak_x1_pa = 1.0\nleak_x2_pa = nope\n",
    "",
])
def test_missing_or_garbled_figures_fail(output):
    with pytest.raises(LeakageError):
        core_leakage.read_leakage(output)


@pytest.mark.parametrize("name", ["garbled.spice", "wrong_ports.spice", "absent.spice"])
def test_bad_netlists_fail(name):
    with pytest.raises(LeakageError):
        core_leakage.read_core(CASES / name)


def test_command_without_its_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "core_leakage.py")],
                         capture_output=True, text=True, env=environment, cwd=tmp_path)
    assert run.returncode != 0
    assert "leak_" not in run.stdout
