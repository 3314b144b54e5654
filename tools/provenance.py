"""The commit that a record names. Every record writer refuses a working tree with changes."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class DirtyTree(Exception):
    pass


def clean_commit(short=False):
    """HEAD's hash, once git shows the tree as committed; a record must name what it simulated."""
    def git(*arguments):
        done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
        if done.returncode != 0:
            raise DirtyTree(f"git {' '.join(arguments)} failed: {done.stderr.strip()}")
        return done.stdout.strip()

    if git("status", "--porcelain"):
        raise DirtyTree("the working tree has changes; commit them first, so that the record names what was simulated")
    return git("rev-parse", *(["--short"] if short else []), "HEAD")
