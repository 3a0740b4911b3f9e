# ===========================================================================
#  limits_nokit.toml      limits naming a kit that is not installed
# ===========================================================================

kit = "nokit"

[[corner]]
name    = "tt_27"
process = "tt"
temp    = 27
