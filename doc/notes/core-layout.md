# Drawn core

The core (iq_core) is drawn by one Magic script, layout/iq_core.tcl. It places the kit's own device generators (res_high_po_0p35, nfet_01v8 and cap_mim_m3_1) and draws every wire itself. `make layout` writes build/layout/iq_core.gds, and `make layout-plot` draws doc/iq_core_layout.png from it. The cell is 238 µm wide and 558 µm tall, 133,000 µm² by the figure iq_core.area_um2.

## Floorplan

The two differential halves are mirror images about the vertical axis, with the p half on the left. Each half is a column of device bands, from the top:

- the I and Q followers with their 60/0.5 sinks, and the two 50k follower gate resistors
- the four 0.5 pF MIM capacitors, in the order I coupling, I shunt, Q series, Q coupling
- four rows of bank units
- the switches of both banks, bit by bit
- the 10k common-mode resistor and the 4 pF input capacitor (four 22.21 µm units in a column)
- the 14 switch gate resistors

Every net of a half runs on a vertical metal 3 line in a bus between the device column and the axis. A device reaches its line by a metal 2 wire (metal 4 from a capacitor) at a height that no other wire of that half uses, so wires cross but never run into each other. Nets common to both halves are joined across the axis by metal 2 bridges, above the core for vdd, vbn and vbsf and below it for the rest. The Q switches sit between the two buses. The two series switches of a Q leg are mirror images, so their middle node is one strap across the axis.

### Bank units

Each half holds 44 unit resistors of the I bank and 44 of the Q bank, counting the base, the legs and the series chains of the LSB and half-LSB legs. They are placed in four rows of 22, ordered I, Q, Q, I from the top, so the two banks share a centroid and have the same pattern along each row. A row is one generator array with a dummy at each end, whose ends are tied to the guard ring. LVS drops these shorted dummies.

Along a row, the units of each leg are placed symmetrically about the row centre:

| Rows | Order of units (leg number, base or chain) |
|---|---|
| first I, second Q | 5 5 5 5 4 4 3 base 2 1 base-chain 0-chain base 3 4 4 5 5 5 5 |
| first Q, second I | 5 5 5 5 4 4 3 2 base base base half-chain 3 4 4 5 5 5 5 |

Where two neighbouring units have their far ends on different leg nodes, or one of them on a, a grounded dummy is put between them. A row then holds 32 or 35 units.

### Coupling

Capacitance between the I and Q nodes couples the two channels directly. Capacitance between two leg nodes of a bank, or from a leg node to a, bypasses the off switches. Both move the quadrature phase, so we keep these nets apart:

