# Shared fixtures of the obeyspec test suite

from pathlib import Path

import pytest

REPO_ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def repo_root():
    """The repository's top folder (the one holding pyproject.toml)."""
    assert (REPO_ROOT / "pyproject.toml").is_file(), f"no pyproject.toml in {REPO_ROOT}"
    return REPO_ROOT


@pytest.fixture
def files_under():
    """Return the sorted relative paths of every file below a folder (none if it is absent)."""
    def listing(folder):
        folder = Path(folder)
        if not folder.exists():
            return []
        return sorted(str(path.relative_to(folder)) for path in folder.rglob("*")
                      if not path.is_dir())
    return listing


@pytest.fixture
def report(capsys):
    """Print a line straight to the terminal, so measured values show during a -v run."""
    def say(text):
        with capsys.disabled():
            print(f"\n    {text}", end=" ")
    return say
