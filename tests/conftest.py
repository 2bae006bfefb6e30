# Shared fixtures

import pytest


@pytest.fixture
def say(capsys):
    def show(text):
        with capsys.disabled():
            print(text, flush=True)

    return show
