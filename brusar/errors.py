import tomllib
from pathlib import Path


class BrusarError(Exception):
    """An error that the command line prints without a traceback."""


def load_toml(path, what):
    """A TOML file as a table, or an error that names the file."""
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise BrusarError(f"{path}: {what} not found") from None
    except tomllib.TOMLDecodeError as error:
        raise BrusarError(f"{path}: not valid TOML: {error}") from None
