import pytest

from measure.ngspice_data import run


def figures(capsys, main, *argv):
    """Run a measurement's main and return its figures, and the names on its # lines."""
    run(lambda: main([str(arg) for arg in argv]))
    values, names = {}, []
    for line in capsys.readouterr().out.splitlines():
        if line.startswith("#"):
            assert "=" not in line
            names.append(line.split()[2])
            continue
        name, equals, number = line.split()
        assert equals == "="
        values[name] = float(number)
    return values, names


def fails(capsys, main, *argv):
    """Run a measurement's main, which must stop with an error, and return its message."""
    with pytest.raises(SystemExit) as stop:
        run(lambda: main([str(arg) for arg in argv]))
    assert stop.value.code != 0
    return capsys.readouterr().err
