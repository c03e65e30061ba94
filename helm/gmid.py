"""gm/ID design procedure of the class-AB current amplifier (hc_amp) and its output mirrors."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile

import numpy as np

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/ngspice/models")
SPICEINIT = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/ngspice/.spiceinit")

CORNERS = {
    "tt": dict(mos="mos_tt", res="res_typ", cap="cap_typ", vdd=3.3, temp=27),
    "ss_cold": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", vdd=3.0, temp=-40),
    "ss_hot": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", vdd=3.0, temp=85),
    "ff_hot": dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", vdd=3.6, temp=85),
}

# design targets
RI_TARGET = 1.7e3
GM_TARGET = 1 / (2.2 * RI_TARGET)
GMID_M1 = 8
IQ_START = GM_TARGET / GMID_M1
LENGTHS = [0.5e-6, 1e-6, 2e-6, 3e-6, 4e-6, 8e-6]
GMID_POINTS = [4, 6, 8, 10, 12, 15]
LENGTH_M1 = 1e-6
LENGTH_M3 = 1e-6
PMOS_FAMILY = [30e-6, 35e-6, 40e-6, 45e-6, 50e-6, 55e-6]

# X at zero input from the step 4 operating point; the tables are taken at this back-gate bias
X_LEVEL = {"tt": 1.35, "ss_cold": 1.44, "ff_hot": 1.26}

# mirrors, bias copy and level divider: set from the headroom lines, not by the procedure
FIXED = dict(m5=(60e-6, 3e-6), m7=(60e-6, 10e-6), m10=(4e-6, 4e-6), m11=(4e-6, 4e-6),
             m12=(13e-6, 1e-6), rw=0.5e-6, rup=135e-6, rdown=13.85e-6)
IBA = 10e-6
IQ_DESIGN = 33.5e-6
SWEEP_WIDTH = 10e-6


def header(corner):
    c = CORNERS[corner]
    return (f".lib {MODELS}/cornerMOShv.lib {c['mos']}\n"
            f".lib {MODELS}/cornerRES.lib {c['res']}\n"
            f".lib {MODELS}/cornerCAP.lib {c['cap']}\n"
            f".options method=gear reltol=1e-5 abstol=1e-14\n"
            f".temp {c['temp']}\n")


class Runner:
    def __init__(self, folder):
        self.folder = folder
        os.makedirs(folder, exist_ok=True)
        shutil.copy(SPICEINIT, os.path.join(folder, ".spiceinit"))
        self.count = 0

    def run(self, body, name):
        self.count += 1
        deck = os.path.join(self.folder, f"{name}.sp")
        with open(deck, "w") as handle:
            handle.write(body)
        env = dict(os.environ, PDK="ihp-sg13g2")
        result = subprocess.run(["ngspice", "-b", deck], cwd=self.folder, env=env,
                                capture_output=True, text=True, timeout=600)
        log = result.stdout + result.stderr
        with open(deck[:-3] + ".log", "w") as handle:
            handle.write(log)
        if result.returncode != 0 or re.search(r"^\s*Error|fatal", log, re.M):
            raise RuntimeError(f"ngspice failed on {deck}")
        return log

    def table(self, body, name, path):
        self.run(body, name)
        full = os.path.join(self.folder, path)
        data = np.loadtxt(full)
        if data.size == 0:
            raise RuntimeError(f"empty output {full}")
        return data


def values(log):
    found = {}
    for match in re.finditer(r"^([\w.\[\]@()/*+-]+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M):
        found[match.group(1).lower()] = float(match.group(2))
    return found


# step 1: device sweeps
def sweep(runner, kind, length, vsb, vds, corner, width=SWEEP_WIDTH):
    model = f"sg13_hv_{kind}"
    sign = 1 if kind == "nmos" else -1
    device = f"@n.xm1.n{model}"
    quantities = ["ids", "gm", "gds", "gmb", "vdss", "cgg"]
    vectors = " ".join(f"{device}[{q}]" for q in quantities)
    name = f"sweep_{kind}_{corner}_l{length*1e6:g}_vsb{vsb:g}_w{width*1e6:g}"
    body = (f"* {name}\n{header(corner)}"
            f"vd d 0 {sign*vds}\nvg g 0 0\nvb b 0 {-sign*vsb}\n"
            f"XM1 d g 0 b {model} w={width} l={length} ng=1 m=1\n"
            ".control\nset num_threads=1\n"
            f"save {vectors}\n"
            f"dc vg {sign*0.2} {sign*2.4} {sign*0.005}\n"
            f"wrdata {name}.txt {vectors}\n.endc\n.end\n")
    data = runner.table(body, name, f"{name}.txt")
    vgs = np.abs(data[:, 0])
    columns = {q: np.abs(data[:, 2 * k + 1]) for k, q in enumerate(quantities)}
    columns["vgs"] = vgs
    columns["gmid"] = columns["gm"] / columns["ids"]
    columns["idw"] = columns["ids"] / width
    return columns


def at_gmid(curve, gmid):
    # gm/ID falls with Vgs above weak inversion: interpolate on that branch only
    peak = int(np.argmax(curve["gmid"]))
    falling = {k: v[peak:] for k, v in curve.items()}
    order = np.argsort(falling["gmid"])
    x = falling["gmid"][order]
    if not x[0] <= gmid <= x[-1]:
        raise ValueError(f"gm/ID {gmid} outside the swept range")
    return {k: float(np.interp(gmid, x, v[order])) for k, v in falling.items()}


def step1(runner, corner, x_level):
    rows = []
    for kind, vsb in (("nmos", x_level), ("nmos", 0.0), ("pmos", 0.0)):
        for length in LENGTHS:
            curve = sweep(runner, kind, length, vsb, 1.0, corner)
            for gmid in GMID_POINTS:
                point = at_gmid(curve, gmid)
                rows.append(dict(kind=kind, vsb=vsb, l=length, gmid=gmid, idw=point["idw"],
                                 vgs=point["vgs"], vdsat=point["vdss"],
                                 gdsid=point["gds"] / point["ids"],
                                 gmbgm=point["gmb"] / point["gm"]))
    return rows


# step 2: M1 from the NMOS table at its back-gate bias
def step2(runner, corner, x_level, length, gmid=GMID_M1, gm=GM_TARGET):
    curve = sweep(runner, "nmos", length, x_level, 1.0, corner)
    point = at_gmid(curve, gmid)
    current = gm / gmid
    return dict(gmid=gmid, gm=gm, iq=current, idw=point["idw"], w1=current / point["idw"],
                vgs=point["vgs"], vdsat=point["vdss"], gmbgm=point["gmb"] / point["gm"])


# step 3: M3 from the PMOS gm(ID) family at the same current
def step3(runner, corner, length, current, gm, widths):
    family = []
    for width in widths:
        curve = sweep(runner, "pmos", length, 0.0, 1.0, corner, width=width)
        order = np.argsort(curve["ids"])
        family.append(float(np.interp(current, curve["ids"][order], curve["gm"][order])))
    family = np.array(family)
    # gm at fixed current rises with W: interpolate W on the family
    w3 = float(np.interp(gm, family, widths))
    curve = sweep(runner, "pmos", length, 0.0, 1.0, corner, width=w3)
    order = np.argsort(curve["ids"])
    vsg = float(np.interp(current, curve["ids"][order], curve["vgs"][order]))
    return dict(widths=list(widths), gm_at_iq=list(family), w3=w3, vsg=vsg,
                gmw=gm / w3, idw=current / w3)


# step 4: the amplifier's operating point
AMP_DEVICES = {
    # name: (kind, drain, gate, source, bulk)
    "m1": ("nmos", "dp", "g1", "x", "vss"),
    "m2": ("nmos", "g1", "g1", "mid", "vss"),
    "m3": ("pmos", "dn", "g3", "x", "x"),
    "m4": ("pmos", "g3", "g3", "mid", "mid"),
    "m5": ("pmos", "dp", "dp", "vdd", "vdd"),
    "m7": ("nmos", "dn", "dn", "vss", "vss"),
    "m9": ("pmos", "g1", "pb", "vdd", "vdd"),
    "m10": ("nmos", "iba", "iba", "vss", "vss"),
    "m11": ("nmos", "pb", "iba", "vss", "vss"),
    "m12": ("pmos", "pb", "pb", "vdd", "vdd"),
}


def amp_deck(sizes, corner, iin=0.0, iba=10e-6, name="amp"):
    c = CORNERS[corner]
    lines = [f"* {name}", header(corner).rstrip(),
             f"vdd vdd 0 {c['vdd']}", "vss vss 0 0",
             f"iba vdd iba {iba}", f"iin vss x {iin}"]
    for device, (kind, d, g, s, b) in AMP_DEVICES.items():
        w, l = sizes[device]
        lines.append(f"X{device} {d} {g} {s} {b} sg13_hv_{kind} w={w:.4g} l={l:.4g} ng=1 m=1")
    lines.append(f"xrup vdd g3 vss rppd w={sizes['rw']:.4g} l={sizes['rup']:.4g} m=1 b=0")
    lines.append(f"xrdown g3 vss vss rppd w={sizes['rw']:.4g} l={sizes['rdown']:.4g} m=1 b=0")
    quantities = ["ids", "gm", "gmb", "vdss", "vth", "gds"]
    probes = []
    for device, (kind, *_) in AMP_DEVICES.items():
        probes += [f"@n.x{device}.nsg13_hv_{kind}[{q}]" for q in quantities]
    lines += [".control", "set num_threads=1", "op",
              "print " + " ".join(f"v({n})" for n in
                                  ("x", "mid", "g1", "g3", "dp", "dn", "pb", "iba")),
              *[f"print {p}" for p in probes], ".endc", ".end"]
    return "\n".join(lines) + "\n"


def operating_point(runner, sizes, corner, iin=0.0, iba=10e-6, name="amp"):
    log = runner.run(amp_deck(sizes, corner, iin, iba, name), name)
    found = values(log)
    c = CORNERS[corner]
    node = {n: found[f"v({n})"] for n in ("x", "mid", "g1", "g3", "dp", "dn", "pb", "iba")}
    node.update(vdd=c["vdd"], vss=0.0)
    devices = {}
    for device, (kind, d, g, s, b) in AMP_DEVICES.items():
        key = f"@n.x{device}.nsg13_hv_{kind}"
        q = {k: found[f"{key}[{k}]"] for k in ("ids", "gm", "gmb", "vdss", "vth", "gds")}
        sign = 1 if kind == "nmos" else -1
        vgs = sign * (node[g] - node[s])
        vds = sign * (node[d] - node[s])
        devices[device] = dict(id=abs(q["ids"]), gm=q["gm"], gmb=q["gmb"], vgs=vgs, vds=vds,
                               vdsat=q["vdss"], margin=vds - q["vdss"], vth=q["vth"])
    return node, devices


def ri_estimate(devices):
    return 1 / (devices["m1"]["gm"] + devices["m1"]["gmb"] + devices["m3"]["gm"])


def sized(sizes, **changes):
    new = dict(sizes)
    new.update(changes)
    return new


def with_w3(sizes, w3):
    return sized(sizes, m3=(w3, sizes["m3"][1]), m4=(w3, sizes["m4"][1]))


def with_bias(sizes, ratio):
    w12, l12 = sizes["m12"]
    return sized(sizes, m9=(w12 * ratio, l12))


def crossing(xs, ys, target):
    ys = np.asarray(ys) - target
    for k in range(len(xs) - 1):
        if ys[k] == 0:
            return xs[k]
        if ys[k] * ys[k + 1] < 0:
            return xs[k] + (xs[k + 1] - xs[k]) * ys[k] / (ys[k] - ys[k + 1])
    raise ValueError("no crossing in the swept range")


def step4(runner, sizes, corner="tt"):
    iterations = []

    def record(label, sizes):
        node, devices = operating_point(runner, sizes, corner, name=f"step4_{len(iterations)}")
        iterations.append(dict(label=label, node=node, devices=devices, sizes=dict(sizes)))
        return devices

    record("I: widths from the tables", sizes)

    # II: re-centre Iq on gm1
    ratio0 = sizes["m9"][0] / sizes["m12"][0]
    ratios = ratio0 * np.linspace(0.85, 1.15, 7)
    gm1 = [operating_point(runner, with_bias(sizes, r), corner, name=f"sweep_iq_{k}")[1]["m1"]["gm"]
           for k, r in enumerate(ratios)]
    ratio = round(crossing(ratios, gm1, GM_TARGET) * sizes["m12"][0], 7) / sizes["m12"][0]
    sizes = with_bias(sizes, ratio)
    record("II: Iq re-centred on gm1", sizes)

    # III: re-centre W3 on gm3 = gm1
    w30 = sizes["m3"][0]
    widths = w30 * np.linspace(0.9, 1.1, 9)
    difference = []
    for k, w in enumerate(widths):
        devices = operating_point(runner, with_w3(sizes, w), corner, name=f"sweep_w3_{k}")[1]
        difference.append(devices["m3"]["gm"] - devices["m1"]["gm"])
    w3 = round(crossing(widths, difference, 0.0), 7)
    sizes = with_w3(sizes, w3)
    devices = record("III: W3 re-centred on gm3 = gm1", sizes)
    return iterations, sizes, dict(ratio_bias=ratio, w3=w3, gm1=gm1, ratios=list(ratios),
                                   widths=list(widths), difference=difference)


# step 5: Iq against zero-code sigma and settling, on the netlisted cells
NETLISTS = "build/xschem"
MISMATCH = dict(nmos=(7e-3, 0.005), pmos=(4.5e-3, 0.004))   # delvto (V um), beta (um)
X_LOAD = 1e-12      # array drains and wiring on x, an estimate
SETTLE_BAND = 2.5e-6
STEP_AT = 100e-9


def cells(names=("hc_amp", "hc_omirror_p", "hc_omirror_n")):
    text = []
    for name in names:
        path = os.path.join(NETLISTS, f"{name}.spice")
        with open(path) as handle:
            body = handle.read()
        # xschem comments out the top cell's subckt lines
        body = re.sub(r"^\*\*(\.subckt|\.ends)", r"\1", body, flags=re.M)
        text.append(body.replace("\n.end\n", "\n"))
    return "\n".join(text)


def dac_stage(corner, iba, wave, rng=1):
    c = CORNERS[corner]
    vdd = c["vdd"]
    return "\n".join([
        header(corner).rstrip(), cells(),
        f"vdd vdd 0 {vdd}", "vss vss 0 0", f"vmid vmid 0 {vdd / 2}",
        f"iba vdd iba {iba}", "riba vdd iba 50meg", "ciba vdd iba 1p",
        f"vrng rng_source 0 {vdd * rng}", "rrng rng_source rng 1k",
        f"vrngb rngb_source 0 {vdd * (1 - rng)}", "rrngb rngb_source rngb 1k",
        "xamp vdd vss x iba dp dn hc_amp",
        "xmirp vdd vss dp iout rng rngb hc_omirror_p",
        "xmirn vdd vss dn iout rng rngb hc_omirror_n",
        "vammeter iout iout_load 0",
        "xrload iout_load vmid vss rsil w=1e-6 l=13.1e-6 m=1 b=0",
        "xcload iout_load vss cap_cmim w=36.5e-6 l=36.5e-6 m=1",
        f"cx x 0 {X_LOAD}",
        f"iin 0 x {wave}"])


def settle(runner, corner, iba, name):
    final_deck = dac_stage(corner, iba, "dc 63u") + (
        "\n.control\nset num_threads=1\nop\nprint i(vammeter) v(x)\n.endc\n.end\n")
    final = values(runner.run(f"* {name} final\n" + final_deck, f"{name}_final"))["i(vammeter)"]
    wave = f"pwl(0 -64u {STEP_AT} -64u {STEP_AT + 2e-9} 63u)"
    deck = dac_stage(corner, iba, wave) + (
        "\n.control\nset num_threads=1\nsave i(vammeter)\n"
        f"tran 0.5n 1.5u\nwrdata {name}.txt i(vammeter)\n.endc\n.end\n")
    data = runner.table(f"* {name}\n" + deck, name, f"{name}.txt")
    time, current = data[:, 0], data[:, 1]
    outside = np.nonzero(np.abs(current - final) > SETTLE_BAND)[0]
    if len(outside) == 0 or outside[-1] == len(time) - 1:
        raise RuntimeError(f"{name}: no settling inside the window")
    return (time[outside[-1] + 1] - STEP_AT) * 1e9, final


def mirror_sigma(devices, sizes):
    sigma = {}
    for device, kind in (("m5", "pmos"), ("m7", "nmos")):
        vt, beta = MISMATCH[kind]
        area = sizes[device][0] * sizes[device][1] * 1e12
        gmid = devices[device]["gm"] / devices[device]["id"]
        sigma[device] = np.sqrt(2) * np.hypot(gmid * vt, beta) / np.sqrt(area)
    return sigma


def step5(runner, sizes, scales, corners=("tt", "ss_hot")):
    rows = []
    for scale in scales:
        iba = IBA * scale
        node, devices = operating_point(runner, sizes, "tt", iba=iba, name=f"tradeoff_op_{scale:g}")
        sigma = mirror_sigma(devices, sizes)
        iq = devices["m1"]["id"]
        zero = iq * np.hypot(sigma["m5"], sigma["m7"])
        times = [settle(runner, corner, iba, f"settle_{corner}_{scale:g}")[0] for corner in corners]
        rows.append([f"{iba * 1e6:.1f}", f"{iq * 1e6:.1f}", f"{sigma['m5'] * 100:.3f}",
                     f"{sigma['m7'] * 100:.3f}", f"{zero * 1e6:.3f}"] + [f"{t:.0f}" for t in times])
    return markdown(["iba (uA)", "Iq (uA)", "sp (%)", "sn (%)", "zero-code sigma, low (LSB)"]
                    + [f"settle_ns {corner}" for corner in corners], rows)


# step 6: headroom listing, bias offset and mirror ratios, on the netlisted cells
PORTS = {"xamp": {"in": "x", "iba": "iba", "dp": "dp", "dn": "dn"},
         "xmirp": {"dp": "dp", "out": "iout", "rng": "rng", "rngb": "rngb"},
         "xmirn": {"dn": "dn", "out": "iout", "rng": "rng", "rngb": "rngb"}}
INSTANCES = (("xamp", "hc_amp"), ("xmirp", "hc_omirror_p"), ("xmirn", "hc_omirror_n"))


def netlisted_devices():
    found = []
    for instance, cell in INSTANCES:
        with open(os.path.join(NETLISTS, f"{cell}.spice")) as handle:
            for line in handle:
                fields = line.split()
                if fields and fields[0].startswith("XM"):
                    pins = [PORTS[instance].get(n, n if n in ("vdd", "vss") else f"{instance}.{n}")
                            for n in fields[1:5]]
                    found.append((f"{instance}.{fields[0].lower()}", fields[5], *pins))
    return found


def stage_point(runner, corner, iin, rng, iba=IBA):
    devices = netlisted_devices()
    nets = sorted({n for d in devices for n in d[2:6]} - {"vss"})
    probes = [f"@n.{name}.n{model}[{q}]" for name, model, *_ in devices for q in ("ids", "vdss")]
    deck = (f"* stage {corner}\n" + dac_stage(corner, iba, f"dc {iin}", rng=rng)
            + "\n.control\nset num_threads=1\nop\nprint i(vammeter)\n"
            + "".join(f"print v({n})\n" for n in nets)
            + "".join(f"print {p}\n" for p in probes) + ".endc\n.end\n")
    found = values(runner.run(deck, f"stage_{corner}_{rng}_{iin * 1e6:+.0f}_{iba * 1e6:g}"))
    volt = lambda n: 0.0 if n == "vss" else found[f"v({n})"]
    rows = []
    for name, model, d, g, s_, b in devices:
        sign = 1 if "nmos" in model else -1
        key = f"@n.{name}.n{model}"
        vds = sign * (volt(d) - volt(s_))
        rows.append(dict(name=name, id=abs(found[f"{key}[ids]"]), vgs=sign * (volt(g) - volt(s_)),
                         vds=vds, vdsat=found[f"{key}[vdss]"],
                         margin=vds - found[f"{key}[vdss]"]))
    return found, rows


def listing(runner, corner, rng):
    inputs = (-64e-6, 0.0, 63e-6)
    points = [stage_point(runner, corner, iin, rng) for iin in inputs]
    heads = ["device"]
    for iin in inputs:
        code = round(iin * 1e6) + 64
        heads += [f"code {code}: Id (uA)", "Vgs", "Vds", "Vdsat", "Vds - Vdsat"]
    rows = []
    for k, row in enumerate(points[0][1]):
        if all(p[1][k]["id"] < 1e-9 for p in points):
            continue
        cells = [row["name"]]
        for _, devices in points:
            d = devices[k]
            cells += [f"{d['id'] * 1e6:.1f}", f"{d['vgs']:.3f}", f"{d['vds']:.3f}",
                      f"{d['vdsat']:.3f}", f"{d['margin']:+.3f}"]
        rows.append(cells)
    nodes = markdown(["code", "X (V)", "dp (V)", "dn (V)", "I_out (uA)"],
                     [[f"{round(iin * 1e6) + 64}", f"{p[0]['v(x)']:.3f}", f"{p[0]['v(dp)']:.3f}",
                       f"{p[0]['v(dn)']:.3f}", f"{-p[0]['i(vammeter)'] * 1e6:+.2f}"]
                      for iin, p in zip(inputs, points)])
    return nodes + "\n\n" + markdown(heads, rows)


def bias_offset(runner, corners):
    rows = []
    for corner in corners:
        shift = []
        for scale in (1.0, 1.05, 0.95):
            found, _ = stage_point(runner, corner, 0.0, 0, iba=IBA * scale)
            shift.append(found["v(x)"])
        rows.append([corner, f"{shift[0]:.4f}", f"{(shift[1] - shift[0]) * 1e3:+.1f}",
                     f"{(shift[2] - shift[0]) * 1e3:+.1f}"])
    return markdown(["corner", "X (V)", "iba +5 % (mV)", "iba -5 % (mV)"], rows)


def mirror_ratios(runner, corners, currents=(14e-6, IQ_DESIGN, 80e-6)):
    rows = []
    for corner in corners:
        vdd = CORNERS[corner]["vdd"]
        eps = {}
        for current in currents:
            deck = "\n".join([
                f"* mirrors {corner}", header(corner).rstrip(),
                cells(("hc_omirror_p", "hc_omirror_n")),
                f"vdd vdd 0 {vdd}", "vss vss 0 0", "vrng rng 0 0", f"vrngb rngb 0 {vdd}",
                f"ip dp 0 {current}", f"in vdd dn {current}",
                "xmirp vdd vss dp outp rng rngb hc_omirror_p",
                "xmirn vdd vss dn outn rng rngb hc_omirror_n",
                f"vop outp 0 {vdd / 2}", f"von vdd outn {vdd / 2}",
                ".control", "set num_threads=1", "op", "print i(vop) i(von)", ".endc", ".end", ""])
            found = values(runner.run(deck, f"mirrors_{corner}_{current * 1e6:g}"))
            eps[current] = (found["i(vop)"] / current - 1, found["i(von)"] / current - 1)
        for current in currents:
            p, n = eps[current]
            rows.append([corner, f"{current * 1e6:g}", f"{p * 100:+.3f}", f"{n * 100:+.3f}",
                         f"{(p - n) * 100:+.3f}"])
        low, high = eps[currents[0]], eps[currents[-1]]
        rows.append([corner, f"change {currents[0] * 1e6:g} to {currents[-1] * 1e6:g}",
                     f"{(high[0] - low[0]) * 100:+.3f}", f"{(high[1] - low[1]) * 100:+.3f}", ""])
    return markdown(["corner", "current (uA)", "eps_p (%)", "eps_n (%)", "eps_p - eps_n (%)"], rows)


def mirror_mismatch(runner, samples, current):
    rows = []
    for rng, gain in ((0, 1), (1, 5)):
        ratios = []
        for seed in range(1, samples + 1):
            deck = "\n".join([
                f"* mirror mismatch {seed}", f".options seed={seed}",
                header("tt").replace("mos_tt", "mos_tt_mismatch").rstrip(),
                cells(("hc_omirror_p", "hc_omirror_n")),
                "vdd vdd 0 3.3", "vss vss 0 0", f"vrng rng 0 {3.3 * rng}",
                f"vrngb rngb 0 {3.3 * (1 - rng)}", f"ip dp 0 {current}", f"in vdd dn {current}",
                "xmirp vdd vss dp outp rng rngb hc_omirror_p",
                "xmirn vdd vss dn outn rng rngb hc_omirror_n",
                "vop outp 0 1.65", "von vdd outn 1.65",
                ".control", "set num_threads=1", "op", "print i(vop) i(von)", ".endc", ".end", ""])
            found = values(runner.run(deck, f"mismatch_{rng}_{seed}"))
            ratios.append((found["i(vop)"] / (gain * current), found["i(von)"] / (gain * current)))
        ratios = np.array(ratios)
        spread = np.std(ratios, axis=0, ddof=1) * 100
        rows.append([f"{gain}", f"{samples}", f"{np.mean(ratios[:, 0]):.5f}", f"{spread[0]:.3f}",
                     f"{np.mean(ratios[:, 1]):.5f}", f"{spread[1]:.3f}"])
    return markdown(["gain", "samples", "P mean ratio", "P sigma (%)", "N mean ratio",
                     "N sigma (%)"], rows)


# report
def markdown(headings, rows):
    lines = ["| " + " | ".join(headings) + " |", "|" + "---|" * len(headings)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def table1(rows, kind, vsb, quantity, scale, digits):
    lengths = sorted({r["l"] for r in rows})
    body = []
    for gmid in GMID_POINTS:
        cells = [f"{gmid}"]
        for length in lengths:
            match = [r for r in rows if r["kind"] == kind and r["vsb"] == vsb
                     and r["l"] == length and r["gmid"] == gmid]
            cells.append(f"{match[0][quantity] * scale:.{digits}f}" if match else "")
        body.append(cells)
    return markdown(["gm/ID (1/V)"] + [f"L {length * 1e6:g} um" for length in lengths], body)


def print_step1(rows, corner):
    for kind, vsb in (("nmos", X_LEVEL[corner]), ("pmos", 0.0), ("nmos", 0.0)):
        title = f"sg13_hv_{kind}, Vsb {vsb:g} V, Vds 1 V, {corner}"
        print(f"\n{title}: ID/W (uA/um)\n")
        print(table1(rows, kind, vsb, "idw", 1, 3))
        print(f"\n{title}: Vgs (V)\n")
        print(table1(rows, kind, vsb, "vgs", 1, 3))
        print(f"\n{title}: gds/ID (%/V)\n")
        print(table1(rows, kind, vsb, "gdsid", 100, 2))
    nmos = [r for r in rows if r["kind"] == "nmos" and r["vsb"] > 0 and r["l"] == LENGTH_M1]
    print(f"\ngmb/gm of sg13_hv_nmos at L {LENGTH_M1 * 1e6:g} um, Vsb {X_LEVEL[corner]:g} V: "
          + ", ".join(f"{r['gmbgm']:.3f} (gm/ID {r['gmid']})" for r in nmos))


def iteration_rows(iterations):
    rows = []
    for item in iterations:
        d = item["devices"]
        rows.append([item["label"]] + [f"{d[m][q] * 1e6:.1f}" for m in ("m1", "m3", "m2", "m4")
                                       for q in ("id", "gm")]
                    + [f"{item['node']['x']:.3f}", f"{ri_estimate(d):.0f}",
                       f"{(d['m3']['gm'] / d['m1']['gm'] - 1) * 100:+.2f}"])
    return markdown(["iteration", "Id1 (uA)", "gm1 (uS)", "Id3 (uA)", "gm3 (uS)", "Id2 (uA)",
                     "gm2 (uS)", "Id4 (uA)", "gm4 (uS)", "X (V)", "Ri est. (ohm)",
                     "gm3/gm1 - 1 (%)"], rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", help="folder for the decks and logs (default: a new temporary one)")
    parser.add_argument("--corners", default="ss_cold,ff_hot",
                        help="corners for the rerun, reported and not tuned on")
    parser.add_argument("--tradeoff", action="store_true",
                        help="also step 5, on the netlists in build/xschem (make them first)")
    parser.add_argument("--mismatch", type=int, default=0, metavar="N",
                        help="also N mismatch samples of the mirrors at tt, seeds 1 to N")
    parser.add_argument("--checks", action="store_true",
                        help="also step 6, on the netlists in build/xschem (make them first)")
    args = parser.parse_args(argv)
    runner = Runner(args.run or tempfile.mkdtemp(prefix="gmid_"))
    print(f"decks and logs in {runner.folder}")

    print("\n## Step 1: gm/ID tables at tt")
    print_step1(step1(runner, "tt", X_LEVEL["tt"]), "tt")

    print("\n## Step 2: M1 from the NMOS table")
    m1 = step2(runner, "tt", X_LEVEL["tt"], LENGTH_M1)
    w1 = round(m1["w1"], 7)
    print(markdown(["gm target (uS)", "gm/ID (1/V)", "Iq (uA)", "ID/W (uA/um)", "W1 (um)",
                    "W1 drawn (um)", "Vgs (V)", "gmb/gm"],
                   [[f"{m1['gm'] * 1e6:.1f}", f"{m1['gmid']:g}", f"{m1['iq'] * 1e6:.1f}",
                     f"{m1['idw']:.3f}", f"{m1['w1'] * 1e6:.2f}", f"{w1 * 1e6:.1f}",
                     f"{m1['vgs']:.3f}", f"{m1['gmbgm']:.3f}"]]))

    print("\n## Step 3: M3 from the PMOS gm(ID) family at Iq")
    m3 = step3(runner, "tt", LENGTH_M3, m1["iq"], m1["gm"], PMOS_FAMILY)
    w3 = round(m3["w3"], 7)
    print(markdown(["W (um)"] + [f"{w * 1e6:g}" for w in m3["widths"]],
                   [["gm at Iq (uS)"] + [f"{g * 1e6:.1f}" for g in m3["gm_at_iq"]]]))
    print(f"\nW3 = {m3['w3'] * 1e6:.2f} um (drawn {w3 * 1e6:.1f} um), Vsg {m3['vsg']:.3f} V, "
          f"gm/W {m3['gmw']:.2f} uS/um, ID/W {m3['idw']:.3f} uA/um")

    print("\n## Step 4: operating point, Iq and W3/W1 re-centred at tt")
    sizes = sized(FIXED, m1=(w1, LENGTH_M1), m2=(w1, LENGTH_M1), m3=(w3, LENGTH_M3),
                  m4=(w3, LENGTH_M3))
    sizes = with_bias(sizes, round(m1["iq"] / IBA * FIXED["m12"][0], 7) / FIXED["m12"][0])
    iterations, final, detail = step4(runner, sizes, "tt")
    print(markdown(["M9/M12"] + [f"{r:.3f}" for r in detail["ratios"]],
                   [["gm1 (uS)"] + [f"{g * 1e6:.1f}" for g in detail["gm1"]]]))
    print()
    print(markdown(["W3 (um)"] + [f"{w * 1e6:.2f}" for w in detail["widths"]],
                   [["gm3 - gm1 (uS)"] + [f"{g * 1e6:+.2f}" for g in detail["difference"]]]))
    print()
    print(iteration_rows(iterations))
    print("\nfinal sizes: " + ", ".join(
        f"{k} {v[0] * 1e6:.1f}/{v[1] * 1e6:g} um" for k, v in final.items() if isinstance(v, tuple)))
    x_tt = iterations[-1]["node"]["x"]
    if abs(x_tt - X_LEVEL["tt"]) > 0.05:
        print(f"warning: X is {x_tt:.3f} V, the tables were taken at {X_LEVEL['tt']} V")

    rows = []
    for corner in args.corners.split(","):
        print(f"\n## Rerun at {corner} (reported, not tuned on)")
        print_step1(step1(runner, corner, X_LEVEL[corner]), corner)
        node, devices = operating_point(runner, final, corner, name=f"final_{corner}")
        rows.append(dict(label=corner, node=node, devices=devices))
    node, devices = operating_point(runner, final, "tt", name="final_tt")
    rows.insert(0, dict(label="tt", node=node, devices=devices))
    print("\n## Final sizes at each corner\n")
    print(iteration_rows(rows))

    if args.tradeoff:
        print("\n## Step 5: Iq against zero-code sigma and settling (0 -> 127, high range)\n")
        print(step5(runner, final, [0.9, 1.0, 1.2, 1.5]))

    if args.mismatch:
        print(f"\n## Step 5: mirror ratio under mismatch at tt, {IQ_DESIGN * 1e6:g} uA a segment\n")
        print(mirror_mismatch(runner, args.mismatch, IQ_DESIGN))

    if args.checks:
        print("\n## Step 6: segment/diode ratio error, low range, drain at vdd/2\n")
        print(mirror_ratios(runner, ["tt", "ss_cold", "ss_hot", "ff_hot"]))
        print("\n## Step 6: shift of X with a 5 % change of iba, zero input\n")
        print(bias_offset(runner, ["tt", "ss_cold", "ss_hot", "ff_hot"]))
        for rng in (0, 1):
            print(f"\n## Step 6: operating points at ss_cold, rng = {rng}\n")
            print(listing(runner, "ss_cold", rng))
    print(f"\n{runner.count} ngspice runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
