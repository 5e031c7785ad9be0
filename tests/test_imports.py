"""Import graph of the wendqs package."""
import ast
import shutil
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "wendqs"


def imports_of(path: Path, package: str) -> set[str]:
    """Modules of the package that one file imports, at any depth of the file."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text(), filename=str(path))):
        if isinstance(node, ast.Import):
            for alias in node.names:
                parts = alias.name.split(".")
                if parts[0] == package and len(parts) > 1:
                    found.add(parts[1])
        elif isinstance(node, ast.ImportFrom):
            if node.level == 1 and node.module is None or node.level == 0 and node.module == package:
                found |= {alias.name for alias in node.names}
            elif node.level == 1:
                found.add(node.module.split(".")[0])
            elif node.level == 0 and node.module and node.module.startswith(package + "."):
                found.add(node.module.split(".")[1])
    return found


def import_graph(folder: Path) -> dict[str, set[str]]:
    modules = {p.stem: p for p in sorted(folder.glob("*.py")) if p.stem != "__init__"}
    if not modules:
        raise FileNotFoundError(f"no modules in {folder}")
    return {name: imports_of(path, folder.name) & set(modules) for name, path in modules.items()}


def find_cycle(graph: dict[str, set[str]]) -> list[str] | None:
    """One import circle as a list of modules (first repeated at the end), or None."""
    state = {}

    def visit(name, path):
        state[name] = "open"
        for other in sorted(graph[name]):
            if state.get(other) == "open":
                return path[path.index(other):] + [other]
            if other not in state:
                cycle = visit(other, path + [other])
                if cycle:
                    return cycle
        state[name] = "done"
        return None

    for name in sorted(graph):
        if name not in state:
            cycle = visit(name, [name])
            if cycle:
                return cycle
    return None


def write_package(root: Path, files: dict[str, str]) -> Path:
    folder = root / "pkg"
    folder.mkdir()
    (folder / "__init__.py").write_text("")
    for name, text in files.items():
        (folder / f"{name}.py").write_text(text)
    return folder


# the project's own package

def test_model_imports_neither_bench_script():
    graph = import_graph(PACKAGE)
    print("model imports", sorted(graph["model"]))
    assert "lanedeck" in graph["model"]
    assert not graph["model"] & {"blocks", "lane"}


def test_lanedeck_sits_below_the_benches():
    graph = import_graph(PACKAGE)
    print("lanedeck imports", sorted(graph["lanedeck"]))
    assert not graph["lanedeck"] & {"blocks", "lane", "model", "logic"}
    assert "lanedeck" in graph["blocks"] and "lanedeck" in graph["lane"]


def test_no_import_circle_in_the_package():
    graph = import_graph(PACKAGE)
    print(f"{len(graph)} modules, {sum(map(len, graph.values()))} imports between them")
    assert {"blocks", "lane", "model", "lanedeck", "logic"} <= set(graph)
    assert {"blocks", "model"} <= graph["lane"]
    assert find_cycle(graph) is None


# planted packages

def test_function_level_circle_is_caught(tmp_path):
    folder = write_package(tmp_path, {
        "low": "X = 1\n",
        "deck": "from . import low\n",
        "bench": "from . import deck\n\ndef main():\n    from . import report\n",
        "report": "from .deck import low\nfrom pkg import bench\n",
    })
    graph = import_graph(folder)
    assert graph["bench"] == {"deck", "report"}
    assert graph["report"] == {"deck", "bench"}
    cycle = find_cycle(graph)
    print("planted circle", cycle)
    assert cycle is not None and cycle[0] == cycle[-1]
    assert set(cycle) == {"bench", "report"}


def test_longer_circle_is_caught(tmp_path):
    folder = write_package(tmp_path, {
        "a": "import pkg.b\n",
        "b": "from pkg.c import thing\n",
        "c": "def thing():\n    from . import a\n",
        "d": "import os\nfrom . import a\n",
    })
    cycle = find_cycle(import_graph(folder))
    print("planted circle", cycle)
    assert cycle == ["a", "b", "c", "a"]


def test_self_import_is_a_circle(tmp_path):
    folder = write_package(tmp_path, {"deck": "def run():\n    from pkg import deck\n"})
    assert find_cycle(import_graph(folder)) == ["deck", "deck"]


def test_circle_planted_in_a_copy_of_the_package(tmp_path):
    folder = tmp_path / "wendqs"
    shutil.copytree(PACKAGE, folder, ignore=shutil.ignore_patterns("__pycache__"))
    assert find_cycle(import_graph(folder)) is None

    # plant a function-level import of the lane bench in the model
    model = folder / "model.py"
    model.write_text(model.read_text() + "\n\ndef planted():\n    from . import lane\n")
    graph = import_graph(folder)
    cycle = find_cycle(graph)
    print("planted circle", cycle)
    assert "lane" in graph["model"]
    assert cycle is not None and {"lane", "model"} <= set(cycle)


def test_a_package_without_circle_passes(tmp_path):
    folder = write_package(tmp_path, {
        "low": "import math\n",
        "deck": "from . import low\n",
        "bench": "from . import deck, low\n\ndef main():\n    from . import report\n",
        "report": "from .deck import low\n",
    })
    assert find_cycle(import_graph(folder)) is None


def test_a_module_that_does_not_parse_fails(tmp_path):
    folder = write_package(tmp_path, {"deck": "from . import\n"})
    with pytest.raises(SyntaxError):
        import_graph(folder)


def test_an_empty_folder_fails(tmp_path):
    (tmp_path / "pkg").mkdir()
    with pytest.raises(FileNotFoundError):
        import_graph(tmp_path / "pkg")
