from .procedure import (
    DieRefused,
    TrimError,
    TrimResult,
    gain_db_at,
    pad_gain_db,
    pick_bias_code,
    pick_match_code,
    supply_current_ma,
    trim_die,
)
