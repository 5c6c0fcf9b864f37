"""Imports between the modules of ember: no circle, layers one way"""

import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


class ImportsError(RuntimeError):
    pass


def modules(folder):
    """Dotted name of every module of the package in folder, with its path
    and whether it is a package's __init__."""
    found = {}
    for path in sorted(Path(folder).rglob("*.py")):
        parts = list(path.relative_to(Path(folder).parent).with_suffix("").parts)
        package = parts[-1] == "__init__"
        if package:
            parts.pop()
        found[".".join(parts)] = (path, package)
    if not found:
        raise ImportsError(f"no Python module under {folder}")
    return found


def _known(name, known):
    """The module of the package that an imported name lands in, or None."""
    while name and name not in known:
        name = name.rpartition(".")[0]
    return name or None


def edges(folder):
    """Module: the modules of the same package that it imports, at any
    depth of its code, functions included."""
    known = modules(folder)
    found = {}
    for name, (path, package) in known.items():
        try:
            tree = ast.parse(path.read_text(), str(path))
        except SyntaxError as error:
            raise ImportsError(f"{path}:{error.lineno}: cannot read the imports "
                               f"({error.msg})") from error
        targets = set()
        for node in ast.walk(tree):
            if isinstance(node, ast.Import):
                targets |= {alias.name for alias in node.names}
            elif isinstance(node, ast.ImportFrom):
                base = node.module or ""
                if node.level:
                    here = name.split(".") if package else name.split(".")[:-1]
                    here = here[:len(here) - node.level + 1]
                    base = ".".join(here + ([node.module] if node.module else []))
                for alias in node.names:
                    submodule = f"{base}.{alias.name}"
                    targets.add(submodule if submodule in known else base)
        found[name] = {module for module in map(lambda target: _known(target, known), targets)
                       if module and module != name}
    return found


def circles(graph):
    """Every circle of imports, each once, starting at its first module by name."""
    order = {name: number for number, name in enumerate(sorted(graph))}
    found = []

    def walk(start, path):
        for following in sorted(graph[path[-1]]):
            if following == start:
                found.append(path + [start])
            elif order[following] > order[start] and following not in path:
                walk(start, path + [following])

    for start in sorted(graph):
        walk(start, [start])
    return found


def reached(graph, start):
    """Every module that start imports, directly or through others."""
    seen, waiting = set(), [start]
    while waiting:
        for following in graph[waiting.pop()]:
            if following not in seen:
                seen.add(following)
                waiting.append(following)
    return seen


# the checker on its cases

def test_a_two_module_circle_is_reported():
    found = circles(edges(CASES / "imports_circle"))
    print(f"imports_circle: {found}")
    assert found == [["imports_circle.first", "imports_circle.second", "imports_circle.first"]]


def test_a_three_module_chain_passes():
    graph = edges(CASES / "imports_chain")
    print(f"imports_chain: {graph}")
    assert graph["imports_chain.top"] == {"imports_chain.middle", "imports_chain.bottom"}
    assert graph["imports_chain.middle"] == {"imports_chain.bottom"}
    assert circles(graph) == []


def test_a_module_that_does_not_parse_fails():
    with pytest.raises(ImportsError, match="broken.py:5: cannot read the imports"):
        edges(CASES / "imports_garbled")


def test_a_folder_without_modules_fails(tmp_path):
    with pytest.raises(ImportsError, match="no Python module"):
        edges(tmp_path)


# the library

@pytest.fixture(scope="module")
def graph():
    found = edges(ROOT / "ember")
    print(f"ember: {len(found)} modules, {sum(map(len, found.values()))} imports between them")
    return found


def test_no_circle_between_the_modules_of_ember(graph):
    found = circles(graph)
    for circle in found:
        print("circle: " + " -> ".join(circle))
    assert found == []


def test_the_layout_imports_no_cell(graph):
    for name in sorted(graph):
        if name.startswith("ember.layout."):
            below = sorted(module for module in reached(graph, name)
                           if module.startswith("ember.cells"))
            print(f"{name}: {len(reached(graph, name))} modules below")
            assert below == [], f"{name} reaches {', '.join(below)}"


def test_the_cells_import_no_layer_above_them(graph):
    from ember import cells

    above = ("ember.sizing", "ember.benches", "ember.study", "ember.views")
    for cell in cells.ALL + cells.PARTS:
        found = sorted(module for module in reached(graph, cell.__name__)
                       if module.startswith(above))
        print(f"{cell.NAME} ({cell.__name__}): {len(reached(graph, cell.__name__))} modules below")
        assert found == [], f"{cell.__name__} reaches {', '.join(found)}"
