# S21 and NF at slow_hot, recorded attempt 3: a reactive base-collector embedding in each gain stage

This is the record of one of the three attempts on the rows s21_180_slow_hot and nf_180 (design failures, section 5).

Each attempt changed one lever in a scratch copy of the project, searched the networks again with density/chain.py at all four corners, and was then run on the schematic with `signoff sim signoff/nutgbandamp.toml BENCH --corner CORNER --samples 0` in that copy. The design kept at the time gave -0.54 dB and 15.87 dB at slow_hot on the same benches. The stages' own reach is in the RF design notes, sections 1 and 6.

A reactive embedding in the gain stages. A 150 pH coil (Q 12) in series with a 12 um cap_cmim joins the B and C pins of each gain stage and neutralises part of its base-collector capacitance. At 180 GHz and slow_hot it raises a gain stage's MAG from 2.9 to 3.8 dB (stage runs with the embedding, cascade tool), while K falls below 1 at 150 GHz at tt, slow_cold and fast_cold (0.53, 0.81 and 0.22). The networks were searched again with the droop held. At slow_hot S21(180) is -0.54 dB and NF 16.32 dB, no better than the kept design. At slow_cold S21(180) rose to 9.86 dB, but the droop at fast_cold reached 3.18 dB, over the specification's 3 dB, and mu at fast_cold fell to 1.11. The embedding raises a gain stage's MAG at 150 GHz by more than at 180 GHz (3.4 dB against 0.9 dB at slow_hot), which the droop row then takes back, so the kept design has no embedding. A milder 200 pH coil, searched the same way on 2.5 GHz steps, held the droop in the cascade but gave only 9.47 dB at slow_cold and -0.66 dB at slow_hot there, so it was not run on the benches.
