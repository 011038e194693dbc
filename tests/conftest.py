import pytest

from cowlregsizer.layout import prereg_ea as generator
from cowlregsizer.sizing import prereg_ea


@pytest.fixture(scope="session")
def ea_sizes():
    return prereg_ea.load()


@pytest.fixture(scope="session")
def ea_floor(ea_sizes):
    return generator.place(ea_sizes)
