"""Benches for the buffer model"""

from wrasse.sizing.chosen import DEVICES

# The adapter branch of the drawn design
SHIFT = DEVICES["shift"]
SINK = DEVICES["sink"]
DEGENERATION = DEVICES["sink_degeneration"]
PLATE_SIDE = 16.0


def buffer_op(models, cell):
    """The drawn buffer in unity gain at tt: bias at a 0.6 V input, sinks and supply at 1.0 V, up path at 0.2 V."""
    return "\n".join([
        "buffer operating point",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".include {cell}",
        "Vdd vdd 0 {vdd}",
        "Ib vdd ibias 1u",
        "Vin inp 0 0.6",
        "X1 inp out out ibias vdd 0 buffer",
        "Cl out 0 5p",
        ".control",
        "op",
        "let tail_current = @n.x1.xfold.xt.nsg13_lv_pmos[ids]",
        "let fold_current = @n.x1.xfold.xfo.nsg13_lv_nmos[ids]",
        "let amplifier_current = @n.x1.xamplifier.xt.nsg13_lv_pmos[ids]",
        "let output_p_current = @n.x1.xoutput.xop.nsg13_lv_pmos[ids]",
        "let output_n_current = @n.x1.xoutput.xon.nsg13_lv_nmos[ids]",
        "let vref_node = v(x1.vref)",
        "print tail_current fold_current amplifier_current output_p_current output_n_current vref_node",
        "let vcn_node = v(x1.vcn)",
        "let fold_source_node = v(x1.xfold.fold_o)",
        "let fold_vds = @n.x1.xfold.xfo.nsg13_lv_nmos[vds]",
        "let fold_vdsat = @n.x1.xfold.xfo.nsg13_lv_nmos[vdss]",
        "let up_current = @n.x1.xadapter.xup.nsg13_lv_pmos[ids]",
        "print vcn_node fold_source_node fold_vds fold_vdsat up_current",
        "alter Vin dc = 1.0",
        "op",
        "let sink_current = @n.x1.xadapter.xsp.nsg13_lv_nmos[ids]",
        "let supply_current = -i(Vdd)",
        "print sink_current supply_current",
        "let follower_current = @n.x1.xamplifier.xf.nsg13_lv_nmos[ids]",
        "let pull_down_current = @n.x1.xamplifier.xpn.nsg13_lv_nmos[ids]",
        "let detector_current = @n.x1.xamplifier.xfd.nsg13_lv_nmos[ids]",
        "print follower_current pull_down_current detector_current",
        "alter Vin dc = 0.2",
        "op",
        "let up_low_current = @n.x1.xadapter.xup.nsg13_lv_pmos[ids]",
        "let sink_low_current = @n.x1.xadapter.xsp.nsg13_lv_nmos[ids]",
        "let up_source_node = v(x1.xadapter.up_p)",
        "print up_low_current sink_low_current up_source_node",
        "let follower_low_current = @n.x1.xamplifier.xf.nsg13_lv_nmos[ids]",
        "let pull_down_low_current = @n.x1.xamplifier.xpn.nsg13_lv_nmos[ids]",
        "print follower_low_current pull_down_low_current",
        ".endc",
        ".end",
    ]) + "\n"


def adapter_ac(models, plate, capacitance, frequencies):
    """One shift bar with its feedforward plate into a node capacitance, printing gain and phase."""
    lines = [
        "adapter bar transfer",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        "VIN in 0 dc 0.6 ac 1",
        f"XR in out 0 rppd w={SHIFT.width:g}u l={SHIFT.length:g}u",
        f"XC out in cap_cmim w={plate:g}u l={plate:g}u",
        f"CN out 0 {capacitance:g}",
        ".control",
        "set units = degrees",
        "ac dec 200 1e4 1e8",
    ]
    for number, frequency in enumerate(frequencies):
        lines += [f"meas ac gain_{number} find vm(out) at={frequency:g}",
                  f"meas ac phase_{number} find vp(out) at={frequency:g}",
                  f"print gain_{number} phase_{number}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def plate_ac(models, section, side=PLATE_SIDE):
    """One cap_cmim plate on an AC source, printing its capacitance from the current at 1 MHz."""
    return "\n".join([
        "cap_cmim plate capacitance",
        f".lib {models}/cornerCAP.lib {section}",
        "VA a 0 dc 0 ac 1",
        f"XC a 0 cap_cmim w={side:g}u l={side:g}u",
        ".control",
        "ac lin 1 1meg 1meg",
        "let plate_farad = -imag(i(VA)) / (2 * pi * 1e6)",
        "print plate_farad",
        ".endc",
        ".end",
    ]) + "\n"


def degenerated_noise(models, level, shifted, frequency):
    """One drawn adapter branch, its sink on its source resistor biased for vip at shifted, printing vip's noise."""
    return "\n".join([
        "degenerated adapter branch noise",
        f".lib {models}/cornerRES.lib res_typ",
        f"VIN in 0 dc {level:g} ac 0",
        "VG g 0 0",
        f"XR in s 0 rppd w={SHIFT.width:g}u l={SHIFT.length:g}u",
        f"XM s g src 0 sg13_lv_nmos w={SINK.width:g}u l={SINK.length:g}u ng={SINK.fingers}",
        f"XS src 0 0 rppd w={DEGENERATION.width:g}u l={DEGENERATION.length:g}u",
        ".control",
        "dc VG 0 1.0 0.0005",
        f"meas dc vgate when v(s)={shifted:.6g}",
        "alter VG dc = vgate",
        "op",
        "let shifted = v(s)",
        "let sink_id = @n.xm.nsg13_lv_nmos[ids]",
        "let sink_gm = @n.xm.nsg13_lv_nmos[gm]",
        "print shifted sink_id sink_gm",
        f"noise v(s) VIN dec 10 {frequency:g} {frequency * 10:g}",
        "setplot noise1",
        "let node_density = onoise_spectrum[0] * onoise_spectrum[0]",
        "print node_density",
        ".endc",
        ".end",
    ]) + "\n"
