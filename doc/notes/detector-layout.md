# Detector layout

The detector is assembled by one Magic script, layout/detector.tcl, from the four drawn leaves in build/layout (combiner, squarer, integrator and comparator). The script draws only the wiring between them, the supply straps and the ports, and writes build/layout/detector.gds. It does not save a .mag, because writing the library would also rewrite the leaves' cells. Run from the project root, `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/detector.tcl < /dev/null` needs no other input. The cell is 272.9 µm wide and 399.6 µm tall, 109,040 µm² by the figure detector.area_um2.

Every leaf port is found from the label in the leaf's saved .mag, transformed by the leaf's placement, so the wiring follows a leaf whose ports move. The script stops if the combiner's side ports are no longer in the order ip, dp, qp (and in, dn, qn) that the floorplan wires.

## Floorplan

The origin is the squarer's own origin.

| Leaf | Orientation | x (µm) | y (µm) |
|---|---|---|---|
| squarer | as drawn | −56.7 to 99.2 | −220.5 to 5.5 |
| integrator | mirrored left to right | 102.2 to 212.1 | −240.3 to 5.5 |
| combiner | upside down | −32.4 to 39.6 | 18.5 to 152.9 |
| comparator | as drawn | 145.1 to 187.7 | 18.5 to 115.8 |

The squarer and the integrator stand side by side with their port edges level at y = 5.5. All their ports are on that edge. The combiner stands upside down over the squarer, with its axis on the midpoint of the squarer's inp and inn lines, so its pair drains leave 56 µm above its lower edge rather than 78 µm. The comparator stands over the integrator with its inp line directly above the integrator's sample line. The integrator is mirrored so that sample lies left of out, as inp lies left of inn on the comparator.

Between the two rows runs a channel 13 µm high. The vertical wires are on metal 3 and the channel tracks on metal 2, except dp and dn, which are on metal 4. From the bottom the tracks are:

