import pathlib
import subprocess
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIGS = [path for path in sorted((ROOT / "signoff").glob("*.toml")) if not path.name.endswith(".limits.toml")]
FAULTS = [(config.name, fault) for config in CONFIGS
          for fault in tomllib.loads(config.read_text()).get("fault", [])]


def test_every_patch_is_listed():
    listed = {fault["patch"] for _, fault in FAULTS}
    on_disk = {str(path.relative_to(ROOT)) for path in (ROOT / "tests" / "faults").glob("*.patch")}
    assert on_disk == listed


# a patch that no longer applies would leave the fault check with a crash, not a catch
@pytest.mark.parametrize("config, fault", FAULTS, ids=[fault["name"] for _, fault in FAULTS])
def test_fault_patch_applies(config, fault):
    patch = ROOT / fault["patch"]
    assert patch.read_text().startswith("Deliberate test bug")
    result = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(patch)], cwd=ROOT,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert result.returncode == 0, result.stdout
    assert "offset" not in result.stdout and "fuzz" not in result.stdout, result.stdout
