# S21 and NF at slow_hot, recorded attempt 1: networks searched for slow_hot gain with the droop relaxed to 8 dB

This is the record of one of the three attempts on the rows s21_180_slow_hot and nf_180 (design failures, section 5).

Each attempt changed one lever in a scratch copy of the project, searched the networks again with density/chain.py at all four corners, and was then run on the schematic with `signoff sim signoff/nutgbandamp.toml BENCH --corner CORNER --samples 0` in that copy. The design kept at the time gave -0.54 dB and 15.87 dB at slow_hot on the same benches. The stages' own reach is in the RF design notes, sections 1 and 6.

Networks optimised for slow_hot gain with the droop relaxed. The search's droop limit was raised from 2.4 dB to 8 dB at every corner and the weight on S21(180) at slow_hot tripled, with every other term and the stages unchanged. At slow_hot S21(180) rose to 2.59 dB and NF fell to 14.18 dB, with a droop of 8.05 dB there and 8.0 to 8.1 dB at the other corners (S21(180) 19.33 dB at tt, 11.70 dB at slow_cold, 36.16 dB at fast_cold, mu at least 1.16). Without the droop row the networks can favour 150 to 180 GHz, and slow_hot still stays 7.4 dB short of 10 dB, because each stage holds only 1.2 to 2.7 dB of MAG at 180 GHz and seven networks of Q 10 to 15 lose most of it.
