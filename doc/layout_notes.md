# Noise core: layout notes

The noise core ncore is the drawn part of the macro. It holds stages 1 to 3, each with four npn13G2 amplifier instances of Nx = 2, four separate replica instances of Nx = 1 with an rhigh and an rsil resistor in each replica emitter, the rppd base feed and replica feed chain, the rsil sense resistors, the cap_cmim coupling and decoupling caps and the keep-alive PMOS. The layout matches the ncore subcircuit with those multi-instance replicas, and its estimated wire loads are gone. Every bench of the macro simulates the extracted netlist (capacitance only), while the lines, coils and emitter returns stay lumped models.

## 1. Build

One Magic Tcl script, layout/ncore.tcl, draws the core, and `make layout` runs it into build/layout/ncore.gds in about 40 s. `make test` builds the layout before any sign-off run. The script generates each PCell variant in its own KLayout process, then reads the generated cells and the kit's sg13g2_pr.gds after `gds readonly true`, so that Magic writes their layers back unchanged. The picture doc/ncore_layout.png is made by `make doc/ncore_layout.png` and shows the conductors only.

The table lists where each device comes from.

| device | cell | source |
|---|---|---|
| amplifier, npn13G2 Nx = 2 | npn13G2_nx2 | KLayout PCell npn13G2, whose Nx = 1 variant draws the same layers as the kit cell |
| replica, npn13G2 Nx = 1 | npn13G2 | the kit's sg13g2_pr.gds |
| base feed and replica feed, rppd 0.5 um x 2 um | rppd_unit | KLayout PCell |
| replica emitter, rhigh 16 um x 0.9 um | rhigh_unit | KLayout PCell, turned upright |
| replica emitter, rsil 0.5 um x 21.3 um | rsil_long | KLayout PCell |
| sense resistor, rsil 2 um x 8 um | rsil_unit | KLayout PCell |
| coupling and decoupling caps, cap_cmim | cmim_8p1, cmim_16p2, cmim_30 | KLayout PCell cmim |
| keep-alive, sg13_lv_pmos 0.15 um x 10 um | keep_pmos | KLayout PCell, with a well tap and gate contact drawn by the script |
| substrate tie | ptap_unit | KLayout PCell ptap1 |

The device list of a stage sits at the top of the script (the `kinds` table, the `pattern` strings and the feed and sense counts), and each device kind has its own procedure. The coupling and decoupling cap sizes and the length of the replica emitter rsil are read from the ncore subcircuit, so a value retuned there is drawn at the next `make layout`. A coupling cap over 16.6 um on a side raises the north edge, so that it still fits beside the npn row.

## 2. Floorplan

The cell is 250.0 um wide and 83.0 um tall (20,750 um2, the figure ncore.area_um2 of `signoff run signoff/ncore.toml` with the coupling caps of 7.9, 20.0 and 19.3 um on a side). Three slices of 80 um sit side by side, stage 1 to the west. In each slice the npn row runs along the north edge at the east end, with the coupling cap to its west, so the RF ports of every stage lie on the north edge, which faces the lines. The collector port sits at the east end of its slice, next to the following stage's base port.

The table lists the rows of one slice from north to south.

