# Floors of the package and its import graph

import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# Lowest floor first; a module imports only from its own floor or below
FLOORS = [
    ("oloprim.tech", "oloprim.files"),
    ("oloprim.params",),
    ("oloprim.primitives",),
    ("oloprim.blocks",),
    ("oloprim.cells", "oloprim.spice"),
    ("oloprim.measure",),
    ("oloprim.__main__",),
]


def modules(root, package="oloprim"):
    found = {}
    for path in sorted((root / package).rglob("*.py")):
        parts = path.relative_to(root).with_suffix("").parts
        name = ".".join(parts[:-1] if parts[-1] == "__init__" else parts)
        found[name] = path
    return found


def import_graph(root, package="oloprim"):
    """{module: set of the package's modules it imports}, relative and absolute imports alike."""
    found = modules(root, package)
    graph = {name: set() for name in found}
    for name, path in found.items():
        here = name if path.name == "__init__.py" else name.rsplit(".", 1)[0]
        for node in ast.walk(ast.parse(path.read_text(encoding="utf-8"))):
            if isinstance(node, ast.ImportFrom):
                if node.level:
                    base = here.split(".")[:len(here.split(".")) - node.level + 1]
                    target = ".".join(base + ([node.module] if node.module else []))
                else:
                    target = node.module
                for alias in node.names:
                    for candidate in (f"{target}.{alias.name}", target):
                        if candidate in found and candidate != name:
                            graph[name].add(candidate)
                            break
            elif isinstance(node, ast.Import):
                graph[name].update(alias.name for alias in node.names if alias.name in found)
    return graph


def floor_of(module, floors):
    for index, members in enumerate(floors):
        if any(module == member or module.startswith(member + ".") for member in members):
            return index
    raise ValueError(f"{module} is on no floor")


def upward(graph, floors):
    return sorted((module, target) for module, targets in graph.items() for target in targets
                  if floor_of(target, floors) > floor_of(module, floors))


def circles(graph):
    found = []
    state = {}

    def visit(module, path):
        state[module] = "open"
        for target in sorted(graph[module]):
            if state.get(target) == "open":
                found.append(path[path.index(target):] + [target])
            elif target not in state:
                visit(target, path + [target])
        state[module] = "done"

    for module in sorted(graph):
        if module not in state:
            visit(module, [module])
    return found


def write_package(root, files):
    for name, text in files.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


# The package
def test_every_module_is_on_a_floor():
    for module in import_graph(ROOT):
        if module != "oloprim":
            floor_of(module, FLOORS)


def test_no_import_runs_upwards():
    assert upward(import_graph(ROOT), FLOORS) == []


def test_no_import_circle():
    assert circles(import_graph(ROOT)) == []


def test_the_graph_sees_the_package_imports():
    graph = import_graph(ROOT)
    assert "oloprim.primitives.fets" in graph["oloprim.primitives.mim"]
    assert "oloprim.blocks.integrator" in graph["oloprim.blocks.layout"]
    assert "oloprim.tech" in graph["oloprim.primitives.draw"]


# The checks on small packages
def test_upward_import_is_found(tmp_path):
    write_package(tmp_path, {"oloprim/__init__.py": "", "oloprim/tech.py": "from .primitives import fets\n",
                             "oloprim/primitives/__init__.py": "", "oloprim/primitives/fets.py": "from .. import tech\n"})
    assert upward(import_graph(tmp_path), FLOORS) == [("oloprim.tech", "oloprim.primitives.fets")]


@pytest.mark.parametrize("first, second", [("a", "b"), ("b", "a")])
def test_circle_is_found_from_either_end(tmp_path, first, second):
    write_package(tmp_path, {"oloprim/__init__.py": "", "oloprim/blocks/__init__.py": "",
                             f"oloprim/blocks/{first}.py": f"from . import {second}\n",
                             f"oloprim/blocks/{second}.py": f"from .{first} import thing\n"})
    assert len(circles(import_graph(tmp_path))) == 1


def test_lazy_import_counts(tmp_path):
    write_package(tmp_path, {"oloprim/__init__.py": "", "oloprim/cells.py": "",
                             "oloprim/blocks/__init__.py": "", "oloprim/blocks/integrator.py": "def draw():\n    from ..cells import layout\n"})
    assert upward(import_graph(tmp_path), FLOORS) == [("oloprim.blocks.integrator", "oloprim.cells")]


def test_module_on_no_floor_fails():
    with pytest.raises(ValueError, match="oloprim.extra is on no floor"):
        floor_of("oloprim.extra", FLOORS)
