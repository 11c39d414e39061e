import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CORE = "signoff/gieflashselect.toml"
CONVERT_WITHOUT_LAYOUT = ROOT / "tests" / "cases" / "convert_without_layout.patch"

BUILT = re.compile(r"\bbuild/[\w./{}-]*[\w}]")
INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+\"?([^\s\"]+)", re.IGNORECASE | re.MULTILINE)
REMADE = re.compile(r"^\s*Must remake target '(.+)'\.$")
SIGNOFF = re.compile(r"\bsignoff (?:sim|run)\b")
VENV = re.compile(r"-m venv build/\S+")
PIP = re.compile(r"\bbuild/\S*/bin/\S+ .*\binstall\b")


def strings(value):
    if isinstance(value, str):
        yield value
    elif isinstance(value, dict):
        for item in value.values():
            yield from strings(item)
    elif isinstance(value, list):
        for item in value:
            yield from strings(item)


def deck_texts(tree, deck, seen):
    path = tree / deck
    if path in seen or not path.is_file():
        return
    seen.add(path)
    text = path.read_text()
    yield text
    for name in INCLUDE.findall(text):
        yield from deck_texts(tree, name, seen)


def named_builds(tree, config):
    """Paths under build/ that a configuration names, directly or in the decks of its benches."""
    settings = tomllib.loads((tree / config).read_text())
    cells = list(settings.get("library", {}).get("cells", [])) + [cell["name"] for cell in settings.get("cell", [])]
    texts = list(strings(settings))
    seen = set()
    for bench in settings.get("bench", []):
        if "deck" in bench:
            texts += deck_texts(tree, bench["deck"], seen)

    found = set()
    for text in texts:
        for path in BUILT.findall(text):
            if "{cell}" in path:
                found.update(path.replace("{cell}", cell) for cell in cells)
            else:
                found.add(path)
    return found


def dry_run(tree, target):
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    result = subprocess.run(["make", "-n", "--debug=b", target], cwd=tree, env=env, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"make -n {target} exited with {result.returncode}: {result.stderr.strip()}")
    return result.stdout.splitlines()


def missing_builds(tree, target, configs):
    """What the dry run of target on a clean tree leaves unmade before its first signoff command."""
    lines = dry_run(tree, target)
    starts = [index for index, line in enumerate(lines) if SIGNOFF.search(line)]
    if not starts:
        return [f"{target}: no signoff command in its dry run"]
    start = starts[0]

    remade = {}
    for index, line in enumerate(lines):
        match = REMADE.match(line)
        if match:
            remade.setdefault(match.group(1), index)

    missing = []
    for path in sorted(set().union(*(named_builds(tree, config) for config in configs))):
        if path not in remade:
            missing.append(f"{path}: not made by {target}")
        elif remade[path] > start:
            missing.append(f"{path}: made after the signoff command of {target}")
    for name, pattern in (("virtual environment", VENV), ("package install", PIP)):
        if not any(pattern.search(line) for line in lines[:start]):
            missing.append(f"{name} under build/: not made before the signoff command of {target}")
    return missing


@pytest.fixture
def clean_tree(tmp_path):
    tree = tmp_path / "tree"
    shutil.copytree(ROOT, tree, ignore=shutil.ignore_patterns("build", ".git", "__pycache__", ".pytest_cache"))
    return tree


def configurations():
    return sorted(str(path.relative_to(ROOT)) for path in (ROOT / "signoff").glob("*.toml")
                  if not path.name.endswith(".limits.toml"))


def test_core_names_layout_and_cosim_image():
    assert {"build/layout/slice.gds", "build/cosim/decoder_cosim.vvp"} <= named_builds(ROOT, CORE)


def test_cell_pattern_expanded():
    assert named_builds(ROOT, "signoff/slice.toml") == {"build/layout/slice.gds"}


@pytest.mark.parametrize("target, configs", [
    ("convert", [CORE]),
    ("crossings", ["signoff/crossings/crossings.toml"]),
    ("check", configurations()),
])
def test_target_builds_what_its_configurations_name(clean_tree, target, configs):
    assert missing_builds(clean_tree, target, configs) == []


def test_convert_without_layout_reported(clean_tree):
    subprocess.run(["patch", "-s", "-p1", "-i", str(CONVERT_WITHOUT_LAYOUT)], cwd=clean_tree, check=True)
    assert missing_builds(clean_tree, "convert", [CORE]) == ["build/layout/slice.gds: not made by convert"]


def test_target_without_signoff_reported(clean_tree):
    assert missing_builds(clean_tree, "cosim", [CORE]) == ["cosim: no signoff command in its dry run"]


def test_unknown_target_fails(clean_tree):
    with pytest.raises(RuntimeError, match="exited with 2"):
        missing_builds(clean_tree, "nosuchtarget", [CORE])
