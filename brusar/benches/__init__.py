from pathlib import Path

import jinja2
import numpy as np

from brusar.errors import BrusarError

DECKS = Path(__file__).resolve().parents[2] / "benches"


class BenchError(BrusarError):
    pass


def render(deck, **values):
    """A deck template from benches/, filled in."""
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(DECKS), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    try:
        return environment.get_template(deck).render(**values)
    except jinja2.TemplateNotFound:
        raise BenchError(f"deck template {DECKS / deck} does not exist") from None


def read_columns(path, names):
    """Columns of a file that ngspice's wrdata wrote with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise BenchError(f"{path}: waveform file not found") from None
    if not lines:
        raise BenchError(f"{path}: waveform file is empty")
    header = lines[0].split()
    columns = {}
    for name in names:
        if name not in header:
            raise BenchError(f"{path}: no column {name} (the file has {' '.join(header)})")
        columns[name] = header.index(name)
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            raise BenchError(f"{path}, line {number}: {len(fields)} fields for {len(header)} columns")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BenchError(f"{path}, line {number}: a field is not a number: {line.strip()[:80]!r}") from None
    if len(rows) < 2:
        raise BenchError(f"{path}: fewer than two rows of data")
    table = np.array(rows)
    for name, index in columns.items():
        if not np.all(np.isfinite(table[:, index])):
            raise BenchError(f"{path}: column {name} holds a value that is not a number")
    return {name: table[:, index] for name, index in columns.items()}
