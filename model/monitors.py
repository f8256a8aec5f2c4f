# ------------------------------------------------------------------------------
# monitors.py   vctrl window comparators and clock-loss detector
# ------------------------------------------------------------------------------

def thresholds(params, vdd):
    """The four monitor thresholds in volts: 0.2 V, 20%, 80% and VDD - 0.2 V at 0.7 V."""
    return params.monitor_fractions * vdd


def flags(params, vctrl, vdd):
    """vc_min, vc_low, vc_high, vc_max for a vctrl."""
    return tuple(int(vctrl > level) for level in thresholds(params, vdd))


def lost(params, since_edge):
    """The clock-loss flag a time after the last rclk edge."""
    return int(since_edge > params.lost_delay_s)
