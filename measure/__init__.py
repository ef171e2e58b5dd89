from .figures import (
    Margin,
    cmrr_db,
    cmrr_worst,
    f3db_hz,
    f3db_worst,
    gain_at,
    noise_rms,
    noise_worst,
    phase_margin_deg,
    phase_margin_worst,
)
from .raw import Plot, RawError, read
