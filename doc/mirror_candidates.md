# Mirror candidates: replica at the stage's own density

## 1. Results

In this candidate each stage's replica is one npn13G2 Nx = 1 at the stage's own current density, and it has no bias loop. A gain stage (three Nx = 1 at 6 mA) takes a 2 mA replica with a 3 R_B feed, and a noise stage (four Nx = 2 at 4 mA) takes a 0.5 mA replica with an 8 R_B feed. Each replica emitter has rsil of 1.5 ohm or 4.0 ohm at tt to match the stage's 0.5 ohm emitter return, which unlike eret follows the resistor corner. Ideal current sources feed the branches.

The table below gives each stage's collector current over its nominal value, with the collectors held at VCC through a 0 V ammeter. Each value is the mean over the last 0.5 us of a 3 us transient with a ramped supply, taken from the scratch deck, schematic, ideal branch currents. The extra power is the branch current at 1.2 V compared with the kept design's 0.75 mA branches.

| candidate | hbt_fast_res_slow | hbt_slow_res_fast | 20 samples at tt, mean and sigma | extra DC power at tt |
|---|---|---|---|---|
| same density, gain stage | 1.081 | 0.992 | 1.034, 10.0 % | +1.50 mW (2.0 mA branch) |
| same density, noise stage | 1.068 | 0.992 | 1.043, 10.4 % | -0.30 mW (0.5 mA branch) |
| same density, three of each | | | | +3.60 mW (+3.0 mA) |

At the locked corners the gain and noise stages read 1.027 and 1.028 at tt, 0.996 and 1.002 at slow_cold, 0.993 and 0.994 at slow_hot, and 1.079 and 1.062 at fast_cold. With self-heating off on every npn13G2 (selft=0), all six corners read 0.974 to 0.995. The high readings at 1.32 V therefore come from self-heating, because the stage sits at VCE = VCC and the replica at its own VBE. The power bench reads 45.45 mW at tt (schematic), and this candidate would need about 49.05 mW. Without a loop the stages also run about 2.8 % high at tt, which costs another 1.0 mW, and the table does not credit the current of the bias loops that the candidate removes.

## 2. Commands

These commands were run in the working tree. The deck is scratch_candidate/stages.spice, which is not under version control, and run.sh writes one header per run in the form that signoff uses, with `.option seed=1` to `seed=20` on the _mismatch sections.

```
make build layout
signoff sim signoff/nutgbandamp.toml power --corner tt -j 1
signoff sim signoff/nutgbandamp.toml bias --corner tt --samples 2 -j 1
cp build/signoff/nutgbandamp.sim.power/spice/.spiceinit scratch_candidate/
scratch_candidate/run.sh
scratch_candidate/run.sh noheat
```
