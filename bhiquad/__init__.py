# bhiquad

from . import tile
from .errors import BadInput

__all__ = ["tile", "BadInput"]
