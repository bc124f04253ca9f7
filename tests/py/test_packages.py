import ast
from collections import namedtuple
from pathlib import Path

import pytest

from char_support import CASES, ROOT, fails as failing

PROJECT = ("char", "compare")

Edge = namedtuple("Edge", "source target names place")


class PackageError(Exception):
    pass


def fails(call, *words):
    return failing(call, *words, error=PackageError)


# READER
def module_of(folder, path, package):
    parts = [package, *path.relative_to(folder).with_suffix("").parts]
    if parts[-1] == "__init__":
        return parts[:-1], parts[:-1]
    return parts, parts[:-1]


def targets_of(node, home, package, place):
    if node.level:
        if node.level > len(home):
            raise PackageError(f"{place}: relative import above the package {package}")
        base = home[:len(home) - node.level + 1]
    else:
        base = []
    target = base + (node.module.split(".") if node.module else [])
    names = tuple(alias.name for alias in node.names)
    # A bare package may hand out its modules by name, so each name is its own edge
    if node.module is None or (node.level == 0 and len(target) == 1):
        return [(".".join(target + [name]), (name,)) for name in names]
    return [(".".join(target), names)]


def edges_of(folder, package=None):
    folder = Path(folder)
    package = package or folder.name
    if not folder.is_dir():
        raise PackageError(f"{folder}: no package folder")
    paths = sorted(folder.rglob("*.py"))
    if not paths:
        raise PackageError(f"{folder}: no .py file in the package folder")
    projects = {*PROJECT, package}
    edges = []
    for path in paths:
        module, home = module_of(folder, path, package)
        source = ".".join(module)
        try:
            tree = ast.parse(path.read_text(encoding="utf-8"), filename=str(path))
        except (SyntaxError, ValueError) as error:
            raise PackageError(f"{path}: does not parse: {error}") from error
        for node in ast.walk(tree):
            place = f"{path}:{getattr(node, 'lineno', 0)}"
            if isinstance(node, ast.Import):
                edges += [Edge(source, alias.name, (), place) for alias in node.names
                          if alias.name.split(".")[0] in projects]
            elif isinstance(node, ast.ImportFrom):
                edges += [Edge(source, target, names, place)
                          for target, names in targets_of(node, home, package, place)
                          if target.split(".")[0] in projects]
    return edges


# RULES
def top(module):
    return module.split(".")[0]


def cycle_in(edges):
    graph = {}
    for edge in edges:
        graph.setdefault(edge.source, set()).add(edge.target)
        graph.setdefault(edge.target, set())
    done, path = set(), []

    def visit(module):
        if module in path:
            return path[path.index(module):] + [module]
        if module in done:
            return None
        path.append(module)
        for target in sorted(graph[module]):
            found = visit(target)
            if found:
                return found
        path.pop()
        done.add(module)
        return None

    for module in sorted(graph):
        found = visit(module)
        if found:
            return found
    return None


def crossing(edges, source, target):
    return [edge for edge in edges if top(edge.source) == source and top(edge.target) == target]


def private(edges, source, target):
    return [f"{edge.place}: {name}" for edge in crossing(edges, source, target)
            for name in edge.names if name.startswith("_")]


def places(edges):
    return "; ".join(f"{edge.place}: {edge.target}" for edge in edges)


# REAL TREE
@pytest.fixture(scope="module")
def tree():
    return edges_of(ROOT / "char") + edges_of(ROOT / "compare")


def test_tree_has_no_cycle(tree):
    assert tree, "the reader found no import between the project's modules"
    cycle = cycle_in(tree)
    assert cycle is None, " -> ".join(cycle)


def test_char_imports_nothing_of_compare(tree):
    found = crossing(tree, "char", "compare")
    assert not found, places(found)


def test_compare_imports_public_names_of_char(tree):
    assert crossing(tree, "compare", "char"), "the reader found no import of char in compare"
    found = private(tree, "compare", "char")
    assert not found, "; ".join(found)


def test_errors_imports_nothing_of_char(tree):
    assert (ROOT / "char" / "errors.py").is_file()
    found = [edge for edge in tree if edge.source == "char.errors" and top(edge.target) == "char"]
    assert not found, places(found)


# CASES
def test_reader_keeps_names_and_drops_stdlib():
    found = {(edge.source, edge.target, edge.names) for edge in edges_of(CASES / "imports_chain")}
    assert found == {
        ("imports_chain.a", "imports_chain.b", ("b",)),
        ("imports_chain.a", "imports_chain.c", ("c",)),
        ("imports_chain.b", "imports_chain.c", ("name",)),
    }


@pytest.mark.parametrize("case, members", [
    ("imports_circle", {"a", "b"}),
    ("imports_circle_behind", {"b", "c"}),
    ("imports_three", {"a", "b", "c"}),
    ("imports_self", {"a"}),
])
def test_circle_found(case, members):
    edges = edges_of(CASES / case)
    for order in (edges, edges[::-1]):
        cycle = cycle_in(order)
        assert cycle and cycle[0] == cycle[-1], f"{case}: no circle found in {places(order)}"
        assert set(cycle) == {f"{case}.{member}" for member in members}, " -> ".join(cycle)


def test_chain_has_no_circle():
    edges = edges_of(CASES / "imports_chain")
    assert len(edges) == 3
    assert cycle_in(edges) is None


def test_syntax_error_names_file():
    fails(lambda: edges_of(CASES / "imports_syntax"), str(CASES / "imports_syntax" / "b.py"), "does not parse")


def test_missing_folder_fails():
    folder = CASES / "imports_missing"
    assert not folder.exists()
    fails(lambda: edges_of(folder), str(folder), "no package folder")


def test_folder_without_python_fails(tmp_path):
    (tmp_path / "notes.txt").write_text("no module here\n")
    fails(lambda: edges_of(tmp_path), str(tmp_path), "no .py file")


def test_private_name_of_char_flagged():
    edges = edges_of(CASES / "imports_private", package="compare")
    found = private(edges, "compare", "char")
    assert found == [f"{CASES / 'imports_private' / 'hd.py'}:1: _hidden"]


def test_char_importing_compare_flagged():
    edges = edges_of(CASES / "imports_char_to_compare", package="char")
    assert [(edge.source, edge.target) for edge in crossing(edges, "char", "compare")] == [
        ("char.views", "compare.hd")]
