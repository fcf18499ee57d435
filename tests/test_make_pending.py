import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("listing, shown", [("", "  none"), ("# only comments\n\n", "  none"),
                                            ("# parts\nlayout-top  not drawn yet\n", "layout-top  not drawn yet")])
def test_pending_target_lists_open_items(tmp_path, listing, shown):
    make = shutil.which("make")
    assert make, "make is not on PATH"
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text(listing)
    done = subprocess.run([make, "-s", "pending"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[1:] == [shown]
