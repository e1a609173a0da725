import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "sizing"))


@pytest.fixture(scope="session")
def tables():
    """The device tables, simulated once when they are missing."""
    folder = ROOT / "build" / "sizing" / "tables"
    if not (folder / "rppd.csv").is_file():
        print("simulating device tables")
        subprocess.run([sys.executable, str(ROOT / "sizing" / "tables.py"), "--out", str(folder)], check=True)
    return folder
