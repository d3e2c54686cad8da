# Verilog-A model of the core and detector

The model is a circuit in continuous time. Every element of the RC-CR network is a branch of its own: capacitors by ddt, resistors and switches as conductances. ngspice can therefore run it by AC and by transient, and a trim code moves it exactly as it moves the transistors. model/mullion_iq.va holds four modules, compiled by OpenVAF into build/model/mullion_iq.osdi (`make model`, part of `make`):

| Module | Stands for | Equations |
|---|---|---|
| model_branch | C1 to C6, the bias resistors R1 and R2, the base legs, parasitic capacitance | I = g (V − v0) + c dV/dt |
| trim_leg | one leg of a bank, or one half of a Q leg | resistor units r from the unit side to the far end x, switch from x to the switch side with conductance s/ron, s = ½ (1 + tanh((V(bit) − vdd/2) / 2 vwidth)), cx at x, coff across the switch, cnear and cfar at the two ends |
| sf_follower | one side of a source-follower buffer | cc into a gate node biased at vg0 through gbias and loaded by cg, output vout0 + gain (V(gate) − vg0) behind rout, cout at the output |
| power_detector | combiner, squarer, integrator and comparator | mean squares of I and Q through a low pass tau, d = 2 gain (⟨vq²⟩ − ⟨vi²⟩) + residual, cmp = ½ vdd (1 − tanh(d / 2 vwidth)) |

A bank's conductance is the sum of its legs. The I bank of each side has its base leg and seven trim_leg instances from the a node to i. Each Q leg is two trim_leg halves from q_p and q_n to the leg's own midpoint, which is the virtual ground, so each half carries one switch of the pair and its own resistor units, as in the schematic. The half leg reads the half pin like any other bit. d is the integrator difference at the strobe, positive when Q is stronger, and cmp is high when I is stronger, which is the comparator's convention (the sequencer clears the bit).

## Subcircuits

model/iq_model.spice gives the two subcircuits that benches instantiate. Every value comes from a .param of the same name as in the parameter files.

| Subcircuit | Ports | Contents |
|---|---|---|
| iq_core_model | lo_p lo_n ip in qp qn t0 t1 t2 t3 t4 t5 half | network and both buffers. The outputs sit at sf_vout0 in DC, the bits are read against vdd/2 and draw no current |
| detector_model | ip in qp qn cmp | the detector, cmp between 0 and vdd |

A bench includes a corner's parameter file and the subcircuits, loads the compiled model in its control section, and drives the LO and the bits as the transistor benches do:

```
.include model/params_tt.spice
.include model/iq_model.spice
xcore lo_p lo_n ip in qp qn t0 t1 t2 t3 t4 t5 half iq_core_model
xdetector ip in qp qn cmp detector_model
.control
pre_osdi build/model/mullion_iq.osdi
...
```

The mixer gates stay outside the model (benches/mixer_load.spice, or 150 fF per side). vdd comes from the bench, as signoff's header sets it. A .model name must differ from every .param name, because ngspice replaces a model name on an instance line by a parameter of the same name, so the cards in iq_model.spice all begin with m_.

## Parameter files

model/params_tt.spice, params_ss.spice and params_ff.spice are written by `make model-params`, which runs the model bench at each corner and copies the file that it writes. Their first line says so. Names follow the elements:

| Parameter | Meaning |
|---|---|
| cin_p, cin_n, ci_p, ci_n, cq_p, cq_n | C1 and C2 (input), C3 and C4 (I to ground), C5 and C6 (series Q) |
| gbias_p, gbias_n, vcm | bias resistors R1 and R2 and the network's common mode |
| ibase_p_g, qbase_p_g (and _n) | base legs of the I and Q banks |
| ileg_p5_r, _ron, _cx, _cnear, _cfar, _coff | I leg of bit 5, side p: units, switch, and capacitances (legs 0 to 5 and h, sides p and n) |
| qleg_p5_r and so on | the q_p half of the Q leg of bit 5 |
| cpar_a_p, cpar_i_p, cpar_q_p, cpar_aq_p | capacitance of the a, i and q nodes to ground, and from a to q |
| sf_ip_cc, sf_ip_cg, sf_ip_cout (ip, in, qp, qn) | each follower's coupling, gate and output capacitance |
| sf_gain, sf_rout, sf_gbias, sf_vg0, sf_vout0 | shared follower parameters |
| det_gain, det_residual | detector gain (V per V² of Aq² − Ai², peak differential) and equal-input residual (V) |
| vwidth_bit, det_tau, det_vwidth | fixed: 50 mV bit threshold, 50 ns (one slot), 1 mV decision width |

