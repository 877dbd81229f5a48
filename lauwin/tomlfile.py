"""Reading the project's TOML files with one kind of error for each caller."""

import tomllib
from pathlib import Path


def load(path: str | Path, error: type[Exception]) -> dict:
    """The file's tables, or `error` naming the file when it can't be read or isn't TOML."""
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except OSError as problem:
        raise error(f"{path}: {problem.strerror}") from None
    except UnicodeDecodeError:
        raise error(f"{path}: not a text file") from None
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path}: not TOML ({problem})") from None
