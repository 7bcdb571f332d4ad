# Test set-up
import sys
from pathlib import Path

import pytest

# Import the generator package from the tree
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "klayout" / "python"))

# Import the schematic's sizing rules, which need no hdl21
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "schematic"))


# Read the kit's rule table and layer map once for each test module
@pytest.fixture(scope="module")
def rules():
    from scl import tech
    return tech.load_rules()


@pytest.fixture(scope="module")
def layers():
    from scl import tech
    return tech.load_layers()
