# Drawn integrator

The integrator is drawn by one Magic script, layout/integrator.tcl. It places the kit's device generators (nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt, res_high_po_0p35 and cap_mim_m3_1) and draws every wire itself. It writes build/layout/integrator.gds, and saves build/layout/integrator.mag with its generator cells beside it for the detector layout to place as a subcell. The cell is 109.9 µm wide and 245.8 µm tall (27,017 µm², integrator.area_um2).

## Floorplan

The devices stand in two columns, one band per device, each column right-aligned against its own bus of vertical metal 3 lines. The two buses face each other in the middle of the cell. A device reaches its line by a metal 2 wire (metal 4 from a capacitor) at a height that no other wire of its column uses, so wires cross but never meet. Supplies and guard rings leave the other way, to vdd and vss spines at the outer edges.

The left column holds, from the top:

- the PMOS mirror row and the input pair row
- the tail MO1, the second stage MO6 and MO7, RZ and the Miller capacitor CC
- the reset switch MW9/MW10
- the bridge, with the feedback capacitor array in its middle
- the logic that makes the bridge phases p0, p0b, p1 and p1b

The right column holds, from the top:

- the reset and hold logic (rstb, holdb, dmp, dmpb)
- the hold and dump switches MW11 to MW14
- the clamps MK1 and MK2, each in an n-well of its own (out and vg)
- the dump replica MF1 to MF5 and C2
- the sample inverter, the sample switch MW15/MW16 and CS
- the bias mirror MB1 to MB3 and C1

Nets used by both columns (nb, vref, out, vg, rst, rstb) are joined by metal 2 bridges above the columns. The vdd and vss spines are 1 µm metal 3 straps over the full height on both sides, joined by metal 2 across the top and the bottom of the cell.

The logic sits beside the switches it drives, except the rstb inverter, which feeds the dump logic and reaches the reset switch across the top. In the first draw all logic was at the bottom of the right column, which left 30 fF to 45 fF on each hold and dump control line and about 100 fF on each bridge phase line.

## Matching

### OTA rows

The input pair and its mirror are each one row of six units in the order D A B B A D, where D is a dummy. Every unit is its own generator device of two fingers (S D S) with its own guard ring, and the rings are joined at mid-height. Since LVS merges parallel devices, a transistor of the schematic may be drawn as two units:

| Row | Unit A | Unit B | Unit size |
|---|---|---|---|
| Input pair | MO2 (net1, gate inm) | MO3 (net2, gate vref) | 2 × 4/0.5 |
| Mirror | MO4 (net1) | MO5 (net2) | 2 × 3/0.5 |

MO4 and MO5 are drawn as four 3 µm fingers each instead of the schematic's three 4 µm fingers, because three fingers can't be split into two equal units. The total width stays 12 µm.

The pair's A gates are contacted on top and its B gates at the bottom, so each gate net has a rail of its own. The generator centres a device with a single gate contact on its guard ring rather than on its diffusion, so each unit is shifted back by 0.155 µm (n) or 0.18 µm (p) to keep all channels on one line. The dummies have every terminal strapped to their own ring (vss or vdd), and LVS drops them.

### Feedback capacitor and bridge

CF1 and CF2 are one generator array of two 15.6 µm units, one above the other, with their plates kept apart. CF1 has net6 on top and net7 at the bottom, and CF2 the reverse, so each bridge node carries one top plate and one bottom plate. The top plates leave over the outer edges of the array and the bottom plates from the contact strips on the bus side.

The bridge is mirrored about the middle of the array. The net6 switches sit above the array and the net7 switches below it, each transmission gate at the same distance as its twin:

| Above (net6) | Below (net7) |
|---|---|
| MW5/MW6 to out, p1 and p1b | MW3/MW4 to out, p0 and p0b |
| MW1/MW2 to vg, p0 and p0b | MW7/MW8 to vg, p1 and p1b |

The first row is the outer pair of each half and the second the inner pair. At a reversal the switch that opens on one side has its twin closing on the other, at the same distance from the array. The bus lines of net6 and net7 each have a grounded shield line on both sides. vg lies between a shield line and inm, to which it is joined outside the cell. The four phase lines are placed as shield, p0b, p0, shield, p1, p1b, shield and are drawn to the same length, so each phase sees the same load.

## Ports

The cell spans x from -34.76 µm to 75.16 µm and y from -237.09 µm to 8.70 µm. Every port is a metal 3 line that ends at the top edge, where its label sits.

| Port | x at top edge (µm) | Notes |
|---|---|---|
| vdd | -34.26 | left spine, full height; right spine at the other edge |
| vss | -32.76 | left spine, full height; right spine at the other edge |
| out | 6.00 | |
| vg | 10.80 | |
| inm | 11.60 | |
| vref | 13.20 | |
| rst | 14.00 | |
| cf | 15.60 | |
| sample | 30.80 | |
| ibi | 34.00 | |
| smp | 36.40 | |
| hold | 39.60 | |
| in | 44.40 | |

