# ============================================================================
# files.py    reading the project's TOML files
# ============================================================================

import tomllib
from pathlib import Path


def read_toml(path, error, what):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise error(f"{path}: {what} not found") from None
    except OSError as failure:
        raise error(f"{path}: cannot be read ({failure.strerror})") from None
    except tomllib.TOMLDecodeError as failure:
        raise error(f"{path}: {failure}") from None
