import os
from pathlib import Path

import pytest


@pytest.fixture(scope="session")
def kit_cdl() -> Path:
    # the project requires the kit, so a missing one fails here
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "cdl" / "sky130_fd_sc_hd.cdl"
    assert path.is_file(), f"{path} is missing"
    return path
