# ===========================================================================
#  test_imports.py        The package's modules import one another without a circle
# ===========================================================================

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "nahwake"


def imports(path, names):
    """The package's modules that one module imports."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.module and node.module.split(".")[0] == "nahwake":
            parts = node.module.split(".")
            found |= {alias.name for alias in node.names} if len(parts) == 1 else {parts[1]}
        elif isinstance(node, ast.Import):
            found |= {alias.name.split(".")[1] for alias in node.names if alias.name.startswith("nahwake.")}
    return found & names


def circle(graph):
    """One circle of the graph as a list of its modules, or None."""
    for start in sorted(graph):
        stack = [(start, [start])]
        while stack:
            node, path = stack.pop()
            for follow in sorted(graph.get(node, ())):
                if follow == start:
                    return path + [start]
                if follow not in path:
                    stack.append((follow, path + [follow]))
    return None


def test_circle_finds_a_loop_and_passes_a_chain():
    assert circle({"a": {"b"}, "b": {"c"}, "c": {"a"}}) == ["a", "b", "c", "a"]
    assert circle({"a": {"b"}, "b": {"c"}, "c": set()}) is None
    assert circle({"b": {"a"}, "a": {"b"}}) == ["a", "b", "a"]


def test_package_has_no_import_circle():
    modules = {path.stem: path for path in PACKAGE.glob("*.py")}
    if len(modules) < 5:
        pytest.fail(f"found only {len(modules)} modules in {PACKAGE}")
    graph = {name: imports(path, set(modules)) for name, path in modules.items()}
    assert "regulator" in graph["transient"] and "transient" not in graph["regulator"]
    assert circle(graph) is None
