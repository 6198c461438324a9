#-------------------------------------------------------------------------------
# datasheet_config.toml  small configuration for the datasheet table tests
#-------------------------------------------------------------------------------

name = "amp"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = 85

[[spec]]
name = "gain"
figure = "sparam.s21_180_db"
min = 10
unit = "dB"
about = "S21 at 180 GHz"

[[spec]]
name = "noise"
figure = "noise.nf_180_db"
max = 10
unit = "dB"
about = "noise figure at 180 GHz"
corners = ["slow"]
reason = "stated at the slow corner"

[[spec]]
name = "margin"
figure = "bias.window_margin_pct"
min = 0
unit = "%"
about = "least window margin"
samples = 3

[[spec]]
name = "power"
figure = "power.pdc_mw"
max = 50
unit = "mW"
about = "DC power"
corners = ["tt"]
reason = "stated at the typical corner"

[[spec]]
name = "model"
figure = "model.s21_error_db"
max = 1.5
unit = "dB"
about = "model against the chain"
