import ast
import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[1]


def imported_modules(path):
    tree = ast.parse(path.read_text(), filename=str(path))
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            yield from (alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.module:
            yield node.module


def benches_imports(path):
    return [name for name in imported_modules(path) if name == "benches" or name.startswith("benches.")]


def test_model_imports_nothing_from_benches():
    sources = sorted((ROOT / "model").glob("*.py"))
    assert sources
    found = {path.name: benches_imports(path) for path in sources}
    assert {name: modules for name, modules in found.items() if modules} == {}


def test_import_finder_sees_both_forms(tmp_path):
    source = tmp_path / "sample.py"
    source.write_text("import benches.lane\nfrom benches import measure\nfrom model import params\n")
    assert benches_imports(source) == ["benches.lane", "benches"]
