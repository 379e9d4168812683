"""The unmet list (docs/unmet.md): every stated target not yet met, one row each.
`fractionswing unmet` prints it; `--release` exits non-zero while it holds a row."""
from __future__ import annotations

from pathlib import Path

from . import ROOT
from .errors import FsError

PATH = ROOT / "docs" / "unmet.md"
COLUMNS = ["figure", "target", "measured", "where measured", "issue"]


def rows(path: Path = PATH) -> list[dict]:
    """The table's rows; a malformed table is an error, not an empty list."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as e:
        raise FsError(f"cannot read the unmet list {path}: {e}") from None
    table = [ln.strip() for ln in lines if ln.strip().startswith("|")]
    if len(table) < 2:
        raise FsError(f"{path}: no table (header | {' | '.join(COLUMNS)} |)")
    head = [c.strip() for c in table[0].strip("|").split("|")]
    if head != COLUMNS:
        raise FsError(f"{path}: header is {head}, want {COLUMNS}")
    out = []
    for n, ln in enumerate(table[2:], 3):
        cells = [c.strip() for c in ln.strip("|").split("|")]
        if len(cells) != len(COLUMNS) or not all(cells):
            raise FsError(f"{path}: row {n} needs {len(COLUMNS)} non-empty fields: {ln}")
        out.append(dict(zip(COLUMNS, cells)))
    return out


def main(release: bool = False, path: Path = PATH) -> int:
    rs = rows(path)
    print(f"unmet figures ({path.name}): {len(rs)}")
    for r in rs:
        print(f"  [issue {r['issue']}] {r['figure']}: target {r['target']}, measured {r['measured']} "
              f"({r['where measured']})")
    if release and rs:
        print(f"release refused: {len(rs)} unmet figure(s)")
        return 1
    return 0
