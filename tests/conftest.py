import klayout.db as db
import pytest

from beamlay import tech


@pytest.fixture
def new_layout():
    """Makes fresh layouts that live as long as the test, so that the cells drawn in them stay valid."""
    made = []

    def make():
        layout = db.Layout()
        layout.dbu = tech.DBU
        made.append(layout)
        return layout

    yield make
