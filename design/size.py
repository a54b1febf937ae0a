"""Operating points, headroom, gain and latch figures of the comparator core from ngspice."""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["saarl_bias", "saarl_preamp", "saarl_latch"]
TABLE = ROOT / "design" / "device_table.md"

TAP_BOTTOM = 0.825
TAP_TOP = 1.175
SIGMA_POINT = 3.0

CORNERS = {
    "tt": dict(process="tt", vdd=1.8, temp=27, rescap="res_typical__cap_typical", rc="nom"),
    "ss_cold": dict(process="ss", vdd=1.62, temp=-40, rescap="res_high__cap_high", rc="high"),
    "ss_hot": dict(process="ss", vdd=1.62, temp=125, rescap="res_high__cap_high", rc="high"),
    "ff_cold": dict(process="ff", vdd=1.98, temp=-40, rescap="res_low__cap_low", rc="low"),
    "ff_hot": dict(process="ff", vdd=1.98, temp=125, rescap="res_low__cap_low", rc="low"),
}

# CROSSINGS
# Outside the signoff corners, for the table only, named as in design/crossings.toml.
CROSSINGS = {
    "ff_1v62_hot": dict(process="ff", vdd=1.62, temp=125, rescap="res_low__cap_low", rc="low"),
    "ss_1v98_cold": dict(process="ss", vdd=1.98, temp=-40, rescap="res_high__cap_high", rc="high"),
    "sf_1v62_cold": dict(process="sf", vdd=1.62, temp=-40, rescap="res_typical__cap_typical", rc="nom"),
}

# FIRST-CUT M9, M10 CURRENT
# Sum of the sixteen first-cut units (1.6/0.15 um, loads at 0.18 um) at the latch's balance, top and
# bottom tap, in uA, from this script at commit 0a55fe6. Design review DR28 holds the current within
# 10% of these, because its share of the latch current sets how much M13, M14 mismatch reaches the input.
FIRST_CUT_M9 = {
    "tt": (83.59, 64.98), "ss_cold": (68.84, 51.80), "ss_hot": (61.90, 49.03),
    "ff_cold": (123.32, 96.91), "ff_hot": (109.37, 90.59),
    "ss_1v98_cold": (73.13, 49.46), "ff_1v62_hot": (96.00, 81.94), "sf_1v62_cold": (97.37, 80.55),
    "sf_1v62_hot": (85.89, 72.24), "fs_1v62_cold": (69.23, 51.45), "fs_1v62_hot": (67.70, 54.40),
    "tt_passives_high": (83.59, 64.98), "tt_passives_low": (83.59, 64.98),
}

