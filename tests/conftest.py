import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

SHARED_SCOPES = ("class", "module", "package", "session")


def shared_fixtures(item):
    """The fixtures of our own that an item takes and that outlive it."""
    info = getattr(item, "_fixtureinfo", None)
    found = []
    for name, definitions in (info.name2fixturedefs.items() if info else ()):
        definition = definitions[-1]
        if definition.scope in SHARED_SCOPES and definition.baseid:
            found.append(name if definition.scope == "session" else f"{item.module.__name__}.{name}")
    return found


# Under xdist a module fixture is set up again on each worker that runs one of its tests, and most of ours
# start ngspice. Fixtures that a test takes together are joined, and every test that takes one of them goes
# into an xdist_group named after the lot, so that with --dist loadgroup one worker sets each of them up once.
# A test that names its own group keeps it.
@pytest.hookimpl(tryfirst=True)
def pytest_collection_modifyitems(items):
    joined = {}

    def root(name):
        while joined.setdefault(name, name) != name:
            name = joined[name]
        return name

    taken = [(item, shared_fixtures(item)) for item in items if not item.get_closest_marker("xdist_group")]
    for _, names in taken:
        for name in names:
            joined[root(name)] = root(names[0])
    for item, names in taken:
        if names:
            group = sorted(name for name in joined if root(name) == root(names[0]))
            item.add_marker(pytest.mark.xdist_group("+".join(group)))