vg and inm are separate ports, as in the schematic. The detector joins them outside the cell.

## Checks

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic's full rules | no violation |
| LVS | 70 devices and 13 ports match |
| Extraction | 1163 fF of wiring capacitance (integrator.wiring_fF) |

All three are from `signoff run` on a configuration of kind analog that lists the cell alone (schematic build/xschem/integrator.spice, layout build/layout/integrator.gds, parasitics "c") with the three corners of signoff/iq_core.toml. Antenna and density rules are not run.

## Extracted capacitance

Wiring capacitance per node, summed from build/extracted/integrator.spice as written by `signoff extract` on that configuration.

| Node | Total (fF) | Largest parts (fF) |
|---|---|---|
| vg | 72.6 | 43.0 to vss (mostly shields), 6.9 to out, 2.5 to rst |
| inm | 9.1 | 3.4 to vss, 1.9 to net1, 1.6 to vg |
| net6 | 73.7 | 46.5 to net7, 21.2 to vss, 2.1 to out, 1.6 to vg |
| net7 | 74.8 | 46.5 to net6, 22.2 to vss, 2.1 to out, 1.6 to vg |
| out | 99.5 | 60.3 to vss, 6.9 to vg, 5.9 to vdd |
| sample | 81.5 | 74.6 to vss, mostly the fringe of CS |
| net1 | 15.4 | 5.9 to vdd, 3.8 to net2 |
| net2 | 95.3 | 70.9 to net4, the fringe of CC |
| net3 | 16.6 | 6.3 to vss, 3.2 to nb |
| net4 | 91.0 | 70.9 to net2, 18.2 to vss |
| p0, p0b, p1, p1b | 54.0, 53.0, 55.5, 54.9 | about 24 to vss and 19 to the complementary phase |

The 46.5 fF between net6 and net7 is the fringe of the feedback array itself. It lies across the bridge nodes like Cf and reverses with it, so it raises the effective Cf by about 5% without breaking the symmetry.

## Results

| Figure at tt | Schematic | Extracted cell |
|---|---|---|
| detector.sign_ok | 1 | 1 |
| detector.margin_mv | 20.27 | 20.36 |
| detector.q_first_mv | 21.07 | 20.60 |
| detector.i_later_mv | -20.27 | -20.36 |
| detector.q_later_mv | 24.49 | 22.48 |
| detector.residual_mv | 0.32 | -0.54 |
| stability.phase_margin_deg | 92.7 | 87.5 |
| stability.pm_reset_deg | 112.0 | 102.7 |
| stability.funity_integrate_mhz | 57.7 | 50.0 |

The schematic figures are from `signoff sim signoff/mullion_iq.toml detector --corner tt --samples 0` and `signoff sim signoff/mullion_iq.toml stability --corner tt`. The extracted figures are from the same commands on a configuration that includes signoff/mullion_iq.toml and adds a [[cell]] integrator with layout build/layout/integrator.gds and parasitics "c". The rest of the detector is simulated from its schematics, with the wire estimates of spice/detector.spice. The phase margin holds the 60° row with 27° to spare. We have not split its 5° drop between the fringe of CC (about 4% of the Miller capacitance) and the wiring on out and vg. With the stability bench added to the cell's own configuration, `signoff run` gives 87.5° at tt, 89.3° at ss and 73.0° at ff on the extracted cell.

### Residual and the control wiring

The first draw gave a residual of 1.12 mV and a margin of 19.10 mV, against 0.20 mV and 20.81 mV on the schematic. Both runs predate the current squarer, so they are not comparable with the table above. We reran the deck of the first draw's run (its run.sp, in ngspice) with groups of wiring capacitors deleted from the extracted integrator:

| Wiring removed | residual_mv | margin_mv |
|---|---|---|
| none | 1.12 | 19.10 |
| all | 0.16 | 20.82 |
| net6 and net7 | 1.20 | 19.41 |
| vg and inm | 1.31 | 19.27 |
| out and sample | 1.26 | 19.35 |
| net1 to net4 | 1.03 | 19.17 |
| p0, p0b, p1, p1b | 1.27 | 18.97 |
| hold, dump, reset, sample and bridge logic nets | 0.02 | 20.01 |

So the shift came from the load on the control lines. We suspect the hold and dump edges, whose timing decides the charge that the squarer output carries into vg. The present draw, with each logic block beside its switches, gives -0.54 mV against 0.32 mV on the schematic (table above). Any wire added to hold at the detector level should be kept short for the same reason.

## Open points

- The detector bench has run on the extracted cell at tt only. Its ss and ff rows and the mismatch rows have not been run on it.
- The cell is mostly empty. The left column is about 60 µm taller than the right one, and the widest capacitors (CC, CS) set the column widths. Moving C1, C2 and CS beside the narrow logic would shrink it.
- The models configuration does not yet carry the integrator's layout, and there is no configuration of kind analog for the cell alone.
