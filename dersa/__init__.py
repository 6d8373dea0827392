from .measure import (LSB, ChargeBalance, Linearity, charge_balance, charge_error_pct,
                      dnl_inl, phase_charge, phase_windows, settling_time)
from .readers import DataError, read_wrdata

__all__ = [
    "LSB",
    "ChargeBalance",
    "DataError",
    "Linearity",
    "charge_balance",
    "charge_error_pct",
    "dnl_inl",
    "phase_charge",
    "phase_windows",
    "read_wrdata",
    "settling_time",
]
