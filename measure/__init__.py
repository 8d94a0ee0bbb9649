from .tuning import check_divider, fine_steps, overlap_steps, pushing
from .wave import (MeasureError, amplitude_steps, average, crossings, edge_lags, envelope, frequency, read_wrdata,
                   startup)

__all__ = ["MeasureError", "amplitude_steps", "average", "check_divider", "crossings", "edge_lags", "envelope",
           "fine_steps", "frequency", "overlap_steps", "pushing", "read_wrdata", "startup"]
