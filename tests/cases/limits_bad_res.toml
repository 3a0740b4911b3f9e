# ===========================================================================
#  limits_bad_res.toml    limits with an unknown resistor corner
# ===========================================================================

kit = "ihp-sg13g2"

[[corner]]
name    = "tt_27"
process = "tt"
temp    = 27
res     = "slow"
