# ----------------------------------------------------------------------
# pending.py  Guard on the list of unmet figures
# ----------------------------------------------------------------------

import re
import sys
from pathlib import Path

# Accuracy gates fail CI when missed and may never be listed
ACCURACY_CHECKS = ("arcs", "reference", "unseen", "paths")


class PendingError(Exception):
    pass


def _text(path):
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise PendingError(f"{path}: no such file") from None
    except OSError as error:
        raise PendingError(f"{path}: {error.strerror}") from None
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data.count(b"\n", 0, error.start) + 1
        raise PendingError(f"{path}:{line}: byte 0x{data[error.start]:02x} at file offset {error.start} "
                           f"is not UTF-8") from None


def rows(path):
    path = Path(path)
    text = _text(path)

    # A list cut short loses its final newline
    if text and not text.endswith("\n"):
        raise PendingError(f"{path}: the last line has no newline, the list may be cut short")

    result = []
    for number, line in enumerate(text.split("\n")[:-1], start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = re.fullmatch(r"(\S+)\s+(\S.*)", line.strip())
        if not match:
            raise PendingError(f"{path}:{number}: a row needs a key and a reason")
        key, reason = match.groups()
        parts = key.split(":")
        if len(parts) not in (2, 3) or not all(parts):
            raise PendingError(f"{path}:{number}: key {key!r} is not NAME:CHECK or NAME:CHECK:ITEM")
        result.append((number, parts, reason))
    return result


def accuracy_rows(path):
    return [(number, ":".join(parts)) for number, parts, _ in rows(path) if parts[1].lower() in ACCURACY_CHECKS]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m sidrift.pending signoff/pending", file=sys.stderr)
        return 2
    try:
        listed = rows(argv[0])
        barred = accuracy_rows(argv[0])
    except PendingError as error:
        print(f"pending: {error}", file=sys.stderr)
        return 1
    for number, key in barred:
        print(f"pending: {argv[0]}:{number}: accuracy check {key} may not stand on the list", file=sys.stderr)
    if barred:
        return 1
    print(f"pending: {len(listed)} rows, no accuracy check among them")
    return 0


if __name__ == "__main__":
    sys.exit(main())
