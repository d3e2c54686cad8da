import math
import re
from pathlib import Path

from model import netlist
from model.netlist import LEGS, SIDES

FREQ = 868e6
VALUE = re.compile(r"^value (\S+) (\S+) (\S+)\s*$")
NOISE_FLOOR = 0.1e-15      # F
FIXED = {
    "vwidth_bit": 0.05,       # V, width of the trim bits' threshold
    "det_tau": 50e-9,         # s, one slot of the 20 MHz clock
    "det_vwidth": 1e-3,       # V of integrator difference, below the comparator's offset
}


class FitError(ValueError):
    pass


# RESULTS
def values(text):
    """Complex values echoed by a block deck as 'value NAME RE IM'."""
    found = {}
    for line in text.splitlines():
        if line.startswith("value "):
            match = VALUE.match(line)
            if not match:
                raise FitError(f"garbled value line {line!r}")
            try:
                found[match[1]] = complex(float(match[2]), float(match[3]))
            except ValueError as error:
                raise FitError(f"garbled value line {line!r}") from error
            if not (math.isfinite(found[match[1]].real) and math.isfinite(found[match[1]].imag)):
                raise FitError(f"{match[1]} is not finite")
    return found


def need(found, name):
    if name not in found:
        raise FitError(f"{name} missing from the block bench")
    return found[name]


# ELEMENT FITS
# Each element sits between a driven end at 1 V and a held end at 0 V. The current through the
# element is the held end's current, and what the driven end draws beyond it goes to ground there.
def series_admittance(found, name):
    return need(found, f"{name}_hold")


def end_capacitance(found, name, freq=FREQ):
    return (need(found, f"{name}_drive") - need(found, f"{name}_hold")).imag / (2 * math.pi * freq)


def resistance(found, name):
    conductance = series_admittance(found, name).real
    if conductance <= 0:
        raise FitError(f"{name}: conductance {conductance:g} S is not positive")
    return 1 / conductance


def capacitance(found, name, freq=FREQ):
    value = series_admittance(found, name).imag / (2 * math.pi * freq)
    if value < 0:
        raise FitError(f"{name}: capacitance {value:g} F is negative")
    return value


# BLOCK DECKS
def _control(lines, freq=FREQ):
    return [".control", "op", "let vcm_dc = v(cm)", 'echo "value vcm $&vcm_dc 0"',
            f"ac lin 1 {freq:g} {freq:g}", *lines, ".endc", ".end"]


def _echo(name, expression):
    return [f"let re = real({expression})", f"let im = imag({expression})", f'echo "value {name} $&re $&im"']


def _currents(instance):
    """Current that the drive source puts into the element, and current that leaves it into the hold source."""
    return _echo(f"{instance}_drive", f"-i(vd_{instance})") + _echo(f"{instance}_hold", f"i(vh_{instance})")


