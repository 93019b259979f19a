"""Test groups for parallel runs"""

import pytest

import signoff_runs


def runs_signoff(module):
    """Whether a test module takes a runner from signoff_runs, which run signoff in the project's build folder."""
    return any(value is signoff_runs or getattr(value, "__module__", None) == "signoff_runs"
               for value in vars(module).values())


def pytest_collection_modifyitems(items):
    # Keep each module on one worker, so that its fixtures run once, and every module that runs signoff
    # on one worker, since two signoff runs in one project share its build folder. A module that runs
    # signoff by other means names its group itself.
    for item in items:
        if item.get_closest_marker("xdist_group"):
            continue
        group = "signoff" if runs_signoff(item.module) else item.module.__name__
        item.add_marker(pytest.mark.xdist_group(group))

    # Start the signoff group first, the longest, so that the other workers fill in beside it
    items.sort(key=lambda item: item.get_closest_marker("xdist_group").args[0] != "signoff")
