# ----------------------------------------------------------------------
# corners.py    Process, temperature and supply of each corner
# ----------------------------------------------------------------------

# The conditions of the locked corners, for the project's own runs outside
# sign-off. The supply names a key of the kit table's SUPPLY.
CORNERS = {
    "tt":           {"process": "tt", "temperature_c":  27, "supply": "vdd_nominal"},
    "ss_hot_low":   {"process": "ss", "temperature_c": 125, "supply": "vdd_low"},
    "ss_cold_low":  {"process": "ss", "temperature_c": -40, "supply": "vdd_low"},
    "ff_cold_high": {"process": "ff", "temperature_c": -40, "supply": "vdd_high"},
    "ff_hot_high":  {"process": "ff", "temperature_c": 125, "supply": "vdd_high"},
}
