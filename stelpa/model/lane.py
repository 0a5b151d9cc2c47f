# ============================================================================
# lane.py  Model pad eye of the transistor lane's three lines
# ============================================================================


def lane_pad_waveform(params, victim_bits, mate_bits, neighbour_bits, codes=None):
    """Victim pad voltage of the lane's configuration on the given bits."""
    raise NotImplementedError


def lane_eye_error_pct(params, time, transistor_pad, victim_bits, mate_bits,
                       neighbour_bits, codes):
    """Model against transistor pad eye height on the same bits (%)."""
    raise NotImplementedError
