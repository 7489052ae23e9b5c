from .mirror import mirror
from .mos_row import mos_row

__all__ = ["mirror", "mos_row"]
