"""Post scripts run in the test process"""

import numpy as np

from diomat import cli
from diomat.spice import FIGURE


def figures(main, capsys, argv, names):
    """Run main and return the figures it printed, which must be names in that order."""
    status = cli.run(main, argv)
    captured = capsys.readouterr()
    found = {match.group(1): float(match.group(2)) for match in map(FIGURE.match, captured.out.splitlines())
             if match}
    assert status == 0 and captured.err == "", captured.err
    assert list(found) == names
    return found


def refused(main, capsys, argv, match):
    """Run main, which must exit 1 with one error line holding match and print no figure."""
    status = cli.run(main, argv)
    captured = capsys.readouterr()
    errors = captured.err.strip().splitlines()
    assert status == 1
    assert len(errors) == 1 and errors[0].startswith("error: ") and match in errors[0], errors
    assert not FIGURE.search(captured.out)
    return errors[0]


def uneven_grid(end, seed, mean_step):
    """Time steps from 0.3 to 1.7 times the mean, stretched to end exactly at end."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.7, int(end / mean_step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time *= end / time[-1]
    time[-1] = end
    return time


def edit_line(path, index, change):
    """Rewrite line index of a waveform file with change(line), or swap it with the next when change is None."""
    lines = path.read_text().splitlines()
    if change is None:
        lines[index], lines[index + 1] = lines[index + 1], lines[index]
    else:
        lines[index] = change(lines[index])
    path.write_text("\n".join(lines) + "\n")
    return path


def garbled(line):
    return line.replace("e-", "x-", 1)


def three_fields(line):
    return " ".join(line.split()[:3])


def not_a_number(line):
    fields = line.split()
    fields[1] = "nan"
    return " ".join(fields)
