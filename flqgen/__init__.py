from .library import cell, names

__all__ = ["cell", "names"]
