import pytest


@pytest.fixture
def figures(capsys):
    """Reads the 'name = value' lines that a script printed as a dict of floats."""
    def read():
        return {name: float(value) for name, value in
                (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    return read
