# Power by block

The power row is judged on the whole IP in loop_868, where one supply feeds every block. To see where the 5.49 mW goes, benches/power_blocks.sp (run by `make power`) builds the top level again with one supply source for each block: iq_core (extracted, whose vdd feeds only the two followers, since the network's vdd pin is not used), the bias cell, combiner, squarer, integrator, comparator and the sequencer's output buffers. The sequencer runs as compiled RTL through d_cosim, as in the loop, with the same LO at 868 MHz behind 100 Ω, the mixer gate loads, the clock and reset sources and the wire estimates of mullion_iq and detector. The 10 µA reference has its own rail and is not counted, as in loop_868. The deck repeats the connections of mullion_iq and detector, so a change to either must be made there as well.

The run stops at 770 ns, and each current is averaged over the first two decisions (160 to 760 ns), which hold every slot twice. The search had kept bit 5 and was trying 48 by then.

## Results

`make power` at tt (1.8 V, 27 C), made with DATASHEET_RUNS set to a scratch folder. It took 4 min 37 s.

| Block | Netlist | Current (µA) | Power (mW) | Share |
|---|---|---|---|---|
| I and Q followers (iq_core) | extracted | 2262 | 4.072 | 74.2 % |
| Integrator | schematic | 341 | 0.614 | 11.2 % |
| Combiner | schematic | 210 | 0.379 | 6.9 % |
| Squarer | schematic | 146 | 0.262 | 4.8 % |
| Bias cell | schematic | 86 | 0.156 | 2.8 % |
| Sequencer output buffers | hd cells | 1.8 | 0.003 | 0.1 % |
| Comparator | schematic | 0.6 | 0.001 | 0.0 % |
| Sum | | 3049 | 5.487 | |

The sum, 5.487 mW, agrees with the 5.49 mW of loop_868 at tt in the clean-clone sign-off run, which averages from the release of rst_n to done over all six decisions. The followers take three quarters of it, about 1.13 mA each. The detector takes 0.70 mA (1.26 mW), above the 1.1 mW that the architecture budget gave it, because the integrator's OTA was given 0.28 mA for the Cf reversals (note "Integrator OTA current"). The power row's limit of 12 mW leaves a wide margin either way.

## What the run leaves out

- The sequencer's logic itself. It acts through d_cosim and draws no current, and only its hd output buffers are counted. The synthesised logic at 20 MHz is not in any power figure of the project.
- The other corners. Only tt was run here. loop_868_ref gives 4.68 mW at ss and 6.33 mW at ff for the whole IP (note "Final code against the best code by AC"), not split by block.
- The state after done, with the detector powered down.