def parts_deck(text, header, cells, vdd):
    """Every switch, resistor group and capacitor of rccr_network on its own, at the bias of the network."""
    net = netlist.network(text)
    body = [
        "mullion-iq network parts at 868 MHz",
        f".include {header}",
        f".include {cells}",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "vchip chip 0 {vdd}",
        "iref chip ibias 10u",
        "xbias vdd vss ibias vdd vcm vbsf vbn vbmux vref vdd vdd vdd bias",
        "* Terminals sit at the network's common mode, copied by an ideal buffer from the bias cell",
        "ecm cm 0 vcm 0 1",
        "vbit_on bit_on_s 0 {vdd}",
        "vbit_off bit_off_s 0 0",
    ]
    control = []
    subckts = []

    def two_terminal(name, devices, ends):
        rename = {ends[0]: "e1", ends[1]: "e2"}
        subckts.append(f".subckt part_{name} e1 e2 vss")
        subckts.extend(device.line(rename) for device in devices)
        subckts.append(".ends")
        # Copy a is driven from its first end, copy b from its second
        for tag in ("a", "b"):
            instance = f"{name}_{tag}"
            ends = (f"d_{instance}", f"h_{instance}") if tag == "a" else (f"h_{instance}", f"d_{instance}")
            body.append(f"x{instance} {ends[0]} {ends[1]} vss part_{name}")
            body.append(f"vd_{instance} d_{instance} cm dc 0 ac 1")
            body.append(f"vh_{instance} h_{instance} cm dc 0")
            control.extend(_currents(instance))

    def switch(name, sw):
        drain, source = sw.mos.terminals
        gate = sw.mos.nodes[1]
        bit_pin = next(node for node in sw.gate_resistor.terminals if node != gate)
        rename = {drain: "d", source: "s", bit_pin: "bit"}
        subckts.append(f".subckt part_{name} d s bit vss")
        subckts.append(sw.mos.line(rename))
        subckts.append(sw.gate_resistor.line(rename))
        subckts.append(".ends")
        for tag, bit, drive_drain in (("offd", "off", True), ("offs", "off", False), ("on", "on", True)):
            instance = f"{name}_{tag}"
            drain_node, source_node = (f"d_{instance}", f"h_{instance}") if drive_drain else (f"h_{instance}", f"d_{instance}")
            body.append(f"x{instance} {drain_node} {source_node} b_{instance} vss part_{name}")
            body.append(f"rb_{instance} bit_{bit}_s b_{instance} 500")
            body.append(f"vd_{instance} d_{instance} cm dc 0 ac 1")
            body.append(f"vh_{instance} h_{instance} cm dc 0")
            control.extend(_currents(instance))

    for side in SIDES:
        for element, cap in (("cin", net.input_caps[side]), ("ci", net.i_caps[side]), ("cq", net.q_caps[side])):
            two_terminal(f"{element}_{side}", [cap], _ends(cap, net, side))
        for element, group in (("bias", net.bias[side]), ("ibase", net.i_base[side]), ("qbase", net.q_base[side])):
            two_terminal(f"{element}_{side}", group.devices, _group_ends(group, net, side))
        for leg in LEGS:
            for bank, legs in (("ileg", net.i_legs), ("qleg", net.q_legs)):
                sw, group = legs[(side, leg)]
                far = _far_end(sw, net, bank, side, leg)
                two_terminal(f"{bank}_{side}{leg}_units", group.devices, (far, next(e for e in group.ends if e != far)))
                switch(f"{bank}_{side}{leg}_switch", sw)
    return "\n".join(body + subckts + _control(control)) + "\n"


def _ends(cap, net, side):
    """Plates in the model's order: lo before a, a before q, i before vss."""
    order = [f"lo_{side}", net.a[side], f"i_{side}", f"q_{side}", "vss"]
    return tuple(sorted(cap.terminals, key=order.index))


def _group_ends(group, net, side):
    order = [net.a[side], f"i_{side}", f"q_{side}", "vcm"]
    return tuple(sorted(group.ends, key=order.index))


def _near_end(sw, net, bank, side, leg):
    """The switch terminal at the a node (I) or at the leg's midpoint (Q)."""
    near = net.a[side] if bank == "ileg" else net.q_mid[leg]
    if near not in sw.mos.terminals:
        raise FitError(f"{sw.mos.name} does not reach {near}")
    return near


def _far_end(sw, net, bank, side, leg):
    near = _near_end(sw, net, bank, side, leg)
    return next(node for node in sw.mos.terminals if node != near)


