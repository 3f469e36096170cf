"""Design and measurement tools for the coswake wake-up receiver."""

__version__ = "0.1.0"