| Height above the port edge (µm) | Left part | Right part |
|---|---|---|
| 1.5 | isq | vref |
| 3.0 | ibs | vss shield |
| 4.5 | pd | cf |
| 6.0 | rst (from the squarer's store) | strobe |
| 9.0 | dp, dn (metal 4) | vout |
| 11.0 | ibc | rst (from the integrator) |

The controls and biases leave upward to the top edge. Those of the squarer (ibs, pd, rst) rise in the empty column right of the combiner, those of the integrator left of the comparator (hold, smp, ibi) rise straight from their lines, and cf, vref and strobe rise right of the comparator. ibc leaves the combiner's lower edge and runs left to the left edge.

vdd and vss are metal 4 straps along the top edge, vss outermost. The squarer's and integrator's outer spines rise to them on metal 3, and the metal 2 straps of the combiner and comparator reach those spines on metal 2.

## Sensitive nets

| Net | Route | Length (µm) |
|---|---|---|
| dp, dn | metal 3 stub from the combiner's side, metal 4 down the side and along the channel, metal 3 down to inp or inn | 107 each, mirror images |
| isq | along the lowest track, from the squarer's out to the integrator's in | 113 |
| vg | metal 3 bridge between vg and inm just above the integrator | 0.8 |
| vsample | straight up from the integrator's sample to the comparator's inp | 13 |
| vout | up, along the vout track and up to the comparator's inn | 26 |

ip (in) must cross dp (dn) once, because it leaves the combiner below the drain. The crossing is at right angles, metal 3 under metal 4. The squarer's ibs, pd and store lines leave under dn on lower tracks and turn up right of it, so none of them crosses dn. The integrator's rst crosses sample at the top of the channel. rst never moves while sample is held, so the crossing does no harm. cf, vref and strobe cross out, which the integrator drives, rather than sample.

Couplings between detector wires that were found in earlier draws and removed:

- rst ran 1.5 µm above isq, which gave 4.4 fF between them. Moving rst above ibs and pd changed every figure by less than 0.1 mV (the bias cell was also rebuilt between the two runs).
- ip and qp (in and qn) rose 3.5 µm apart, which gave 1.65 fF between them. Through the followers' 150 Ω this lends each channel ωRC ≈ 0.13% of the other, about 0.02 dB of I to Q balance. The vss line now between them moved every figure by about 0.6 mV toward I, as expected.
- cf and vref rose 1.5 µm apart (7.8 fF), and smp and ibi 2.4 µm apart (4.7 fF). vref is the integrator's reference input and ibi its bias. A vss line now separates each pair, and ibs no longer runs beside rst (1.3 fF). This took the margin from 0.30 mV to 2.04 mV and the residual from −4.36 mV to −2.63 mV.

## Ports

| Port | Layer | Place |
|---|---|---|
| vdd, vss | metal 4 strap | top edge, labelled at the left end |
| ibc | metal 2 | left edge, y = 16.5 |
| ip, qp, vbmux, pair, sel, qn, in | metal 3 | top edge, over the combiner |
| ibs, pd, rst | metal 3 | top edge, right of the combiner |
| hold, smp, ibi, cmp | metal 3 | top edge, over and left of the comparator |
| strobe, cf, vref | metal 3 | top edge, right of the comparator |

## Checks

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic's full rules | no violation |
| LVS | fails on spice/detector.spice as it stands, passes without its wire estimates |
| Extraction | detector.area_um2 = 1.0904e5 |

The checks ran on a configuration of kind analog like signoff/bias.toml, with the detector and the bias cell as drawn cells, the three corners and the detector bench with a sign row at tt. It is kept out of signoff/ while the drawn detector fails that row (signoff/pending), and was run from a scratch file as `signoff run CONFIG`. spice/detector.spice still holds the six wire estimates cw_dp to cw_vsample, which the schematic detector of the sign rows needs. signoff treats each as an ideal element, which no layout can match, so that run fails LVS with "the schematic holds ideal elements, which can't be drawn". With the WIRE ESTIMATES block and its six capacitors deleted from a copy of the file, the same configuration passes DRC and LVS. Antenna and density rules are not run.

## Extracted capacitance

Wiring capacitance per net from the extracted detector, against the sum of the four leaves' own extractions of the same net. The difference is the detector's own wiring.

| Net | Detector (fF) | Leaves (fF) | Detector wiring (fF) | Estimate it replaces (fF) |
|---|---|---|---|---|
| dp | 52.3 | 43.6 | 8.7 (7.6 to vss) | 8 |
| dn | 53.6 | 45.0 | 8.6 (7.7 to vss) | 8 |
| isq | 44.3 | 34.9 | 9.4 (7.8 to vss) | 10 |
| vg | 78.8 | 78.6 | 0.1 | 15 |
| vout | 115.4 | 113.0 | 2.4 | 20 |
| vsample | 105.8 | 104.7 | 1.2 | 15 |
| ip, in | 11.9, 11.8 | 1.8 | 10.1, 10.0 | none |
| qp, qn | 10.1, 10.0 | 1.8 | 8.3, 8.2 | none |

The detector's figures are summed from the netlist that this run writes (build/signoff/detector/netlists/detector.spice). The leaves' figures are from the netlists that signoff extracted for each leaf alone in the runs of the next section. Between dp and dn the wiring adds 0.45 fF to the squarer's 4.1 fF.

## Results

The detector bench at tt, 1.8 V, 27 C, without mismatch:

| Figure | Schematic | Leaves extracted, estimates | Leaves extracted, no wiring | Drawn detector |
|---|---|---|---|---|
| sign_ok | 1 | 0 | 0 | 0 |
| margin_mv | 19.82 | 3.62 | 4.20 | 2.04 |
| q_first_mv | 21.80 | 7.20 | 7.89 | 6.31 |
| i_later_mv | −19.82 | −8.40 | −9.41 | −9.27 |
| q_later_mv | 24.87 | 3.62 | 4.20 | 2.04 |
| residual_mv | 0.76 | −0.72 | −0.87 | −2.63 |
| decisions d1 to d4 | low, high, low, low | high, high, high, high | low, high, high, high | low, high, high, high |

- The schematic column is `signoff sim signoff/mullion_iq.toml detector --corner tt --samples 0`, with the bias cell from its layout and the four leaves and the wire estimates from their schematics.
- The two middle columns use the same command on a configuration that includes signoff/mullion_iq.toml and gives all four leaves their layouts, first with spice/detector.spice as it stands and then with a copy of it without the estimates.
- The last column is the `signoff run` of the detector's configuration above, with the detector extracted whole. It gives the same figures in the project tree, where LVS fails on the estimates, and in a copy of the tree whose spice/detector.spice lacks them, where LVS passes.

The drawn detector fails the sign row. The third decision comes out for I, although the integrator holds 2.04 mV for Q. The leaves alone fail it too, and the decision threshold shows why. With the extracted leaves the comparator needs well over 2 mV for Q before it decides Q (4.2 mV is still decided I without detector wiring, and 7.2 mV with the estimates). The integrator's difference, meanwhile, is a third to a half of the schematic's. The detector's own wiring costs a further 1.6 to 2.2 mV on the Q decisions and moves the residual by −1.8 mV against the leaves without wiring.

## Open points

- The comparator's threshold with the extracted comparator and integrator must be measured and brought back under about 1 mV before the drawn detector can hold the sign row. That lies in the leaves.
- The remaining 1.8 mV of residual from the detector wiring has not been traced. The wiring on the control lines (about 10 fF on each of hold, smp, cf and strobe, 19 fF on rst) moves their edges, and the integrator's note found the residual sensitive to them.
- Only tt has been run on the drawn detector, without mismatch.
- `make detector-layout` builds the cell after the leaves, and `make layout-plot` draws its picture. The cell is not in `make` (LAYOUT_CELLS) and not in the sign-off while it fails its row.
