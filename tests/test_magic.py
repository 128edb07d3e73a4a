import stat

import pytest

from sickle_probe import __main__ as cli
from sickle_probe.magic import MagicError, write_views
from sickle_probe.pass_array import pass_array

CRASHING_MAGIC = """#!/bin/sh
# writes half a layout, then dies as a crashed Magic would
echo partial > pass_small.gds
exit 139
"""

SILENT_MAGIC = """#!/bin/sh
exit 0
"""


def fake_tool(folder, text):
    path = folder / "magic"
    path.write_text(text)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return path


def stale_views(build):
    for folder, suffix in (("mag", ".mag"), ("gds", ".gds")):
        (build / folder).mkdir(parents=True, exist_ok=True)
        (build / folder / f"pass_small{suffix}").write_text("stale")


def assert_no_views(build):
    assert not (build / "mag" / "pass_small.mag").exists()
    assert not (build / "gds" / "pass_small.gds").exists()


@pytest.fixture
def layout():
    return pass_array("pass_small", fingers=2, width_um=1)


def test_missing_magic_fails_and_clears_stale_views(tmp_path, layout):
    stale_views(tmp_path)
    with pytest.raises(MagicError, match="not on PATH"):
        write_views(layout, tmp_path, magic=str(tmp_path / "no_such_magic"))
    assert_no_views(tmp_path)


def test_crashing_magic_fails_and_leaves_nothing(tmp_path, layout):
    stale_views(tmp_path)
    tool = fake_tool(tmp_path, CRASHING_MAGIC)
    with pytest.raises(MagicError, match="exited 139"):
        write_views(layout, tmp_path, magic=str(tool))
    assert_no_views(tmp_path)


def test_magic_that_writes_nothing_fails(tmp_path, layout):
    tool = fake_tool(tmp_path, SILENT_MAGIC)
    with pytest.raises(MagicError, match="wrote no .mag"):
        write_views(layout, tmp_path, magic=str(tool))
    assert_no_views(tmp_path)


def test_missing_kit_fails(tmp_path, layout, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    tool = fake_tool(tmp_path, SILENT_MAGIC)
    with pytest.raises(MagicError, match="PDK_ROOT is not set"):
        write_views(layout, tmp_path, magic=str(tool))


def test_command_line_fails_without_magic(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert cli.main(["layout", "--build", str(tmp_path), "pass_array_small"]) == 1
    assert "not on PATH" in capsys.readouterr().err
    assert not (tmp_path / "gds" / "pass_array_small.gds").exists()



def test_real_magic_writes_both_views(tmp_path, layout):
    targets = write_views(layout, tmp_path)
    assert targets[".gds"].stat().st_size > 0
    assert "<< end >>" in targets[".mag"].read_text()