| row | content |
|---|---|
| north edge | ports B (TopMetal1 from the coupling cap's top plate), C and E (Metal3) |
| channel C | emitter run (Metal2) |
| npn row | coupling cap, then the eight npn13G2 instances of the stage, with the collector and base runs (Metal4) over them |
| channel B | replica base and IB runs (Metal2) |
| bias row | base feed, replica feed serpentine and keep-alive PMOS to the west, one rhigh and rsil column under each replica |
| channel A | VSS and VCC runs across the core, EN run of the stage, substrate ties |
| rail row | decoupling cap (its top plate is the VCCk port) and the two sense resistors |
| south edge | ports VCCk (TopMetal1), IB and EN (Metal3), VCC and VSS (Metal3, in slice 1 only) |

Devices connect to the runs by short vertical stubs, Metal1 from a device contact and Metal3 from an emitter, with vias only on their own run. The amplifier collectors and bases stack straight up to their Metal4 runs over the row, which keeps those runs short and off the substrate. Every port is labelled on its metal in the top cell.

## 3. Common-centroid rows

Each stage's row reads A R A R R A R A from west to east, where A is an amplifier instance and R a replica instance. The pattern is its own mirror image, so the centroids of the four amplifier instances and of the four replica instances both fall on the row centre, and each replica has an amplifier on at least one side. Every replica emitter drops on Metal3 to its own column of one rhigh and one rsil resistor directly below it, so no two replica emitters share a wire.

## 4. Sign-off

The table lists the result of `signoff run signoff/ncore.toml` on the drawn core, with the bench run at each corner on the extracted netlist.

| check | result |
|---|---|
| DRC, kit KLayout deck | 0 errors (density and antenna rules not run) |
| LVS | match |
| wiring capacitance | 431.5 fF in total (ncore.wiring_fF) |
| stage_current, tt | 1.037 |
| stage_current, slow_cold | 0.977 |
| stage_current, slow_hot | 1.001 |
| stage_current, fast_cold | 1.068 |
| fault_layout | caught by LVS |

The stage_current row reports the collector current of the stage furthest from 4.0 mA, over 4.0 mA, with bounds of 0.9 and 1.1. Each stage is fed from its own 0.75 mA branch of irefdist (50 uA reference, branches 1 to 3 enabled, PD low) under its bias loop, and each collector is loaded by its network of the chain: the input network with RFIN on 50 ohm, and the interstages 1 to 2, 2 to 3 and 3 to 4, with stage 4's input taken as its 603 fF coupling cap into 50 ohm. Every emitter returns through its eret model. VCC and the reference ramp up over 100 ns, and each current is the mean over the last 0.2 us of a 1.6 us transient, by which time the loops have settled at every corner. The current is read at the collector pin rather than in the collector coil, because each collector also draws DC from its rail through the next base coil and the interstage line. irefdist and the loops are schematics and ncore is the extracted cell. The three stages agree within 0.01 % at every corner, and the schematic of ncore (`signoff sim signoff/ncore.toml ncore_bias --corner CORNER --schematic`) gives the same figures to four digits.

The planted fault fault_layout lands the replica bases on the amplifier base run in place of the replica base run. `signoff run signoff/ncore.toml --only faults` reports it caught by LVS, which finds 6 npn13G2 devices in the layout against 15 in the schematic, counting parallel ones as one.

## 5. Extracted capacitance

The table lists the capacitance on the RF nets, the sum of every extracted capacitor on the net in build/extracted/ncore.spice from `signoff extract signoff/ncore.toml ncore`. The schematic carried 3 fF on each base and collector node before the layout existed.

| net | stage 1 | stage 2 | stage 3 |
|---|---|---|---|
| B (outer plate) | 1.8 fF | 4.1 fF | 4.3 fF |
| base | 12.6 fF | 17.2 fF | 17.1 fF |
| C | 9.8 fF | 9.8 fF | 9.7 fF |
| E | 14.2 fF | 14.2 fF | 14.1 fF |

The table is for the coupling caps of 7.9, 20.0 and 19.3 um on a side. With the earlier caps of 8.1, 16.2 and 16.2 um the bases carried 12.1, 15.1 and 15.0 fF, and the paragraph below breaks down that extraction. Of the 12.1 fF on base1, 6.3 fF goes to VSS, 2.1 fF to E1, 1.2 fF to IB1 and 0.9 fF to C1. Of the 9.5 fF on C1, 4.4 fF goes to VSS and 3.4 fF to E1. The base and collector runs must reach four amplifier instances spread over 51 um of interleaved row, and their fringe capacitance is the largest single part. The larger bases of stages 2 and 3 follow the larger Metal5 bottom plates of their coupling caps.

## 6. Macro on the extracted core

The table compares the macro's figures with ncore extracted and with ncore as a schematic. Each run is `signoff sim signoff/nutgbandamp.toml BENCH --corner CORNER`, with `--schematic` for the schematic column, one run at a time because both write the same run folder. All other blocks are schematics in both columns.

| figure | corner | schematic | extracted | limit |
|---|---|---|---|---|
| S21 at 180 GHz | tt | 16.41 dB | 15.26 dB | at least 10 dB |
| S21 at 180 GHz | slow_cold | 9.39 dB | 8.29 dB | at least 10 dB |
| S21 at 180 GHz | slow_hot | 0.19 dB | -0.95 dB | at least 10 dB |
| S21 at 180 GHz | fast_cold | 32.50 dB | 31.39 dB | at least 10 dB |
| S21 droop, 150 to 205 GHz | tt | 2.45 dB | 2.16 dB | at most 3 dB |
| S21 droop, 150 to 205 GHz | slow_cold | 3.14 dB | 2.52 dB | at most 3 dB |
| S21 droop, 150 to 205 GHz | slow_hot | 4.64 dB | 3.06 dB | at most 3 dB |
| S21 droop, 150 to 205 GHz | fast_cold | 1.72 dB | 4.27 dB | at most 3 dB |
| worst S11, 150 to 205 GHz | tt | -10.97 dB | -8.11 dB | at most -7 dB |
| worst S11, 150 to 205 GHz | slow_cold | -10.02 dB | -8.48 dB | at most -7 dB |
| worst S11, 150 to 205 GHz | slow_hot | -10.10 dB | -9.76 dB | at most -7 dB |
| worst S11, 150 to 205 GHz | fast_cold | -11.25 dB | -6.26 dB | at most -7 dB |
| least mu, 1 to 300 GHz | tt | 1.262 | 1.262 | at least 1.05 |
| NF at 180 GHz, a .noise estimate | tt | 8.89 dB | 9.76 dB | at most 8 dB (stretch) |
| NF at 180 GHz, a .noise estimate | slow_hot | 16.07 dB | 17.30 dB | at most 10 dB |
| tone gain at 180 GHz, -35 dBm | tt | 16.32 dB | 15.19 dB | at least 10 dB |
| detector rise at -35 dBm | tt | 32.83 mV | 25.49 mV | at least 10 mV |

The table was taken with the networks that had been tuned with the 3 fF estimates. The extracted core then cost 1.1 to 1.2 dB of S21 at 180 GHz and 0.9 to 1.2 dB of NF and moved the input match, so that the S11 and droop rows were missed at fast_cold on the extracted core and met on the schematic. The networks were then searched again on the extracted core, and the figures of the present design are in the RF design notes, section 5. The tone run at tt took 10.1 min on the extracted core against 7.2 min on the schematic with the tone bench of that time.