def fit_parts(found, text, freq=FREQ):
    """Model parameters of the network from its parts' currents."""
    net = netlist.network(text)
    params = {"vcm": need(found, "vcm").real}
    omega = 2 * math.pi * freq
    for side in SIDES:
        params[f"cin_{side}"] = capacitance(found, f"cin_{side}_a", freq)
        params[f"ci_{side}"] = capacitance(found, f"ci_{side}_a", freq)
        params[f"cq_{side}"] = capacitance(found, f"cq_{side}_a", freq)
        params[f"gbias_{side}"] = 1 / resistance(found, f"bias_{side}_a")
        params[f"ibase_{side}_g"] = 1 / resistance(found, f"ibase_{side}_a")
        params[f"qbase_{side}_g"] = 1 / resistance(found, f"qbase_{side}_a")

        # Element ends that land on the a, i and q nodes
        params[f"cpar_a_{side}"] = sum(end_capacitance(found, name, freq) for name in (
            f"cin_{side}_b", f"cq_{side}_a", f"bias_{side}_a", f"ibase_{side}_a"))
        params[f"cpar_i_{side}"] = sum(end_capacitance(found, name, freq) for name in (
            f"ci_{side}_a", f"ibase_{side}_b"))
        params[f"cpar_q_{side}"] = sum(end_capacitance(found, name, freq) for name in (
            f"cq_{side}_b", f"qbase_{side}_a"))
        params[f"cpar_aq_{side}"] = 0.0

        for leg in LEGS:
            for bank, legs in (("ileg", net.i_legs), ("qleg", net.q_legs)):
                sw, _ = legs[(side, leg)]
                name = f"{bank}_{side}{leg}"
                near_is_drain = _near_end(sw, net, bank, side, leg) == sw.mos.terminals[0]
                near_tag, far_tag = ("offd", "offs") if near_is_drain else ("offs", "offd")
                switch, units = f"{name}_switch", f"{name}_units"
                params[f"{name}_r"] = resistance(found, f"{units}_a")
                # The on switch is driven from its drain, and its channel is symmetric
                params[f"{name}_ron"] = resistance(found, f"{switch}_on")
                params[f"{name}_coff"] = need(found, f"{switch}_offd_hold").imag / omega
                params[f"{name}_cnear"] = end_capacitance(found, f"{switch}_{near_tag}", freq)
                params[f"{name}_cx"] = (end_capacitance(found, f"{switch}_{far_tag}", freq)
                                        + end_capacitance(found, f"{units}_a", freq))
                params[f"{name}_cfar"] = end_capacitance(found, f"{units}_b", freq)
    return _small_capacitances(params)


def _small_capacitances(params):
    """Parasitic capacitances that come out a few attofarads below zero are read as zero, since the
    model's capacitances must not be negative. Anything further below zero is an error."""
    for name, value in params.items():
        if name.endswith(("_coff", "_cnear", "_cx", "_cfar", "_cg", "_cout")) or name.startswith("cpar_"):
            if value < -NOISE_FLOOR:
                raise FitError(f"{name} = {value:g} F is negative")
            params[name] = max(value, 0.0)
    return params


