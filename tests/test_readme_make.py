import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).parent.parent


def readme_first_command():
    """The first line of the README's command block, without its comment."""
    text = (ROOT / "README.md").read_text()
    block = re.search(r"## Commands\s+```\n(.*?)```", text, re.S)
    if not block:
        raise ValueError("README.md has no command block under '## Commands'")
    return block.group(1).splitlines()[0].split("#")[0].strip()


def test_readme_first_command_is_make():
    assert readme_first_command() == "make"


def test_readme_first_command_on_a_fresh_clone(tmp_path):
    # what a new user gets: the committed tree alone, and an empty HOME
    clone = tmp_path / "clone"
    subprocess.run(["git", "clone", "-q", str(ROOT), str(clone)], check=True)
    home = tmp_path / "home"
    home.mkdir()
    environment = dict(os.environ, HOME=str(home))
    result = subprocess.run(readme_first_command().split(), cwd=clone, env=environment,
                            capture_output=True, text=True, timeout=1800)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    # make builds: the leaf netlists, the array, the drawn blocks and the model, all up to date
    for product in ("build/xschem/hc_amp.spice", "spice/hc_array.spice",
                    "build/layout/hc_array.gds", "build/model/helm_current.osdi"):
        assert (clone / product).stat().st_size > 0, product
    assert subprocess.run(["make", "-q", "all"], cwd=clone, env=environment).returncode == 0
