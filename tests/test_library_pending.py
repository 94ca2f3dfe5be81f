"""Cells specified but not yet in the library (cells/static.py PENDING, cells/dynamic.py
PENDING): each is a figure library.<cell> ("in the library: every view, used by the block")
and a row of reports/unmet.md naming what keeps it out.  A cell that joins the library (leaves
PENDING for CELLS) no longer records its figure, and its row then fails the end-of-run check
(`python3 -m umcheck.unmet --check`) until it is removed; a PENDING cell without a row fails here."""
import pytest

from cells import dynamic, static
from cells.build import cell_names
from umcheck.unmet import judge

PENDING = sorted(n for n in {**static.PENDING, **dynamic.PENDING} if n not in cell_names())


def test_pending_cells_are_not_library_cells():
    assert PENDING, "no pending cell: remove this test with the last library.* row"
    assert "umc_pdl_and8" in dynamic.PENDING and "umc_pdl_and8" in cell_names()   # spec'd twice, in the library


@pytest.mark.parametrize("name", PENDING)
def test_pending_cell_is_a_row(name):
    judge(f"library.{name}", f"{name} in the library (views, in the block)", 0, ">=", 1, "cell",
          "tests/test_library_pending.py", "laid" if name in static.LAID + dynamic.LAID else "not laid")
