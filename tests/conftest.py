"""Shared fixtures of the tests"""

import importlib.util
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"


def generator(name):
    spec = importlib.util.spec_from_file_location(name, CASES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="session")
def wave_cases(tmp_path_factory):
    """Folder of the pulse and switching cases, written by their generators in tests/cases."""
    folder = tmp_path_factory.mktemp("cases")
    for name in ("make_pulse_cases", "make_switching_cases"):
        print(f"writing the cases of {name}.py into {folder}")
        generator(name).write_cases(folder)
    return folder
