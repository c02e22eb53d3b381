# Matched tiles

from .mirror import mirror
from .pair import pair

__all__ = ["mirror", "pair"]
