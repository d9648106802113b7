import pathlib

import pytest

MISSES = pathlib.Path(__file__).with_name("misses")


def pytest_collection_modifyitems(items):
    """A test named in tests/misses by its node id (tests/model/test_x.py::name)
    is expected to fail; if it passes, the run fails, so that a stale miss is
    taken out of the list."""
    misses = {}
    if MISSES.exists():
        for line in MISSES.read_text().splitlines():
            if line.strip() and not line.startswith("#"):
                name, _, reason = line.strip().partition(" ")
                misses[name] = reason.strip()
    for item in items:
        if item.nodeid in misses:
            item.add_marker(pytest.mark.xfail(strict=True, reason=misses[item.nodeid]))
