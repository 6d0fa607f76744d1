"""Benches for the adapter device models"""

# Sizes of the Monte Carlo branch: one rppd bar and one four-finger NMOS sink
BAR_WIDTH = 1.0
BAR_LENGTH = 210.0
SINK_WIDTH = 40.0
SINK_LENGTH = 8.0
SINK_FINGERS = 4
INPUT = 1.0
SHIFTED = 0.35
NODE_CAPACITANCE = 100e-15


def bar(name, plus, minus, width=BAR_WIDTH, length=BAR_LENGTH):
    return f"{name} {plus} {minus} 0 rppd w={width:g}u l={length:g}u"


def sink(name, drain, gate):
    return (f"{name} {drain} {gate} 0 0 sg13_lv_nmos w={SINK_WIDTH:g}u l={SINK_LENGTH:g}u "
            f"ng={SINK_FINGERS}")


def rppd_op(models, corner, width, length):
    """One bar from 1 V to a 0 V source, printing its resistance."""
    return "\n".join([
        "rppd bar resistance",
        f".lib {models}/cornerRES.lib {corner}",
        "VA a 0 1.0",
        "VB b 0 0",
        bar("XR", "a", "b", width, length),
        ".control",
        "op",
        "let bar_ohms = 1.0 / abs(i(VB))",
        "print bar_ohms",
        ".endc",
        ".end",
    ]) + "\n"


def rppd_ac(models, width, length, capacitance=NODE_CAPACITANCE):
    """One bar from an ideal source into a capacitor, printing the -3 dB frequency."""
    return "\n".join([
        "rppd bar pole",
        f".lib {models}/cornerRES.lib res_typ",
        "VIN in 0 dc 0 ac 1",
        bar("XR", "in", "out", width, length),
        f"CN out 0 {capacitance:g}",
        ".control",
        "ac dec 2000 1e5 1e10",
        "meas ac pole_hz when vdb(out)=-3.0103",
        ".endc",
        ".end",
    ]) + "\n"


def sink_op(models):
    """One adapter branch at tt, with the gate found for a shifted node at 0.35 V."""
    return "\n".join([
        "adapter branch bias",
        f".lib {models}/cornerRES.lib res_typ",
        f"VIN in 0 {INPUT:g}",
        "VG g 0 0",
        bar("XR", "in", "s"),
        sink("XM", "s", "g"),
        ".control",
        "dc VG 0 0.8 0.0005",
        f"meas dc vgate when v(s)={SHIFTED:g}",
        "alter VG dc = vgate",
        "op",
        "let shifted = v(s)",
        "let sink_gm = @n.xm.nsg13_lv_nmos[gm]",
        "let sink_id = @n.xm.nsg13_lv_nmos[ids]",
        "let sink_gds = @n.xm.nsg13_lv_nmos[gds]",
        "print shifted sink_gm sink_id sink_gds",
        ".endc",
        ".end",
    ]) + "\n"


def offset_mc(models, vgate, seed, runs):
    """Two adapter branches with the kit's mismatch sections, printing their difference each run."""
    return "\n".join([
        "adapter offset monte carlo",
        f".lib {models}/cornerMOSlv.lib mos_tt_mismatch",
        f".lib {models}/cornerRES.lib res_typ_mismatch",
        ".option numdgt=9",
        f"VIN in 0 {INPUT:g}",
        f"VG g 0 {vgate:.9g}",
        bar("XR1", "in", "s1"),
        sink("XM1", "s1", "g"),
        bar("XR2", "in", "s2"),
        sink("XM2", "s2", "g"),
        ".control",
        f"setseed {seed}",
        "let run = 0",
        f"dowhile run < {runs}",
        # Re-read the deck so that the kit's agauss and gauss draw anew
        "  mc_source",
        "  op",
        "  let offset = v(s1) - v(s2)",
        "  print offset",
        "  let run = run + 1",
        "end",
        ".endc",
        ".end",
    ]) + "\n"


def spread_mc(models, kind, seed, runs, copies, vgate=0.0):
    """Many copies of one bar (kind 'bar') or one sink at fixed bias (kind 'sink') per run."""
    if kind not in ("bar", "sink"):
        raise ValueError(f"unknown spread bench '{kind}'")
    lines = [
        f"{kind} spread monte carlo",
        f".lib {models}/cornerMOSlv.lib mos_tt_mismatch",
        f".lib {models}/cornerRES.lib res_typ_mismatch",
        ".option numdgt=9",
        f"VIN in 0 {INPUT:g}",
        f"VG g 0 {vgate:.9g}",
        f"VS s 0 {SHIFTED:g}",
    ]
    for copy in range(copies):
        if kind == "bar":
            lines.append(bar(f"XR{copy}", "in", f"s{copy}"))
        else:
            lines.append(sink(f"XM{copy}", f"s{copy}", "g"))
        lines.append(f"VC{copy} s{copy} s 0")
    lines += [".control", f"setseed {seed}", "let run = 0", f"dowhile run < {runs}", "  mc_source", "  op"]
    for copy in range(copies):
        lines += [f"  let current = abs(i(VC{copy}))", "  print current"]
    lines += ["  let run = run + 1", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"
