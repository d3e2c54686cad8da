# Hand-drawn leaf schematics

Every leaf cell is now drawn by hand in xschem's text format. The core cells and the combiner were redrawn first, and the detector cells squarer, integrator and comparator followed with their new design. Every device is joined to its neighbours by wires, so the topology can be read from the sheet. In the core cells and the combiner the devices, their parameters and their connections are the same as before. The detector cells match the netlists of their new design, described in the section Detector cells below.

## Drawing conventions

- Supplies run along the top and ground along the bottom. Signals enter on the left and leave on the right.
- Ports are ipin, opin and iopin symbols. A lab_pin is used only for nets that would otherwise cross the whole sheet: the trim bits t0 to t5 and half, the combiner's decoded selects (a_i, a_q, b_i, b_q, sel, selb, pair, pairb), vcm in the lower bands of rccr_network, and vss or vdd on resistor and transistor bodies that are not tied to a neighbouring source.
- A body tied to its own source is drawn as a short loop beside the device.
- Each size has its reason written next to the device. Identical devices in one group (the mux switches, the steering switches, the pair devices, the decode logic) share one note.
- Parallel units are instance arrays, for example RIP5[15:0] for the 16 units of bit 5. xschem netlists an array as separate devices (XRIP5[15] to XRIP5[0]), so each unit keeps its own mismatch draw. Series chains are drawn as separate symbols. No m= or mult above 1 stands for separate units. The input capacitors C1 and C2 keep the MF=4 they had before.
- Only ports are named, so internal nets now get xschem's default names (net1, net2 and so on). A probe on an internal node of these cells must use the instance path and the new name.

Some wires cross without joining. In bias these are the PMOS gate line and the pd line to the clamp. In the combiner they are the tap lines under the mux, the gate lines of pairs A and B where they pass the output lines, and the second input of each NOR gate. xschem joins wires only at end points, so these crossings carry no dot.

## Cells

| Cell | Devices | Sheet |
|---|---|---|
| sf_buffer | 8 | two followers side by side, coupling capacitor and 50k bias on each gate |
| bias | 25 | detector currents on the left, reference mirror, PMOS copies feeding vcm, vbmux and the follower replica, vref divider on the right |
| combiner | 53 | tails and steering at the top, pairs A and B, mux as a crossbar of tap lines and gate lines, taps on the left, decode logic at the bottom |
| rccr_network | 240 | I bank P side, Q branch, I bank N side, one column for each leg from G0 to the half LSB |

## Check against the previous netlists

Each cell was netlisted with `make build/xschem/CELL.spice` and compared with the netlist of the generated schematic it replaces, saved before the redraw in /work/baseline:

    netgen -batch lvs "/work/baseline/CELL.spice CELL" "build/xschem/CELL.spice CELL" $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl

Every comparison ended with the same lines:

    Final result: 
    Circuits match uniquely.
    .
    Logging to file "comp.out" disabled
    LVS Done.

| Cell | Devices (netgen, after merging) | Nets |
|---|---|---|
| sf_buffer | 8 | 10 |
| bias | 25 | 16 |
| combiner | 53 | 35 |
| rccr_network | 96 | 80 |

comp.out reports no property errors for any of the four cells. For rccr_network netgen merges the parallel units, so 240 devices on each side become 96. It also reports vdd as a disconnected node in both netlists, because no device of the network uses vdd.

The kit's netgen setup drops nf, ad, as, pd and ps of the transistors before comparing, and MF of the MIM capacitors. These were checked by sorting the device lines of both netlists by model and parameters: the two sets are equal for all four cells (8, 25, 53 and 240 devices).

The .subckt line of each cell keeps its port order, which the upper levels rely on because they instantiate the cells by position.

## Simulation after the redraw

The redrawn core was simulated with `signoff sim signoff/mullion_iq.toml core_1g --corner tt`. These are schematic figures, with bias, rccr_network and sf_buffer from the new sheets.

| Condition | phase_error_deg | swing_mv | balance_code |
|---|---|---|---|
| tt | 0.0324 | 404.94 | 37.011 |
| tt, 1.62 V, -40 C | 0.0392 | 404.01 | 35.711 |
| tt, 1.62 V, 125 C | 0.0735 | 393.84 | 40.452 |

They agree with the figures in mullion-iq, section Results (0.03° at tt, 400 mV and 390 mV at 1.62 V).

## Detector cells

The new design of the detector cells changes these devices:

