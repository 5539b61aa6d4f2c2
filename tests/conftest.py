import os

import pytest

from knip import kit

os.environ["PDK"] = kit.PDK


@pytest.fixture(scope="module")
def build_dir(request, tmp_path_factory):
    """A fresh folder under build/test/<module> (kept for inspection, never committed)."""
    path = kit.BUILD / "test" / request.module.__name__.rsplit(".", 1)[-1]
    path.mkdir(parents=True, exist_ok=True)
    return path


@pytest.hookimpl(trylast=True)
def pytest_collection_modifyitems(config, items):
    """Modules marked xdist_group keep their heavy module fixtures on one worker only if pytest-xdist
    could tag them; a pytest it does not support leaves them untagged and the module runs its fixtures
    in several workers at once, into the same folders."""
    if getattr(config.option, "loadgroup", False):
        untagged = [i.nodeid for i in items if any(i.iter_markers("xdist_group")) and "@" not in i.nodeid]
        if untagged:
            raise pytest.UsageError(f"pytest-xdist did not group {untagged[0]} (and {len(untagged) - 1} more): "
                                    "use the pytest pinned in requirements.txt")


_MODULE_SECONDS: dict[str, float] = {}


def pytest_runtest_logreport(report):
    module = report.nodeid.split("::", 1)[0]
    _MODULE_SECONDS[module] = _MODULE_SECONDS.get(module, 0.0) + report.duration


def pytest_terminal_summary(terminalreporter):
    """The time of each stage (test module: set-up, calls and tear-down summed over its workers)."""
    if not _MODULE_SECONDS:
        return
    terminalreporter.section("time per stage (test module)")
    for module, seconds in sorted(_MODULE_SECONDS.items(), key=lambda kv: -kv[1]):
        terminalreporter.write_line(f"{seconds:8.1f} s  {module}")
