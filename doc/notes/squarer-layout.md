# Squarer layout

The squarer is drawn by one Magic script, layout/squarer.tcl. It places the kit's device generators (nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt, res_high_po_0p35 and cap_mim_m3_1) and draws every wire itself. Run from the project root, `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/squarer.tcl < /dev/null` writes build/layout/squarer.gds and saves build/layout/squarer.mag with its generator cells (squarer_1 to squarer_21) beside it, for the detector to place as a subcell. The cell is 155.9 µm wide and 226.0 µm tall, 35,243 µm² by the figure squarer.area_um2.

## Floorplan

The devices stand in two columns, one band per device, each column right-aligned against its own bus of vertical metal 3 lines. The two buses face each other in the middle of the cell. A device reaches its line by a metal 2 hook (metal 4 from a capacitor) at a height that no other hook of its column uses, and supplies leave the other way to vdd and vss spines at the outer edges.

The left column holds, from the top:

- the core array (MC1 to MC8)
- the sink row (MN2, MN1, MN3)
- MN8, MN9, and the PMOS mirrors MP10, MP1, MP2, MP3 and MP11 in one n-well
- RF1 and RF2, side by side in one band
- CF1 and CF2

The right column holds, from the top:

- MPD, the store inverter MS3/MS4 and the store switch MS1/MS2
- CM, MN6, MN7 and MP6
- MP4/MP5 in an n-well of their own on vsp
- C1, then CS and CN as 2 × 2 arrays at the bottom

net1 and vcp have a line in each bus and are joined by metal 2 bridges above the columns. net2 and vcn are joined below the columns, so their right-hand lines only run beside CS, CN and MN7. The vdd and vss spines are 1 µm metal 3 straps over the full height on both sides, joined by metal 2 across the top and the bottom.

The pair drains inp and inn take the first lines of the left bus, next to the core, with nb between them and vcp and net3 outside them. The filtered lines (ibsf, nbf, net2, vcn) come next, each between grounded shield lines. The switching lines (pd, store, net6) are the lines of the right bus nearest the right column, and they end at the store switch, above the memory. The extraction gives no capacitance at all between any filtered line and store, pd or net6.

The resistors are chains of eight 25 µm segments of res_high_po_0p35, joined by metal 1 links at alternate ends. The capacitors follow the schematic's units of 30 µm (CF2 is two, CS and CN four). The generator joins the units of one column but not two columns, so the script joins the top plates of CS and CN by a metal 4 bar above each array and the bottom plates by a bar below it.

## Matching

### Core array

The eight core devices are split into units of one finger of 1/0.5 (two units per device), each a generator device with its own guard ring, and the rings of a row share their sides. The two rows are:

| Position | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|---|
| Upper row | D | MC1 | MC2 | MC3 | MC7 | MC8 | MC6 | MC5 | MC4 | D |
| Lower row | D | MC4 | MC5 | MC6 | MC8 | MC7 | MC3 | MC2 | MC1 | D |

Every device has one unit in each row at mirrored positions, so all eight share the array's centroid. In each row the inn cell (MC4 to MC6) is the mirror image of the inp cell (MC1 to MC3), sources on the outer side, and the lower row swaps the two cells. The dummies D have gate and strips strapped to their own ring (vss), and LVS drops them.

Each strip and gate rises through stacked vias to a metal 3 stub. The gate stubs run outward to four gate tracks (inp, net2, net3, inn) on the far side of each row, and the strip stubs run to six strip tracks between the rows, one set per row. Tracks are 0.9 µm apart.

### Sinks

MN2, MN3 and MN1 are one generator device of 22 fingers of 2/2, with vss on every even strip. The eleven drain strips, each shared by two fingers, are in the order:

| Drain strip | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Device | MN2 | MN3 | MN3 | MN2 | MN3 | MN1 | MN2 | MN2 | MN3 | MN2 | MN3 |

MN2 and MN3 both have their centroid on MN1's strip. The nbf gates are joined by metal 1 rails over the top contacts, in two segments either side of MN1, and the two MN1 gates by a rail at the bottom. Metal 2 joins the two nbf segments only across MN1, to keep it off the drain straps. The drain straps are inp, nb and inn from the top, so nb lies between the two pair drains.

### Output mirror

MP4 and MP5 are one generator device of eight fingers of 4/0.5 with vsp on every even strip, and their drain strips in the order MP4, MP5, MP5, MP4. The device has its own n-well, tied to vsp at the source strap, 1.4 µm from the vdd wells above it.

### Memory

CM's bottom plate is on vss and its top plate (mem) leaves by a metal 4 riser to the mem line, which has a shield line on each side and runs only from the store switch to MN6, about 27 µm.

## Ports

The origin is the top right corner of the left column. Every port is a metal 3 line that ends at the top edge (y = 5.5), where its label sits.

| Port | x at top edge (µm) | Notes |
|---|---|---|
| vdd | −56.22 | left spine, full height; right spine at the other edge |
| vss | −54.72 | left spine, full height; right spine at the other edge |
| inp | 2.80 | |
| inn | 4.40 | |
| ibs | 13.20 | |
| out | 22.80 | |
| store | 26.80 | |
| pd | 27.60 | |

## Checks

