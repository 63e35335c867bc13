import klayout.db as kdb
import pytest

from hilowell import tech


@pytest.fixture
def layout():
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    return layout
