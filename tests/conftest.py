# Shared test fixtures

import pytest


# Show progress on the terminal

@pytest.fixture
def report(capsys):
    def write(text):
        with capsys.disabled():
            print(f"\n    {text}", end=" ", flush=True)
    return write
