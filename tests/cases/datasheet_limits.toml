# =============================================================================
# datasheet_limits.toml  Locked part of the datasheet test configuration
# =============================================================================

kind = "models"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 2.5
temp    = 27

[[corner]]
name    = "slow_cold"
process = "ss"
vdd     = 2.25
temp    = -40

[[spec]]
name    = "load_regulation"
figure  = "regulation.load_mv"
max     = 10
unit    = "mV"
about   = "|VOUT(0.1 mA) - VOUT(20 mA)|"

[[spec]]
name    = "phase_margin_light"
figure  = "stability.pm_light_deg"
min     = 45
unit    = "deg"
about   = "loop broken at the buffer input, 0.1 mA, 500 pF"

[[spec]]
name    = "psrr_100k"
figure  = "psrr.psrr_100k_db"
min     = 25
stretch = true
unit    = "dB"

[[spec]]
name    = "untrimmed_error"
figure  = "trim.untrimmed_mv"
stretch = true
unit    = "mV"
samples = 2
at      = {temp = [-40, 125]}

[[spec]]
name    = "quiescent_current"
figure  = "quiescent.iq_ua"
max     = 50
unit    = "uA"
corners = ["tt"]
reason  = "bound at the typical corner only"

[[spec]]
name    = "model_agreement"
figure  = "model.undershoot_error_pct"
max     = 25
unit    = "%"
