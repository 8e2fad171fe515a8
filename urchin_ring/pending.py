import fnmatch

from . import paths

PENDING = paths.ROOT / "signoff" / "pending"

# accuracy gates fail CI when missed, so none may stand on the pending list
GATES = ("vco:spec:frequency_unseen", "vco:spec:supply_current_unseen")


class PendingError(Exception):
    pass


def keys(text):
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key = line.split()[0]
        parts = key.split(":")
        if len(parts) not in (2, 3) or not all(parts) or len(line.split(None, 1)) < 2:
            raise PendingError(f"line {number} is not 'NAME:CHECK[:ITEM] reason': {line.strip()!r}")
        rows.append(key)
    return rows


def covers(row, gate):
    """A row covers a gate when its name (or a variant of it), check and item match, * allowed in name and item.
    A row without an item covers every item of its check."""
    name, check, *item = row.split(":")
    gate_name, gate_check, gate_item = gate.split(":")
    return fnmatch.fnmatchcase(gate_name, name.split("-")[0]) and check == gate_check and (not item or fnmatch.fnmatchcase(gate_item, item[0]))


def standing(text, gates=GATES):
    return [(row, gate) for row in keys(text) for gate in gates if covers(row, gate)]
