# Shared test helpers

import pathlib

import pytest

CASES = pathlib.Path(__file__).parent / "cases"


def spice_lines(text):
    """Subcircuit lines without comments or blank lines."""
    return [line.split() for line in text.splitlines()
            if line.strip() and not line.lstrip().startswith("*")]


@pytest.fixture
def case_lines():
    def read(name):
        return spice_lines((CASES / name).read_text())
    return read