# DEVICE TABLE ENTRIES
# Each entry names one instance of the cells that carries its size. Counts are instances.
ENTRIES = [
    ("B1", "saarl_bias", "xdiode1", 2, "mirror unit, 10 uA: 2 in the bias, 8 in each tail, 1 for the bleeder bias, 1 for the clamp line"),
    ("B3", "saarl_bias", "xinvn", 1, "power-down inverter (with a 1 um PMOS)"),
    ("B4", "saarl_bias", "xhold", 1, "series switch of the bleeder reference, held on"),
    ("B7", "saarl_bias", "xclampd", 1, "clamp-line diode below the balance replica, eight 12 um fingers"),
    ("B8", "saarl_bias", "xclampsink", 1, "clamp-line sink, about 0.1 uA"),
    ("P1", "saarl_preamp", "xinp1", 4, "input pair, a side"),
    ("P2", "saarl_preamp", "xdump1", 2, "neutralizing dummies, a side"),
    ("P3", "saarl_preamp", "xdiodep1", 5, "diode load, a side (16 more as the balance replica of the clamp line in the bias block)"),
    ("P4", "saarl_preamp", "xcrossp1", 3, "cross-coupled load, a side"),
    ("P5", "saarl_preamp", "xbleedp1", 7, "bleeder, a side (2 more as the PBIAS diode in the bias block)"),
    ("P6", "saarl_preamp", "xeqn1", 3, "equalizer, NMOS half"),
    ("P7", "saarl_preamp", "xeqp1", 3, "equalizer, PMOS half"),
    ("P8", "saarl_preamp", "xdownp", 1, "equalizer pull-down, a side, for the start of EQ"),
    ("P9", "saarl_preamp", "xeqinvp", 1, "EQ inverter (with a 1.5 um NMOS)"),
    ("P10", "saarl_preamp", "xstopp", 1, "pull-down stop switch, a side"),
    ("P11", "saarl_preamp", "xdelay1p", 1, "pull-down stop delay, first PMOS (the other three devices 0.42/0.15 um)"),
    ("P12", "saarl_preamp", "xentail", 1, "tail power-down switch"),
    ("P13", "saarl_preamp", "xclamp1", 3, "output clamp from the high output to the low one, gate on VCLAMP"),
    ("L1", "saarl_latch", "xm9_1", 16, "folded input M9, M10, a side"),
    ("L2", "saarl_latch", "xm11", 1, "cross-coupled PMOS M11, M12"),
    ("L3", "saarl_latch", "xm13", 1, "cross-coupled NMOS M13, M14"),
    ("L4", "saarl_latch", "xkeepp", 1, "keeper, a side"),
    ("L5", "saarl_latch", "xm15", 1, "reset switch M15, M16"),
    ("L6", "saarl_latch", "xm17_1", 3, "clocked tail M17"),
    ("L7", "saarl_latch", "xb1p", 1, "first buffer inverter, PMOS (NMOS 1 um)"),
    ("L8", "saarl_latch", "xb2p", 1, "second buffer inverter, PMOS (NMOS 0.84 um)"),
    ("L9", "saarl_latch", "xkeepoffn", 1, "keeper turn-off inverter, NMOS (PMOS 0.42/0.15 um)"),
]


class SizingError(RuntimeError):
    """A simulation that failed or left out a value that the sizing needs."""


# CELL SIZES
def devices():
    """{(cell, instance): dict(model, w, l, nf, ad, as, pd, ps)} read from the cells."""
    found = {}
    for cell in CELLS:
        for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
            line = line.split(";")[0].strip()
            if not line.lower().startswith("x") or "sky130_fd_pr__" not in line:
                continue
            words = line.split()
            model = next(word for word in words if word.startswith("sky130_fd_pr__"))
            values = dict(re.findall(r"(\w+)=([-\d.eE+]+)", line))
            found[(cell, words[0])] = dict(model=model, **{key: float(value) for key, value in values.items()})
    return found


def units(sizes, cell, prefix):
    """Number of instances of a repeated unit, named prefix1, prefix2 and so on."""
    return sum(1 for (owner, name) in sizes if owner == cell and name[len(prefix):].isdigit() and name.startswith(prefix))


def geometry(device):
    return " ".join(f"{key}={device[key]:g}" for key in ("w", "l", "nf", "ad", "as", "pd", "ps"))


# NGSPICE
def kit_header(corner):
    """A header like signoff's, for runs outside it."""
    setting = {**CORNERS, **CROSSINGS}[corner]
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    lines = [f"* {corner}"]
    lines += [f".param {name}" for name in ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
                                            "process_mc_factor=1", "mismatch_factor=1")]
    lines += [f".include {kit}/continuous/parameters_fet_{setting['process']}.spice",
              f".include {kit}/continuous/parameters_res_{setting['rc']}.spice",
              f".include {kit}/continuous/parameters_cap_{setting['rc']}.spice"]
    lines += [f".include {kit}/continuous/models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {kit}/corners/{setting['process']}.spice",
              f".include {kit}/corners/{setting['process']}/specialized_cells.spice"]
    lines += [f".include {kit}/rescap/{setting['rescap']}.spice",
              f".include {kit}/rescap/{setting['rescap']}__lin.spice",
              f".temp {setting['temp']}", f".param vdd={setting['vdd']}"]
    return "\n".join(lines) + "\n"


