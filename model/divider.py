# ------------------------------------------------------------------------------
# divider.py   divide-by-8 logic clock
# ------------------------------------------------------------------------------

RATIO = 8


def logic_period(fref):
    """clk_div period for an input rate."""
    return RATIO / fref
