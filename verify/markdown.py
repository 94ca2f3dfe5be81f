"""The Markdown tables of the reported figures (datasheets, reports/compare.md), read as
sections of tables with their line numbers, and the rounding their printed numbers carry."""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from umcheck.errors import InputError

# ---- markdown --------------------------------------------------------------------------------

_RULE_LINE = re.compile(r"^\|(\s*:?-{3,}:?\s*\|)+$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


@dataclass
class MdTable:
    line: int                                   # the header's line
    head: list[str]
    rows: list[tuple[int, list[str]]]           # (line, cells)
    caption: str                                # the last text line above it


@dataclass
class MdSection:
    title: str                                  # '' before the first '## '
    line: int
    text: list[tuple[int, str]] = field(default_factory=list)
    tables: list[MdTable] = field(default_factory=list)


def _row(path, n, s) -> list[str]:
    s = s.strip()
    if len(s) < 2 or not s.endswith("|"):
        raise InputError(path, n, "table row does not end with '|'")
    return [c.strip() for c in s[1:-1].split("|")]


def read_md(path) -> list[MdSection]:
    """The '## ' sections of a markdown file with their text lines and pipe tables (a table
    whose header has no '|---|' line, or a row of another width than its header: InputError)."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise InputError(path, 0, "no such file") from None
    except (OSError, UnicodeDecodeError) as e:
        raise InputError(path, 0, f"cannot read ({e})") from None
    secs = [MdSection("", 0)]
    caption, k = "", 0
    while k < len(lines):
        s = lines[k]
        if s.startswith("## "):
            secs.append(MdSection(s[3:].strip(), k + 1))
            caption = ""
        elif s.lstrip().startswith("|"):
            head = _row(path, k + 1, s)
            if k + 1 >= len(lines) or not _RULE_LINE.match(lines[k + 1].strip()):
                raise InputError(path, k + 1, "table header without a '|---|' line under it")
            if len(_row(path, k + 2, lines[k + 1])) != len(head):
                raise InputError(path, k + 2, f"'|---|' line of another width than its header ({len(head)})")
            t = MdTable(k + 1, head, [], caption)
            k += 2
            while k < len(lines) and lines[k].lstrip().startswith("|"):
                cells = _row(path, k + 1, lines[k])
                if len(cells) != len(head):
                    raise InputError(path, k + 1, f"table row of {len(cells)} cells under a header of {len(head)}")
                t.rows.append((k + 1, cells))
                k += 1
            secs[-1].tables.append(t)
            continue
        elif s.strip():
            secs[-1].text.append((k + 1, s))
            caption = s.strip()
        k += 1
    return secs


def number(path, n, text) -> float:
    if not NUMBER.fullmatch(text.strip()):
        raise InputError(path, n, f"{text!r} is not a number")
    return float(text)


def half_fixed(text: str) -> float:
    """Half a unit of the last decimal printed (fixed-point text)."""
    t = text.strip()
    return 0.5 * 10.0 ** -(len(t.split(".")[1]) if "." in t else 0)


def half_sig(text: str, value: float, digits: int) -> float:
    """Half a unit of the last significant digit of `text`, printed (%g) to `digits`
    significant digits, or to as many as it shows when more."""
    shown = len(re.sub(r"\D", "", re.split(r"[eE]", text)[0]).lstrip("0"))
    mag = max(abs(float(text)), abs(value))
    if mag == 0:
        return 0.0
    return 0.5 * 10.0 ** (math.floor(math.log10(mag)) - max(digits, shown) + 1)


def near(a: float, b: float, half: float) -> bool:
    return abs(a - b) <= half * (1 + 1e-9) + 1e-15


