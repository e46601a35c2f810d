"""gulrx measurement library."""

from .ac import bandwidth_hz, peaking_db
from .eye import EyeResult, eye, swing_span_db
from .figures import WORST_DIRECTION, worst
from .loop import double_injection, margins
from .plot import plot_eye
from .seeds import SeedStatistics, seed_statistics
from .stimulus import prbs7, pwl_points, write_pwl_include
from .transient import first_crossing, settling_time
from .wrdata import read_wrdata

__all__ = [
    "EyeResult",
    "SeedStatistics",
    "WORST_DIRECTION",
    "bandwidth_hz",
    "double_injection",
    "eye",
    "first_crossing",
    "margins",
    "peaking_db",
    "plot_eye",
    "prbs7",
    "pwl_points",
    "read_wrdata",
    "seed_statistics",
    "settling_time",
    "swing_span_db",
    "worst",
    "write_pwl_include",
]
