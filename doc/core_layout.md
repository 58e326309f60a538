# Drawn core

The core (ota1 with R1, C1, R2 and C2) is drawn by layout/core.tcl, a Magic script that places the kit's device generators for sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim in rows and wires them. `make layout` runs it in batch Magic and writes build/gds/core.gds. Magic leaves EXTBlock out of the rppd it writes, so layout/extblock.py adds that layer afterwards.

![Drawn core](core_layout.png)

The picture is made by `$PYTHON_EXE doc/plot_core.py` from the built GDS.

## Placement

Every device is drawn as units of one finger, at the sizes of the schematic. A device with ng=2 is drawn as two units of half the width, and m gives the number of units. From the bottom up the block holds:
- C1 in four rows of two units, in a checkerboard, so that each side has the same neighbours and one centroid.
- One row of resistors. The sense resistors (785.5 um each) are five segments of 157.1 um in series, and R2 keeps its four segments of 150.55 um. The segments of the two sides are interleaved (ABBA), R1 sits next to R2, and each group has dummy ends on vss.
- The sense capacitors with C2 in their middle, then the Miller capacitors, each row in alternating order so that its mirror image swaps the two sides.
- The transistor rows. The output sinks, the nb mirrors, the input pair, the cascodes, the output drivers, the fixed loads and the CMFB devices are each in ABBA order or in a centroid around the middle of their row, with a dummy of the same size at each end. The CMFB diodes sit next to the switches, and the CMFB pair in the row above them, so that da and db stay short.
- The CMFB pair has 16 input pair units in one row, ABBA ABBA on each side of the CMFB tail XMCT and mirrored about it, so that both sides share its centroid. XMCT sits between two dummies of the mirror unit.
- The replica cascodes of the bias reference (XMBC) and of the pb leg (XMPNC) are input pair units. They are placed in the pair's row, half of each at either end between the pair and its dummies, so that they share the pair's centroid.
- The sink gate resistor XRS is four segments of 18 um in the middle of the row of zero resistors, so that RZP and RZN stay mirrored about it. Its park XPS and the start-up device XVCS sit in the row of NMOS parks.

Each row has a routing channel above and below. Drains, sources and upper resistor ends go up on Metal2, gates and lower resistor ends go down, and each net of a channel has its own Metal3 track. A net that is met in more than one channel is joined by a Metal4 trunk next to its own rightmost pin, and the two halves of a differential net get neighbouring trunks. Capacitor plates reach their tracks through TopMetal1 and Metal5 tabs with a via stack. Every port is labelled on its trunk or track in the top cell.

## Results

From `signoff run signoff/core.toml` on the extracted layout (Magic, capacitance only):

| Check | Result |
|---|---|
| DRC, kit deck | 0 errors |
| LVS | match |
| Area | 122.4 x 698.1 um (85,449 um2) |
| Extracted wiring | 2,048 fF |

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| core_pm_dm (bench pm, benches/core_pm.sp) | at least 55 deg | 66.5 | 61.8 | 75.8 |
| pm_cm of the same bench, not a row | | 57.2 | 57.7 | 56.6 |

The core bench loads the core with int1's input resistors (four rppd segments of 25 kOhm a side, ending on 0.5 V) and a 5 fF wire estimate a side. In the loop, `signoff sim signoff/adc.toml pm` on the extracted core inside the schematic integrators gave:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ota1_pm_dm | at least 55 deg | 66.5 | 61.8 | 75.7 |
| ota1_pm_cm | at least 45 deg | 56.6 | 57.3 | 55.7 |

The planted layout fault (tests/faults/core_r2_segment_net.patch) puts the lower end of the second R2 segment of the p side on the n side's joint. LVS finds 11 rppd in the layout against 9 in the schematic, with parallel ones counted as one, and fails.

## Open points

- The extraction is capacitance only, so the wire resistance of the long Metal4 trunks is not simulated.
- The block is tall and narrow (C1 alone is 120 by 260 um), and the resistor row leaves about 50 um of its width unused.
- The Metal4 trunks of c1p, c1n and vss cross the C1 units, which adds a little capacitance from those nets to the bottom plates on vss.
- No dummy capacitors surround the capacitor arrays.
