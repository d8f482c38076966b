"""Both README commands start with every module they import present (design review, RV-12):
one Makefile prerequisite, `deps`, installs requirements.txt before anything runs, both `make
lock` and `make test` depend on it, and every module that a bench, model or test imports is in
the standard library, in the project, or in requirements.txt. Needs no simulation."""
import ast
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [p for d in ("bench", "model", "tests", "rtl") for p in (ROOT / d).rglob("*.py")]


def requirements():
    names = set()
    for line in (ROOT / "requirements.txt").read_text().splitlines():
        line = line.split("#")[0].strip()
        if line:
            names.add(re.split(r"[<>=!~\[; ]", line)[0].lower())
    return names


def imported(path):
    tree = ast.parse(path.read_text(), filename=str(path))
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            for a in node.names:
                yield a.name.split(".")[0]
        elif isinstance(node, ast.ImportFrom) and node.level == 0 and node.module:
            yield node.module.split(".")[0]


# Scripts that the machine's own tool Python runs ($PYTHON_EXE, beside OpenROAD and KLayout), not
# the project's: the modules that Python brings with it, script by script. The flow bench checks
# that $PYTHON_EXE imports them before it starts, and fails without them.
TOOL_PYTHON = {"bench/flow/layout_png.py": {"klayout"}}


def test_every_import_is_stdlib_project_or_required():
    own = {p.stem for p in SOURCES}
    req = requirements()
    assert SOURCES, "no Python sources found"
    missing = sorted({(str(p.relative_to(ROOT)), m) for p in SOURCES for m in imported(p)
                      if m not in sys.stdlib_module_names and m not in own and m.lower() not in req
                      and m not in TOOL_PYTHON.get(str(p.relative_to(ROOT)), set())})
    assert not missing, f"imports not in requirements.txt: {missing}"


def test_tool_python_scripts_are_run_by_the_tool_python():
    run = (ROOT / "bench" / "flow" / "run.sh").read_text()
    for script, modules in TOOL_PYTHON.items():
        assert re.search(rf'"\$PYTHON_EXE" "\$root/{re.escape(script)}"', run), \
            f"{script} is not run by $PYTHON_EXE"
        for m in modules:
            assert re.search(rf'PYTHON_EXE[^"]*" -c "import [^"]*\b{m}\b', run), \
                f"the flow bench does not check that $PYTHON_EXE imports {m}"


def rule(target):
    text = (ROOT / "Makefile").read_text()
    m = re.search(rf"^{re.escape(target)}:([^\n]*)\n((?:\t[^\n]*\n)*)", text, re.M)
    assert m, f"Makefile has no target {target}"
    return m.group(1).split(), m.group(2)


def test_both_readme_commands_depend_on_deps():
    for target in ("lock", "test"):
        prereq, _ = rule(target)
        assert prereq[:1] == ["deps"], f"make {target} must install the packages first"


def test_deps_installs_requirements_and_imports_them():
    _, recipe = rule("deps")
    assert re.search(r"-m pip install .*-r requirements\.txt", recipe)
    for name in requirements():
        assert re.search(rf"\bimport\b[^\n]*\b{name}\b", recipe), f"deps does not import {name}"


def test_ci_installs_through_make():
    ci = (ROOT / ".ci" / "run").read_text()
    assert re.search(r"^\s*make\b[^\n]*\btest\b", ci, re.M), ".ci/run must call make test"
    assert "pip install" not in ci, ".ci/run installs through make deps, not on its own"
