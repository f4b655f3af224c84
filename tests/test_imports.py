"""Import order of diomat's folders"""

import ast
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# folders from the ground up; "" is the base, diomat/ itself
ORDER = ["", "design", "benches", "primitives", "schematics", "checks", "cells", "studies"]


class ImportOrderError(ValueError):
    pass


def modules(root: Path) -> dict[str, Path]:
    """Every module of the package under root, by its dotted name."""
    package = root / "diomat"
    if not (package / "__init__.py").is_file():
        raise ImportOrderError(f"{package} holds no package")
    found = {}
    for path in sorted(package.rglob("*.py")):
        parts = list(path.relative_to(root).with_suffix("").parts)
        if parts[-1] == "__init__":
            parts.pop()
        found[".".join(parts)] = path
    return found


def folder(root: Path, path: Path) -> str | None:
    """The folder of the order that holds a module's file, or None."""
    parts = path.relative_to(root / "diomat").parts
    if len(parts) == 1:
        return ""
    if len(parts) == 2 and parts[0] in ORDER[1:]:
        return parts[0]
    return None


def imported(module: str, path: Path, known: dict[str, Path]) -> set[str]:
    """The package's modules that one module imports, at any depth of its code."""
    try:
        tree = ast.parse(path.read_text(), str(path))
    except SyntaxError as error:
        raise ImportOrderError(f"{path.name} does not parse: {error.msg} at line {error.lineno}") from error
    package = module if path.name == "__init__.py" else module.rpartition(".")[0]
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            names = [alias.name for alias in node.names if alias.name.split(".")[0] == "diomat"]
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                anchor = package.split(".")[:len(package.split(".")) - node.level + 1]
                base = ".".join(anchor + ([base] if base else []))
            if base.split(".")[0] != "diomat":
                continue
            names = []
            for alias in node.names:
                inner = f"{base}.{alias.name}"
                # the packages' __init__ files define nothing, so a name taken from a package must be a module
                if inner not in known and base in known and known[base].name == "__init__.py":
                    raise ImportOrderError(f"{module} imports {inner}, which is no module of the package")
                names.append(inner if inner in known else base)
        else:
            continue
        for name in names:
            if name not in known:
                raise ImportOrderError(f"{module} imports {name}, which is no module of the package")
            found.add(name)
    found.discard(module)
    return found


def circles(graph: dict[str, set[str]]) -> list[list[str]]:
    """Each strongly connected group of more than one module (Tarjan), in a fixed order."""
    index, low, stack, on_stack, groups = {}, {}, [], set(), []

    def visit(node):
        index[node] = low[node] = len(index)
        stack.append(node)
        on_stack.add(node)
        for target in sorted(graph[node]):
            if target not in index:
                visit(target)
                low[node] = min(low[node], low[target])
            elif target in on_stack:
                low[node] = min(low[node], index[target])
        if low[node] == index[node]:
            group = []
            while True:
                member = stack.pop()
                on_stack.discard(member)
                group.append(member)
                if member == node:
                    break
            if len(group) > 1:
                groups.append(sorted(group))

    for node in sorted(graph):
        if node not in index:
            visit(node)
    return sorted(groups)


def problems(root: Path) -> list[str]:
    """Every import that runs up the order, every circle, and every module outside the order's folders."""
    known = modules(root)
    found = []
    graph = {}
    for module, path in known.items():
        own = folder(root, path)
        if own is None:
            found.append(f"{path.relative_to(root)} sits in no folder of the order")
            graph[module] = set()
            continue
        graph[module] = imported(module, path, known)
        for target in sorted(graph[module]):
            above = folder(root, known[target])
            if above is not None and ORDER.index(above) > ORDER.index(own):
                found.append(f"{module} imports {target}, which runs up the order "
                             f"({own or 'base'} below {above})")
    for group in circles(graph):
        found.append("a circle of imports: " + " -> ".join(group))
    return found


def tree_copy(tmp_path: Path) -> Path:
    shutil.copytree(ROOT / "diomat", tmp_path / "diomat", ignore=shutil.ignore_patterns("__pycache__"))
    return tmp_path


