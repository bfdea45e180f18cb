# ------------------------------------------------------------------------------
# limits_no_corner.toml    a well-formed limits file that names no corner
# ------------------------------------------------------------------------------

kind = "cells"
kit  = "ihp-sg13g2"

[[spec]]
name   = "icg_no_glitch"
figure = "icg_glitch.extra_pulses"
max    = 0
about  = "GCLK pulses beyond half swing outside enabled cycles"