def buffer_deck(header, cells, mixer_load, gate_nets, freq=FREQ):
    """sf_buffer with its bias cell, mixer loads and taps: one copy driven differentially at the
    network's common mode, one with its inputs held and a current into each output."""
    lines = [
        "mullion-iq source followers at 868 MHz",
        f".include {header}",
        f".include {cells}",
        f".include {mixer_load}",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "vchip chip 0 {vdd}",
        "iref chip ibias 10u",
        "* Each copy has its own bias cell, and both are driven differentially to keep the bias nodes still",
        "xbias vdd vss ibias vdd vcm vbsf vbn vbmux vref vdd vdd vdd bias",
        "vchip_zout chip_zout 0 {vdd}",
        "iref_zout chip_zout ibias_zout 10u",
        "xbias_zout vdd vss ibias_zout vdd vcm_zout vbsf_zout vbn_zout vbmux_zout vref_zout vdd vdd vdd bias",
        "ecm cm 0 vcm 0 1",
        "xbuf_gain vdd vss vbsf vbn in_p_gain in_n_gain out_p_gain out_n_gain sf_buffer",
        "vin_p_gain in_p_gain cm dc 0 ac 1",
        "vin_n_gain in_n_gain cm dc 0 ac 1 180",
        "xbuf_zout vdd vss vbsf_zout vbn_zout in_p_zout in_n_zout out_p_zout out_n_zout sf_buffer",
        "vin_p_zout in_p_zout cm dc 0",
        "vin_n_zout in_n_zout cm dc 0",
    ]
    for tag in ("gain", "zout"):
        for side in SIDES:
            out = f"out_{side}_{tag}"
            lines.append(f"vl_{side}_{tag} {out} load_{side}_{tag} dc 0")
            lines.append(f"xload_{side}_{tag} load_{side}_{tag} vss mixer_load")
            mux = "vbmux" if tag == "gain" else "vbmux_zout"
            lines.append(f"xtap_{side}_{tag} load_{side}_{tag} {mux} sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39 MF=1 m=1")
    lines.append("iinj_p 0 out_p_zout dc 0 ac 1")
    lines.append("iinj_n 0 out_n_zout dc 0 ac 1 180")

    control = [
        ".control",
        "op",
        f"let vgate_dc = v(xbuf_gain.{gate_nets['p']})",
        "let vout_dc = v(out_p_gain)",
        'echo "value sf_vg0 $&vgate_dc 0"',
        'echo "value sf_vout0 $&vout_dc 0"',
        f"ac lin 1 {freq:g} {freq:g}",
    ]
    for side in SIDES:
        sign = "1" if side == "p" else "-1"
        control += _echo(f"sf_{side}_in", f"-{sign}*i(vin_{side}_gain)")
        control += _echo(f"sf_{side}_gate", f"{sign}*v(xbuf_gain.{gate_nets[side]})")
        control += _echo(f"sf_{side}_out", f"{sign}*v(out_{side}_gain)")
        control += _echo(f"sf_{side}_load", f"{sign}*i(vl_{side}_gain)")
        control += _echo(f"sf_{side}_zout_v", f"{sign}*v(out_{side}_zout)")
        control += _echo(f"sf_{side}_zout_load", f"{sign}*i(vl_{side}_zout)")
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def fit_buffer(found, freq=FREQ):
    """Shared follower parameters, and the capacitances of each side."""
    omega = 2 * math.pi * freq
    params = {"sf_vg0": need(found, "sf_vg0").real, "sf_vout0": need(found, "sf_vout0").real}
    sides = {}
    for side in SIDES:
        current = need(found, f"sf_{side}_in")
        gate = need(found, f"sf_{side}_gate")
        out = need(found, f"sf_{side}_out")
        load = need(found, f"sf_{side}_load")
        if abs(gate) < 1e-3 or abs(1 - gate) < 1e-3:
            raise FitError(f"buffer {side}: gate swing {gate:g} can't be fitted")
        gate_admittance = current / gate
        zout = need(found, f"sf_{side}_zout_v") / (1 - need(found, f"sf_{side}_zout_load"))
        yout = 1 / zout

        # Norton form at the output: gain * v(gate) / rout = v(out) * yout + load current
        rout = 1 / yout.real
        sides[side] = {
            "cc": (current / (1j * omega * (1 - gate))).real,
            "cg": gate_admittance.imag / omega,
            "cout": yout.imag / omega,
            "gbias": gate_admittance.real,
            "rout": rout,
            "gain": abs(rout * (out * yout + load) / gate),
        }
    for name in ("gbias", "rout", "gain"):
        params[f"sf_{name}"] = sum(sides[side][name] for side in SIDES) / 2
    for side in SIDES:
        for name in ("cc", "cg", "cout"):
            for channel in ("i", "q"):
                params[f"sf_{channel}{side}_{name}"] = sides[side][name]
    for name, value in params.items():
        if not math.isfinite(value):
            raise FitError(f"{name} is not finite")
    for name in ("sf_gbias", "sf_rout", "sf_gain", "sf_ip_cc", "sf_in_cc"):
        if params[name] <= 0:
            raise FitError(f"{name} = {params[name]:g} is not positive")
    return _small_capacitances(params)


