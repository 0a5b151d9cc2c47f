# ============================================================================
# margin.py  Estimated 1e-12 timing margin of the trained link
# ============================================================================


def timing_margin_ui(link, codes):
    """Margin (UI) of the worst DQ and the margin of each of the 16."""
    raise NotImplementedError
