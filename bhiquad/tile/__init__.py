# Matched tiles

from .array import array
from .caps import caps
from .mirror import mirror
from .pair import pair

__all__ = ["array", "caps", "mirror", "pair"]