We checked the cell with a configuration of kind analog that lists it alone (schematic build/xschem/squarer.spice, layout build/layout/squarer.gds, parasitics "c") with the three corners of signoff/iq_core.toml, by `signoff run CONFIG`.

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic's full rules | no violation |
| LVS | 36 devices and 8 ports match |
| Extraction | 1596 fF of wiring capacitance (squarer.wiring_fF) |

Antenna and density rules are not run.

## Extracted capacitance

Wiring capacitance per net, summed from build/extracted/squarer.spice as written by `signoff extract CONFIG squarer` with the same configuration.

| Net | Total (fF) | Largest parts (fF) |
|---|---|---|
| inp | 31.1 | 9.5 to vss, 5.1 to nbf, 4.1 to inn, 3.0 to vcp, 2.8 to net1 |
| inn | 32.5 | 13.3 to vss, 4.1 to inp, 3.1 to net3, 3.0 to nb, 2.9 to net1 |
| net1 | 69.3 | 22.6 to vdd, 18.3 to vss, 8.3 to vsp, 5.8 to vcp |
| net2 | 413.5 | 396.2 to vss, 6.1 to net3, 2.7 to inn, 2.5 to inp |
| mem | 39.8 | 36.3 to vss, 1.4 to out, 1.3 to net5, 0.3 to store, 0.2 to net6 |
| out | 23.9 | 7.6 to vss, 3.5 to net4, 3.2 to net5, 2.4 to vcp, 0.6 to store, 0.6 to net6 |
| ibsf | 107.3 | 82.6 to vdd, 16.5 to vss, 2.3 to nb |
| nbf | 222.4 | 209.5 to vss, 5.1 to inp, 2.5 to inn, 2.4 to nb |

Most of the capacitance from net2, nbf and mem to vss, and from ibsf to vdd, is the plate fringe of the MIM capacitor on that net, which Magic reports beside the device. The capacitance from mem and out to store and net6 is the store switch's own wiring.

## Results

The detector bench at tt without mismatch, with the squarer from the schematic and from this extraction:

| Figure | Schematic | Extracted |
|---|---|---|
| sign_ok | 1 | 1 |
| margin_mv | 19.82 | 11.74 |
| q_first_mv | 21.80 | 12.47 |
| i_later_mv | −19.82 | −11.74 |
| q_later_mv | 24.86 | 15.27 |
| residual_mv | 0.76 | 1.56 |

The schematic column is from `signoff sim signoff/mullion_iq.toml detector --corner tt --samples 0`. The extracted column is from the same command on a configuration that includes signoff/mullion_iq.toml and adds a [[cell]] squarer with layout build/layout/squarer.gds and parasitics "c". In both runs signoff took the bias cell from its layout and the combiner, integrator and comparator from their schematics.

The noise estimate at ss (`signoff sim` of detector_noise from benches/records.toml, `--corner ss --samples 0`, the extracted column again with the squarer's [[cell]] added):

| Figure | Schematic | Extracted |
|---|---|---|
| noise_total_uv | 1817.0 | 1877.3 |
| noise_xsq_uv | 1455.4 | 1513.2 |

### Margin and the pair drains

The drawn squarer loses 40% of the margin, and the cause is the wiring on inp and inn. The first draw gave 9.34 mV (inp 40.4 fF, inn 41.3 fF, 9.7 fF between them), at a time when the bias cell was still simulated from its schematic and the schematic squarer gave 20.02 mV. We reran that run's deck in ngspice with groups of the squarer's wiring capacitors deleted from its netlist:

| Wiring removed | margin_mv | residual_mv |
|---|---|---|
| none | 9.34 | 1.79 |
| all | 21.04 | 0.52 |
| on inp and inn | 20.85 | 0.49 |
| on net1 | 10.11 | 1.68 |
| on mem, out, net4, net5, vsp | 9.36 | 1.82 |
| on the bias and filtered nets | 11.76 | 1.50 |

The last group includes the coupling from nbf and nb into the pair drains. We expect this because the pair drains are held only by the core's diodes, so a few tens of femtofarads there divert part of the 868 MHz signal current from the core before it is squared. Moving the pair drains to the first bus lines, spacing the core tracks at 0.9 µm instead of 0.6 µm and putting nb between inp and inn in the sink row took the margin from 9.34 mV to 11.74 mV. The noise estimate moves by only 3%.

## Open points

- The pair drains still carry about 31 fF each. We estimate that the core tracks (four per pair drain, about 20 µm each) and the 50 µm drain straps of the sink row make most of it, but the parts were not measured separately. A shorter sink row (MN2 and MN3 with fewer, wider fingers) and a core array with fewer tracks per net are the next steps, with the margin above as the measure.
- The detector bench has run on the extracted cell at tt only, and the noise estimate at ss only. The ss and ff rows and the mismatch rows have not been run on it.
- signoff/mullion_iq.toml does not yet give the squarer its layout key, and there is no configuration of kind analog for the cell in the project.
- The cell is sparse below the left column and beside the small devices of the right column. CF1 and CF2 could sit beside the resistor band.

The memory sink MN6 went back from two 2/4 fingers to five 2/1 fingers (10/1) after the figures above were taken (design review row 23). The script draws it so, and DRC and LVS pass on it (`signoff run` of a scratch configuration of kind analog with the squarer alone, `--only drc,lvs`). The extraction and the bench figures above were not run again.
