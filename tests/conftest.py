import pytest

from swarf import kit as pdk


def pytest_report_header():
    try:
        return f"kit: {pdk.check()}"
    except pdk.KitError as error:
        return f"kit: {error}"


@pytest.fixture(scope="session")
def kit():
    """The kit's folder; without it, every test that needs it fails with the one-line reason."""
    try:
        return pdk.check(pdk.PCELLS, pdk.PCELL_API, pdk.STDCELL_GDS, pdk.DRC_RUNNER,
                         pdk.NGSPICE_MODELS, pdk.NGSPICE_OSDI)
    except pdk.KitError as error:
        pytest.fail(str(error), pytrace=False)
