# ============================================================================
# params.py  Link-model parameter set of one corner
# ============================================================================

import json
import pathlib


class ParamsError(ValueError):
    pass


def load(path):
    """Parameter set read from JSON and validated."""
    try:
        params = json.loads(pathlib.Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ParamsError(f"{path}: {error}") from error
    validate(params)
    return params


def save(params, path):
    validate(params)
    pathlib.Path(path).write_text(json.dumps(params, indent=1) + "\n")


def validate(params):
    raise NotImplementedError
