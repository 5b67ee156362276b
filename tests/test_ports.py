"""Every instance of a project subcircuit has as many nodes as the subcircuit has ports"""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)(.*)$", re.IGNORECASE)
LEAF = re.compile(r"^\*\*\.subckt\s+(\S+)(.*)$", re.IGNORECASE)
INSTANCE = re.compile(r"^\s*x\S*", re.IGNORECASE)

# Kit cells are defined by the PDK, not by the project
KIT_PREFIX = "sky130_"


def logical_lines(path):
    """The file's lines with continuations joined, each as (line number, text)."""
    joined = []
    for number, line in enumerate(Path(path).read_text(errors="replace").splitlines(), 1):
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], f"{joined[-1][1]} {line[1:]}")
        else:
            joined.append((number, line))
    return joined


def ports(text):
    """Port names of a .subckt line's tail, without its parameters."""
    names = []
    for token in text.split():
        if "=" in token or token.lower() == "params:":
            break
        names.append(token)
    return names


def leaf_ports(folder):
    """{cell: port count} of the xschem netlists, whose .subckt line is commented out."""
    found = {}
    for path in sorted(Path(folder).glob("*.spice")):
        for _, line in logical_lines(path):
            if match := LEAF.match(line):
                found[match.group(1).lower()] = len(ports(match.group(2)))
    return found


def file_ports(paths):
    """{subcircuit: port count} of every .subckt in the files."""
    found = {}
    for path in paths:
        for _, line in logical_lines(path):
            if match := SUBCKT.match(line):
                found[match.group(1).lower()] = len(ports(match.group(2)))
    return found


def instances(path):
    """(line number, instance, subcircuit, node count) of every X line outside .control blocks."""
    found = []
    control = False
    for number, line in logical_lines(path):
        word = line.strip().lower()
        if word.startswith(".control"):
            control = True
        elif word.startswith(".endc"):
            control = False
        if control or not INSTANCE.match(line):
            continue
        tokens = [token for token in line.split() if "=" not in token and token.lower() != "params:"]
        if len(tokens) < 2:
            raise ValueError(f"{path}:{number}: instance without a subcircuit")
        found.append((number, tokens[0], tokens[-1].lower(), len(tokens) - 2))
    return found


def mismatches(paths, known):
    """Instances whose node count differs from their subcircuit's ports, as text."""
    problems = []
    for path in paths:
        for number, name, subcircuit, count in instances(path):
            if subcircuit.startswith(KIT_PREFIX) and subcircuit not in known:
                continue
            if subcircuit not in known:
                problems.append(f"{path.name}:{number}: {name} places {subcircuit}, which is not defined")
            elif known[subcircuit] != count:
                problems.append(f"{path.name}:{number}: {name} gives {count} nodes to {subcircuit}, "
                                f"which has {known[subcircuit]} ports")
    return problems


# The project's hand-written levels and plain decks, with the leaf cells from make netlists
SOURCES = sorted((ROOT / "spice").glob("*.sp")) + sorted((ROOT / "benches").glob("*.sp"))
CELLS = ROOT / "build" / "cells"


def test_leaf_netlists_are_built():
    print("reading the leaf cells in build/cells")
    assert leaf_ports(CELLS), "no leaf netlists in build/cells: run make netlists first"


@pytest.mark.parametrize("path", SOURCES, ids=[path.name for path in SOURCES])
def test_instance_nodes_match_ports(path):
    print(f"checking the instances of {path.name}")
    known = {**leaf_ports(CELLS), **file_ports(SOURCES)}
    assert mismatches([path], known) == []


def test_missing_port_is_found():
    known = file_ports([CASES / "ports_short.sp"])
    assert mismatches([CASES / "ports_short.sp"], known) == [
        "ports_short.sp:13: xdut gives 4 nodes to macro_part, which has 3 ports"]


def test_continued_instance_and_parameters_are_counted():
    path = CASES / "ports_short.sp"
    assert instances(path) == [(9, "xinner", "inner_part", 2), (13, "xdut", "macro_part", 4),
                               (15, "xgate", "sky130_fd_sc_hd__inv_1", 6)]


def test_undefined_subcircuit_is_found():
    assert mismatches([CASES / "ports_short.sp"], {"inner_part": 2}) == [
        "ports_short.sp:13: xdut places macro_part, which is not defined"]


def test_leaf_ports_read_the_commented_subckt_line():
    assert leaf_ports(CASES / "ports_leaf") == {"gate": 5}
