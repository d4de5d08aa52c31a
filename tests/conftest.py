# ---------------------------------------------------------------------------------------------
# conftest.py    Shared set-up of the tests
# ---------------------------------------------------------------------------------------------
import pytest


def uses_module_fixture(item):
    """True when the test takes a fixture of module scope, directly or through another one."""
    info = getattr(item, "_fixtureinfo", None)
    if info is None:
        return False
    return any(defs and defs[-1].scope == "module"
               for defs in (info.name2fixturedefs.get(name) for name in info.names_closure))


# A module-scoped fixture runs again in every xdist worker that takes one of its tests, and the
# trainings of test_train_twice.py take 80 CPU s. Tests that share such a fixture are therefore
# grouped to one worker (pytest.ini selects the loadgroup distribution).
def pytest_collection_modifyitems(config, items):
    for item in items:
        if uses_module_fixture(item):
            item.add_marker(pytest.mark.xdist_group(item.module.__name__))
