import json
import os

import pytest

from rageflop import files


def test_text_is_written_and_no_temporary_stays(tmp_path):
    path = files.write_text(tmp_path / "a" / "cell.sp", "* deck\n")
    assert path.read_text() == "* deck\n"
    assert os.listdir(path.parent) == ["cell.sp"]


def test_json_replaces_an_old_file(tmp_path):
    path = tmp_path / "group.json"
    path.write_text("old")
    files.write_json(path, {"value": 1.5})
    assert json.loads(path.read_text()) == {"value": 1.5}


def test_failed_write_leaves_the_old_file(tmp_path):
    path = tmp_path / "group.json"
    path.write_text("old")
    with pytest.raises(TypeError):
        files.write_text(path, 123)
    assert path.read_text() == "old"
    assert os.listdir(tmp_path) == ["group.json"]
