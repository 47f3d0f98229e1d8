# ------------------------------------------------------------------
# test_setup.py : dependency pins against the tested versions
# ------------------------------------------------------------------
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PIN  = re.compile(r"^([A-Za-z0-9_.\-]+)==([A-Za-z0-9_.+\-]+)$")


def read_constraints():
    versions = {}
    for line in (ROOT / "constraints.txt").read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        match = PIN.match(line.strip())
        assert match, f"constraints.txt: {line!r} is not NAME==VERSION"
        versions[match.group(1).lower()] = match.group(2)
    return versions


def test_every_dependency_is_pinned_to_its_tested_version():
    project = tomllib.loads((ROOT / "pyproject.toml").read_text())["project"]
    wanted = project["dependencies"] + project["optional-dependencies"]["test"]
    tested = read_constraints()

    for requirement in wanted:
        match = PIN.match(requirement)
        assert match, f"pyproject.toml: {requirement!r} is not pinned with =="
        name, version = match.group(1).lower(), match.group(2)
        assert tested.get(name) == version, (
            f"{name} is pinned to {version} in pyproject.toml and to {tested.get(name)} in "
            f"constraints.txt")
