#!/usr/bin/env python3
"""Junction leakage into the core's capacitor nodes at 70 C, summed over every junction on each node."""

import os
import pathlib
import re
import subprocess
import sys

NODES = ["x1", "x2"]
PORTS = ["vdd", "vss", "in", "out", "b1", "b2", "x1", "x2", "vcas", "pcas"]
MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8\w*")
DIODE = "sky130_fd_pr__diode_pw2nd_05v5"
CAPACITORS = {"sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2"}

# well junctions of lpf2_core_placed, anode then cathode
WELLS = {"dwell1": ("x1", "vdd"), "dwell2": ("x2", "vdd")}

FIGURE = re.compile(r"^(leak_\w+)\s*=\s*(\S+)")


class LeakageError(Exception):
    pass


def read_core(path):
    """The devices of subcircuit lpf2_core: name, nodes mapped to port names, model."""
    if not path.is_file():
        raise LeakageError(f"{path}: missing")
    lines, inside, ports = [], False, None
    for raw in path.read_text(errors="replace").splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
            continue
        lines.append(line)
    devices, ended = [], False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == "lpf2_core":
            inside, ports = True, words[2:]
            continue
        if inside and words[0].lower() == ".ends":
            inside, ended = False, True
            continue
        if not inside or not words[0].lower().startswith("x"):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes[-1] if nodes else ""
        if not (MOS.fullmatch(model) or model == DIODE or model in CAPACITORS):
            raise LeakageError(f"{path}: {words[0]} has no device model the bench knows: {line}")
        devices.append((words[0].lower(), nodes[:-1], model))
    if ports != PORTS:
        raise LeakageError(f"{path}: no subcircuit lpf2_core with ports {' '.join(PORTS)}")
    if not ended:
        raise LeakageError(f"{path}: lpf2_core has no .ends")
    if not devices:
        raise LeakageError(f"{path}: lpf2_core has no devices")
    return devices


def junction_terms(devices, node):
    """Probe expressions whose sum is the junction current flowing into node."""
    terms = []
    for name, nodes, model in devices:
        if MOS.fullmatch(model):
            if len(nodes) != 4:
                raise LeakageError(f"{name}: a MOS needs four nodes")
            drain, _, source, bulk = nodes
            probe = f"@m.xdut.xcore.{name}.m{model}"
            for terminal, current in ((drain, "ibd"), (source, "ibs")):
                if bulk == node and terminal != node:
                    terms.append(f"-{probe}[{current}]")
                elif bulk != node and terminal == node:
                    terms.append(f"+{probe}[{current}]")
        elif model == DIODE:
            if len(nodes) != 2:
                raise LeakageError(f"{name}: a diode needs two nodes")
            anode, cathode = nodes
            probe = f"@d.xdut.xcore.{name}.d{model}[id]"
            if cathode == node:
                terms.append(f"+{probe}")
            elif anode == node:
                terms.append(f"-{probe}")
    for name, (anode, cathode) in WELLS.items():
        if anode == node:
            terms.append(f"-@d.xdut.xwells.{name}[id]")
    return terms


def deck(header, netlist, root, devices):
    lines = [
        "lpf2_core: junction leakage into x1 and x2 at 70 C",
        f".include {header}",
        f".include {netlist}",
        f".include {root}/circuits/lpf2_core_placed.spice",
        "vsupply vdd 0 {vdd}",
        "ib1 vdd b1 5.2n",
        "ib2 vdd b2 10.4n",
        "ix1 x1 0 10.4n",
        "ix2 x2 0 20.8n",
        "icas vdd vcas 10n",
        "xpcas_diode pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 as=0.29 ad=0.29 ps=2.58 pd=2.58",
        "ipcas pcas 0 2.5n",
        "iin 0 in 10n",
        "rsource in 0 10g",
        "vload out 0 0.8",
        "xdut vdd 0 in out b1 b2 x1 x2 vcas pcas lpf2_core_placed",
        ".control",
        "set num_threads=1",
        "option temp=70",
        "op",
    ]
    for node in NODES:
        terms = junction_terms(devices, node)
        lines.append(f"let leak_{node}_pa = 0")
        for term in terms:
            lines.append(f"let leak_{node}_pa = leak_{node}_pa {term[0]} 1e12*{term[1:]}")
        lines.append(f"print leak_{node}_pa")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_leakage(output):
    """The leak_ figures that ngspice printed, each node once."""
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise LeakageError(f"unreadable figure: {line.strip()}") from None
    missing = [node for node in NODES if f"leak_{node}_pa" not in figures]
    if missing:
        raise LeakageError(f"ngspice printed no leakage for {', '.join(missing)}")
    return [figures[f"leak_{node}_pa"] for node in NODES]


def worst(values):
    return max(values, key=abs)


def main():
    try:
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError as name:
        sys.exit(f"core_leakage: {name} is not set")
    root = pathlib.Path(__file__).resolve().parent.parent
    try:
        devices = read_core(netlist)
        path = folder / "core_leakage.sp"
        path.write_text(deck(header, netlist, root, devices))
        run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                             cwd=folder, timeout=600)
        (folder / "core_leakage.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0 or "error" in run.stdout.lower():
            raise LeakageError(f"ngspice failed, see {folder / 'core_leakage.log'}")
        values = read_leakage(run.stdout)
    except (LeakageError, subprocess.TimeoutExpired) as error:
        sys.exit(f"core_leakage: {error}")
    for node, value in zip(NODES, values):
        print(f"leak_{node}_pa = {value:.4g}")
    print(f"leak_x_worst_pa = {abs(worst(values)):.4g}")


if __name__ == "__main__":
    main()
