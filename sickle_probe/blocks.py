"""Blocks assembled from the library's cells."""

from .ldo_core_layout import ldo_core

BLOCKS = {
    "ldo_core": ldo_core,
}
