# Matched tiles

from .mirror import mirror

__all__ = ["mirror"]
