import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent


@pytest.fixture(scope="session")
def osdi(tmp_path_factory):
    """The behavioural model compiled by openvaf into a folder of the test session."""
    assert shutil.which("openvaf"), "openvaf is not on PATH"
    path = tmp_path_factory.mktemp("osdi") / "biora.osdi"
    result = subprocess.run(["openvaf", str(ROOT / "model" / "biora.va"), "-o", str(path)],
                            capture_output=True, text=True)
    assert result.returncode == 0 and path.exists(), result.stdout + result.stderr
    return path
