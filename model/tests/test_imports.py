import ast

from munodt.corner import ROOT

PACKAGE = ROOT / "model" / "munodt"


def imports_of(text):
    """The package's modules that a module's text imports, at its top or inside a function."""
    found = set()
    for node in ast.walk(ast.parse(text)):
        if isinstance(node, ast.ImportFrom) and node.level == 1:
            found.update([node.module.split(".")[0]] if node.module else [alias.name for alias in node.names])
        elif isinstance(node, ast.ImportFrom) and (node.module or "").startswith("munodt."):
            found.add(node.module.split(".")[1])
    return found


def circles(graph):
    """Each module that reaches itself through the imports."""
    found = []
    for start in sorted(graph):
        seen, todo = set(), [start]
        while todo:
            for name in graph.get(todo.pop(), ()):
                if name not in seen:
                    seen.add(name)
                    todo.append(name)
        if start in seen:
            found.append(start)
    return found


def test_no_module_imports_one_that_imports_it_back():
    graph = {path.stem: imports_of(path.read_text()) for path in PACKAGE.glob("*.py")}
    assert {"lane", "model", "odt", "offset", "slicer", "comparator", "pattern"} <= set(graph)
    assert circles(graph) == []


def test_a_planted_circle_is_found():
    graph = {"lane": imports_of("from . import model\n"), "model": imports_of("def f():\n    from . import lane\n"),
             "eye": imports_of("from .corner import BenchError\n")}
    assert circles(graph) == ["lane", "model"]
