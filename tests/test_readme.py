# ----------------------------------------------------------------------------
# test_readme.py
# The README's example runs and writes its array
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest
from conftest import labelled_once_on_metal, region

ROOT   = Path(__file__).resolve().parents[1]
README = ROOT / "README.md"


def example(text):
    """The one Python block of the README's example section."""
    section = re.search(r"^## \d+\. Example\n(.*?)(?=^## )", text, re.MULTILINE | re.DOTALL)
    if not section:
        raise ValueError("the README has no example section")
    blocks = re.findall(r"^```python\n(.*?)^```", section.group(1), re.MULTILINE | re.DOTALL)
    if len(blocks) != 1:
        raise ValueError(f"the example section holds {len(blocks)} Python blocks, not one")
    return blocks[0]


def test_example_writes_the_array(tmp_path):
    script = tmp_path / "example.py"
    script.write_text(example(README.read_text()))
    environment = {**os.environ, "PYTHONPATH": str(ROOT)}
    done = subprocess.run([sys.executable, str(script)], cwd=tmp_path, env=environment,
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr

    layout = kdb.Layout()
    layout.read(str(tmp_path / "moscap_demo.gds"))
    top = layout.top_cell()
    assert top.name == "moscap_demo"
    assert labelled_once_on_metal(top, ["T1", "X", "A", "B", "F", "VSS"])

    # sixteen units of three fingers and a dummy finger at each end of every row
    gates = region(top, "poly") & region(top, "diff")
    assert gates.count() == 16 * 3 + 2 * 4

    width, height = top.dbbox().width(), top.dbbox().height()
    assert done.stdout.strip() == f"moscap_demo: {width:.2f} um x {height:.2f} um"


def test_example_section_must_hold_one_block():
    with pytest.raises(ValueError, match="no example section"):
        example("# coomcap\n\n## 1. Cells\n\ntext\n\n## 2. Repository\n")
    with pytest.raises(ValueError, match="holds 0 Python blocks"):
        example("## 2. Example\n\nno code\n\n## 3. Repository\n")
    with pytest.raises(ValueError, match="holds 2 Python blocks"):
        example("## 2. Example\n\n```python\na = 1\n```\n\n```python\nb = 2\n```\n\n## 3. Repository\n")
