# ============================================================================
# lane_codes.toml  Codes of the transistor lane at each corner
# ============================================================================
#
# The lane runs on fixed codes until the training logic closes its loops on
# the link model. Each corner's codes and the reason for each are given here.
#
# The first lane runs at each corner (schematic, 240 ns, codes vref 54 and
# deskew 35, 16 and 42) showed that the receive-pad eye is not centred at the
# mid level of the POD swing: a short 1 after a run of 0s never reaches the
# upper level through the lossy channel, so the eye sits low. The codes below
# were read from those runs by folding the compared bits at the pad, with the
# reference moved by the tap after a 1 and after a 0 as the slicer does, and
# taking the middle of that eye; the deskew code moves the clock by the median
# distance of its rising edges from the centre of that eye.

[tt]
vref   = 31   # 0.55 + 0.35 x 31/127 = 0.635 VDDQ = 1.144 V; the eye with the 89 mV tap is 211 mV high about 1.149 V
deskew = 37   # at code 35 the clock's rising edges fell 0.05 UI (30 ps) before the middle of that eye; 2 codes of 13.8 ps
tap    = 31   # largest code: the dfe bench gives 89 mV at tt against a 148 mV first post-cursor from the channel bench
slip   = 0    # not trained: the lane prints the word rotation that training must remove

[ss]
vref   = 28   # 0.627 VDDQ = 1.073 V at 1.71 V; the eye with the 129 mV tap is 75 mV high about 1.073 V
deskew = 18   # at code 16 the edges fell 0.054 UI (34 ps) before the middle of that eye; 2 codes of 20.1 ps
tap    = 31   # largest code, 129 mV at ss from the dfe bench
slip   = 0    # not trained

[ff]
vref   = 50   # 0.688 VDDQ = 1.30 V at 1.89 V; the eye with the 60 mV tap is 472 mV high about 1.298 V
deskew = 46   # at code 42 the edges fell 0.06 to 0.08 UI (40 to 47 ps) before the middle of that eye; 4 codes of 9.3 ps
tap    = 31   # largest code, 60 mV at ff from the dfe bench
slip   = 0    # not trained
