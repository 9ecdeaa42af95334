# =============================================================================
# datasheet_core_config.toml  Datasheet test configuration of the core
# =============================================================================

kind = "analog"
kit  = "ihp-sg13g2"

[[spec]]
name   = "buffer_stability"
figure = "buffer_step.overshoot_pct"
max    = 20
unit   = "%"
about  = "local loop of the super source follower on the drawn core"
