# ------------------------------------------------------------------------------
# tapcell_double_distance.tcl    taps at twice the distance, a test case
# ------------------------------------------------------------------------------

tapcell -distance 36.48 -tapcell_master ad_tap
