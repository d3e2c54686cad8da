# Drawn combiner

The combiner is drawn by one Magic script, layout/combiner.tcl, from the kit's device generators and its own wires. It writes build/layout/combiner.gds and saves build/layout/combiner.mag beside it, with its device cells renamed to carry a combiner_ prefix, so that the detector's layout can place it by name without clashing with other blocks' generator cells. The cell is 72.0 µm wide and 134.35 µm tall, 9,673 µm² by the figure combiner.area_um2.

## Floorplan

The p side of every differential signal is drawn on the left, and the n side is its mirror image about the vertical axis. dp and dn, the gates of MA1 and MA2 (net6, net7), the gates of MB1 and MB2 (net9, net8) and the four taps are therefore mirror pairs. Devices with no twin on the other side take the same row in both halves (MT1 beside MD1, the decode gates of pair A beside those of pair B). Each half is a column of rows, from the top (right half in parentheses):

- MT2 (MT3), MT1 (MD1), MS2 (MS4), MX1 (MX2) and MS1 (MS3)
- the pair units, with the mux switches beside them on the outer side and the tap capacitors and resistors beyond the switches
- the decode gates, pair A's selects and selb on the left and pair B's and pairb on the right
- C5, on the left only

Nets that leave the signal block run on vertical metal 3 lines between the column and the axis, and each device reaches its line by a metal 2 wire at a height that nothing else in that half uses. Nets used in both halves are joined by metal 2 bridges across the axis, in the gaps above and below the pair block. vdd and vss are metal 2 straps along the top and bottom edges.

### Pairs and mux

Each pair device is split into two units of four 1.25 µm fingers. Every unit has its own well, tied to its last source strip in metal 1. Each half holds its units in the order A B B A, with a dummy unit at either end whose terminals are all on vdd, so pair A and pair B share one centroid on the axis and the two devices of a pair are mirror images. The drains take the inner strips. LVS drops the shorted dummies.

The six switches of a half stand in a column on the outer side of the units, spanning the same height. From the top they are I for B and A, park for B and A, and Q for A and B, so both pairs take their switches in the same order (I, park, Q) and the I taps mirror the Q taps about the middle of the block. Two gate lines run between the switches and the units, pair A's next to the units and pair B's one empty track further out. The upper units take their gates out above and the lower units below, which keeps every gate wire clear of the other pair's switch wires. Both gate lines are drawn over the same height, so they carry the same wiring.

The switch bodies, the selects and the vbmux sources of the park switches reach the bus by metal 4 lanes from via stacks at the switches, so no wire of another net passes between a switch and its units. The metal 3 of each via stack is padded to the minimum area.

### Taps

Each tap node is a short metal 3 line on the outer side of its two switches, which no other wire reaches. Its MIM capacitor sits beside it, and its resistor runs upward (I) or downward (Q) beside the other rows, far enough out to clear MT2. The resistor's vbmux end and its guard ring cross the column in metal 4. Each resistor is a generator array of its own with a dummy on either side, tied to the guard ring.

The top plate of a tap capacitor leaves sideways to its port on the outer edge. dp and dn leave in metal 4 to the outer edges from the middle of the pair block, between the lanes of the two park switches.

### Tails and drains

The drain line and the two tail lines lie next to the units on the axis side, each one empty track from its neighbours. The tail track next to the drain line holds net2 on the left and net5 on the right, and both tail lines of a half reach down to the lower A unit, so the two tails carry the same wiring. MS1 and MS3 take the tail row next to the pair block.

## Ports

Positions are those of the pin labels, in µm, with the origin at the middle of the top edge.

| Port | Layer | Place | x | y |
|---|---|---|---|---|
| vdd | metal 2 strap | top edge | 0 | -0.60 |
| vss | metal 2 strap | bottom edge | 0 | -133.75 |
| ibc | metal 3 | top edge | -2.60 | -0.10 |
| vbmux | metal 3 | bottom edge | -10.60 | -134.25 |
| sel | metal 3 | bottom edge | -4.20 | -134.25 |
| pair | metal 3 | bottom edge | -5.00 | -134.25 |
| ip, in | metal 3 | left, right edge | ∓35.90 | -49.15 |
| dp, dn | metal 3 | left, right edge | ∓35.90 | -56.05 |
| qp, qn | metal 3 | left, right edge | ∓35.90 | -62.95 |

Compared with the first draw, the side edges moved in from ±43.2 µm to ±36.0 µm and the bottom edge up from -155.25 µm to -134.35 µm. ibc, vbmux, sel, pair, dp and dn keep their coordinates. ip and in moved from -74.05 µm to -49.15 µm and qp and qn from -88.05 µm to -62.95 µm, so the I inputs are now above the drains and the Q inputs below them.

## Checks

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic's full rules | no violation |
| LVS | 55 devices and 12 ports match |
| Extraction | 603 fF of wiring capacitance (combiner.wiring_fF) |

These come from `signoff run` on a configuration of kind analog that lists this cell alone, with schematic build/xschem/combiner.spice, layout build/layout/combiner.gds, parasitics "c" and the three corners of signoff/iq_core.toml. The project has no such configuration yet. Antenna and density rules are not run.