- squarer: the replica (MR1, MR2, MP7, MP8), the fixed Iref (MP9) and the diode MN5 are removed. MN6 is now a current memory. Its gate (mg) is held on CM and joined to the output through the store switch MS1, MS2 while store is high, so it stores the core current during the reset slot and subtracts it in the four integrating slots. MS3 and MS4 invert store for the PMOS half.
- integrator: the Cf halves CF1 and CF2 are 0.5 pF, RZ is 3 k (L = 2.04), and the dump switch MW13, MW14 is driven by dmp and dmpb from a NAND of hold and rstb and an inverter (MLP13 to MLN15).
- comparator: M12 resets the StrongARM tail to vdd while clk is low.

| Cell | Devices | Sheet |
|---|---|---|
| squarer | 29 | bias and cascode gates on the left, the square-law core with its bias stack in the middle, then the output mirror, the cascodes over the memory MN6, and the store switch with CM and its inverter |
| integrator | 68 | upper band: bias, Miller OTA, the switch network (hold and dump from in, reset, the Cf bridge drawn as an H between vg and out, sample with CS) and the dump follower. Lower band: the control inverters, the dump NAND and the non-overlap generator |
| comparator | 35 | upper band: the StrongARM stack (tail, input pair, NMOS and PMOS latch, precharge at the top), the tail reset M12 and the track and hold on inn. Lower band: the clock delay, the SR latch and the output buffer |

These sheets add a few conventions to the ones above:

- A transmission gate is drawn as its NMOS and PMOS side by side, with the drains joined above and the sources below. The PMOS symbol is turned so that its drain sits where the netlist has it. In the upper half of the Cf bridge the drain is at the bottom, so the NMOS is mirrored vertically there.
- The control nets leave the logic band by lab_pin, as the decoded selects do in the combiner. These are rst, rstb, hold, holdb, smp, smpb, cf, dmp, dmpb, p0, p0b, p1 and p1b in the integrator, and clk, strobe, strobeb, o1, o2, q and qb in the comparator. The logic band has its own vdd and vss rails, named by lab_pin.
- In the squarer, nb, ibs, vcp, vcn and store reach the far devices (MN2, MN3, MP3, MP6, MN7 and MS1) by lab_pin.
- Nets that carry a lab_pin keep their name, for example nb, clk and p0. The other internal nets get xschem's default names.
- None of the three cells has parallel units, so there are no instance arrays.

Wires cross without joining where the x line of the squarer core passes the drains of MC2 and MC5, where MP3 feeds x across the o line, in the cross-coupled latch of the StrongARM, where the integrator's nb line to MO7 passes the source of MO1, and at the second input of each NOR gate.

Each cell was netlisted with `make build/xschem/CELL.spice` and compared with the netlist of its new design, kept in /work/detector_cells:

    netgen -batch lvs "/work/detector_cells/CELL.spice CELL" "build/xschem/CELL.spice CELL" $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl

Every comparison ended with the same lines:

    Final result: 
    Circuits match uniquely.
    .
    Logging to file "comp.out" disabled
    LVS Done.

| Cell | Devices (netgen) | Nets |
|---|---|---|
| squarer | 29 | 17 |
| integrator | 68 | 38 |
| comparator | 35 | 21 |

comp.out reports no property errors for any of the three cells. The parameters that the kit's setup drops (nf, ad, as, pd, ps and MF) were checked by comparing the device lines of both netlists instance by instance, model and every parameter included. They are equal for all three cells. The .subckt lines keep the port order of the new design.

The detector and the integrator loop were simulated from the new sheets with `signoff sim signoff/mullion_iq.toml detector --corner tt --samples 0` and `signoff sim signoff/mullion_iq.toml stability --corner tt`. These are schematic figures at tt.

| Bench | Figure | Value |
|---|---|---|
| detector | sign_ok | 1 |
| detector | margin_mv | 23.259 |
| detector | residual_mv | 1.4599 |
| stability | phase_margin_deg | 103.4 |
| stability | pm_integrate_deg | 103.4 |
| stability | pm_reset_deg | 111.41 |

## Changes after the comparison

Three sheets changed after their netgen comparison, each by hand in the same drawing:

- combiner: MX1 and MX2 tie the idle pair's source to the dump (note "Far-from-balance and first decisions").
- integrator: the clamp diodes MK1 and MK2 across Cf, and the reset switch MW9, MW10 at 4 um instead of 2 um (same note).
- rccr_network: the series Q capacitors C5 and C6 turned round, so their bottom plates sit on the a nodes (note "Drawn core").

Their netlists differ from the compared ones by these devices alone. Each changed sheet was rendered and read.
