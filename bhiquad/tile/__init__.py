# Matched tiles

from .caps import caps
from .mirror import mirror
from .pair import pair

__all__ = ["caps", "mirror", "pair"]
