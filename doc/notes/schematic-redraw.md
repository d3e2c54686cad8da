# Hand-drawn leaf schematics of the core and the combiner

The leaf cells rccr_network, sf_buffer, bias and combiner are now drawn by hand in xschem's text format. Every device is joined to its neighbours by wires, so the topology can be read from the sheet. The devices, their parameters and their connections are the same as before.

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

squarer, integrator and comparator are still written by xschem/generate/detector_cells.py, and `make schematics` now writes only those three.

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
