# ------------------------------------------------------------------
# __init__.py : utcorr package
# ------------------------------------------------------------------
import json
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
