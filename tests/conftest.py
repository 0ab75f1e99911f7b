"""Test setup: the module path and the folder of lookup tables"""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

# Tables that `make tables-ci` builds and the table tests read
CI_TABLES = [f"{device}_{corner}_w5.npz" for device in ("nfet_01v8_lvt", "pfet_01v8_lvt")
             for corner in ("tt27", "ss-40", "ff125", "sf-40", "fs-40")]
CI_TABLES += ["nfet_01v8_lvt_tt27_w1.npz", "pfet_01v8_lvt_tt27_w1.npz", "passives.toml"]


@pytest.fixture(scope="session")
def table_folder():
    """The folder of $PADIM_TABLES; a missing folder or table fails the test, never skips it"""
    name = os.environ.get("PADIM_TABLES")
    if not name:
        pytest.fail("PADIM_TABLES is not set; run `make tables-ci` and set it to build/tables")
    folder = Path(name).resolve()
    if not folder.is_dir():
        pytest.fail(f"PADIM_TABLES names {folder}, which is not a folder; run `make tables-ci`")
    missing = [table for table in CI_TABLES if not (folder / table).is_file()]
    if missing:
        pytest.fail(f"{folder} lacks {', '.join(missing)}; run `make tables-ci`")
    return folder
