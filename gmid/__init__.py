"""gm/ID tables of the SKY130 core devices and the sizing lookup built on them."""

from .lookup import Table, TableError, load, size

__all__ = ["Table", "TableError", "load", "size"]
