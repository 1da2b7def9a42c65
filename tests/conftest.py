# ----------------------------------------------------------------------
# conftest.py           Shared fixtures of the vorsa tests
# ----------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# The editable install can point at another checkout, so this one comes first
sys.path.insert(0, str(ROOT))


def run_vorsa(*arguments, **environment):
    """Run python -m vorsa from the checkout with changed environment values."""
    variables = dict(os.environ)
    variables["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), variables.get("PYTHONPATH")]))
    variables.update(environment)
    return subprocess.run([sys.executable, "-m", "vorsa", *map(str, arguments)],
                          cwd=ROOT, env=variables, capture_output=True, text=True, timeout=120)


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def cases():
    return CASES


@pytest.fixture(scope="session")
def vorsa():
    return run_vorsa


@pytest.fixture(scope="session")
def one_line_failure():
    """Check that a run failed with exactly one vorsa: line on stderr."""

    def check(run):
        lines = run.stderr.splitlines()
        assert run.returncode != 0
        assert len(lines) == 1, run.stderr
        assert lines[0].startswith("vorsa:")
        return lines[0]

    return check


@pytest.fixture
def edited_template(tmp_path):
    """Copy of template/hv.toml with one line replaced."""

    def edit(pattern, replacement, name="hv.toml"):
        text = (ROOT / "template" / "hv.toml").read_text()
        text, count = re.subn(pattern, replacement, text, flags=re.M)
        assert count == 1, f"{pattern} matched {count} lines"
        path = tmp_path / name
        path.write_text(text)
        return path

    return edit
