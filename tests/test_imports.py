# ------------------------------------------------------------------
# test_imports.py : floors and circles of the package imports
# ------------------------------------------------------------------
import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).parents[1] / "utcorr"

# Floors from the top. A room ending in "/" holds every module below that
# folder, any other room is one file.
FLOORS = (
    ("utcorr/cli.py",),
    ("utcorr/report/",),
    ("utcorr/path/",),
    ("utcorr/measure/",),
    ("utcorr/views/",),
    ("utcorr/kit.py", "utcorr/spice/", "utcorr/__init__.py"),
)

# rooms of one floor that import each other in neither direction
APART = {frozenset({"utcorr/kit.py", "utcorr/spice/"})}


class ImportCheckError(Exception):
    """A package whose imports cannot be read or resolved."""


# ------------------------------------------------------------------
# Import graph
# ------------------------------------------------------------------
def modules(root):
    """Dotted name and file, relative to the folder above the package, of every module."""
    root = Path(root)
    found = {}
    for path in sorted(root.rglob("*.py")):
        parts = path.relative_to(root.parent).with_suffix("").parts
        if parts[-1] == "__init__":
            parts = parts[:-1]
        found[".".join(parts)] = path.relative_to(root.parent).as_posix()
    if not found:
        raise ImportCheckError(f"{root} holds no Python module")
    return found


def imports(name, root, files):
    """Modules of the package that one module imports anywhere in its body, with their lines."""
    file = files[name]
    path = root.parent / file
    tree = ast.parse(path.read_text(), filename=str(path))
    top = root.name
    package = name if file.endswith("/__init__.py") else name.rpartition(".")[0]

    found = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            targets = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            base = node.module
            if node.level:
                parts = package.split(".")
                if node.level > len(parts):
                    raise ImportCheckError(f"{file} line {node.lineno}: relative import climbs "
                                           f"above the package")
                base = ".".join(parts[:len(parts) - node.level + 1] + ([base] if base else []))
            targets = [f"{base}.{alias.name}" if f"{base}.{alias.name}" in files else base
                       for alias in node.names]
        else:
            continue
        for target in targets:
            if target != top and not target.startswith(top + "."):
                continue
            if target not in files:
                raise ImportCheckError(f"{file} line {node.lineno} imports {target}, which is "
                                       f"no module of the package")
            found.append((target, node.lineno))
    return sorted(found, key=lambda item: item[1])


def import_graph(root):
    root = Path(root)
    files = modules(root)
    return {name: imports(name, root, files) for name in files}, files


# ------------------------------------------------------------------
# Floors and circles
# ------------------------------------------------------------------
def holds(room, file):
    return file == room or (room.endswith("/") and file.startswith(room))


def place(file, floors):
    """Floor number, counted from the top, and room of a module file, or None."""
    for level, rooms in enumerate(floors):
        for room in rooms:
            if holds(room, file):
                return level, room
    return None


def violations(graph, files, floors, apart):
    """Empty rooms, modules on no floor, imports from a floor above and imports between rooms
    kept apart."""
    problems = [f"room {room} holds no module" for rooms in floors for room in rooms
                if not any(holds(room, file) for file in files.values())]
    for name, targets in sorted(graph.items()):
        here = place(files[name], floors)
        if here is None:
            problems.append(f"{files[name]} lies on no floor")
            continue
        for target, line in targets:
            there = place(files[target], floors)
            if there is None:
                continue
            if there[0] < here[0]:
                problems.append(f"{files[name]} line {line} imports {target}, a floor above it")
            elif there[0] == here[0] and frozenset({here[1], there[1]}) in apart:
                problems.append(f"{files[name]} line {line} imports {target}, which is kept "
                                f"apart from {here[1]}")
    return problems


def find_cycle(graph):
    """The first circle of imports found, from a module back to itself, or None."""
    state = {}
    path = []

    def visit(name):
        state[name] = "open"
        path.append(name)
        for target, _ in graph[name]:
            if state.get(target) == "open":
                return path[path.index(target):] + [target]
            if target not in state:
                found = visit(target)
                if found:
                    return found
        path.pop()
        state[name] = "done"
        return None

    for name in sorted(graph):
        if name not in state:
            found = visit(name)
            if found:
                return found
    return None