# WIRING OF THE DRAWN CORE
def wiring_params(capacitors, text, params):
    """Extracted capacitors of iq_core added onto the model's elements.

    A capacitor to a net that is quiet at 868 MHz (supplies, bias, trim bits and switch gates
    behind their resistors) loads its other net to ground. Couplings that the model has as
    elements are added to them, and any other coupling between two model nets loads each of
    them to ground, which is exact while the two nets swing in phase and small otherwise.
    """
    net = netlist.network(text)
    buffer = netlist.buffer(text)
    added = {}
    ground = {}
    for side in SIDES:
        ground[f"xnetwork_{net.a[side]}"] = f"cpar_a_{side}"
        ground[f"i_{side}"] = f"cpar_i_{side}"
        ground[f"q_{side}"] = f"cpar_q_{side}"
        ground[f"lo_{side}"] = None
        for channel in ("i", "q"):
            ground[f"xbuffer_{channel}_{buffer.gate[side]}"] = f"sf_{channel}{side}_cg"
            ground[f"{channel}{side}"] = f"sf_{channel}{side}_cout"
        for leg in LEGS:
            for bank, legs in (("ileg", net.i_legs), ("qleg", net.q_legs)):
                sw, _ = legs[(side, leg)]
                ground[f"xnetwork_{_far_end(sw, net, bank, side, leg)}"] = f"{bank}_{side}{leg}_cx"
    for leg in LEGS:
        ground[f"xnetwork_{net.q_mid[leg]}"] = f"qleg_p{leg}_cnear"

    coupling = {}
    for side in SIDES:
        coupling[frozenset((f"lo_{side}", f"xnetwork_{net.a[side]}"))] = f"cin_{side}"
        coupling[frozenset((f"xnetwork_{net.a[side]}", f"q_{side}"))] = f"cpar_aq_{side}"
        for channel in ("i", "q"):
            coupling[frozenset((f"{channel}_{side}", f"xbuffer_{channel}_{buffer.gate[side]}"))] = f"sf_{channel}{side}_cc"
        for leg in LEGS:
            sw, _ = net.i_legs[(side, leg)]
            far = f"xnetwork_{_far_end(sw, net, 'ileg', side, leg)}"
            coupling[frozenset((f"xnetwork_{net.a[side]}", far))] = f"ileg_{side}{leg}_coff"

    for one, two, value in capacitors:
        pair = frozenset((one, two))
        if pair in coupling:
            _add(added, coupling[pair], value)
            continue
        for node, other in ((one, two), (two, one)):
            if node in ground and ground[node] is not None:
                _add(added, ground[node], value)
    for name in added:
        if name not in params:
            raise FitError(f"wiring lands on {name}, which the model lacks")
    return added


def _add(added, name, value):
    added[name] = added.get(name, 0.0) + value


# PARAMETER FILES
MODEL = Path(__file__).resolve().parent
CORNERS = {"tt": 1.8, "ss": 1.62, "ff": 1.98}   # V, the supply at which each committed file was fitted


def corner_params(corner):
    """Path and values of a corner's committed parameter file (make model-params)."""
    path = MODEL / f"params_{corner}.spice"
    if not path.is_file():
        raise FitError(f"{path} is missing")
    return path, read_params(path.read_text())


def param_text(params, first_line):
    lines = [first_line]
    for name in sorted(params):
        value = params[name]
        if not math.isfinite(value):
            raise FitError(f"{name} is not finite")
        lines.append(f".param {name} = {value:.6e}")
    return "\n".join(lines) + "\n"


def read_params(text):
    found = {}
    for line in text.splitlines():
        words = line.replace("=", " = ").split()
        if words[:1] == [".param"]:
            if len(words) != 4 or words[2] != "=":
                raise FitError(f"garbled parameter line {line!r}")
            found[words[1]] = float(words[3])
    return found


