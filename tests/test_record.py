"""Tests of bench/record.py: the commit a generated record names."""

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))
from record import RecordError, commit_name  # noqa: E402

GIT = ["git", "-c", "user.name=t", "-c", "user.email=t@t", "-c", "init.defaultBranch=main"]


def test_outside_a_checkout_fails(tmp_path):
    env_dir = tmp_path / "nogit"
    env_dir.mkdir()
    with pytest.raises(RecordError, match="must name its commit"):
        commit_name(str(env_dir))


def test_head_then_uncommitted_changes(tmp_path):
    subprocess.run([*GIT, "init", "-q", str(tmp_path)], check=True)
    (tmp_path / "a.sp").write_text("* one\n")
    subprocess.run([*GIT, "-C", str(tmp_path), "add", "a.sp"], check=True)
    subprocess.run([*GIT, "-C", str(tmp_path), "commit", "-q", "-m", "one"], check=True)
    head = subprocess.run(["git", "-C", str(tmp_path), "rev-parse", "--short", "HEAD"],
                          capture_output=True, text=True, check=True).stdout.strip()
    assert commit_name(str(tmp_path)) == head
    (tmp_path / "b.sp").write_text("* untracked: not a change of the tree\n")
    assert commit_name(str(tmp_path)) == head
    (tmp_path / "a.sp").write_text("* two\n")
    assert commit_name(str(tmp_path)) == head + " + uncommitted changes"
