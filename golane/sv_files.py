"""SystemVerilog source lists, each package before the files that import it."""

import re
from pathlib import Path

PACKAGE = re.compile(r"^\s*package\s+(\w+)\s*;", re.MULTILINE)
IMPORT = re.compile(r"\b(\w+)::")


class SourceError(ValueError):
    pass


def ordered(paths):
    """paths with every package file first, in the order their imports need, then the rest
    in the order given."""
    paths = [Path(path) for path in paths]
    packages = {}
    for path in paths:
        names = PACKAGE.findall(path.read_text())
        if len(names) > 1:
            raise SourceError(f"{path}: {len(names)} packages in one file")
        if names:
            packages[names[0]] = path

    done, order = set(), []

    def visit(name, trail):
        if name in done:
            return
        if name in trail:
            raise SourceError(f"packages import each other: {' -> '.join(trail + [name])}")
        text = packages[name].read_text()
        for used in sorted(set(IMPORT.findall(text))):
            if used in packages and used != name:
                visit(used, trail + [name])
        done.add(name)
        order.append(packages[name])

    for name in sorted(packages):
        visit(name, [])
    return order + [path for path in paths if path not in order]


def tree(root, folders):
    """Every .sv file of the folders under root, ordered."""
    paths = [path for folder in folders for path in sorted((Path(root) / folder).glob("*.sv"))]
    if not paths:
        raise SourceError(f"no .sv file in {', '.join(folders)}")
    return ordered(paths)
