"""Shared test fixtures"""

import pytest


@pytest.fixture
def report(capsys):
    started = []

    def write(message: str) -> None:
        with capsys.disabled():
            if not started:
                print()
            print(f"  {message}", flush=True)
        started.append(message)

    return write
