# Comparator layout

The comparator is drawn by one Magic script, layout/comparator.tcl. It places the kit's device generators (nfet_01v8, pfet_01v8, their lvt versions and cap_mim_m3_1) and draws every wire itself. Run from the project root, `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/comparator.tcl < /dev/null` writes build/layout/comparator.gds and saves build/layout/comparator.mag with its generator cells (comparator_1 to comparator_13) beside it, for the detector to place as a subcell. The cell is 42.6 µm wide and 97.3 µm tall, 4146 µm² by the figure comparator.area_um2.

## Floorplan

The latch is mirror-symmetric about a vertical axis. Every device sits in a horizontal band of its own, and a band holds a left device with its mirror image on the right, an axis device, or a single device on one side. From the top:

- the output buffer (ML10, ML9) and the NMOS of the SR latch
- the PMOS of the SR latch and the buffer, then the StrongARM PMOS: reset M8/M9, cross-coupled M6/M7, reset M10/M11, and M12 on the axis
- M4/M5, the two rows of the input pair, and the tail M1 on the axis
- the strobe chain (ML1 to ML4), the track switch MT1, then MT2 and MK1 to MK4 in a second n-well
- the vdd strap along the top edge and the vss strap along the bottom edge, both on metal 2 across the full width

Every net of a half runs on a vertical metal 3 line outside the pair, 0.8 µm apart, and a device reaches its line by a metal 2 hook at a height that no other hook of that half uses. The lines are named by role, so the right half draws its own net where the left half draws the mirrored one:

| Role | Left | Right |
|---|---|---|
| pair drain | net1 | net2 |
| own output | o1 | o2 |
| other output | o2 | o1 |
| own SR node | q | qb |
| other SR node | qb | q |
| SR series node | net7 | net8 |
| input | inp | net4 |

clk, vdd and vss have a line in each half. The extra lines hold net9 and cmp on the left and strobe, strobeb, net5, net6 and inn on the right. Nets with a line in each half are joined by metal 2 bridges in the two gaps between the n-well and the NMOS bands, q and qb above the n-well and o1, o2 and clk below it. The tail node net3 runs down the axis on metal 3 from M12 through both pair rows to M1.

## Matching

### Input pair

M2 and M3 are built from two-finger units (W = 2 µm per finger, L = 1 µm) with the drain in the middle, four units each. They lie in two rows of one ten-finger generator device each, ordered ABBA over BAAB, so both devices share a centroid in x and in y. The end finger of each row is a dummy whose gate and both diffusions are tied to net3. LVS drops these shorted dummies.

The generator contacts every gate separately, so the units are wired by their own metal. Every row has a metal 1 bar above it for the inp gates and one below it for the net4 gates, and each bar faces the ends of one row's strips. The drain and tail strips meet metal 2 tracks across the row. The net1 track leaves to the left and the net2 track to the right, and the two rows swap the heights of these tracks.

### Latch

M4/M5, M6/M7, M8/M9, M10/M11 and the two NAND gates of the SR latch are drawn once and mirrored, with their hooks. M12 and M1 are two-finger devices centred on the axis with the drain in the middle. The generator puts their left gate contact at the bottom and the right one on top, so each half takes the gate on its own side, and the two halves of these devices are point images rather than mirror images.

o1 and o2 each run on two lines, the own output line and the other output line across the axis, joined by a bridge. The two bridges are of equal length and lie 0.6 µm apart in height. In the extraction o1 carries 22.7 fF and o2 23.1 fF, net1 12.3 fF and net2 11.8 fF.

### Track capacitor and switch

CH lies at the bottom of the cell, over MT2 and the PMOS of the strobe chain, between the two groups of lines. Its top edge is 14 µm below the tail's guard ring and 18 µm below the pair's. The bottom plate (vss) lies between the top plate and every wire below it. The top plate leaves on metal 4 over the capacitor's upper edge and runs right to the net4 line, because the generator's metal 4 strap to the bottom plate lines the right edge. The net4 line, like the inp line, has a vss line on each side over its whole length.

## Ports

The origin is the cell's top centre. The metal 3 lines are 0.4 µm wide.

