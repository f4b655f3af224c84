"""Flow commands on a fresh machine"""

import ast
import os
import re
import signal
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import pytest

from diomat import files
from diomat.primitives.magic import MagicError, build
from diomat.primitives.unit_cell import unit_cell
from diomat.schematics import unit_cells

ROOT = Path(__file__).resolve().parent.parent
IMPORT_NAMES = {"pya": "klayout"}

# each command line, the tool that it needs, and its arguments under a folder
COMMANDS = {
    "cells.build": ("magic", lambda folder: ["--out", str(folder / "out")]),
    "schematics.unit_cells": ("xschem", lambda folder: ["--netlist", str(folder / "out")]),
    "benches.unit_cell_bench": ("ngspice", lambda folder: ["--folder", str(folder / "out")]),
    "studies.sizing": ("ngspice", lambda folder: ["--folder", str(folder / "out"), "--report", str(folder / "out" / "r.txt")]),
    "design.mismatch": ("ngspice", lambda folder: []),
    "studies.bias_corners": ("ngspice", lambda folder: ["--folder", str(folder / "out")]),
    "schematics.dac10": ("xschem", lambda folder: ["--netlist", str(folder / "out")]),
}


def tool(folder: Path, name: str, body: str) -> Path:
    """Write a stand-in for a tool into folder, to be put first on PATH."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(0o755)
    return folder


def snapshot(folder: Path) -> dict[str, bytes]:
    return {str(path.relative_to(folder)): path.read_bytes() for path in sorted(folder.rglob("*")) if path.is_file()}


def scratch_left(folder: Path) -> list[Path]:
    return sorted(folder.rglob(f"{files.SCRATCH}*"))


def dead_pid() -> int:
    process = subprocess.Popen(["true"])
    process.wait()
    return process.pid


# the Python environment

def test_imports_are_declared(report):
    declared = tomllib.loads((ROOT / "pyproject.toml").read_text())
    names = [*declared["project"]["dependencies"], *declared["project"]["optional-dependencies"]["test"]]
    packages = {re.match(r"[A-Za-z0-9_.-]+", name).group(0).lower() for name in names}
    report(f"pyproject.toml declares {', '.join(sorted(packages))}")

    # collect every top-level import of the project's own Python files
    used = set()
    for path in [*ROOT.glob("diomat/**/*.py"), *ROOT.glob("tests/*.py"), *ROOT.glob("benches/**/*.py")]:
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.Import):
                used |= {alias.name.split(".")[0] for alias in node.names}
            elif isinstance(node, ast.ImportFrom) and node.level == 0:
                used.add(node.module.split(".")[0])
    helpers = {path.stem for path in ROOT.glob("tests/*.py")}
    foreign = {IMPORT_NAMES.get(name, name).lower() for name in used
               if name not in sys.stdlib_module_names and name != "diomat" and name not in helpers}
    report(f"the project imports {', '.join(sorted(foreign))} from outside the standard library")
    assert foreign <= packages, f"imported but not declared in pyproject.toml: {sorted(foreign - packages)}"


def test_scripts_get_this_python(report):
    found = subprocess.run(["python3", "-c", "import sys; print(sys.prefix)"], capture_output=True, text=True,
                           timeout=60)
    report(f"python3 on PATH runs in {found.stdout.strip()}, the tests in {sys.prefix}")
    assert found.returncode == 0, found.stderr
    assert Path(found.stdout.strip()).resolve() == Path(sys.prefix).resolve(), \
        "scripts started as python3 would miss the tests' packages, run the tests through make"


# one line for a missing tool or kit

@pytest.mark.parametrize("case", ["missing tool", "wrong kit root", "no kit root"])
@pytest.mark.parametrize("command", list(COMMANDS))
def test_command_gives_one_line(command, case, tmp_path, report):
    needed, arguments = COMMANDS[command]
    env = dict(os.environ)
    if case == "missing tool":
        env["PATH"] = str(tmp_path / "bin")
    elif case == "wrong kit root":
        env["PDK_ROOT"] = str(tmp_path / "nokit")
    else:
        env.pop("PDK_ROOT", None)
    report(f"running python3 -m diomat.{command} with a {case}")
    result = subprocess.run([sys.executable, "-m", f"diomat.{command}", *arguments(tmp_path)], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=120)
    lines = result.stderr.splitlines()
    report(f"exit {result.returncode}: {' / '.join(lines)}")
    assert result.returncode == 1
    assert len(lines) == 1 and lines[0].startswith("error: "), result.stderr
    wanted = f"{needed} is not on PATH" if case == "missing tool" else \
        "nokit" if case == "wrong kit root" else "PDK_ROOT is not set"
    assert wanted in lines[0]
    assert not any(path.is_file() for path in tmp_path.rglob("*")), "a failed command left files behind"


def test_unknown_cell_gives_one_line(tmp_path, report):
    report("building a cell that the project does not draw")
    result = subprocess.run([sys.executable, "-m", "diomat.cells.build", "nocell", "--out", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert result.stderr.splitlines() == ["error: unknown cell: nocell"]
    assert list(tmp_path.iterdir()) == []


# old views stay until new ones are complete

def test_failed_layout_keeps_old_views(tmp_path, monkeypatch, report):
    out = tmp_path / "out"
    build(unit_cell("lsb"), out)
    views = {name: snapshot(out / name) for name in ("mag", "gds")}

    report("building unit_cell_lsb again with a Magic that fails")
    fake = tool(tmp_path / "bin", "magic", "echo 'stand-in Magic stops' >&2\nexit 1\n")
    monkeypatch.setenv("PATH", f"{fake}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(MagicError, match="exit 1"):
        build(unit_cell("lsb"), out)
    assert {name: snapshot(out / name) for name in ("mag", "gds")} == views
    assert scratch_left(out) == []


def test_stopped_layout_keeps_old_views(tmp_path, report):
    out = tmp_path / "out"
    build(unit_cell("lsb"), out)
    views = {name: snapshot(out / name) for name in ("mag", "gds")}

    # start a build whose Magic writes half a view and then waits
    marker = tmp_path / "magic.pid"
    fake = tool(tmp_path / "bin", "magic", f"echo half > unit_cell_lsb.mag\necho $$ > {marker}\nexec sleep 120\n")
    env = dict(os.environ, PATH=f"{fake}{os.pathsep}{os.environ['PATH']}")
    process = subprocess.Popen([sys.executable, "-m", "diomat.cells.build", "unit_cell_lsb", "--out", str(out)], cwd=ROOT,
                               env=env, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    for _ in range(600):
        if marker.is_file() and marker.read_text().strip():
            break
        time.sleep(0.05)
    else:
        process.kill()
        pytest.fail("the stand-in Magic never started")
    assert scratch_left(out), "the build runs outside a scratch folder"

    report("stopping the build with SIGTERM while Magic runs")
    process.send_signal(signal.SIGTERM)
    _, errors = process.communicate(timeout=60)
    assert process.returncode == 128 + signal.SIGTERM, errors
    assert {name: snapshot(out / name) for name in ("mag", "gds")} == views
    assert scratch_left(out) == []
    with pytest.raises(ProcessLookupError):
        os.kill(int(marker.read_text()), 0)


def test_next_build_removes_stale_scratch(tmp_path, report):
    mag = tmp_path / "out" / "mag"
    stale = mag / f"{files.SCRATCH}{dead_pid()}-killed"
    live = mag / f"{files.SCRATCH}{os.getpid()}-running"
    for folder in (stale, live):
        folder.mkdir(parents=True)
        (folder / "unit_cell_lsb.mag").write_text("half\n")

    report("building after a run that was killed outright")
    build(unit_cell("lsb"), tmp_path / "out")
    assert not stale.exists()
    assert live.is_dir()


def test_failed_netlist_keeps_old_netlist(tmp_path, monkeypatch, report):
    source, *_ = unit_cells.write_schematics(tmp_path / "sch")
    out = tmp_path / "out"
    target = unit_cells.netlist(source, out)
    before = snapshot(out)

    report(f"netlisting {source.name} again with an xschem that fails")
    fake = tool(tmp_path / "bin", "xschem",
                'for word in "$@"; do [ "$word" = -v ] && { echo "XSCHEM V3.4.7"; exit 0; }; done\n'
                "echo 'stand-in xschem stops' >&2\nexit 1\n")
    monkeypatch.setenv("PATH", f"{fake}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(unit_cells.SchematicError, match="exited 1"):
        unit_cells.netlist(source, out)
    assert snapshot(out) == before and target.is_file()
    assert scratch_left(out) == []


def test_refused_netlist_is_not_published(tmp_path, report):
    source, *_ = unit_cells.write_schematics(tmp_path / "sch")
    out = tmp_path / "out"
    unit_cells.netlist(source, out)
    before = snapshot(out)

    def refuse(path: Path):
        raise unit_cells.SchematicError(f"{path.name} refused")

    report(f"netlisting {source.name} with a check that refuses the result")
    with pytest.raises(unit_cells.SchematicError, match="refused"):
        unit_cells.netlist(source, out, check=refuse)
    assert snapshot(out) == before
    assert scratch_left(out) == []


def test_interrupted_write_keeps_old_file(tmp_path, report):
    path = tmp_path / "report.txt"
    files.write_text(path, "old\n")
    files.write_text(path, "new\n")
    assert path.read_text() == "new\n"

    report("writing a file whose text fails half way")
    with pytest.raises(TypeError):
        files.write_text(path, None)
    assert path.read_text() == "new\n"
    assert scratch_left(tmp_path) == []


# the verdict is the last line of make test

@pytest.mark.parametrize("verdict, status", [("SIGNOFF FAIL", 1), ("SIGNOFF OPEN", 0)])
def test_make_test_ends_with_verdict(verdict, status, tmp_path, report):
    fake = tool(tmp_path / "bin", "signoff", f"echo 'signoff stand-in: checks'\necho '{verdict}'\nexit {status}\n")
    env = {key: value for key, value in os.environ.items() if not key.startswith("MAKE")}
    env["PATH"] = f"{fake}{os.pathsep}{env['PATH']}"

    report(f"running make test with a signoff that ends in {verdict}")
    result = subprocess.run(["make", "--no-print-directory", "-o", "netlist", "-o", "layout", "-o", "pytest", "test"],
                            cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
    lines = result.stdout.splitlines()
    assert lines[-1] == verdict, result.stdout
    assert (result.returncode == 0) == (status == 0)
    assert lines.index("open rows in signoff/pending:") < lines.index("signoff stand-in: checks")
