# ----------------------------------------------------------------------------
# conftest.py    one pytest worker for each shared simulation
# ----------------------------------------------------------------------------

import pytest

# module fixtures that run simulations
SHARED = ("nominal", "energy_run", "charge_run", "integrator", "slewing", "fast_slewing", "separated", "offsets",
          "gains", "loss_runs", "schematic_runs", "reduced_runs", "pelgrom_arms", "input_table")


# Tests that read one of these fixtures run on the same worker, so that
# pytest-xdist does not repeat the simulation on another one.
def pytest_collection_modifyitems(items):
    for item in items:
        used = [name for name in SHARED if name in item.fixturenames]
        if used:
            item.add_marker(pytest.mark.xdist_group(f"{item.module.__name__}.{used[0]}"))