class Runner:
    def __init__(self, header, netlist, folder):
        self.header = header
        self.netlist = netlist
        self.folder = Path(folder)
        self.count = 0

    def run(self, title, body, wanted):
        self.count += 1
        deck = self.folder / f"size_{self.count}.sp"
        deck.write_text(f"{title}\n.include {self.header}\n.include {self.netlist}\n{body}\n.end\n")
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        (self.folder / f"size_{self.count}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or re.search(r"^\s*Error", result.stdout + result.stderr, re.M):
            raise SizingError(f"{deck}: ngspice failed, see {deck.with_suffix('.log')}")
        values = {}
        for line in result.stdout.splitlines():
            match = re.match(r"^\s*([\w.@\[\]():]+)\s*=\s*([-+\d.eE]+)\s*$", line)
            if match:
                values[match.group(1).lower()] = float(match.group(2))
        missing = [name for name in wanted if name.lower() not in values]
        if missing:
            raise SizingError(f"{deck}: no value for {', '.join(missing)}")
        return values


def probe(instance, model, parameters):
    return [f"@m.{instance}.m{model}[{name}]" for name in parameters]


# PREAMPLIFIER OPERATING POINT
def preamp_nodes(runner, vdd):
    """Node voltages of two preamplifiers, one at each end tap, each loaded by a latch in reset."""
    body = f"""
vdd VDD 0 {vdd}
ibias VDD NBIAS 20u
vpd PD 0 0
xbias VDD 0 NBIAS PD EN PBIAS VCLAMP saarl_bias
vclk CLK 0 0
veq EQ 0 0
vbottom BOTTOM 0 {TAP_BOTTOM}
vtop TOP 0 {TAP_TOP}
xprebottom VDD 0 BOTTOM BOTTOM NBIAS PBIAS EN EQ VCLAMP PBOTTOM NBOTTOM saarl_preamp
xlatbottom VDD 0 PBOTTOM NBOTTOM CLK OPB ONB saarl_latch
xpretop VDD 0 TOP TOP NBIAS PBIAS EN EQ VCLAMP PTOP NTOP saarl_preamp
xlattop VDD 0 PTOP NTOP CLK OPT ONT saarl_latch
.control
set num_threads=1
op
print v(NBIAS) v(PBOTTOM) v(NBOTTOM) v(xprebottom.TAIL) v(xprebottom.MIRROR) v(PBIAS) v(PTOP) v(NTOP) v(xpretop.TAIL) v(xpretop.MIRROR)
.endc"""
    names = ["v(nbias)", "v(pbottom)", "v(nbottom)", "v(xprebottom.tail)", "v(xprebottom.mirror)", "v(pbias)",
             "v(ptop)", "v(ntop)", "v(xpretop.tail)", "v(xpretop.mirror)"]
    values = runner.run("preamplifier operating point", body, names)
    if abs(values["v(pbottom)"] - values["v(nbottom)"]) > 1e-3 or abs(values["v(ptop)"] - values["v(ntop)"]) > 1e-3:
        raise SizingError("the preamplifier outputs do not balance with equal inputs")
    nodes = {}
    for tap, name, vcm in (("bottom", "bottom", TAP_BOTTOM), ("top", "top", TAP_TOP)):
        nodes[tap] = dict(vcm=vcm, nbias=values["v(nbias)"], out=values[f"v(p{name})"],
                          tail=values[f"v(xpre{name}.tail)"],
                          mirror=values[f"v(xpre{name}.mirror)"], pbias=values["v(pbias)"])
    return nodes


def replica(name, device, drain, gate, source, body):
    """A single copy of a cell device biased by ideal sources at given node voltages."""
    return (f"vd_{name} d_{name} 0 {drain}\nvg_{name} g_{name} 0 {gate}\nvs_{name} s_{name} 0 {source}\n"
            f"vb_{name} b_{name} 0 {body}\n"
            f"x{name} d_{name} g_{name} s_{name} b_{name} {device['model']} {geometry(device)}\n")


def mismatch_sigma(header, model, device):
    """Threshold sigma of one device from the kit's mismatch coefficient, in V."""
    text = Path(header).read_text()
    globals_file = next((line.split()[1] for line in text.splitlines()
                         if line.startswith(".include") and line.endswith("models_global.spice")), None)
    if globals_file is None:
        raise SizingError(f"{header}: no models_global.spice to read the mismatch coefficients from")
    match = re.search(rf"sw_mm_vth0_{model}\s*=\s*([-\d.eE+]+)", Path(globals_file).read_text())
    if match is None:
        raise SizingError(f"{globals_file}: no mismatch coefficient for {model}")
    return float(match.group(1)) / math.sqrt(device["w"] * device["l"])


def preamp_devices(runner, header, sizes, nodes, vdd):
    """Replica operating points of the preamplifier devices, gain and loop gain at each tap."""
    pair, tail = sizes[("saarl_preamp", "xinp1")], sizes[("saarl_preamp", "xtail1")]
    diode, cross = sizes[("saarl_preamp", "xdiodep1")], sizes[("saarl_preamp", "xcrossp1")]
    bleeder = sizes[("saarl_preamp", "xbleedp1")]
    pairs, diodes = units(sizes, "saarl_preamp", "xinp"), units(sizes, "saarl_preamp", "xdiodep")
    crosses, bleeders = units(sizes, "saarl_preamp", "xcrossp"), units(sizes, "saarl_preamp", "xbleedp")

    # 3 SIGMA POINT OF THE LOOP GAIN
    # T is the product of two half loops, each the ratio of a cross device to a diode, so its
    # logarithm moves with the sum of (diode - cross) threshold shifts over four devices. The most
    # likely 3 sigma point weakens each diode by 3 sd^2/s and strengthens each cross device by 3 sc^2/s.
    sigma_diode = mismatch_sigma(header, "sky130_fd_pr__pfet_01v8", diode) / math.sqrt(diodes)
    sigma_cross = mismatch_sigma(header, "sky130_fd_pr__pfet_01v8", cross) / math.sqrt(crosses)
    spread = math.sqrt(2 * sigma_diode ** 2 + 2 * sigma_cross ** 2)
    shift_diode = SIGMA_POINT * sigma_diode ** 2 / spread
    shift_cross = SIGMA_POINT * sigma_cross ** 2 / spread

    body, wanted = "", []
    for tap, node in nodes.items():
        body += replica(f"pair{tap}", pair, node["out"], node["vcm"], node["tail"], 0)
        body += replica(f"tail{tap}", tail, node["mirror"], node["nbias"], 0, 0)
        body += replica(f"diode{tap}", diode, node["out"], node["out"], vdd, vdd)
        body += replica(f"cross{tap}", cross, node["out"], node["out"], vdd, vdd)
        body += replica(f"bleed{tap}", bleeder, node["out"], node["pbias"], vdd, vdd)
        body += replica(f"diodeshift{tap}", diode, node["out"], node["out"] + shift_diode, vdd, vdd)
        body += replica(f"crossshift{tap}", cross, node["out"], node["out"] - shift_cross, vdd, vdd)
        wanted += probe(f"xpair{tap}", pair["model"], ("gm", "gds", "id", "vdsat", "vth"))
        wanted += probe(f"xtail{tap}", tail["model"], ("gm", "gds", "id", "vdsat"))
        for name in ("diode", "cross", "bleed", "diodeshift", "crossshift"):
            model = bleeder["model"]
            wanted += probe(f"x{name}{tap}", model, ("gm", "gds", "id", "vdsat"))
    body += ".control\nset num_threads=1\nop\n" + "".join(f"print {name}\n" for name in wanted) + ".endc"
    values = runner.run("preamplifier replicas", body, wanted)

    def get(instance, model, parameter):
        return values[f"@m.{instance}.m{model}[{parameter}]".lower()]

    results = {}
    for tap, node in nodes.items():
        n, p = pair["model"], diode["model"]
        gm_n = pairs * get(f"xpair{tap}", n, "gm")
        gds_n = pairs * get(f"xpair{tap}", n, "gds")
        gm_d, gds_d = diodes * get(f"xdiode{tap}", p, "gm"), diodes * get(f"xdiode{tap}", p, "gds")
        gm_c, gds_c = crosses * get(f"xcross{tap}", p, "gm"), crosses * get(f"xcross{tap}", p, "gds")
        gds_b = bleeders * get(f"xbleed{tap}", p, "gds")
        gds = gds_n + gds_d + gds_c + gds_b
        gm_d3, gm_c3 = diodes * get(f"xdiodeshift{tap}", p, "gm"), crosses * get(f"xcrossshift{tap}", p, "gm")
        results[tap] = dict(
            gain_db=20 * math.log10(gm_n / (gm_d - gm_c + gds)),
            loop_gain=gm_c / (gm_d + gds),
            loop_gain_3sigma=gm_c3 / (gm_d3 + gds),
            pair_vds=node["out"] - node["tail"],
            pair_vdsat=get(f"xpair{tap}", n, "vdsat"),
            tail_vds=node["mirror"],
            switch_vds=node["tail"] - node["mirror"],
            tail_vdsat=get(f"xtail{tap}", tail["model"], "vdsat"),
            load_vsg=vdd - node["out"],
            gm_n=gm_n, gds=gds, gm_d=gm_d, gm_c=gm_c,
            load_current=diodes * abs(get(f"xdiode{tap}", p, "id")) + crosses * abs(get(f"xcross{tap}", p, "id")),
            bleed_current=bleeders * abs(get(f"xbleed{tap}", p, "id")),
            points={"P1": ("xpair", n), "B1": ("xtail", tail["model"]), "P3": ("xdiode", p),
                    "P4": ("xcross", p), "P5": ("xbleed", p)},
            raw=values,
        )
    return results


# LATCH
def latch_metastable(runner, sizes, vdd, input_level):
    """Metastable level of the latch and the M9, M10 current there, clock high and both inputs at
    the preamplifier output."""
    m9 = sizes[("saarl_latch", "xm9_1")]
    m9_probe = probe("xlatch.xm9_1", m9["model"], ("id",))[0]
    body = f"""
vdd VDD 0 {vdd}
vclk CLK 0 {vdd}
vin IN 0 {input_level}
xlatch VDD 0 IN IN CLK OUTP OUTN saarl_latch
.nodeset v(xlatch.XP)={0.6 * vdd} v(xlatch.XN)={0.6 * vdd}
.control
set num_threads=1
op
print v(xlatch.XP) v(xlatch.XN) v(xlatch.TAIL) v(OUTP) v(OUTN)
print {m9_probe}
.endc"""
    names = ["v(xlatch.xp)", "v(xlatch.xn)", "v(xlatch.tail)", "v(outp)", "v(outn)", m9_probe]
    values = runner.run("latch metastable level", body, names)
    if abs(values["v(xlatch.xp)"] - values["v(xlatch.xn)"]) > 1e-3:
        raise SizingError("the latch operating point is not the balanced one")
    return dict(vm=values["v(xlatch.xp)"], tail=values["v(xlatch.tail)"],
                buffered=min(values["v(outp)"], values["v(outn)"]),
                m9_current=units(sizes, "saarl_latch", "xm9_") * abs(values[m9_probe.lower()]))


def latch_devices(runner, sizes, vdd, metastable):
    """Thresholds and transconductance parameters of M11 and M13, and their currents at Vm."""
    pmos, nmos = sizes[("saarl_latch", "xm11")], sizes[("saarl_latch", "xm13")]
    half = vdd / 2
    vm, tail = metastable["vm"], metastable["tail"]

    # THRESHOLDS
    # Each is BSIM's vth at |Vds| = VDD/2 and zero body bias, the bias of the latch near Vm.
    body = replica("nvth", nmos, half, half, 0, 0) + replica("pvth", pmos, half, half, vdd, vdd)
    body += replica("nvm", nmos, vm, vm, tail, 0) + replica("pvm", pmos, vm, vm, vdd, vdd)
    wanted = probe("xnvth", nmos["model"], ("vth",)) + probe("xpvth", pmos["model"], ("vth",))
    wanted += probe("xnvm", nmos["model"], ("id", "gm")) + probe("xpvm", pmos["model"], ("id", "gm"))
    body += ".control\nset num_threads=1\nop\n" + "".join(f"print {name}\n" for name in wanted) + ".endc"
    values = runner.run("latch thresholds", body, wanted)
    vthn = values[wanted[0].lower()]
    vthp = abs(values[wanted[1].lower()])

    # TRANSCONDUCTANCE PARAMETERS
    # K = 2 Id / (|Vgs| - |Vth|)^2 with 0.3 V of overdrive at |Vds| = VDD/2.
    body = replica("nk", nmos, half, vthn + 0.3, 0, 0) + replica("pk", pmos, half, vdd - vthp - 0.3, vdd, vdd)
    wanted_k = probe("xnk", nmos["model"], ("id",)) + probe("xpk", pmos["model"], ("id",))
    body += ".control\nset num_threads=1\nop\n" + "".join(f"print {name}\n" for name in wanted_k) + ".endc"
    k_values = runner.run("latch transconductance parameters", body, wanted_k)
    k_n = 2 * abs(k_values[wanted_k[0].lower()]) / 0.09
    k_p = 2 * abs(k_values[wanted_k[1].lower()]) / 0.09
    beta = k_p / k_n
    return dict(vthn=vthn, vthp=vthp, vds=half, k_n=k_n, k_p=k_p, beta=beta,
                overdrive=(vdd - vthn - vthp) / (1 + math.sqrt(beta)),
                pmos_share=abs(values[wanted[4].lower()]) / abs(values[wanted[2].lower()]),
                gm13=values[wanted[3].lower()], gm11=values[wanted[5].lower()])


# ONE CORNER
def size_corner(header, netlist, folder, vdd):
    sizes = devices()
    runner = Runner(header, netlist, folder)
    nodes = preamp_nodes(runner, vdd)
    preamp = preamp_devices(runner, header, sizes, nodes, vdd)
    metastable = {tap: latch_metastable(runner, sizes, vdd, node["out"]) for tap, node in nodes.items()}
    latch = latch_devices(runner, sizes, vdd, metastable["top"])
    return dict(nodes=nodes, preamp=preamp, metastable=metastable, latch=latch, vdd=vdd)


def figures(result, corner=None):
    """The figures that the sizing bench prints, in order."""
    top, bottom = result["preamp"]["top"], result["preamp"]["bottom"]
    latch, metastable, vdd = result["latch"], result["metastable"], result["vdd"]
    m9 = {tap: 1e6 * metastable[tap]["m9_current"] for tap in ("top", "bottom")}
    first = FIRST_CUT_M9.get(corner)
    against = []
    if first is not None:
        against = [("m9_first_cut_top_ua", first[0]), ("m9_first_cut_bottom_ua", first[1]),
                   ("m9_change_pct", max((100 * (m9["top"] / first[0] - 1), 100 * (m9["bottom"] / first[1] - 1)), key=abs))]
    return [
        ("latch_overdrive_v", latch["overdrive"]),
        ("beta", latch["beta"]),
        ("vthn_v", latch["vthn"]),
        ("vthn_vds_v", latch["vds"]),
        ("vthp_v", latch["vthp"]),
        ("vthp_vds_v", latch["vds"]),
        ("pmos_share", latch["pmos_share"]),
        ("tap_span_v", top["tail_vds"] + top["switch_vds"] - bottom["tail_vds"] - bottom["switch_vds"]),
        ("switch_vds_bottom_v", bottom["switch_vds"]),
        ("tail_vds_bottom_v", bottom["tail_vds"]),
        ("pair_vds_top_v", top["pair_vds"]),
        ("load_vsg_top_v", top["load_vsg"]),
        ("pair_margin_top_v", top["pair_vds"] - top["pair_vdsat"]),
        ("tail_margin_bottom_v", bottom["tail_vds"] - bottom["tail_vdsat"]),
        ("preamp_gain_bottom_db", bottom["gain_db"]),
        ("preamp_gain_top_db", top["gain_db"]),
        ("preamp_gds_top_us", 1e6 * top["gds"]),
        ("loop_gain_top", top["loop_gain"]),
        ("loop_gain_3sigma_top", top["loop_gain_3sigma"]),
        ("loop_gain_3sigma_bottom", bottom["loop_gain_3sigma"]),
        ("m9_current_top_ua", m9["top"]),
        ("m9_current_bottom_ua", m9["bottom"]),
    ] + against + [
        ("vm_top_v", metastable["top"]["vm"]),
        ("vm_bottom_v", metastable["bottom"]["vm"]),
        ("vm_margin_v", min(metastable["top"]["vm"], metastable["bottom"]["vm"]) - vdd / 2),
    ]


# DEVICE TABLE
def table(results, folder):
    sizes = devices()
    lines = ["# Device table", "",
             "Generated by design/size.py (`python3 design/size.py --table`) from ngspice operating points "
             "of the cells at the five corners. The cells cite the entries by name.", ""]

    lines += ["## Devices", "",
              "| Entry | Cell | Instance | Model | W (um) | L (um) | nf | Instances | Use |",
              "|---|---|---|---|---|---|---|---|---|"]
    for entry, cell, instance, count, use in ENTRIES:
        device = sizes[(cell, instance)]
        lines.append(f"| {entry} | {cell} | {instance} | {device['model'].replace('sky130_fd_pr__', '')} | "
                     f"{device['w']:g} | {device['l']:g} | {device['nf']:g} | {count} | {use} |")

    tt = results["tt"]["preamp"]["top"]
    lines += ["", "## Operating points at tt, top tap", "",
              "One instance of each entry, biased at the node voltages of the preamplifier with equal inputs at 1.175 V.", "",
              "| Entry | Id (uA) | gm/Id (1/V) | gds (uS) | Vdsat (V) |", "|---|---|---|---|---|"]
    for entry, (prefix, model) in tt["points"].items():
        raw = tt["raw"]
        key = lambda parameter: raw[f"@m.{prefix}top.m{model}[{parameter}]".lower()]
        current = abs(key("id"))
        gm = key("gm") if f"@m.{prefix}top.m{model}[gm]".lower() in raw else float("nan")
        lines.append(f"| {entry} | {1e6 * current:.2f} | {gm / current:.1f} | {1e6 * key('gds'):.2f} | {abs(key('vdsat')):.3f} |")

    lines += ["", "## Figures at each corner", "",
              "The last three columns are crossings outside the signoff corners: fast and hot at 1.62 V, slow and cold "
              "at 1.98 V, and the kit's sf section (fast NMOS, slow PMOS) cold at 1.62 V, which bounds the top-tap headroom. "
              "The M9, M10 currents are the sum of one side's units at the latch's balance (clock high, both inputs at "
              "the preamplifier output of that tap), beside the first cut's.", "",
              "| Figure | " + " | ".join(results) + " |", "|---|" + "---|" * len(results)]
    names = [name for name, _ in figures(results["tt"], "tt")]
    for index, name in enumerate(names):
        lines.append(f"| {name} | " + " | ".join(f"{figures(result, corner)[index][1]:.4g}"
                                                for corner, result in results.items()) + " |")

    slow = results["ss_cold"]["latch"]
    lines += ["", "## Latch against the paper", "",
              "Zheng and Fan, A novel method of optimizing latch comparators, Sections 2.2 and 2.3, size the latch "
              "for beta = 0.25 and vov13 = 0.25 V at 1.8 V in 0.18 um CMOS. We take beta as the ratio of the "
              "transconductance parameters of M11 and M13, each 2 Id / (|Vgs| - |Vth|)^2 at 0.3 V of overdrive, and "
              "the thresholds at |Vds| = VDD/2, all at ss_cold and 1.62 V.", "",
              "| Quantity | Paper | Saarl, ss_cold |", "|---|---|---|",
              f"| VDD (V) | 1.8 | 1.62 |",
              f"| Vthn, M13 (V) | not given | {slow['vthn']:.3f} (nfet_01v8_lvt) |",
              f"| Vthp, M11 (V) | not given | {slow['vthp']:.3f} (pfet_01v8, minimum length) |",
              f"| beta | 0.25 | {slow['beta']:.3f} |",
              f"| vov13 (V) | 0.25 | {slow['overdrive']:.3f} |",
              f"| I11/I13 at Vm | 0.25 | {slow['pmos_share']:.2g} |", "",
              "The paper's I11/I13 of 0.25 cannot hold at ss_cold: a metastable level 0.1 V above mid-supply "
              "leaves M11 with less than its threshold, so the keepers and M9 carry the current there.", ""]

    sweep = threshold_sweep(folder)
    lines += ["## Thresholds against length at ss_cold", "",
              "BSIM's vth at |Vds| = 0.81 V and zero body bias, W = 4 um.", "",
              "| L (um) | nfet_01v8 (V) | nfet_01v8_lvt (V) | pfet_01v8 (V) |", "|---|---|---|---|"]
    for length, row in sweep:
        lines.append(f"| {length:g} | {row[0]:.3f} | {row[1]:.3f} | {row[2]:.3f} |")
    TABLE.write_text("\n".join(lines) + "\n")


def threshold_sweep(folder):
    header = Path(folder) / "header_ss_cold.spice"
    header.write_text(kit_header("ss_cold"))
    empty = Path(folder) / "empty.spice"
    empty.write_text("* no cells\n")
    runner = Runner(header, empty, folder)
    rows = []
    for length in (0.15, 0.18, 0.25, 0.35, 0.5, 1.0):
        body = ""
        for name, model, source, body_node in (("n", "sky130_fd_pr__nfet_01v8", 0, 0),
                                               ("lvt", "sky130_fd_pr__nfet_01v8_lvt", 0, 0),
                                               ("p", "sky130_fd_pr__pfet_01v8", 1.62, 1.62)):
            device = dict(model=model, w=4, l=length, nf=1, ad=1.16, **{"as": 1.16}, pd=8.58, ps=8.58)
            body += replica(name, device, 0.81, 0.81, source, body_node)
        wanted = (probe("xn", "sky130_fd_pr__nfet_01v8", ("vth",)) + probe("xlvt", "sky130_fd_pr__nfet_01v8_lvt", ("vth",))
                  + probe("xp", "sky130_fd_pr__pfet_01v8", ("vth",)))
        body += ".control\nset num_threads=1\nop\n" + "".join(f"print {name}\n" for name in wanted) + ".endc"
        values = runner.run("threshold sweep", body, wanted)
        rows.append((length, [abs(values[name.lower()]) for name in wanted]))
    return rows


# ENTRY POINTS
def main(argv):
    parser = argparse.ArgumentParser(description="Sizing figures of the comparator core.")
    parser.add_argument("--table", action="store_true", help="write design/device_table.md from all five corners")
    args = parser.parse_args(argv)
    try:
        if args.table:
            results = {}
            with tempfile.TemporaryDirectory(prefix="saarl_size_") as folder:
                # Same start-up as signoff's runs, whose hsa mode shifts thresholds by about 10 mV.
                Path(folder, ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
                os.environ["SPICE_USERINIT_DIR"] = folder
                netlist = Path(folder) / "cells.spice"
                netlist.write_text("".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in CELLS))
                for corner, setting in {**CORNERS, **CROSSINGS}.items():
                    header = Path(folder) / f"header_{corner}.spice"
                    header.write_text(kit_header(corner))
                    results[corner] = size_corner(header, netlist, folder, setting["vdd"])
                table(results, folder)
            print(f"wrote {TABLE.relative_to(ROOT)}")
            return 0
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder = os.environ.get("SIGNOFF_DIR", ".")
        result = size_corner(header, netlist, folder, float(os.environ["SIGNOFF_VDD"]))
    except (SizingError, KeyError, StopIteration) as error:
        print(f"size.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures(result, os.environ.get("SIGNOFF_CORNER")):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
