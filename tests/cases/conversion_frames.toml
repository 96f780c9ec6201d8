# Frames of the conversion bench. The weights are written in the power-up wait, with INT starting
# from 0 V (.ic in the deck), so the first frame shows that the wait brings INT to VR. A frame's write
# arrives in its settle and integrate phases, is applied from its cycle 32 and is read by the next frame.
# Every frame runs at code 6, the code that the trim procedure picks for the column without mismatch
# at tt_27C_1v20, since production sets the gain once at 27 C and the macro keeps it at every corner.
weights = 0xffff

# 16 cells
[[frame]]
act = 0xffff
trim = 6

# all weights 1, no activation
[[frame]]
act = 0x0000
trim = 6

# a middle MAC of 8 after a zero frame, with every weight cleared during the frame
[[frame]]
act = 0x00ff
trim = 6
write = 0x0000

# all activations, no weight 1
[[frame]]
act = 0xffff
trim = 6
