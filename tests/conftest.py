# Listed misses run as strict xfail
from pathlib import Path

import pytest

MISSES = Path(__file__).with_name("misses.txt")


def read_misses(path):
    misses = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) < 2 or "::" not in fields[0]:
            raise pytest.UsageError(f"{path.name}:{number}: expected 'NODE_ID reason', got {line!r}")
        misses[fields[0]] = fields[1]
    return misses


def pytest_collection_modifyitems(session, config, items):
    misses = read_misses(MISSES)
    collected_files = {item.nodeid.split("::")[0] for item in items}

    for item in items:
        if item.nodeid in misses:
            item.add_marker(pytest.mark.xfail(strict=True, reason="miss: " + misses.pop(item.nodeid)))

    # A stale row fails the run, unless its file was left out of this run on purpose.
    stale = [node_id for node_id in misses
             if node_id.split("::")[0] in collected_files
             or not (config.rootpath / node_id.split("::")[0]).exists()]
    if stale:
        raise pytest.UsageError(f"{MISSES.name} names tests that do not exist: {', '.join(stale)}")