def plant(root: Path, relative: str, line: str) -> None:
    path = root / relative
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text((path.read_text() if path.exists() else "") + line + "\n")


# the tree as committed

def test_tree_holds_the_order(report):
    known = modules(ROOT)
    for name in ORDER:
        count = sum(1 for path in known.values() if folder(ROOT, path) == name and path.name != "__init__.py")
        report(f"{name or 'base'}: {count} modules")
    found = problems(ROOT)
    for line in found:
        report(line)
    assert found == []


def test_every_folder_of_the_order_exists(report):
    report(f"checking that diomat/ holds the folders {', '.join(ORDER[1:])}")
    for name in ORDER[1:]:
        assert (ROOT / "diomat" / name / "__init__.py").is_file(), name


# planted cases in a copy

UPWARD = {
    "design importing a study": ("diomat/design/sizes.py", "from diomat.studies import sizing",
                                 "diomat.design.sizes imports diomat.studies.sizing"),
    "a late import of a cell in a primitive": ("diomat/primitives/straps.py",
                                               "def late():\n    from diomat.cells import tail_array",
                                               "diomat.primitives.straps imports diomat.cells.tail_array"),
    "the base importing design": ("diomat/spice.py", "from diomat.design.sizes import VDD",
                                  "diomat.spice imports diomat.design.sizes"),
}


@pytest.mark.parametrize("case", list(UPWARD))
def test_upward_import_fails(case, tmp_path, report):
    relative, line, wanted = UPWARD[case]
    root = tree_copy(tmp_path)
    plant(root, relative, line)
    found = problems(root)
    report(f"{case}: {found}")
    assert found[0].startswith(wanted + ", which runs up the order")


def test_module_in_no_folder_fails(tmp_path, report):
    root = tree_copy(tmp_path)
    plant(root, "diomat/extra/__init__.py", '"""Extra"""')
    plant(root, "diomat/extra/thing.py", "from diomat import cli")
    plant(root, "diomat/design/deeper/more.py", "from diomat import cli")
    found = problems(root)
    report(f"modules outside the order: {found}")
    assert "diomat/extra/thing.py sits in no folder of the order" in found
    assert "diomat/extra/__init__.py sits in no folder of the order" in found
    assert "diomat/design/deeper/more.py sits in no folder of the order" in found


def test_circle_inside_a_folder_fails(tmp_path, report):
    root = tree_copy(tmp_path)
    plant(root, "diomat/design/sizes.py", "from diomat.design import bias")
    found = problems(root)
    report(f"design/sizes.py importing design/bias: {found}")
    circle = [line for line in found if line.startswith("a circle")]
    assert len(circle) == 1
    assert "diomat.design.bias" in circle[0] and "diomat.design.sizes" in circle[0]


def test_circles_are_found_in_either_order(report):
    for graph in ({"a": {"b"}, "b": {"a"}, "c": set()}, {"b": {"a"}, "a": {"b"}, "c": {"a"}}):
        report(f"graph {graph}: {circles(graph)}")
        assert circles(graph) == [["a", "b"]]
    assert circles({"a": {"b"}, "b": {"c"}, "c": set()}) == []


REFUSED = {
    "an unknown module": ("diomat/cells/build.py", "from diomat import nothing", "diomat.nothing, which is no module"),
    "a line that does not parse": ("diomat/checks/layout_check.py", "def broken(:", "layout_check.py does not parse"),
}


@pytest.mark.parametrize("case", list(REFUSED))
def test_unreadable_tree_fails(case, tmp_path, report):
    relative, line, wanted = REFUSED[case]
    root = tree_copy(tmp_path)
    plant(root, relative, line)
    report(f"{relative} with {case}")
    with pytest.raises(ImportOrderError, match=wanted):
        problems(root)


def test_missing_package_fails(tmp_path, report):
    report(f"reading an empty folder {tmp_path}")
    with pytest.raises(ImportOrderError, match="holds no package"):
        problems(tmp_path)