# AGREEMENT
def agreement_deck(header, cells, mixer_load, osdi, params, core_lines, freq=FREQ):
    """The core and the model side by side, each with its own bias cell, LO, trim sources and loads."""
    lines = [
        "mullion-iq model against the core by AC over all trim codes",
        f".include {header}",
        f".include {cells}",
        f".include {mixer_load}",
        f".include {params}",
        f".include {Path(__file__).resolve().parent / 'iq_model.spice'}",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "vt0 t0_s 0 0",
        "vt1 t1_s 0 0",
        "vt2 t2_s 0 0",
        "vt3 t3_s 0 0",
        "vt4 t4_s 0 0",
        "vt5 t5_s 0 0",
        "vhalf half_s 0 {vdd}",
    ]
    for dut in ("core", "model"):
        lines += [
            f"vchip_{dut} chip_{dut} 0 {{vdd}}",
            f"iref_{dut} chip_{dut} ibias_{dut} 10u",
            f"xbias_{dut} vdd vss ibias_{dut} vdd vcm_{dut} vbsf_{dut} vbn_{dut} vbmux_{dut} vref_{dut} vdd vdd vdd bias",
            f"vlop_{dut} lo_sp_{dut} 0 dc 0 ac 0.5",
            f"vlon_{dut} lo_sn_{dut} 0 dc 0 ac 0.5 180",
            f"rlop_{dut} lo_sp_{dut} lo_p_{dut} 50",
            f"rlon_{dut} lo_sn_{dut} lo_n_{dut} 50",
        ]
        for pin in ("t0", "t1", "t2", "t3", "t4", "t5", "half"):
            lines.append(f"r{pin}_{dut} {pin}_s {pin}_{dut} 500")
        for out in ("ip", "in", "qp", "qn"):
            lines.append(f"xload_{out}_{dut} {out}_{dut} vss mixer_load")
            lines.append(f"xtap_{out}_{dut} {out}_{dut} vbmux_{dut} sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39 MF=1 m=1")
    pins = "t0_{0} t1_{0} t2_{0} t3_{0} t4_{0} t5_{0} half_{0}"
    lines += [line.format(pins=pins.format("core")) for line in core_lines]
    lines.append(f"xmodel lo_p_model lo_n_model ip_model in_model qp_model qn_model {pins.format('model')} iq_core_model")
    lines += [
        ".control",
        f"pre_osdi {osdi}",
        "save v(ip_core) v(in_core) v(qp_core) v(qn_core) v(ip_model) v(in_model) v(qp_model) v(qn_model)",
        "let vddv = @vdd[dc]",
        "let code = 0",
        "while code < 64",
        f"  .include {Path(__file__).resolve().parent.parent / 'benches' / 'set_code.ctl'}",
        f"  ac lin 1 {freq:g} {freq:g}",
        "  let core = db(mag(v(qp_core) - v(qn_core)) / mag(v(ip_core) - v(in_core)))",
        "  let model = db(mag(v(qp_model) - v(qn_model)) / mag(v(ip_model) - v(in_model)))",
        '  echo "mismatch $&code $&core $&model"',
        "  destroy",
        "  let code = code + 1",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


MISMATCH = re.compile(r"^mismatch (\S+) (\S+) (\S+)\s*$")


def mismatches(text, codes=64):
    """Q over I in dB of the core and of the model, code by code."""
    found = {}
    for line in text.splitlines():
        if line.startswith("mismatch "):
            match = MISMATCH.match(line)
            if not match:
                raise FitError(f"garbled mismatch line {line!r}")
            try:
                code, core, model = int(float(match[1])), float(match[2]), float(match[3])
            except ValueError as error:
                raise FitError(f"garbled mismatch line {line!r}") from error
            if not (math.isfinite(core) and math.isfinite(model)):
                raise FitError(f"code {code}: mismatch is not finite")
            if code in found:
                raise FitError(f"code {code} printed twice")
            found[code] = (core, model)
    if sorted(found) != list(range(codes)):
        missing = sorted(set(range(codes)) - set(found))
        raise FitError(f"mismatch missing for codes {missing[:8]}")
    return found


def worst_difference(found):
    """The largest model error in dB, and its code."""
    code = max(found, key=lambda key: abs(found[key][1] - found[key][0]))
    return abs(found[code][1] - found[code][0]), code


# DETECTOR
DETECTOR_DB = 0.5          # Q above I in the first decision
DETECTOR_AMP = 0.125       # V peak per side, 0.25 V peak differential


def detector_deck(header, cells, detector):
    """Two decisions of the detector in the sequencer's timing: Q stronger by DETECTOR_DB, then equal."""
    up = 10 ** (DETECTOR_DB / 40)
    down = 1 / up
    edges = "0n {vdd} 150n {vdd} 150.1n 0 250n 0 250.1n {vdd} 450n {vdd} 450.1n 0 550n 0 550.1n {vdd}"
    pair = ("0n {vdd} 150n {vdd} 150.1n 0 200n 0 200.1n {vdd} 250n {vdd} 250.1n 0 300n 0 300.1n {vdd} "
            "450n {vdd} 450.1n 0 500n 0 500.1n {vdd} 550n {vdd} 550.1n 0 600n 0 600.1n {vdd}")
    cf = "0n 0 200n 0 200.1n {vdd} 300n {vdd} 300.1n 0 500n 0 500.1n {vdd} 600n {vdd} 600.1n 0"
    hold = "0n {vdd} 150n {vdd} 150.1n 0 350n 0 350.1n {vdd} 450n {vdd} 450.1n 0 650n 0 650.1n {vdd}"
    rst = "0n {vdd} 125n {vdd} 125.1n 0 400n 0 400.1n {vdd} 425n {vdd} 425.1n 0"
    smp = "0n 0 125n 0 125.1n {vdd} 150n {vdd} 150.1n 0 425n 0 425.1n {vdd} 450n {vdd} 450.1n 0"
    strobe = "0n 0 375n 0 375.1n {vdd} 400n {vdd} 400.1n 0 675n 0 675.1n {vdd} 700n {vdd} 700.1n 0"
    lines = [
        "mullion-iq detector gain and equal-input residual at 868 MHz",
        f".include {header}",
        f".include {cells}",
        f".include {detector}",
        f".param flo=868e6 amp={DETECTOR_AMP} up={up:.6f} dn={down:.6f}",
        "vai ai 0 pwl(0 {amp*dn} 400n {amp*dn} 401n {amp})",
        "vaq aq 0 pwl(0 {amp*up} 400n {amp*up} 401n {amp})",
        "bip sip 0 v = 0.5 + v(ai)*sin(2*pi*flo*time)",
        "bin sin 0 v = 0.5 - v(ai)*sin(2*pi*flo*time)",
        "bqp sqp 0 v = 0.5 + v(aq)*cos(2*pi*flo*time)",
        "bqn sqn 0 v = 0.5 - v(aq)*cos(2*pi*flo*time)",
        "* behind the followers' output resistance, with the mixer gates' capacitance",
        "rip sip ip 150",
        "rin sin in 150",
        "rqp sqp qp 150",
        "rqn sqn qn 150",
        "cip ip 0 150f",
        "cin in 0 150f",
        "cqp qp 0 150f",
        "cqn qn 0 150f",
        "vdd vdd 0 {vdd}",
        "vchip chip 0 {vdd}",
        "iref chip ibias 10u",
        "vpd pd_a 0 0",
        "xbpd pd_a 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2",
        "xbias vdd 0 ibias pd vcm vbsf vbn vbmux vref ibc ibs ibi bias",
        f"vsel sel_a 0 pwl({edges})",
        f"vpair pair_a 0 pwl({pair})",
        f"vcf cf_a 0 pwl({cf})",
        f"vhold hold_a 0 pwl({hold})",
        f"vrst rst_a 0 pwl({rst})",
        f"vsmp smp_a 0 pwl({smp})",
        f"vstrobe strobe_a 0 pwl({strobe})",
    ]
    for name in ("sel", "pair", "cf", "hold", "rst", "smp", "strobe"):
        lines.append(f"xb{name} {name}_a 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2")
    lines += [
        "xdut vdd 0 ip in qp qn vbmux vref ibc ibs ibi sel pair cf rst hold smp strobe cmp pd detector",
        ".control",
        "save v(cmp) v(xdut.vout) v(xdut.vsample)",
        "* A step limit on the 50 ns grid can stall on a slot edge",
        "tran 20p 700n 0 57p",
        "meas tran v1 find v(xdut.vout) at=374n",
        "meas tran s1 find v(xdut.vsample) at=374n",
        "meas tran v2 find v(xdut.vout) at=674n",
        "meas tran s2 find v(xdut.vsample) at=674n",
        "meas tran d1 find v(cmp) at=399n",
        "let q_up = v1 - s1",
        "let equal = v2 - s2",
        'echo "value det_q_up $&q_up 0"',
        'echo "value det_equal $&equal 0"',
        'echo "value det_cmp_q_up $&d1 0"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def fit_detector(found, vdd):
    """Gain (integrator difference per V^2 of Aq^2 - Ai^2, peak differential) and residual."""
    q_up = need(found, "det_q_up").real
    residual = need(found, "det_equal").real
    if need(found, "det_cmp_q_up").real > vdd / 2:
        raise FitError("the detector called I stronger with Q 0.5 dB above it")
    up = 10 ** (DETECTOR_DB / 40)
    amp = 2 * DETECTOR_AMP
    gain = (q_up - residual) / (amp**2 * (up**2 - 1 / up**2))
    if gain <= 0:
        raise FitError(f"detector gain {gain:g} is not positive")
    return {"det_gain": gain, "det_residual": residual}
