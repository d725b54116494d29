# small.limits.toml -- rows of a test configuration
kind = "models"
kit  = "ihp-sg13g2"

[[spec]]
name   = "current"
about  = "Channel current"
figure = "op.iled_ma"
min    = 22.8
max    = 25.2
unit   = "mA"

[[spec]]
name   = "margin"
about  = "Loop phase margin"
figure = "stb.pm_deg"
min    = 45
unit   = "deg"

[[spec]]
name    = "untrimmed"
about   = "Untrimmed set current"
figure  = "op.iset_ma"
unit    = "mA"
stretch = true

[[spec]]
name   = "model_match"
about  = "Model against the transistors"
figure = "model.error_pct"
min    = -1.0
max    = 1.0
unit   = "%"

[[spec]]
name   = "regulation"
about  = "Current change over the LED pin range"
figure = "dc_led.change_pct"
max    = 1.0
unit   = "%"
