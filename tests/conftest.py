import pytest

from beamlay import tech


@pytest.fixture
def new_layout():
    """Makes fresh layouts that live as long as the test, so that the cells drawn in them stay valid."""
    made = []

    def make():
        layout = tech.new_layout()
        made.append(layout)
        return layout

    yield make
