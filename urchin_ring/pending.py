import fnmatch

from . import paths

# a missed delay, slew, kit median or spec row fails CI, so none of these checks may stand on the list
ACCURACY_CHECKS = ("reference", "arcs", "spec")


class PendingError(Exception):
    pass


def path():
    return paths.ROOT / "signoff" / "pending"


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


def configurations(folder):
    """Names of the sign-off configurations in a folder, without their locked limits."""
    names = sorted(found.stem for found in folder.glob("*.toml") if not found.name.endswith(".limits.toml"))
    if not names:
        raise PendingError(f"{folder} holds no sign-off configuration")
    return names


def names_configuration(name, configuration):
    """A row's NAME covers a configuration by its file name, a variant of it (NAME-VARIANT) or a * pattern."""
    return fnmatch.fnmatchcase(configuration, name.split("-")[0])


def accuracy_rows(text, names):
    """Rows that hold an accuracy check of a configuration: its reference, arcs or any spec row."""
    found = []
    for row in keys(text):
        name, check, *_ = row.split(":")
        if check in ACCURACY_CHECKS and any(names_configuration(name, configuration) for configuration in names):
            found.append(row)
    return found
