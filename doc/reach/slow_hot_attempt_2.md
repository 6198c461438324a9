# S21 and NF at slow_hot, recorded attempt 2: noise stages at the density of least noise measure, 1.1 mA/Nx

This is the record of one of the three attempts on the rows s21_180_slow_hot and nf_180 (design failures, section 5).

Each attempt changed one lever in a scratch copy of the project, searched the networks again with density/chain.py at all four corners, and was then run on the schematic with `signoff sim signoff/nutgbandamp.toml BENCH --corner CORNER --samples 0` in that copy. The design kept at the time gave -0.54 dB and 15.87 dB at slow_hot on the same benches. The stages' own reach is in the RF design notes, sections 1 and 6.

Noise stages at the density of least noise measure. Stages 1 to 3 ran at 1.1 mA/Nx (8.8 mA each, 440 irefdist units per branch instead of 200), near the least M_min of section 1, and the networks were searched again with the droop held. The specification places the noise stages at the NFmin density and the stage currents stay in the kept design, so this stays a measured alternative. At slow_hot S21(180) rose to 1.78 dB and NF fell to 14.40 dB with a droop of 2.88 dB. At tt S21(180) is 18.74 dB, NF 8.60 dB and the DC power 61.1 mW, over the specification's 50 mW. The noise stages then hold 2.3 dB of MAG each instead of 1.2 dB, but their NFmin rises by 0.6 dB and the later stages still add their noise, so NF stays 4.4 dB over the row.