| Port | Layer | Place |
|---|---|---|
| vdd | metal 2 | strap along the top edge, y = −1.0 to 0 |
| vss | metal 2 | strap along the bottom edge, y = −97.33 to −96.33 |
| inp | metal 3 | line end at the bottom edge, x = −19.8 |
| inn | metal 3 | line end at the bottom edge, x = 18.2 |
| strobe | metal 3 | line end at the bottom edge, x = 15.0 |
| cmp | metal 3 | line end at the top edge, x = −15.8 |

A wire from below crosses the vss strap on metal 3 to reach inp, inn and strobe, and one from above crosses the vdd strap to reach cmp.

## Checks

We checked the cell with a configuration of kind analog that lists it with schematic build/xschem/comparator.spice, layout build/layout/comparator.gds and parasitics "c", and takes its three corners from signoff/iq_core.toml (`signoff run CONFIG`).

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic's full rules | no violation |
| LVS | 35 devices and 6 ports match |
| Extraction | 356.1 fF of wiring capacitance (comparator.wiring_fF) |

Antenna and density rules are not run.

## Extracted capacitance

Wiring capacitance per net, summed from build/extracted/comparator.spice as written by `signoff extract CONFIG comparator` with the same configuration.

| Net | Total (fF) | Largest parts (fF) |
|---|---|---|
| inp | 23.1 | 16.6 to vss, 2.1 to net4, 2.0 to net3, 1.5 to net1 |
| net4 | 77.9 | 63.3 to vss, 4.7 to inn, 2.1 to inp, 2.0 to net3, 1.4 to net2 |
| net1 | 12.3 | 3.3 to net3, 2.4 to vss, 2.3 to o1, 1.6 to vdd, 1.5 to inp |
| net2 | 11.8 | 3.3 to net3, 2.1 to vss, 2.1 to o2, 1.4 to net4, 1.3 to vdd |
| net3 | 16.9 | 5.1 to vss, 3.3 to net2, 3.3 to net1, 2.0 to inp, 2.0 to net4 |
| o1 | 22.7 | 5.8 to vdd, 5.6 to o2, 4.6 to vss, 2.3 to net1, 1.8 to clk |
| o2 | 23.1 | 5.6 to o1, 5.3 to vdd, 4.7 to vss, 3.1 to clk, 2.1 to net2 |

Of the 63.3 fF from net4 to vss, 43.9 fF is CH's own plate fringe. Magic gives that figure between the plates of a bare cap_mim_m3_1 (w 22.2, l 22.2) extracted alone with `ext2spice cthresh 0`, besides the device itself. The wiring of net4 is then about 19 fF to vss, close to that of inp. The 4.7 fF from inn to net4 bypasses the open switch. Most of it is the two hooks of each track switch, which run side by side to their lines.

## Results

The detector bench at tt, with the comparator from the schematic and from this extraction:

| Figure | Schematic | Extracted |
|---|---|---|
| sign_ok | 1 | 1 |
| margin_mv | 20.812 | 20.788 |
| q_first_mv | 21.513 | 21.425 |
| i_later_mv | −20.812 | −20.788 |
| q_later_mv | 24.508 | 24.413 |
| residual_mv | 0.204 | 0.182 |
| d4 (V) | 0.000 | 1.8 |

The schematic column is from `signoff sim signoff/mullion_iq.toml detector --corner tt --samples 0`. The extracted column is from the same command on a configuration that includes signoff/mullion_iq.toml and adds the comparator's row with layout build/layout/comparator.gds and parasitics "c". The other detector blocks are schematics in both runs.

The fourth decision, at equal inputs and a residual of about 0.2 mV, comes out the other way on the extracted cell. It is not scored, but it shows a systematic offset of at least that size in the extracted cell. A likely part of it is the kick onto two held nodes of unequal capacitance: net4 carries CH's 43.9 fF of extracted fringe, while the integrator's sample capacitor on inp is still a schematic device.

## Open points

- signoff/mullion_iq.toml does not yet give the comparator its layout key, so the project's benches still simulate the schematic comparator, and there is no analog configuration for the cell alone.
- The ss and ff corners and the mismatch samples of detector_sign_fast_hot were not run on the extracted cell.
- The offset at equal inputs should be measured (detector_threshold includes no comparator) once the integrator is drawn, since its sample capacitor will then carry the same extracted fringe as CH.
- Each device has a band of its own, so the cell is sparse. Two single-sided devices per band, or the SR latch beside the latch PMOS, would shorten it.
