# ===========================================================================
#  limits_garbled.toml    limits file that is not valid TOML
# ===========================================================================

kit = "ihp-sg13g2"

[[corner]
name    = "tt_27"
