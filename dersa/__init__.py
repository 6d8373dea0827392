from .measure import (LSB, ChargeBalance, Linearity, Peak, charge_balance, charge_error_pct,
                      dnl_inl, phase_charge, phase_peak, phase_windows, settling_time)
from .readers import DataError, read_wrdata

__all__ = [
    "LSB",
    "ChargeBalance",
    "DataError",
    "Linearity",
    "Peak",
    "charge_balance",
    "charge_error_pct",
    "dnl_inl",
    "phase_charge",
    "phase_peak",
    "phase_windows",
    "read_wrdata",
    "settling_time",
]
