# Bias cell layout

The bias cell is drawn by one Magic script, layout/bias.tcl. It places the kit's device generators (nfet_01v8, pfet_01v8, res_high_po_0p35 and cap_mim_m3_1) and draws every wire itself. Run from the project root, `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bias.tcl < /dev/null` writes build/layout/bias.gds, with the generator cells renamed bias_1 to bias_16. The Makefile's layout target runs the same command and keeps the log in build/layout/bias.log. The cell is 211.2 µm wide and 136.2 µm tall, 28,759 µm² by the figure bias.area_um2 of `signoff run signoff/bias.toml`.

## Floorplan

Every net runs on a vertical metal 3 line in a bus along the left edge, and the devices stand in bands to its right. A device reaches its line by a metal 2 hook, or a metal 4 hook from a capacitor, at a height that no hook of another net uses. The script checks these heights and prints any clash. From the top:

- the vdd strap, then the inverter PMOS XM8 and the PMOS array in one n-well
- the inverter NMOS XM9, the switches XM10, XM17, XM11 and XM18 in that order, and the follower replica XM7
- the reference pair XM1 and XM2
- the detector mirror row
- the resistor band (R1, RF, R2, R3, R4, R5, R6 from the left), with the terminal tracks above and below it
- CF, C1 and the four units of C2 in a band on the vss strap

The capacitor band sets the width of the cell. C4, C5 and C3 stand in a column right of the PMOS array and the mirror row. Their top plates reach the bus by metal 4 hooks across the devices, which use no metal above metal 2.

Long resistors are chains of equal segments in one generator array, joined by metal 1 links at alternate ends: RF is six segments of 33.335 µm, R5 and R6 three of 29.785 µm each. The other resistors are single segments. Every extra segment adds the model's end resistance (about 590 Ω), so R3 is kept in one piece of 34.16 µm, because vbmux is set by it directly. An earlier draw with R3 in two segments gave vbmux 2.7% above the schematic.

## Matching

### PMOS array

XM3, XM4, XM5, XM15 and XM6 are built from units of two 4/0.5 fingers with the drain in the middle, nine units in one 20-finger generator device. The order along the row is:

| Unit | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|
| Device | XM6 | XM6 | XM4 | XM15 | XM3 | XM5 | XM6 | XM6 | XM6 |

The diode XM3 is in the centre, with XM15 and XM5 beside it. XM6 has five units, which can't be placed symmetrically about a centre unit, so its centroid lies 0.4 unit right of XM3. The end fingers are dummies with gate and diffusion on vdd. Every gate is joined by a metal 1 bar over the top gate contacts, and the drains meet six metal 2 tracks over the channel.

### Detector mirror

XM16, XM12, XM13 and XM14 are all 8/4 fingers in one row of 13 fingers:

| Position | 1 | 2 to 5 | 6 | 7 | 8 | 9 to 12 | 13 |
|---|---|---|---|---|---|---|---|
| Finger | dummy | XM12 | XM13 | XM16 | XM14 | XM12 | dummy |

A single-finger device can share its drain strip with no other device, so the row is three generator devices: six fingers on each side and XM16 alone in the centre. The three guard rings share their inner sides. XM12's eight fingers are symmetric about XM16, and XM13 and XM14 sit one finger from it on either side. The dummies have gate and diffusion on vss.

The filtered gate line (net1) joins the two six-finger devices on metal 2 over XM16's gate contact. XM16's own gate is tied to its drain strip at the bottom contact.

### Reference pair

XM1 and XM2 share a source strip in one four-finger device. Each end dummy is tied to its neighbour's drain, ibias on the left and net5 on the right, because a single-finger drain strip can only continue into a shorted dummy. The check drops all these shorted dummies.

## Power-down switches

XM17 (2/0.15) and XM18 (1/0.15) connect the mirror drains net3 and net4 to vdd while pd is high. The mirror currents then flow from vdd instead of ibc and ibi, so XM12 and XM14 stay in saturation and their channel charge does not disturb net1 when pd falls. Each switch is a single finger with its own guard ring, placed directly below the switch that it backs up (XM17 below XM10, XM18 below XM11). It shares that switch's source net and hooks to the vdd and pd lines like the inverter devices.

The power-down operating point was checked on the extracted cell with ngspice, on copies of the three bias_currents decks of `signoff run signoff/bias.toml` that also print the mirror nodes and the saturation voltage of XM12 and XM14 (equal for both). The drains stay well above it:

| Corner | net1 (V) | net3 (V) | net4 (V) | VDSAT (V) |
|---|---|---|---|---|
| tt | 0.734 | 0.812 | 0.903 | 0.182 |
| ss | 0.766 | 0.593 | 0.666 | 0.139 |
| ff | 0.701 | 1.036 | 1.140 | 0.241 |

