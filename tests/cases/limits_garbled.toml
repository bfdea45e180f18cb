# ------------------------------------------------------------------------------
# limits_garbled.toml    a limits file that is not TOML, cut off mid-table
# ------------------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 25
lib     = ["lib/adroit_tt_1p20V_25C.lib"
