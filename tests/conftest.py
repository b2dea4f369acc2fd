"""The machine's tools that some tests run: a missing one fails those tests with its name; none is skipped."""
import shutil

import pytest


def need(*tools):
    missing = [tool for tool in tools if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"missing tool: {', '.join(missing)}", pytrace=False)


@pytest.fixture(scope="session")
def verilator():
    """Verilator, which runs the drift replay of the RTL."""
    need("verilator")


@pytest.fixture(scope="session")
def icarus():
    """Icarus Verilog, which runs the logic's reset test and PRBS bench."""
    need("iverilog", "vvp")
