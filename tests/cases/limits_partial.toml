# ===========================================================================
#  limits_partial.toml    limits with locked corners left out
# ===========================================================================

kit = "ihp-sg13g2"

[[corner]]
name    = "tt_27"
process = "tt"
temp    = 27

[[corner]]
name    = "ss_0"
process = "ss"
temp    = 0
res     = "wcs"
cap     = "wcs"
