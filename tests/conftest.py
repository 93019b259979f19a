"""Test groups for parallel runs"""

import pytest

import signoff_runs


def runs_signoff(module):
    """Whether a test module takes a runner from signoff_runs, which run signoff in the project's build folder."""
    return any(value is signoff_runs or getattr(value, "__module__", None) == "signoff_runs"
               for value in vars(module).values())


def pytest_collection_modifyitems(items):
    # Keep each module on one worker, so that its fixtures run once, and every module that runs signoff
    # on one worker, since two signoff runs in one project share its build folder
    for item in items:
        group = "signoff" if runs_signoff(item.module) else item.module.__name__
        item.add_marker(pytest.mark.xdist_group(group))
