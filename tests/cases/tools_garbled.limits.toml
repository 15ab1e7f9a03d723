# ============================================================================
# tools_garbled.limits.toml  Limits file whose corner table is not TOML
# ============================================================================

kind = "cells"
kit  = "ihp-sg13g2"

[[corner]
name    = "tt_3p30V_27C"
process = "tt"
vdd     = 3.3
temp    = 27
