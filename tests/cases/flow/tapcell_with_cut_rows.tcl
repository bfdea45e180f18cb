# ------------------------------------------------------------------------------
# tapcell_with_cut_rows.tcl    a second command beside tapcell, a test case
# ------------------------------------------------------------------------------

tapcell -distance 18.24 -tapcell_master ad_tap
cut_rows
