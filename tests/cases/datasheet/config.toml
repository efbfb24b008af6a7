include = "tests/cases/datasheet/limits.toml"

[[cell]]
name = "ember_ota_core"
layout = "build/gds/ember_ota_core.gds"
parasitics = "c"

[[spec]]
name = "power_on_settling"
figure = "powerup.settle_s"
max = 3
unit = "s"
about = "Time after a 1 ms supply ramp from which OUT stays within 60 mV of VDD/2"
at = {offset = [-0.01, 0.01]}
