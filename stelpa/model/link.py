# ============================================================================
# link.py  Bit-by-bit model of 16 DQ on the forwarded clock
# ============================================================================

DQ_COUNT = 16


class Link:
    def __init__(self, params, stagger="pairwise", seed=1, jitter_rms_s=5e-12,
                 noise_rms_v=2e-3, offsets_v=None):
        raise NotImplementedError

    def set_codes(self, vref, deskew, tap):
        raise NotImplementedError

    def transfer(self, tx_bits):
        """Decisions (16, n) for the bits (16, n) launched at the pads."""
        raise NotImplementedError
