"""The rows of signoff/pending, and the rule's failures that they list as misses."""

import re
from pathlib import Path

ROW = re.compile(r"(\S+)\s+(\S.*)")


class PendingError(Exception):
    pass


def rows(path):
    """{key: reason} of every row; comments and blank lines are skipped."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"no pending list at {path}")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        match = ROW.fullmatch(text)
        if not match:
            raise PendingError(f"{path}:{number}: a row is a key and its reason, got '{text}'")
        key, reason = match.groups()
        if key in found:
            raise PendingError(f"{path}:{number}: {key} is listed twice")
        found[key] = reason
    return found


def miss_key(cell, check, variant=""):
    return f"plan:miss:{cell}_{variant + '_' if variant else ''}{check}"


def settle(failing, judged, listed):
    """(misses, unlisted, stale) of the keys of one set of checks.

    judged holds the key of every check that ran, failing those of the checks that failed, and
    listed the pending rows. A failing key with a row is a listed miss, one without a row is
    unlisted, and a row over a judged key that passed is stale and must be removed.
    """
    unknown = sorted(set(failing) - set(judged))
    if unknown:
        raise PendingError(f"{', '.join(unknown)} failed but was not judged")
    misses = [key for key in judged if key in failing and key in listed]
    unlisted = [key for key in judged if key in failing and key not in listed]
    stale = [key for key in judged if key not in failing and key in listed]
    return misses, unlisted, stale
