# ------------------------------------------------------------------
# __init__.py : utcorr package
# ------------------------------------------------------------------
import json
import tomllib
from pathlib import Path


def read_json(path, what, error):
    """The JSON of a file the project wrote; a missing or garbled one raises error, naming the
    file as what it holds."""
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except OSError as failure:
        raise error(f"{what} {path} cannot be read ({failure.strerror})") from None
    except json.JSONDecodeError as failure:
        raise error(f"{what} {path} is not valid JSON ({failure.msg} at line "
                    f"{failure.lineno})") from None


def read_toml(path, what, error):
    """The TOML of an input file; a missing or garbled one raises error, naming the file after
    what it holds where that is given."""
    path = Path(path)
    name = f"{what} {path}" if what else str(path)
    try:
        return tomllib.loads(path.read_text())
    except OSError as failure:
        raise error(f"{name}: cannot be read ({failure.strerror})") from None
    except tomllib.TOMLDecodeError as failure:
        raise error(f"{name}: not valid TOML ({failure})") from None
