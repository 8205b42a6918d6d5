"""Block packages"""

import importlib
import pkgutil
from pathlib import Path

import yaml

PACKAGE = Path(__file__).resolve().parent
# the hooks that the size command and the prediction check take from a block package
HOOKS = ("NAME", "TITLE", "PORTS", "SizingError", "load", "netlist", "design", "space")


class BlockError(LookupError):
    pass


def names():
    """Every subpackage that gives the block hooks, so that a new block adds a package and changes nothing here."""
    found = []
    for info in pkgutil.iter_modules([str(PACKAGE)]):
        if info.ispkg and all(hasattr(importlib.import_module(f"{__package__}.{info.name}"), hook) for hook in HOOKS):
            found.append(info.name)
    return sorted(found)


def get(name):
    """The block package of that name; an unknown name lists the blocks that exist."""
    known = names()
    if name not in known:
        raise BlockError(f"no block {name!r}; blocks: {', '.join(known) or 'none'}")
    return importlib.import_module(f"{__package__}.{name}")


def errors():
    """Each block's sizing error, for the command line to report."""
    return tuple(get(name).SizingError for name in names())


def for_sizing(path):
    """The block package whose cell a sizing file names."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: sizing file is missing")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise BlockError(f"{path}: not YAML: {error}") from error
    cell = data.get("cell") if isinstance(data, dict) else None
    if not isinstance(cell, str):
        raise BlockError(f"{path}: a sizing names its block in 'cell'")
    return get(cell)