## Filtered line

The filtered line runs from RF's last segment to CF's top plate and to the mirror gates. Its bus line has a grounded shield line on each side over its whole length. pd and net2 take the signal lines farthest from the devices. The inverter and all four switches are in the top bands, so the pd line ends at y = −29.4 µm and net2 at −25.7 µm, while the net1 line starts at −43.7 µm. The extraction gives no capacitance at all from net1 to pd or net2.

## Ports

The origin is the top edge of the cell, at the left edge of the device column. The metal 3 lines are 0.4 µm wide and run up to the top edge.

| Port | Layer | Place |
|---|---|---|
| vdd | metal 2 | strap along the top edge, y = −1.0 to 0 |
| vss | metal 2 | strap along the bottom edge, y = −136.19 to −135.19 |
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

The cell has its own configuration, signoff/bias.toml. It lists the cell with schematic build/xschem/bias.spice, layout build/layout/bias.gds and parasitics "c", and simulates the bias_currents bench at three corners:

| Corner | Process | vdd (V) | Temperature (°C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 | 27 | typical |
| ss | ss | 1.62 | −40 | high |
| ff | ff | 1.98 | 125 | low |

`signoff run signoff/bias.toml` ends SIGNOFF PASS:

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic's full rules | no violation |
| LVS | 31 devices and 12 ports match |
| Extraction | 957.1 fF of wiring capacitance (bias.wiring_fF) |
| Spec row squarer_bias_ratio (0.85 to 1.15) | 0.918 to 1.088, worst at ff |

Antenna and density rules are not run, and mismatch is not simulated.

## Extracted capacitance

Wiring capacitance per net, summed from build/signoff/bias/netlists/bias.spice as written by `signoff run signoff/bias.toml`. A coupling capacitor is counted on both of its nets.

| Net | Total (fF) | Largest parts (fF) |
|---|---|---|
| net1 (filtered gate line) | 140.6 | 123.9 to vss, 6.3 to net3, 3.6 to vcm, 2.3 to net7 |
| ibias | 25.9 | 9.5 to vref, 7.6 to vss, 5.5 to vbn, 1.4 to net5 |
| vbn | 15.9 | 5.5 to ibias, 5.3 to net7, 3.1 to vss |
| vref | 101.8 | 50.6 to vss, 28.4 to vdd, 9.9 to vbmux, 9.5 to ibias |
| vbmux | 381.3 | 346.0 to vss, 16.7 to vcm, 9.9 to vref, 2.7 to net5 |

Most of the capacitance to vss on net1, vref and vbmux, and from vref to vdd, is the plate fringe of the MIM capacitors on that net, which Magic reports beside the device. vbmux has four C2 units, hence its large total. The coupling from pd to vref is 0.30 fF, and every other coupling from pd or net2 to ibias, vbn, vref or vbmux is 0.2 fF or less.

## Results

The currents into the detector's bias pins with pd low, ibc, ibs and ibi held at vdd − 0.55 V, and iref at 10 µA:

| Figure | tt layout | tt schematic | ss layout | ss schematic | ff layout | ff schematic |
|---|---|---|---|---|---|---|
| ibc (µA) | 78.68 | 78.71 | 71.39 | 71.77 | 85.71 | 85.47 |
| ibs (µA) | 10.04 | 10.04 | 9.176 | 9.174 | 10.88 | 10.88 |
| ibi (µA) | 9.915 | 9.916 | 9.010 | 9.007 | 10.79 | 10.79 |
| vdd current (µA) | 96.04 | 96.27 | 86.88 | 87.23 | 104.80 | 104.91 |
| vcm (V) | 0.2062 | 0.2062 | 0.2045 | 0.2045 | 0.2067 | 0.2068 |
| vbn (V) | 0.8348 | 0.8339 | 0.8820 | 0.8811 | 0.7845 | 0.7836 |
| vbmux (V) | 0.3565 | 0.3566 | 0.3531 | 0.3531 | 0.3581 | 0.3582 |
| vref (V) | 0.900 | 0.900 | 0.810 | 0.810 | 0.990 | 0.990 |

The layout columns are from build/signoff/bias/spec/bias_currents/CORNER/run.log of `signoff run signoff/bias.toml`, on the extracted cell. The schematic columns are from `signoff sim signoff/bias.toml bias_currents --schematic`. With pd high, ibc and ibi fall to 1.3 pA at tt and 15 pA at ff on the extracted cell, and ibs keeps its value.

## Open points

- The area above the capacitor band and right of the capacitor column is empty. C2's four units could be placed there, which would roughly halve the width of the cell, at the cost of longer metal 4 hooks.
- The transient at the falling edge of pd was not simulated.
