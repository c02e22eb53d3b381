# Blocks assembled from tiles

from .mo_ota import mo_ota

__all__ = ["mo_ota"]
