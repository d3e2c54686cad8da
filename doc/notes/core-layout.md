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

The MIM top plate is the first terminal in the netlist, and LVS holds the layout to it. The input capacitors have the top plate on lo and the bottom plate on a, and the follower coupling capacitors have the bottom plate on the gate side. The series Q capacitors (XC5 and XC6, written a_p q_p) have the top plate on a and the bottom plate on q, so their bottom-plate parasitic loads q_p and q_n. A draw with the bottom plate on a fails LVS against the netlist. That arrangement needs the two terminals of XC5 and XC6 exchanged in the schematic first.

## Checks

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic's full rules | no violation |
| LVS | 256 devices and 18 ports match |
| Extraction | 3842 fF of wiring capacitance (iq_core.wiring_fF) |
| Planted fault tests/faults/layout_bank_unit.patch | caught by LVS |

All four are from `signoff run signoff/iq_core.toml`. Antenna and density rules are not run.

## Extracted capacitance

Wiring capacitance per node of the p half, summed from build/extracted/iq_core.spice as written by `signoff extract signoff/mullion_iq.toml iq_core`. The n half is its mirror image and gives the same figures.

| Node | Total (fF) | Largest parts (fF) |
|---|---|---|
| lo_p | 183.2 | 176.9 to a_p, the input capacitor's own fringe |
| a_p | 335.3 | |
| i_p | 116.9 | 91.1 to vss |
| q_p | 115.7 | 65.8 to vss, 23.7 to a_p |
| i_p to q_p | 0.07 | |
| I follower gate | 63.3 | |
| Q follower gate | 73.4 | |
| ip, qp | 29.7, 29.3 | |
| I leg nodes 5 to 0, half | 50.1, 48.8, 47.6, 44.4, 38.9, 43.9, 26.4 | mostly to vss |
| Q leg nodes 5 to 0, half | 59.8, 52.8, 51.3, 49.1, 31.8, 35.7, 42.6 | mostly to vss |

The wiring estimates that spice/iq_core.spice carried inside the core are removed, since extraction now gives them. The LO feed (15 fF per side) and the outputs to the mixer (20 fF each) lie outside the core and are in spice/mullion_iq.spice.

## Results

core_1g at tt on the extracted core and on the schematic:

| Figure | Schematic | Extracted |
|---|---|---|
| phase_error_deg | 0.030 | 0.361 |
| swing_mv | 409.3 | 293.6 |
| balance_code | 37.01 | 38.08 |

Commands: `signoff sim signoff/mullion_iq.toml core_1g --corner tt --schematic` and `signoff sim signoff/mullion_iq.toml core_1g --corner tt`. The core's own wires add about 0.33° at tt, against the 0.4° that the layout is given (mullion-iq architecture, Budgets).

The phase row of signoff/iq_core.toml (at most 2.0° at 1.0 GHz) gives 0.361° at tt, 0.195° at ss and 0.662° at ff on the extracted core (`signoff run signoff/iq_core.toml`).

The swing falls by about 28%, and the loss is spread over the follower gates, the I and Q nodes and the leg nodes. The swing row applies at ss and 1.62 V, which has not been run on the extracted core. At tt and 1.62 V the extracted core gives 290.8 mV at -40 C and 291.0 mV at 125 C against the row's 250 mV (the same command).

## Open points

- The bias cell is not drawn. signoff/iq_core.toml includes its schematic as a fixture of the bench.
- The series Q capacitors keep their bottom plate on q until the schematic exchanges their terminals.
- `make test` builds no layout, so build/layout/iq_core.gds must be made with `make layout` before `signoff run signoff/mullion_iq.toml`.
