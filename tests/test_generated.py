import re

import pytest

from rageflop import generated


def test_commit_is_the_checkout_hash():
    assert re.fullmatch(r"[0-9a-f]{7,}(\+changes)?", generated.commit())


def test_commit_without_git_fails(monkeypatch):
    def missing(*arguments, **options):
        raise FileNotFoundError("git")
    monkeypatch.setattr(generated.subprocess, "run", missing)
    with pytest.raises(generated.GeneratedError, match="git did not give the commit"):
        generated.commit()


def test_rst_table():
    assert generated.rst_table(["a", "b"], [["1", "2"]]).splitlines() == [
        ".. list-table::", "   :header-rows: 1", "", "   * - a", "     - b", "   * - 1", "     - 2"]
