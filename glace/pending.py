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


def settle(cell, failing, checks, listed, variant=""):
    """(misses, unlisted, stale) of one cell's checks.

    failing holds the names of the checks that failed, listed the pending rows. A failing check
    with a row is a listed miss, one without a row is unlisted, and a row of a check that passed
    is stale and must be removed.
    """
    unknown = sorted(set(failing) - set(checks))
    if unknown:
        raise PendingError(f"{cell}: no check named {', '.join(unknown)}")
    misses, unlisted, stale = [], [], []
    for check in checks:
        key = miss_key(cell, check, variant)
        if check in failing:
            (misses if key in listed else unlisted).append(check)
        elif key in listed:
            stale.append(key)
    return misses, unlisted, stale
