# Blocks assembled from tiles

from .mo_ota import mo_ota
from .servo import servo

__all__ = ["mo_ota", "servo"]
