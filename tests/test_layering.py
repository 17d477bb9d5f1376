import ast

from conftest import ROOT

ORDER = ["tech", "description", "library", "devices", "template", "route", "qapg", "views", "build", "editor_library"]
OUTSIDE = {"__init__": "library", "__main__": "build"}  # module: the highest module it may import


def package_imports(path, package, modules):
    """(module, line) of every import of a module of the package in one file, at any depth.

    A name taken from the package itself rather than from a module of it counts as an import of __init__.
    """
    tree = ast.parse(path.read_text(), filename=str(path))
    found = []
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom):
            if node.level > 1:
                found.append(("..", node.lineno))
                continue
            if node.level == 1:
                parts = node.module.split(".") if node.module else []
            elif node.module == package or (node.module or "").startswith(package + "."):
                parts = node.module.split(".")[1:]
            else:
                continue
            if parts:
                found.append((parts[0], node.lineno))
            else:
                found += [(alias.name if alias.name in modules else "__init__", node.lineno) for alias in node.names]
        elif isinstance(node, ast.Import):
            for alias in node.names:
                parts = alias.name.split(".")
                if parts[0] == package:
                    found.append((parts[1] if len(parts) > 1 else "__init__", node.lineno))
    return found


def layering_problems(folder, order=ORDER, outside=OUTSIDE):
    """Every module of the package outside the order, and every import of a module at or above the importer."""
    package = folder.name
    modules = {path.stem: path for path in folder.glob("*.py")}
    problems = [f"{package}/{name} is not in the module order" for name in sorted(modules) if name not in order and name not in outside]
    problems += [f"{package}/{path.name} is a subpackage, which the module order does not list"
                 for path in sorted(folder.iterdir()) if path.is_dir() and (path / "__init__.py").exists()]
    problems += [f"{package}/{name}.py is in the module order but does not exist" for name in order if name not in modules]
    for name, path in sorted(modules.items()):
        try:
            imports = package_imports(path, package, modules)
        except SyntaxError as error:
            problems.append(f"{package}/{path.name} can't be parsed: {error}")
            continue
        highest = outside.get(name, name)
        for target, line in imports:
            where = f"{package}/{path.name}:{line}"
            if target == "..":
                problems.append(f"{where} imports from outside the package by a relative import")
            elif target not in modules:
                problems.append(f"{where} imports {target}, which is no module of the package")
            elif target not in order:
                problems.append(f"{where} imports {target}, which stands outside the module order")
            elif highest not in order:
                continue  # an unlisted importer is reported once, above
            elif order.index(target) > order.index(highest) or target == name:
                problems.append(f"{where} imports {target}, which stands at or above {name} in the module order")
    return problems


def test_flqgen_imports_only_downwards():
    assert layering_problems(ROOT / "flqgen") == []


# CHECKER ON PLANTED PACKAGES

def planted(tmp_path, files):
    folder = tmp_path / "pkg"
    folder.mkdir()
    for name, text in files.items():
        (folder / f"{name}.py").write_text(text)
    return folder


PLANTED_ORDER = ["low", "middle", "high"]
PLANTED_OUTSIDE = {"__init__": "middle", "__main__": "high"}
CLEAN = {
    "__init__": "from .middle import thing\n",
    "__main__": "from .high import main\n",
    "low": "import os\n",
    "middle": "from . import low\nfrom .low import value\nimport pkg.low\n",
    "high": "def main():\n    from .middle import thing\n    import pkg.low as base\n",
}


def problems_of(tmp_path, **changed):
    return layering_problems(planted(tmp_path, dict(CLEAN, **changed)), PLANTED_ORDER, PLANTED_OUTSIDE)


def test_planted_clean_package_passes(tmp_path):
    assert problems_of(tmp_path) == []


def test_planted_upward_import_inside_a_function_fails(tmp_path):
    found = problems_of(tmp_path, low="def late():\n    from .high import main\n    return main\n")
    assert found == ["pkg/low.py:2 imports high, which stands at or above low in the module order"]


def test_planted_upward_import_of_each_form_fails(tmp_path):
    found = problems_of(tmp_path, low="from . import middle\nimport pkg.high\nfrom pkg.middle import thing\nfrom pkg import high\n")
    assert [problem.split(" imports ")[0] for problem in found] == ["pkg/low.py:1", "pkg/low.py:2", "pkg/low.py:3", "pkg/low.py:4"]


def test_planted_import_of_itself_fails(tmp_path):
    found = problems_of(tmp_path, middle="from .middle import thing\n")
    assert found == ["pkg/middle.py:1 imports middle, which stands at or above middle in the module order"]


def test_planted_unlisted_module_fails(tmp_path):
    found = problems_of(tmp_path, extra="from .low import value\n")
    assert found == ["pkg/extra is not in the module order"]


def test_planted_import_of_an_unlisted_module_fails(tmp_path):
    found = problems_of(tmp_path, extra="", high="from .extra import value\n")
    assert "pkg/high.py:1 imports extra, which stands outside the module order" in found


def test_planted_subpackage_fails(tmp_path):
    folder = planted(tmp_path, CLEAN)
    (folder / "inner").mkdir()
    (folder / "inner" / "__init__.py").write_text("")
    assert layering_problems(folder, PLANTED_ORDER, PLANTED_OUTSIDE) == ["pkg/inner is a subpackage, which the module order does not list"]


def test_planted_listed_module_missing_fails(tmp_path):
    files = dict(CLEAN)
    del files["low"]
    files.update(middle="", high="")
    found = layering_problems(planted(tmp_path, files), PLANTED_ORDER, PLANTED_OUTSIDE)
    assert found == ["pkg/low.py is in the module order but does not exist"]


def test_planted_init_above_its_limit_fails(tmp_path):
    found = problems_of(tmp_path, __init__="from .high import main\n")
    assert found == ["pkg/__init__.py:1 imports high, which stands at or above __init__ in the module order"]


def test_planted_module_importing_the_package_init_fails(tmp_path):
    found = problems_of(tmp_path, low="import pkg\nfrom . import thing\n")
    assert found == ["pkg/low.py:1 imports __init__, which stands outside the module order",
                     "pkg/low.py:2 imports __init__, which stands outside the module order"]


def test_planted_relative_import_past_the_package_fails(tmp_path):
    found = problems_of(tmp_path, low="from ..other import thing\n")
    assert found == ["pkg/low.py:1 imports from outside the package by a relative import"]


def test_planted_unparsable_module_fails(tmp_path):
    found = problems_of(tmp_path, low="def broken(:\n")
    assert len(found) == 1 and found[0].startswith("pkg/low.py can't be parsed")
