# amp.limits.toml  hand-written case for the stand-in check
kind = "models"

[[corner]]
name = "hot"
process = "ss"
hbt = "wcs"

[[corner]]
name = "tt"
process = "tt"

[[spec]]
name = "early"
figure = "a.early"
min = 0

[[spec]]
name = "gain"
figure = "a.gain"
min = 10
unit = "dB"

[[spec]]
name = "ripple"
figure = "a.ripple"
max = 3
unit = "dB"

[[spec]]
name = "window"
figure = "a.window"
min = 0
samples = 2
corners = ["hot"]

[[spec]]
name = "reach"
figure = "a.reach"
min = 10
corners = ["hot"]

[[spec]]
name = "stretch_gain"
figure = "a.gain"
min = 20
stretch = true

[[spec]]
name = "spread"
figure = "a.window"
min = 0
samples = 2