- No I unit sits beside a Q unit.
- In the bank rows a grounded track lies between every two tracks.
- Every signal line of the bus (I and Q nodes, leg nodes, follower gates and outputs) has a grounded shield line on each side.
- The switch fingers carry metal 1 only over the half of each finger that leads to its strap (the generator's viasrc and viadrn at 20), which cuts the finger-to-finger coupling from a to the leg nodes.

The first draw put I and Q units side by side along each row and ran all bus lines at the same pitch with no shields. Its extraction coupled i_p to q_p by 24 fF and the two follower gates by 24 fF, and core_1g gave 14.5° at tt (`signoff sim signoff/mullion_iq.toml core_1g --corner tt`). A later draw, with the banks in separate rows but the leg lines unshielded, still gave 4.58° at tt (the same command with `--at temp=27 --at vdd=1.8`). Its extraction held about 100 fF per half between the I-bank leg nodes and a (`signoff run signoff/iq_core.toml --only pex` on that draft).

### Capacitor plates

The MIM top plate is the first terminal in the netlist, and LVS holds the layout to it. Every bottom plate is on the driven side or on a low-impedance node, so its parasitic to the substrate stays off i and q:

| Capacitor | Top plate | Bottom plate |
|---|---|---|
| Input (XC1, XC2) | lo | a |
| Series Q (XC5, XC6) | q | a |
| I shunt (XC3, XC4) | i | vss |
| Follower coupling | i or q | follower gate |

The series Q capacitor takes its top plate out over its lower edge, toward the Q coupling capacitor, which is also on q. A grounded metal 4 strip lies in the gap above it, between its top plate and that of the I shunt capacitor. Without the strip the two facing plate edges couple i_p to q_p by 0.4 fF.

## Checks

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic's full rules | no violation |
| LVS | 256 devices and 18 ports match |
| Extraction | 3837 fF of wiring capacitance (iq_core.wiring_fF) |
| Planted fault tests/faults/layout_bank_unit.patch | caught by LVS |

All four are from `signoff run signoff/iq_core.toml`. Antenna and density rules are not run.

## Extracted capacitance

Wiring capacitance per node of the p half, summed from build/extracted/iq_core.spice as written by `signoff extract signoff/mullion_iq.toml iq_core`. The n half is its mirror image and gives the same figures.

| Node | Total (fF) | Largest parts (fF) |
|---|---|---|
| lo_p | 183.2 | 176.9 to a_p, the input capacitor's own fringe |
| a_p | 339.0 | 176.9 to lo_p, 100.1 to vss, 23.0 to q_p |
| i_p | 116.9 | 91.6 to vss, 22.8 to the I follower gate |
| q_p | 108.4 | 59.5 to vss, 23.0 to a_p, 22.8 to the Q follower gate |
| i_p to q_p | 0.06 | |
| I follower gate | 63.3 | 35.9 to vss |
| Q follower gate | 73.4 | 45.0 to vss |
| ip, qp | 29.7, 29.3 | |
| I leg nodes 5 to 0, half | 50.1, 48.8, 47.6, 44.4, 38.9, 43.9, 26.4 | mostly to vss |
| Q leg nodes 5 to 0, half | 59.8, 52.8, 51.3, 49.1, 31.8, 35.7, 42.6 | mostly to vss |

The wiring estimates that spice/iq_core.spice carried inside the core are removed, since extraction now gives them. The LO feed (15 fF per side) and the outputs to the mixer (20 fF each) lie outside the core and are in spice/mullion_iq.spice.

## Results

core_1g on the extracted core, with four equal taps in place of the detector (benches/core_1g.sp):

| Corner | phase_error_deg | swing_mv |
|---|---|---|
| tt, 1.8 V, 27 C | 0.118 | 293.3 |
| ss, 1.62 V, -40 C | 0.432 | 302.6 |
| ss, 1.62 V, 125 C | 1.041 | 305.0 |
| ff, 1.98 V, 125 C | 0.248 | 295.0 |

The tt, ss and ff rows are the corners of `signoff run signoff/iq_core.toml`, whose phase row allows at most 2.0° at 1.0 GHz. The two ss rows are also the points of the swing row (at least 250 mV), from `signoff sim signoff/mullion_iq.toml core_1g --corner ss --samples 0`, made while that configuration ran the same deck. It now loads the core with the detector after done, which adds 0.3 to 0.4° (design review row 24). On the schematic core_1g gives 0.030° and 409.3 mV at tt (`signoff sim signoff/mullion_iq.toml core_1g --corner tt --schematic`). The core's own wires stay inside the 0.4° that the layout is given (mullion-iq architecture, Budgets).

### Swing

The swing falls by about 28% from the schematic. Most of the loss is in three places:

- Each follower gate is fed through a 0.5 pF coupling capacitor, so its 63 fF (I) or 73 fF (Q) of wiring forms a divider that costs 11% to 13%.
- q_p carries 59.5 fF to vss behind the 0.5 pF series capacitor.
- i_p carries 91.6 fF to vss beside the 0.5 pF shunt capacitor, which the balance code absorbs by moving about one code, with the Q amplitude following it.

A bus line carries about 0.17 fF per µm of length, since it runs 0.4 µm from a shield line on either side. The Q gate line runs 55 µm further than the I gate line, down to the Q coupling capacitor, and carries 9 fF more.

## Open points

- The bias cell is not drawn. signoff/iq_core.toml includes its schematic as a fixture of the bench.
- An empty track on each side of the follower gate lines and of the i and q lines lowers the gate wiring to 57.9 fF (I) and 64.6 fF (Q), i_p to 104.9 fF and q_p to 102.6 fF in Magic's extraction, and widens each half by 6.4 µm. It has not been simulated and is not drawn.
- `make test` builds no layout, so build/layout/iq_core.gds must be made with `make layout` before `signoff run signoff/mullion_iq.toml`.
