# Bias cell layout

The bias cell is drawn by one Magic script, layout/bias.tcl. It places the kit's device generators (nfet_01v8, pfet_01v8, res_high_po_0p35 and cap_mim_m3_1) and draws every wire itself. Run from the project root, `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bias.tcl < /dev/null` writes build/layout/bias.gds, with the generator cells renamed bias_1 to bias_16. The cell is 105.5 µm wide and 121.8 µm tall, 12,849 µm² by the figure bias.area_um2.

## Floorplan

Every net runs on a vertical metal 3 line in a bus along the left edge, and the devices stand in bands to its right. A device reaches its line by a metal 2 hook, or a metal 4 hook from a capacitor, at a height that no hook of another net uses. The script checks these heights and prints any clash. From the top:

- the vdd strap, then the inverter PMOS XM8 and the PMOS array in one n-well
- the inverter NMOS XM9, the switches XM10 and XM11, and the follower replica XM7
- the reference pair XM1 and XM2
- the detector mirror row
- the resistor band (R1, RF, R2, R3, R4, R5, R6 from the left), with the terminal tracks above and below it
- CF, C1 and C2 in a band on the vss strap

C4, C5 and C3 stand in a column right of the PMOS array and the mirror row. Their top plates reach the bus by metal 4 hooks across the devices, which use no metal above metal 2.

Long resistors are chains of equal segments in one generator array, joined by metal 1 links at alternate ends: RF is six segments of 33.335 µm, R5 and R6 three of 29.785 µm each. The other resistors are single segments. Every extra segment adds the model's end resistance (about 590 Ω), so R3 is kept in one piece of 34.16 µm, because vbmux is set by it directly. An earlier draw with R3 in two segments gave vbmux 2.7% above the schematic.

## Matching

### PMOS array

XM3, XM4, XM5, XM15 and XM6 are built from units of two 4/0.5 fingers with the drain in the middle, nine units in one 20-finger generator device. The order along the row is:

| Unit | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|
| Device | XM6 | XM6 | XM4 | XM15 | XM3 | XM5 | XM6 | XM6 | XM6 |

The diode XM3 is in the centre, with XM15 and XM5 beside it. XM6 has five units, which can't be placed symmetrically about a centre unit, so its centroid lies 0.4 unit right of XM3. The end fingers are dummies with gate and diffusion on vdd. Every gate is joined by a metal 1 bar over the top gate contacts, and the drains meet six metal 2 tracks over the channel.

### Detector mirror

XM16, XM12, XM13 and XM14 are all 2/4 fingers in one row of 13 fingers:

| Position | 1 | 2 to 5 | 6 | 7 | 8 | 9 to 12 | 13 |
|---|---|---|---|---|---|---|---|
| Finger | dummy | XM12 | XM13 | XM16 | XM14 | XM12 | dummy |

A single-finger device can share its drain strip with no other device, so the row is three generator devices: six fingers on each side and XM16 alone in the centre. The three guard rings share their inner sides. XM12's eight fingers are symmetric about XM16, and XM13 and XM14 sit one finger from it on either side. The dummies have gate and diffusion on vss.

The filtered gate line (net1) joins the two six-finger devices on metal 2 over XM16's gate contact. XM16's own gate is tied to its drain strip at the bottom contact.

### Reference pair

XM1 and XM2 share a source strip in one four-finger device. Each end dummy is tied to its neighbour's drain, ibias on the left and net5 on the right, because a single-finger drain strip can only continue into a shorted dummy. The check drops all these shorted dummies.

## Filtered line

The filtered line runs from RF's last segment to CF's top plate and to the mirror gates. Its bus line has a grounded shield line on each side over its whole length. pd and net2 take the signal lines farthest from the devices, and both end about 14 µm above the top of the net1 line, since the inverter and switches are in the top bands. The extraction gives no capacitance at all from net1 to pd or net2.

## Ports

The origin is the top edge of the cell, at the left edge of the device column. The metal 3 lines are 0.4 µm wide and run up to the top edge.

| Port | Layer | Place |
|---|---|---|
| vdd | metal 2 | strap along the top edge, y = −1.0 to 0 |
| vss | metal 2 | strap along the bottom edge, y = −121.76 to −120.76 |
| vbn | metal 3 | x = −4.7 |
| ibias | metal 3 | x = −5.5 |
| vref | metal 3 | x = −6.3 |
| vbmux | metal 3 | x = −7.1 |
| vcm | metal 3 | x = −7.9 |
| vbsf | metal 3 | x = −8.7 |
| ibs | metal 3 | x = −12.7 |
| ibi | metal 3 | x = −13.5 |
| ibc | metal 3 | x = −14.3 |
| pd | metal 3 | x = −15.9 |

## Checks

We checked the cell with a configuration of kind analog that lists it with schematic build/xschem/bias.spice, layout build/layout/bias.gds and parasitics "c", and takes its three corners from signoff/iq_core.toml (`signoff run CONFIG`).

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic's full rules | no violation |
| LVS | 29 devices and 12 ports match |
| Extraction | 605.8 fF of wiring capacitance (bias.wiring_fF) |

Antenna and density rules are not run.

## Extracted capacitance

Wiring capacitance per net, summed from build/extracted/bias.spice as written by `signoff extract CONFIG bias`.

| Net | Total (fF) | Largest parts (fF) |
|---|---|---|
| net1 (filtered gate line) | 130.5 | 116.8 to vss, 5.3 to net7, 3.6 to vcm, 2.5 to net3 |
| ibias | 22.5 | 8.2 to vref, 7.0 to vss, 4.2 to vbn, 1.4 to net5 |
| vbn | 12.7 | 4.2 to ibias, 3.9 to net7, 2.8 to vss |
| vref | 98.4 | 50.3 to vss, 28.3 to vdd, 8.4 to vbmux, 8.2 to ibias |
| vbmux | 84.8 | 53.1 to vss, 15.3 to vcm, 8.4 to vref, 2.7 to net5 |

Most of the capacitance to vss on net1, vref and vbmux, and from vref to vdd, is the plate fringe of the MIM capacitor on that net, which Magic reports beside the device. Every coupling from pd or net2 to ibias, vbn, vref or vbmux is below 0.2 fF.

## Results

The currents into the detector's bias pins at tt, with pd low, ibc held at vdd − 0.6 V and ibs and ibi at vdd − 0.7 V, and iref at 10 µA:

| Figure | Schematic | Extracted |
|---|---|---|
| ibc (µA) | 76.50 | 76.48 |
| ibs (µA) | 9.681 | 9.681 |
| ibi (µA) | 9.624 | 9.624 |
| vdd current (µA) | 96.05 | 95.83 |
| vcm (V) | 0.2062 | 0.2062 |
| vbsf (V) | 1.3563 | 1.3581 |
| vbn (V) | 0.8339 | 0.8349 |
| vbmux (V) | 0.3566 | 0.3565 |
| vref (V) | 0.900 | 0.900 |

Both columns are from `signoff sim CONFIG bias_currents --corner tt`, the schematic column with `--schematic`, on an operating-point deck that holds each output with a voltage source through a zero-volt meter.

## Open points

- The Makefile has no rule for the bias cell, so build/layout/bias.gds is made by the Magic command above.
- signoff/mullion_iq.toml does not yet give the bias cell its layout key, and the cell has no configuration of its own with its current row.
- The ss and ff corners and mismatch were not simulated on the extracted cell.
- The cell is sparse right of the small devices. The resistor band could move up beside them, at the cost of longer hooks.
