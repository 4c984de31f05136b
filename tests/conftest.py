import shutil
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


def pytest_configure(config):
    config.addinivalue_line("markers", "lane: runs the README's main command, a whole lane at tt (make test leaves it out)")


@pytest.fixture
def copy_project(tmp_path):
    """A writable copy of tests/cases/NAME/project, for tests that edit a finished run's logs."""
    def copy(name):
        shutil.copytree(CASES / name / "project", tmp_path / "project")
        return tmp_path / "project"
    return copy