## Fitting

The model bench (`python3 benches/model.py`, bench model) fits every parameter from block benches at its corner, prints each one in its log and writes them to model_params.spice in its run folder:

- Parts of rccr_network. Every switch with its gate resistor, every resistor group and every capacitor is copied out of the schematic netlist into a deck of its own, sorted into the model's elements by where it connects. Each sits at the network's common mode with its bit at 0 or vdd behind 500 Ω, and is driven at 868 MHz from one end with the other held. The held end's current gives r, ron, coff and the capacitors, and what the driven end draws beyond it gives the end capacitances.
- sf_buffer with its bias cell, mixer loads and taps, driven differentially, and a second copy with its inputs held and a current into each output. These give cc, cg, gbias, rout, cout and gain.
- The detector (spice/detector.spice) for two decisions in the sequencer's timing, Q 0.5 dB above I at 0.25 V peak differential and then equal. The first gives the gain and the second the residual.

The drawn core carries wiring that the schematic blocks lack (3.8 pF in all). The bench reads the extracted capacitors of iq_core from its netlist and adds each one to the element it lands on: a coupling that the model has (C1, a to q, the followers' coupling capacitors, across an I switch) goes to that element, and a capacitor to a quiet net (supplies, bias, bits, switch gates behind 50 kΩ) loads the other net. Capacitance on the LO pins is left out, since the LO source behind 50 Ω drives it. The largest terms are 23 fF from each a node to its q node, in parallel with the series Q capacitor, and 60 to 90 fF from the i and q nodes to ground.

The model is then compared with the extracted iq_core by AC at 868 MHz over all 64 codes, in one deck with the bias cell, the LO behind 100 Ω, the mixer loads and taps and the trim sources behind 500 Ω, half leg on. The 64-code sweep is used for the comparison only.

| Corner | Worst difference in Q over I | Code | Run |
|---|---|---|---|
| tt | 0.112 dB | 15 | `make model-params`, build/model-params/tt |
| ss | 0.097 dB | 31 | `make model-params`, build/model-params/ss |
| ff | 0.148 dB | 15 | `make model-params`, build/model-params/ff |

The row (at most 0.15 dB) is judged at tt. The model reads Q over I about 0.085 dB below the extracted core at every code. Of that, about 0.05 dB is in the extracted devices themselves (the extracted core with its wiring capacitors removed reads 0.05 dB above the schematic core at the high codes), which the schematic's block benches can't see. The rest is in the way the wiring is lumped. The model against the schematic core, without the wiring, was within 0.072 dB (worst at code 0, where most legs are off).

## Mismatch draws

A draw moves the resistor units and switch of every leg, the base legs, the bias resistors and the six capacitors, I and Q and both sides apart. It is a set of .param overrides that follows the parameter file:

```
from model import draws, fit
params = fit.read_params(open("model/params_ss.spice").read())
spread = fit.read_params(open("model/spreads_ss.spice").read())
overrides = draws.draw(params, spread, seed=7)
open("draw7.spice", "w").write(fit.param_text(overrides, "* draw 7"))
```

A later .param of the same name replaces the earlier one in ngspice. Each spread is the relative standard deviation of the parameter over 16 seeded runs of the parts' deck with the kit's mismatch on (MC_MM_SWITCH set to 1 and seeds 1 to 16 in a copy of signoff's header). The yield bench prints them, and `make yield` keeps those of ss in model/spreads_ss.spice (relative values, as .param lines, first line naming the generator).

## Failures met

- A .model card named like a .param (cin_p for both) made ngspice put the parameter's value in place of the model name, and the deck stopped with "Unable to find definition of model 4e-12". The cards were renamed m_*.
- The first parameter file of ff had switch coupling capacitances of −0.01 fF, which is below the range that the model declares, and ngspice died with a segmentation fault in the agreement deck. Capacitances within 0.1 fF below zero are now read as zero and anything lower stops the fit.
- The detector deck needs the project's ngspice settings (ngbehavior=hsa, ng_nomodcheck). Without them the kit's hd buffer stopped the run with a BSIM4 parameter error. The benches write a .spiceinit with these settings into their run folder.
- With the cmp step written as 1/(1 + exp(d/vwidth)), a large difference would overflow exp. Both smooth steps are now tanh, which saturates.
