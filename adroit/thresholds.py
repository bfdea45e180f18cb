# ------------------------------------------------------------------------------
# thresholds.py    delay and slew points, shares of the swing
# ------------------------------------------------------------------------------

DELAY     = 0.5       # input and output delay points
SLEW_LOW  = 0.2
SLEW_HIGH = 0.8
