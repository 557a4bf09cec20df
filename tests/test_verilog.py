# ============================================================================
# test_verilog.py   Verilog black boxes of the macro and pad cell
# ============================================================================

from dataclasses import dataclass
from pathlib import Path

import pytest

try:
    from pyslang import DiagnosticEngine, ast, syntax
    PYSLANG_ERROR = None
except ImportError as error:
    PYSLANG_ERROR = str(error)

ROOT = Path(__file__).resolve().parent.parent

# ports in the order of each SPICE subcircuit
BLACK_BOXES = {
    "gintrig":     [("VDD", "inout"), ("VSS", "inout")],
    "gintrig_pad": [("PAD", "inout"), ("VDD", "inout"), ("VSS", "inout")],
}
CELLS = list(BLACK_BOXES)


def source(cell):
    return ROOT / "cells" / f"{cell}.v"

# ----------------------------------------------------------------------------
# Reading a Verilog file
# ----------------------------------------------------------------------------


class ParseError(Exception):
    pass


@dataclass
class Interface:
    modules: list
    ports: list
    contents: list


def compile_file(path):
    if PYSLANG_ERROR is not None:
        pytest.fail(f"pyslang cannot be imported ({PYSLANG_ERROR}); .ci/run "
                    "installs it with python3 -m pip install pyslang")
    if not path.is_file():
        raise ParseError(f"{path} is missing")

    tree = syntax.SyntaxTree.fromFile(str(path))
    compilation = ast.Compilation()
    compilation.addSyntaxTree(tree)
    diagnostics = compilation.getAllDiagnostics()
    if any(diagnostic.isError() for diagnostic in diagnostics):
        report = DiagnosticEngine.reportAll(compilation.sourceManager, diagnostics)
        raise ParseError(f"{path} does not parse\n{report}")
    return compilation


def port_entry(port):
    direction = getattr(port, "direction", None)
    return (port.name, direction.name.lower() if direction is not None else port.kind.name)


def interface(path, name="gintrig"):
    compilation = compile_file(path)
    modules = sorted(definition.name for definition in compilation.getDefinitions())
    bodies = {instance.name: instance.body
              for instance in compilation.getRoot().topInstances}
    if name not in bodies:
        return Interface(modules, None, None)

    body = bodies[name]
    ports = [port_entry(port) for port in body.portList]

    # each port brings its own implicit net, which is not contents
    names = {port.name for port in body.portList}
    contents = [f"{member.kind.name} {member.name}".strip() for member in body
                if member.kind.name not in ("Port", "Net") or member.name not in names]
    return Interface(modules, ports, contents)


def problems(path, cell):
    found = interface(path, cell)
    expected = BLACK_BOXES[cell]
    issues = []
    if found.modules != [cell]:
        issues.append(f"modules {found.modules}, expected {cell} alone")
    if found.ports != expected:
        issues.append(f"ports {found.ports}, expected {expected}")
    if found.contents:
        issues.append(f"contents {found.contents}, expected none in a black box")
    return issues


def variant(tmp_path, cell, old, new):
    original = source(cell)
    text = original.read_text()
    assert text.count(old) == 1, f"{original} must hold {old!r} exactly once"
    path = tmp_path / original.name
    path.write_text(text.replace(old, new))
    return path

# ----------------------------------------------------------------------------
# The committed black box
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("cell", CELLS)
def test_black_box(cell):
    assert problems(source(cell), cell) == []

# ----------------------------------------------------------------------------
# Copies that the check must reject
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("old, new", [
    ("inout VSS", "inout VSS,\n    input EN"),
    ("inout VSS", "output VSS"),
    ("inout VDD,\n", ""),
    ("inout VDD,\n    inout VSS", "inout VSS,\n    inout VDD"),
    ("module gintrig", "module gintrig_core"),
    ("endmodule", "assign VSS = VDD;\nendmodule"),
    ("endmodule", "endmodule\n\nmodule gintrig_spare;\nendmodule"),
], ids=["extra-port", "output", "missing-port", "swapped", "renamed", "logic", "second-module"])
def test_wrong_interface(tmp_path, cell, old, new):
    assert problems(variant(tmp_path, cell, old, new), cell) != []


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("old, new", [
    (");", ""),
    ("endmodule", ""),
], ids=["port-list-open", "no-endmodule"])
def test_garbled_copy(tmp_path, cell, old, new):
    with pytest.raises(ParseError):
        interface(variant(tmp_path, cell, old, new), cell)


@pytest.mark.parametrize("cell", CELLS)
def test_missing_file(tmp_path, cell):
    with pytest.raises(ParseError):
        interface(tmp_path / f"{cell}.v", cell)
