# ----------------------------------------------------------------------
# average.py
# Python interface of the index-range averager
# ----------------------------------------------------------------------

from .products.average import COLUMNS, AverageError, Row, rows, write_rows

__all__ = ["COLUMNS", "AverageError", "Row", "rows", "write_rows"]