## Extracted capacitance

Wiring capacitance per node, summed from the netlist written by `signoff extract` on that configuration. Each right-half node equals its left-half twin to within 0.01 fF, and the two tails agree to within 0.2 fF.

| Node | Total (fF) | Largest parts (fF) |
|---|---|---|
| net6, net7 (gates of pair A) | 9.40 | 2.6 to vss, 2.4 to net2, 1.7 to the other pair's gate, 0.8 to the drain |
| net9, net8 (gates of pair B) | 9.40 | 2.6 to vss, 2.3 to net5, 1.7 to the other pair's gate, 0.6 to the drain |
| net2 (tail A) | 37.2 | 12.2 to vss, 4.6 to net5, 3.5 to dp, 2.8 to dn |
| net5 (tail B) | 37.1 | 12.1 to vss, 4.6 to net2, 3.7 to dn, 3.0 to dp |
| dp, dn | 12.5 | 3.5 to net2, 3.0 to net5, 2.1 to vss, 1.0 to vbmux |
| tap_ip, tap_in | 5.32 | 3.4 to vss, 1.3 to ip or in |
| tap_qp, tap_qn | 5.29 | 3.4 to vss, 1.3 to qp or qn |

About 6 fF of each tail is the area of the four unit wells on it (0.12 fF/µm² in Magic's rules). A gate's coupling to its tail should come mostly from its own units, where the gate poly and strap lie over the well, and no change of wiring removes it.

## Results

The detector bench at tt, 1.8 V, 27 C:

| Combiner | sign_ok | margin_mv | q_first_mv | i_later_mv | q_later_mv | residual_mv |
|---|---|---|---|---|---|---|
| schematic | 1 | 19.82 | 21.80 | -19.82 | 24.86 | 0.76 |
| extracted layout, first draw | 1 | 8.18 | 12.08 | -8.34 | 8.18 | 0.89 |
| extracted layout | 1 | 7.66 | 10.57 | -13.64 | 7.66 | -0.89 |

The first row is `signoff sim signoff/mullion_iq.toml detector --corner tt --samples 0`. The others are the same command on a configuration that includes signoff/mullion_iq.toml and adds the combiner's layout (`[[cell]]` with name "combiner", layout "build/layout/combiner.gds" and parasitics "c"). The first draw's row comes from its script run into a scratch folder, on the same day's schematics and bias layout as the other rows. Only tt was run, without mismatch.

The margin is 39% of the schematic's and 0.5 mV below the first draw's, although the gates now carry 46% less wiring than pair A's did then. The signal has grown, since i_later_mv rose from 8.3 mV to 13.6 mV, but the Q slots have not followed, so the margin is now set by q_later_mv. To find where it is lost, we gave the same command netlists edited from an extraction through the cell's `extracted` key, deleting every capacitor that touches the nodes named:

| Extraction | Wiring deleted | margin_mv | q_first_mv | i_later_mv | q_later_mv | residual_mv |
|---|---|---|---|---|---|---|
| this layout | none | 7.66 | 10.57 | -13.64 | 7.66 | -0.89 |
| this layout | net2, net5 | 9.66 | 12.52 | -15.77 | 9.66 | -0.51 |
| this layout | gates and taps | 7.64 | 14.19 | -25.18 | 7.64 | -4.10 |
| first draw | gates, drains, tails, taps and inputs | 16.18 | 16.18 | -23.04 | 17.15 | -0.79 |

The last row was run before the bias cell's layout last changed, and the others after.

Without the wiring on the gates and taps, the signal nearly doubles (i_later_mv), but q_later_mv stays at 7.6 mV and the residual grows to -4.1 mV. The margin is therefore held down by an offset between the I and Q slots as much as by the loss of gain, and the gate wiring appears to have scaled that offset down with the signal. The offset does not come from the gates.

Two runs on the schematic netlist point to its source. With the first draw's extracted wiring added on every node except those of the last table row, the margin is 18.38 mV and the residual -2.35 mV, against 0.76 mV for the bare schematic. With the pair devices also split into 1.25 µm fingers, as drawn, the margin is 18.06 mV and the residual -2.45 mV. So the wiring on the tail steering nodes (net1, net3, net4), the selects and vbmux shifts the residual by about 3 mV, and the finger width costs about 0.3 mV.

## Open points

- The I to Q offset must be found and removed before shorter gates can raise the margin. One source is the wiring on net1, net3, net4, the selects and vbmux, which this draw has not changed (net3 carries 35 fF, net1 and net4 22 fF each). Another may be the select lanes, since a_i and b_q cross a pair unit while their twins a_q and b_i run between units. Neither has been tested alone.
- The tails lose about 2 mV of margin. A unit's well alone adds 1.5 fF to its tail, so fewer, larger units per pair would help, at the cost of the A B B A order.
- The metal 4 lanes from the switches cross the pair units, which adds to the drains and tails. Lanes that turn into the bus above and below the pair block would avoid this.
- spice/detector.spice still adds its 8 fF estimates at dp and dn, which now stand only for the wire to the squarer.
- C5 still sets the cell's width and the bottom of the cell.
- signoff/mullion_iq.toml does not give the combiner its layout yet.
