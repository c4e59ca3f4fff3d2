"""The commit that a generated record of bench/ names: the one its runs simulated."""

import subprocess


class RecordError(Exception):
    """No commit to name: the record is not written."""


def commit_name(root):
    """HEAD's short hash, with ' + uncommitted changes' when a tracked file differs
    from it. Fails outside a git checkout."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    if head.returncode != 0:
        raise RecordError("git rev-parse failed: the record must name its commit")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                           capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" + uncommitted changes" if dirty else "")
