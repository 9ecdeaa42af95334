# =============================================================================
# datasheet_config.toml  Datasheet test configuration with an include
# =============================================================================

include = "tests/cases/datasheet_limits.toml"

[[spec]]
name   = "release_peak"
figure = "loadstep.release_peak_v"
max    = 1.32
unit   = "V"
about  = "highest VOUT after a release, *own* row"
