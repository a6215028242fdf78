from .procedure import (
    DieRefused,
    TrimError,
    TrimResult,
    fixture_gain_db,
    gain_db_at,
    pad_gain_db,
    pick_bias_code,
    pick_match_code,
    port_impedance,
    supply_current_ma,
    trim_die,
)
