from gotif.logic import RF_HZ

IF_LOW_HZ = 10e6
IF_HIGH_HZ = 50e6
KELVIN = 273.15

# rppd sheet resistance tempco, from the ratio of the locked ss_hot and ss_cold iref
RPPD_TEMPCO = 1.8e-4


def reference(temp, corner_temp, corner_iref):
    """The host's constant-gm iref at TEMP, scaled from a corner's own value at CORNER_TEMP."""
    absolute = (temp + KELVIN) / (corner_temp + KELVIN)
    sheet = (1 + RPPD_TEMPCO * (corner_temp - 27)) / (1 + RPPD_TEMPCO * (temp - 27))
    return corner_iref * absolute * sheet


def slopes(table, word, conditions):
    """Mean drift in MHz per C and MHz per V at WORD, from the four conditions of a 2 by 2 grid.

    TABLE maps each condition name to its per-word frequencies, CONDITIONS each name to
    (temperature, supply); the grid's names are cold_low, hot_low, cold_high and hot_high.
    """
    f = {name: table[name][word] / 1e6 for name in ("cold_low", "hot_low", "cold_high", "hot_high")}
    cold, low = conditions["cold_low"]
    hot, high = conditions["hot_high"]
    if conditions["hot_low"] != (hot, low) or conditions["cold_high"] != (cold, high) or hot == cold or high == low:
        raise ValueError(f"conditions {conditions} are not a 2 by 2 grid")
    per_c = (f["hot_low"] - f["cold_low"] + f["hot_high"] - f["cold_high"]) / 2 / (hot - cold)
    per_v = (f["cold_high"] - f["cold_low"] + f["hot_high"] - f["hot_low"]) / 2 / (high - low)
    return per_c, per_v


def allowed(f_lo, slope):
    """Largest change of a condition, either way, in the unit of SLOPE (MHz per unit), that keeps the IF in band."""
    if slope == 0:
        raise ValueError("a drift of zero allows any change")
    below = f_lo < RF_HZ
    rising = (RF_HZ - IF_LOW_HZ if below else RF_HZ + IF_HIGH_HZ) - f_lo
    falling = f_lo - (RF_HZ - IF_HIGH_HZ if below else RF_HZ + IF_LOW_HZ)
    return min(rising, falling) / 1e6 / abs(slope)
