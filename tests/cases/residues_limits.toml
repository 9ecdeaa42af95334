kind = "models"

[[spec]]
name   = "trimmed_error"
figure = "trim.error_mv"
max    = 18
unit   = "mV"

[[spec]]
name    = "untrimmed_error"
figure  = "trim.untrimmed_mv"
stretch = true
unit    = "mV"
