# ============================================================================
# lane_codes.toml  Codes of the transistor lane at each corner
# ============================================================================
#
# The lane runs on fixed codes until the training logic closes its loops on
# the link model. Each corner's codes and the reason for each are given here.

[tt]
vref   = 54   # 0.55 + 0.35 x 54/127 = 0.699 VDDQ, the mid level of 1.8 V and 0.72 V
deskew = 35   # ckrx 230 ps plus deskew 2588 ps puts the clock 318 ps after a bit boundary, the eye centre
tap    = 31   # largest code: the dfe bench gives 89 mV at tt against a 148 mV first post-cursor from the channel bench
slip   = 0    # not trained: the lane prints the word rotation that training must remove

# The slow and fast corners are not trained yet. Their deskew codes put the
# clock path (ckrx delay plus deskew delay, from the ckrx and deskew benches)
# at the same phase modulo one UI as the typical code does.

[ss]
vref   = 54   # the same mid level
deskew = 16   # 294 + 2864 + 18.2 x 16 ps, within a UI's phase of the typical path
tap    = 31   # largest code, 129 mV at ss from the dfe bench
slip   = 0    # not trained

[ff]
vref   = 54   # the same mid level
deskew = 42   # 173 + 1686 + 7.9 x 42 ps, within a UI's phase of the typical path
tap    = 31   # largest code, 60 mV at ff from the dfe bench
slip   = 0    # not trained
