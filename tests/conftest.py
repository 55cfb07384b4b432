"""The tests' ngspice runs keep their reusable results in a folder of the session's own (ospod.reuse), never in
the project's build/simcache."""

import pytest


@pytest.fixture(autouse=True, scope="session")
def _own_simulation_cache(tmp_path_factory):
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("OSPOD_SIM_CACHE", str(tmp_path_factory.mktemp("simcache")))
        yield
