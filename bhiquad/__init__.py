# bhiquad

import importlib

from .errors import BadInput

__all__ = ["tile", "circuits", "BadInput"]


# Load the drawing packages on first use, because they pull in klayout
def __getattr__(name):
    if name in ("tile", "circuits"):
        return importlib.import_module(f".{name}", __name__)
    raise AttributeError(f"module {__name__!r} has no attribute {name!r}")