# ------------------------------------------------------------------
# The package
# ------------------------------------------------------------------
def test_no_module_imports_from_a_floor_above():
    graph, files = import_graph(PACKAGE)
    problems = violations(graph, files, FLOORS, APART)
    assert problems == [], "\n".join(problems)


def test_imports_form_no_circle():
    graph, _ = import_graph(PACKAGE)
    cycle = find_cycle(graph)
    assert cycle is None, "circle of imports: " + " -> ".join(cycle)


# ------------------------------------------------------------------
# The checker on a planted package
# ------------------------------------------------------------------
CHIP_FLOORS = (("chip/top.py",), ("chip/low/", "chip/kit.py", "chip/__init__.py"))
CHIP_APART  = {frozenset({"chip/low/", "chip/kit.py"})}


def plant(folder, sources):
    for name, text in sources.items():
        path = folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return folder / "chip"


CLEAN = {
    "chip/__init__.py":     "",
    "chip/top.py":          "from chip import kit\n",
    "chip/kit.py":          "",
    "chip/low/__init__.py": "",
    "chip/low/a.py":        "from . import b\n",
    "chip/low/b.py":        "import math\n",
}


def test_checker_passes_a_clean_package(tmp_path):
    graph, files = import_graph(plant(tmp_path, CLEAN))
    assert graph["chip.top"] == [("chip.kit", 1)]
    assert graph["chip.low.a"] == [("chip.low.b", 1)]
    assert violations(graph, files, CHIP_FLOORS, CHIP_APART) == []
    assert find_cycle(graph) is None


def test_checker_catches_planted_faults(tmp_path):
    planted = dict(CLEAN)
    planted["chip/low/b.py"] = ("import chip.kit\n\n\n"
                                "def late():\n"
                                "    from chip import top\n"
                                "    from ..low import a\n")
    graph, files = import_graph(plant(tmp_path, planted))
    assert violations(graph, files, CHIP_FLOORS, CHIP_APART) == [
        "chip/low/b.py line 1 imports chip.kit, which is kept apart from chip/low/",
        "chip/low/b.py line 5 imports chip.top, a floor above it",
    ]
    assert find_cycle(graph) == ["chip.low.a", "chip.low.b", "chip.low.a"]


def test_checker_reports_a_module_on_no_floor_and_an_empty_room(tmp_path):
    graph, files = import_graph(plant(tmp_path, dict(CLEAN, **{"chip/extra.py": ""})))
    assert violations(graph, files, CHIP_FLOORS, CHIP_APART) == ["chip/extra.py lies on no floor"]
    floors = CHIP_FLOORS + (("chip/gone/",),)
    assert violations(graph, files, floors, CHIP_APART) == ["room chip/gone/ holds no module",
                                                            "chip/extra.py lies on no floor"]


@pytest.mark.parametrize("name, text, message", [
    ("chip/low/b.py", "from chip.nothing import a\n", "no module of the package"),
    ("chip/low/b.py", "import chip.nothing\n", "no module of the package"),
    ("chip/low/b.py", "from ... import a\n", "climbs above the package"),
])
def test_checker_refuses_an_unresolved_import(tmp_path, name, text, message):
    with pytest.raises(ImportCheckError, match=message):
        import_graph(plant(tmp_path, dict(CLEAN, **{name: text})))


def test_checker_refuses_a_garbled_or_empty_package(tmp_path):
    with pytest.raises(SyntaxError):
        import_graph(plant(tmp_path / "garbled", dict(CLEAN, **{"chip/kit.py": "def (:\n"})))
    (tmp_path / "empty" / "chip").mkdir(parents=True)
    with pytest.raises(ImportCheckError, match="no Python module"):
        import_graph(tmp_path / "empty" / "chip")
