#!/usr/bin/env python3
"""model: kitreg's error budget, PSRR and noise from block runs at the corner signoff gives.

The runs (ngspice, the kit's models, the cells from $SIGNOFF_NETLIST, the core as signoff
gives it: its extraction; bias, divider and comparator through their wire-load wrappers
<block>_wl from work/xsch/wireloads.spice, made by make xsch):
  nominal.sp   the regulator at 0.5 mA and 100 pF (bias, core, divider, the comparator off
               as FB's next stage): a DC sweep of the code 0..127 (the trim's per-bit
               weights, the amplifier's offset at code 64, the divider's ratio), the code
               stepped 64 -> 32 in a 1.2 us transient (the settling left when the comparator
               decides, 750 ns after a code change), a DC sweep of temperature at code 64.
  supply.sp    the regulator at 1 mA and 100 pF, code 64: the AC run of VOUT / VIN (the
               PSRR the model fits), the .noise spectrum, and a transient with a 50 mV,
               100 kHz sine on VIN, whose VOUT is fitted with a sine after settling: the
               transistors' PSRR at 100 kHz, measured apart from the AC run (R17).
  ampN.sp      AMP_COPIES runs of the regulator (bias, core, divider) at code 64 on the
               corner's mismatch sections (fixed seeds), each started at the nominal
               operating point: the spread of the amplifier's offset.
  divider.sp   DIV_COPIES dividers on the mismatch sections: the spread of its ratio.
  unit.sp      one trim DAC unit at the nominal operating point's bias: its gm / Id; the
               trim's step errors are the kit's matching constants (its ngspice mismatch
               parameters) times that sensitivity, over the units of each bit as the core's
               netlist holds them (a binary array sharing one reference diode).
  comparator.sp / comparator_mm.sp  the comparator with its bias (one copy on the nominal
               sections, CMP_COPIES copies on the mismatch sections, fixed seed), its input
               held by an ideal loop where the preamplifier's outputs balance: the
               comparator's offset is taken as that balance (the latch's share, 0.1 to
               0.3 mV in the comparator's own clocked bench, is left out).
Then 2000 fixed-seed draws through the FSM's search (model/kitreg_model.py) and the rational
fit of the AC run (model/measure.py). Writes no cache and reads no other bench's results.
"""
import functools
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

import ngspice_run
# the shared runner's error and reader of 'name = number' lines
from ngspice_run import BenchError, figures as echoed

ROOT = Path(__file__).resolve().parent.parent
# the blocks simulated as schematics, each in a wrapper with its estimated wire loads
WIRELOADS = ROOT / "work" / "xsch" / "wireloads.spice"
sys.path.insert(0, str(ROOT))
from model import kitreg_model as km  # noqa: E402
from model import measure  # noqa: E402

VREF = 0.6
LOAD_CAL, LOAD_PSRR = 0.5e-3, 1e-3
AMP_COPIES = 14           # mismatch samples of bias, core and divider (one run each)
DIV_COPIES = 100          # mismatch copies of the divider
CMP_COPIES = 30           # mismatch copies of the comparator with its bias
SEED_AMP, SEED_DIV, SEED_CMP = 201, 103, 102   # the mismatch runs' seeds (amp: 201 + i)
SEED_DRAWS = 2026               # the 2000 draws' seed
DRAWS = 2000
T_DECIDE = 0.75e-6        # code change to the comparator's evaluation (two clocks at 2 MHz)
T_STEP = 0.2e-6           # when the settling run changes the code
F_SINE, A_SINE = 100e3, 0.05    # the transient PSRR's sine on VIN
SINE_PERIODS = 2          # periods fitted, at the end of the run
TRAN_END = 30e-6          # 1 period to settle, 2 fitted
TEMP_RANGE = (-20.0, 85.0)
# The PSRR's fit from 1 Hz to 10 MHz: the loop's bandwidth and a decade beyond. Above it
# the supply gain has the pass device's and the load's resonances (a peak near 30 MHz at
# tt), which four poles can't follow; the fit is for 100 kHz.
FIT_BAND = (1.0, 10e6)
MISMATCH_LIBS = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib")


# ---------------------------------------------------------------- netlists

def trim_decoder(code_node, prefix="t"):
    """B sources that turn the voltage on code_node (a code) into TRIMk (1.2 V when bit k is
    set) and TRIM_Nk, each through 1 kOhm as from the FSM's registers."""
    lines = []
    for k in range(km.BITS):
        lo, hi = 1 << k, 1 << (k + 1)
        lines += [
            f"B{prefix}{k} {prefix}{k}_s 0 V = 1.2*(floor((v({code_node})+0.5)/{lo})"
            f" - 2*floor((v({code_node})+0.5)/{hi}))",
            f"B{prefix}n{k} {prefix}n{k}_s 0 V = 1.2 - v({prefix}{k}_s)",
            f"R{prefix}{k} {prefix}{k}_s {prefix}{k} 1k",
            f"R{prefix}n{k} {prefix}n{k}_s {prefix}n{k} 1k"]
    return lines


def trim_pins(prefix="t"):
    return " ".join([f"{prefix}{k}" for k in range(km.BITS - 1, -1, -1)] +
                    [f"{prefix}n{k}" for k in range(km.BITS - 1, -1, -1)])


def regulator(tag="", iload=LOAD_CAL, comparator=True, cload=True, prefix="t"):
    """One regulator on the shared vin, vref and en: bias, core, divider, the por's input
    diode on IB_POR; the comparator disabled (its clock and enable on VSS) as FB's next
    stage; 100 pF of cmim; a load that draws once VOUT passes 1 V."""
    s = tag
    lines = [
        f"XBIAS{s} vin 0 vref en en_vin{s} ib_ea{s} ib_dac{s} ib_cmp{s} ib_por{s} en_off{s}"
        " bias_wl",
        # EN_OFF's next stage: the por's hv reset NMOS gate
        f"XLOFF{s} 0 en_off{s} 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1",
        f"XCORE{s} vin 0 vout{s} fb{s} vref en_vin{s} ib_ea{s} ib_dac{s} {trim_pins(prefix)}"
        " core",
        f"XDIV{s} vout{s} fb{s} 0 divider_wl",
        f"XLPOR{s} ib_por{s} ib_por{s} vout{s} vout{s} sg13_lv_pmos w=1u l=2u ng=1 m=1",
        f"BLOAD{s} vout{s} 0 I = {iload:g}*0.5*(1+tanh((v(vout{s})-1)/0.02))"]
    if comparator:
        lines.append(f"XCMP{s} vout{s} 0 fb{s} vref 0 0 ib_cmp{s} cmp{s} comparator_wl")
    else:
        # the comparator's bias input, a diode to VOUT, keeps IB_CMP where it sits
        lines.append(f"XLCMP{s} ib_cmp{s} ib_cmp{s} vout{s} vout{s} sg13_lv_pmos w=4u l=2u"
                     " ng=1 m=1")
    if cload:
        lines += [f"XCL{s}_{k} vout{s} 0 cap_cmim w=81.6u l=81.6u m=1" for k in range(10)]
    return lines


def supplies(vin_source="dc {vdd}"):
    return [f"VINS vin_s 0 {vin_source}", "RVIN vin_s vin 0.5",
            "VREFS vref_s 0 dc 0.6", "RREF vref_s vref 1k",
            "VENS en_s 0 dc {vlogic}", "REN en_s en 1k"]


def deck(title, header, netlist, body, control):
    return "\n".join([f"* model: {title}", f".include {header}", f".include {netlist}",
                      f".include {WIRELOADS}", *body, ".control", *control,
                      "rusage totalcputime", ".endc", ".end"]) + "\n"


def nominal_deck(header, netlist):
    body = supplies() + [
        # the code: swept at DC; in the transient 64, then 32 from T_STEP (bits 6 and 5 change)
        f"VCODE code 0 dc 64 pwl(0 64 {T_STEP:g} 64 {T_STEP + 1e-9:g} 32)"] + \
        trim_decoder("code") + regulator(iload=LOAD_CAL)
    t_lo, t_hi = TEMP_RANGE
    control = [
        "set wr_vecnames", "set wr_singlescale",
        # every node at code 64 (the DAC unit's bias for its gm / Id)
        "op",
        "wrdata op.txt all",
        "dc vcode 0 127 1",
        "let dfb = v(fb) - v(vref)",
        "wrdata trim.txt dfb v(vout)",
        f"tran 2n {T_STEP + T_DECIDE + 0.25e-6:g} 0 2n",
        "let dfbt = v(fb) - v(vref)",
        f"meas tran dfb_decide find dfbt at={T_STEP + T_DECIDE:g}",
        f"meas tran dfb_before find dfbt at={T_STEP * 0.9:g}",
        f"dc temp {t_lo:g} {t_hi:g} 5",
        "let dfbtemp = v(fb) - v(vref)",
        "wrdata temp.txt v(vout) dfbtemp"]
    return deck("trim, settling and drift of the regulator at 0.5 mA (nominal devices)",
                header, netlist, body, control)


CODE64_PINS = "trh trl trl trl trl trl trl trl trh trh trh trh trh trh"


def supply_deck(header, netlist):
    body = supplies(f"dc {{vdd}} ac 1 sin({{vdd}} {A_SINE:g} {F_SINE:g})") + [
        # code 64: TRIM6 and TRIM_N5..TRIM_N0 high
        "VTRH trh_s 0 dc 1.2", "RTRH trh_s trh 1k", "RTRL 0 trl 1k"] + \
        [ln.replace(trim_pins(), CODE64_PINS)
         for ln in regulator(iload=LOAD_PSRR)]
    control = [
        "set wr_vecnames", "set wr_singlescale",
        "op",
        "ac dec 20 1 100meg",
        "let h = v(vout)/v(vin)",
        "wrdata ac.txt h",
        "noise v(vout) vins dec 20 10 1meg",
        "setplot noise1",
        "wrdata noise.txt onoise_spectrum",
        "save v(vout) v(vin)",
        f"tran 20n {TRAN_END:g} 0 20n",
        "wrdata tran_vout.txt v(vout)",
        "wrdata tran_vin.txt v(vin)"]
    return deck("supply rejection and noise of the regulator at 1 mA (nominal devices)",
                header, netlist, body, control)


def read_op(path):
    """{node: volts} from a 'wrdata ... all' of an operating point (wr_vecnames,
    wr_singlescale), leaving out the scale, branch currents and devices' inner nodes."""
    rows = [r.split() for r in Path(path).read_text().splitlines() if r.strip()]
    if len(rows) != 2 or len(rows[0]) != len(rows[1]):
        raise BenchError(f"{Path(path).name}: not one operating point")
    volts = {}
    for name, value in list(zip(*rows))[1:]:
        if "#" in name or name.startswith("i("):
            continue
        try:
            volts[name] = float(value)
        except ValueError:
            raise BenchError(f"{Path(path).name}: {name} = {value!r}") from None
    if "vout" not in volts:
        raise BenchError(f"{Path(path).name}: no vout")
    return volts


AMP_NETS = ("vout", "fb", "en_vin", "ib_ea", "ib_dac", "ib_cmp", "ib_por", "en_off")
AMP_CELLS = ("xbias.xi.", "xcore.", "xdiv.xi.")


def amp_nodesets(volts):
    """.nodeset lines at the nominal operating point for the nets of amp.sp's regulator: the
    bias has a second, dead operating point, and from ngspice's own start the DC solution
    went through gmin and source stepping to a transient at ss (3 minutes for 16 copies)."""
    return [f".nodeset v({n})={v:.6g}" for n, v in sorted(volts.items())
            if n in AMP_NETS or n.startswith(AMP_CELLS)]


def amp_spread_deck(header_mm, netlist, nodesets):
    """One regulator at code 64 (bias, core, divider) on a mismatch header: FB - VREF is its
    amplifier's offset. Started at the nominal operating point."""
    body = supplies() + ["VTRH trh_s 0 dc 1.2", "RTRH trh_s trh 1k", "RTRL 0 trl 1k"]
    body += [ln.replace(trim_pins(), CODE64_PINS)
             for ln in regulator(iload=LOAD_CAL, comparator=False, cload=False)]
    body += list(nodesets)
    body.append(".save v(vref) v(fb) v(vout)")
    control = ["op", "let e = v(fb) - v(vref)", 'echo "amp = $&e"']
    return deck("a mismatch sample of bias, core and divider at 0.5 mA, code 64",
                header_mm, netlist, body, control)


def divider_deck(header_mm, netlist):
    """DIV_COPIES dividers from 1.2 V, each its own mismatch draw: FB / VOUT of each."""
    body = ["VVOUT vout 0 dc 1.2"] + [f"XDIV_{i} vout fb_{i} 0 divider_wl"
                                      for i in range(DIV_COPIES)]
    control = ["op"]
    for i in range(DIV_COPIES):
        control += [f"let r = v(fb_{i}) / v(vout)", f'echo "ratio_{i} = $&r"']
    return deck(f"{DIV_COPIES} mismatch samples of the divider", header_mm, netlist, body,
                control)


def gm_over_id_deck(header, netlist, w, l, vg, vd):
    """One trim DAC unit (w, l) at the gate and drain voltages of the nominal operating
    point: gm / Id from its current 1 mV either side."""
    body = [f"VG g 0 dc {vg:.9g}", f"VD d 0 dc {vd:.9g}",
            f"XU d g 0 0 sg13_lv_nmos w={w} l={l} ng=1 m=1"]
    control = [f"dc vg {vg - 1e-3:.9g} {vg + 1e-3:.9g} 1e-3",
               "let id = -i(vd)",
               "let gmid = (id[2] - id[0]) / 2e-3 / id[1]",
               "let id0 = id[1]",
               'echo "gm_over_id = $&gmid"', 'echo "unit_id = $&id0"']
    return deck("gm / Id of one trim DAC unit", header, netlist, body, control)


def dac_units(netlist_text):
    """(w, l, units a bit, units in the reference diode) of the trim DAC's unit sinks in the
    core's netlist: the devices whose gate is the DAC's reference node, by drain."""
    units = {}
    size = set()
    pattern = re.compile(r"^X\S+\s+(\S+)\s+xdac_rd\s+VSS\s+VSS\s+sg13_lv_nmos\s+(.*)$", re.I)
    for line in netlist_text.splitlines():
        m = pattern.match(line)
        if not m:
            continue
        drain, rest = m.groups()
        w = re.search(r"\bw=(\S+)", rest)
        l = re.search(r"\bl=(\S+)", rest)
        if not (w and l) or re.search(r"\bm=(?!1\b)", rest):
            raise BenchError(f"trim DAC unit without w and l, or with m: {line.strip()}")
        size.add((w.group(1), l.group(1)))
        units[drain.lower()] = units.get(drain.lower(), 0) + 1
    if len(size) != 1:
        raise BenchError(f"trim DAC units: sizes {sorted(size)}, one expected")
    per_bit = [units.get(f"xdac_d{b}", 0) for b in range(km.BITS)]
    if per_bit != [1 << b for b in range(km.BITS)] or units.get("xdac_rd", 0) < 1:
        raise BenchError(f"trim DAC units by bit {per_bit}, reference {units.get('xdac_rd')}: "
                         "not a binary array")
    w, l = size.pop()
    return w, l, per_bit, units["xdac_rd"]


def kit_matching(header_text):
    """The kit's matching constants of its lv nmos (ngspice mismatch parameters next to its
    corner file): delvto (V um), factuo (um), dw and dl (m)."""
    m = re.search(r"^\.lib\s+(\S*cornerMOSlv\.lib)\s", header_text, re.I | re.M)
    if not m:
        raise BenchError("header: no cornerMOSlv.lib")
    path = Path(m.group(1)).parent / "sg13g2_moslv_mismatch.lib"
    try:
        text = path.read_text()
    except OSError as e:
        raise BenchError(f"kit matching constants: {e}") from None
    consts = {}
    for key in ("delvto", "factuo", "dw", "dl"):
        k = re.search(rf"^\.param\s+sg13g2_lv_nmos_{key}_mm\s*=\s*(\S+)", text, re.M)
        if not k:
            raise BenchError(f"{path.name}: no sg13g2_lv_nmos_{key}_mm")
        consts[key] = float(k.group(1))
    return consts


def unit_sigma(consts, w, l, gm_over_id):
    """Relative current spread of one DAC unit from the kit's constants, as its mismatch
    model applies them: sigma(dVt) = delvto / sqrt(W L), sigma(beta) = factuo / sqrt(W L)
    (W L in um^2), W and L each with their own absolute spread:
        sigma(dI/I)^2 = (gm/Id sigma(dVt))^2 + sigma(beta)^2 + (dw/W)^2 + (dl/L)^2"""
    area = w * l * 1e12
    return float(np.sqrt((gm_over_id * consts["delvto"] / np.sqrt(area)) ** 2
                         + (consts["factuo"] / np.sqrt(area)) ** 2
                         + (consts["dw"] / w) ** 2 + (consts["dl"] / l) ** 2))


def trim_eps_cov(sigma_unit, per_bit, reference):
    """Covariance of the per-bit weights' relative errors: bit b is per_bit[b] independent
    units (sigma_unit / sqrt(n_b)), and every bit shares the reference diode's error
    (sigma_unit / sqrt(reference))."""
    indiv = np.diag([sigma_unit ** 2 / n for n in per_bit])
    common = np.full((km.BITS, km.BITS), sigma_unit ** 2 / reference)
    return indiv + common


def si_value(text):
    """A SPICE number with an optional scale suffix (0.5u, 100u, 2e-6)."""
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6, "g": 1e9}
    if not m or m.group(2).lower() not in scale:
        raise BenchError(f"not a number: {text!r}")
    return float(m.group(1)) * scale[m.group(2).lower()]


def comparator_deck(header, netlist, copies):
    """Comparators with their bias, each input held by an ideal loop (gain 100) where the
    preamplifier's outputs balance, clock low; INP - VREF is the balance."""
    body = supplies() + ["VVOUT vdd_s 0 dc 1.2", "RVOUT vdd_s vdd 2"]
    for i in range(copies):
        s = f"_{i}"
        body += [
            f"XBIAS{s} vin 0 vref en en_vin{s} ib_ea{s} ib_dac{s} ib_cmp{s} ib_por{s} en_off{s}"
            " bias_wl",
            # EN_OFF's next stage: the por's hv reset NMOS gate
            f"XLOFF{s} 0 en_off{s} 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1",
            f"XLEA{s} ib_ea{s} ib_ea{s} vin vin sg13_hv_pmos w=10u l=2u ng=2 m=1",
            f"XLPOR{s} ib_por{s} ib_por{s} vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1",
            f"XLDAC{s} ib_dac{s} ib_dac{s} 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1",
            f"XK{s} vdd 0 inp{s} vref 0 en ib_cmp{s} cmp{s} comparator_wl",
            # INP rising pulls PN below PP: INP = VREF + 100 (PN - PP) closes a negative loop
            f"EK{s} inp{s} vref xk{s}.xi.pn xk{s}.xi.pp 100"]
    control = ["options klu", "op"]
    for i in range(copies):
        control += [f"let bal = v(inp_{i}) - v(vref)", f'echo "balance_{i} = $&bal"']
    return deck(f"{copies} comparator(s): the preamplifier's balance", header, netlist,
                body, control)


def mismatch_header(header_text, seed):
    """The corner's header with its MOS, resistor and capacitor sections swapped for their
    _mismatch sections and the seed set; fails when a section or the seed isn't there."""
    out, swapped = [], set()
    for line in header_text.splitlines():
        m = re.match(r"^\.lib\s+(\S+)\s+(\S+)\s*$", line, re.I)
        if m and Path(m.group(1)).name in MISMATCH_LIBS:
            lib, section = m.groups()
            if not section.endswith("_mismatch"):
                section += "_mismatch"
            text = Path(lib).read_text()
            if not re.search(rf"^\.lib\s+{re.escape(section)}\s*$", text, re.I | re.M):
                raise BenchError(f"{Path(lib).name} has no section {section}")
            out.append(f".lib {lib} {section}")
            swapped.add(Path(lib).name)
            continue
        out.append(line)
    if swapped != set(MISMATCH_LIBS):
        raise BenchError(f"header: mismatch sections not found for "
                         f"{sorted(set(MISMATCH_LIBS) - swapped)}")
    text = "\n".join(out) + "\n"
    text, n = re.subn(r"\bseed\s*=\s*\d+", f"seed={seed}", text)
    if n != 1:
        raise BenchError(f"header: {n} seed settings, one expected")
    return text


# ---------------------------------------------------------------- running and reading

# each ngspice run of this bench: at most 15 minutes
run_ngspice = functools.partial(ngspice_run.run_ngspice, timeout=900)


def read_table(path, columns, rows=None):
    """A wrdata table (wr_vecnames, wr_singlescale) of real vectors: {name: array}, the
    scale first; the header must name `columns` (after the scale) in order."""
    try:
        lines = [ln.split() for ln in Path(path).read_text().splitlines() if ln.strip()]
    except OSError as e:
        raise BenchError(f"{Path(path).name}: {e}") from None
    if len(lines) < 2:
        raise BenchError(f"{Path(path).name}: no rows")
    head = lines[0]
    if head[1:] != list(columns):
        raise BenchError(f"{Path(path).name}: columns {head[1:]} and not {list(columns)}")
    try:
        data = np.array([[float(x) for x in ln] for ln in lines[1:]])
    except ValueError:
        raise BenchError(f"{Path(path).name}: a value is not a number") from None
    if data.shape[1] != len(head) or not np.all(np.isfinite(data)):
        raise BenchError(f"{Path(path).name}: ragged or not finite")
    if rows is not None and data.shape[0] != rows:
        raise BenchError(f"{Path(path).name}: {data.shape[0]} of {rows} rows")
    return {name: data[:, k] for k, name in enumerate(head)} | {"_scale": data[:, 0]}


# ---------------------------------------------------------------- the parameters

def weights_of(dfb_by_code):
    """Per-bit weights w_b = FB(2^b) - FB(0) from FB - VREF at codes 0 and 2^b."""
    return np.array([dfb_by_code[1 << b] - dfb_by_code[0] for b in range(km.BITS)])


def main():
    start = time.monotonic()
    env = os.environ
    try:
        header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
        work = Path(env["SIGNOFF_DIR"])
        corner_temp = float(env["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as e:
        print(f"model: environment not set by signoff: {e}", file=sys.stderr)
        return 2
    try:
        header_text = Path(header).read_text()
        netlist_text = Path(netlist).read_text()
        headers = {}
        for name, seed in (("div", SEED_DIV), ("cmp", SEED_CMP)):
            headers[name] = work / f"header_mm_{name}.spice"
            headers[name].write_text(mismatch_header(header_text, seed))

        # --- nominal: weights, the amplifier's offset, the divider, settling, drift
        out = run_ngspice(nominal_deck(header, netlist), work / "nominal.sp")
        trim = read_table(work / "trim.txt", ["dfb", "v(vout)"], rows=128)
        codes = np.rint(trim["_scale"]).astype(int)
        if not np.array_equal(codes, np.arange(128)):
            raise BenchError("trim.txt: the codes are not 0..127")
        dfb = trim["dfb"]
        weights = weights_of(dfb)
        if not np.all(weights > 0):
            raise BenchError(f"a trim weight is not positive: {weights}")
        superposition = dfb - dfb[0] - km.bits_of(codes) @ weights
        beta_nom = float(np.mean((VREF + dfb) / trim["v(vout)"]))
        e_amp_nom = float(dfb[64])
        settle = echoed(out, ["dfb_decide", "dfb_before"])
        r_settle = float((settle["dfb_decide"] - dfb[32]) / (settle["dfb_before"] - dfb[32]))
        temp = read_table(work / "temp.txt", ["v(vout)", "dfbtemp"])
        vout_t = temp["v(vout)"]
        drift = vout_t - float(np.interp(corner_temp, temp["_scale"], vout_t))
        drift_worst = km.worst(drift)[1]
        op = read_op(work / "op.txt")

        # --- the amplifier's offset and the divider's ratio: mismatch samples
        nodesets = amp_nodesets(op)
        e_amp_mm = []
        for i in range(AMP_COPIES):
            hdr = work / f"header_mm_amp{i}.spice"
            hdr.write_text(mismatch_header(header_text, SEED_AMP + i))
            out = run_ngspice(amp_spread_deck(hdr, netlist, nodesets), work / f"amp{i}.sp")
            e_amp_mm.append(echoed(out, ["amp"])["amp"])
        e_amp_mm = np.array(e_amp_mm)
        sigma_amp = float(np.std(e_amp_mm, ddof=1))
        out = run_ngspice(divider_deck(headers["div"], netlist), work / "divider.sp")
        ratio = np.array(list(echoed(out, [f"ratio_{i}" for i in range(DIV_COPIES)])
                              .values()))
        sigma_beta_rel = float(np.std(ratio, ddof=1) / np.mean(ratio))

        # --- the trim's step errors: the kit's matching constants times gm / Id of a unit
        w, l, per_bit, reference = dac_units(netlist_text)
        w, l = si_value(w), si_value(l)
        for node in ("xcore.xdac_rd", "xcore.xdac_d0"):
            if node not in op:
                raise BenchError(f"op.txt: no node {node}")
        out = run_ngspice(gm_over_id_deck(header, netlist, w, l, op["xcore.xdac_rd"],
                                          op["xcore.xdac_d0"]), work / "unit.sp")
        unit = echoed(out, ["gm_over_id", "unit_id"])
        sigma_unit = unit_sigma(kit_matching(header_text), w, l, unit["gm_over_id"])
        eps_cov = trim_eps_cov(sigma_unit, per_bit, reference)

        # --- the comparator: nominal balance and its spread
        out = run_ngspice(comparator_deck(header, netlist, 1), work / "comparator.sp")
        e_cmp_nom = echoed(out, ["balance_0"])["balance_0"]
        out = run_ngspice(comparator_deck(str(headers["cmp"]), netlist, CMP_COPIES),
                          work / "comparator_mm.sp")
        bal = echoed(out, [f"balance_{i}" for i in range(CMP_COPIES)])
        sigma_cmp = float(np.std(list(bal.values()), ddof=1))

        params = {"vref": VREF, "beta_nom": beta_nom, "e_amp_nom": e_amp_nom,
                  "weights": weights, "e_cmp_nom": e_cmp_nom, "sigma_amp": sigma_amp,
                  "sigma_beta_rel": sigma_beta_rel, "sigma_cmp": sigma_cmp,
                  "eps_cov": eps_cov, "r_settle": r_settle}
        yield_pct, err, code = km.yield_of(params, DRAWS, SEED_DRAWS)
        yield_drift_pct, _, _ = km.yield_of(params, DRAWS, SEED_DRAWS, drift=drift_worst)
        i_worst, err_worst = km.worst(err)

        # --- supply rejection: the fit of the AC run against the transient's sine
        run_ngspice(supply_deck(header, netlist), work / "supply.sp")
        f, h = measure.read_ac_table(work / "ac.txt")
        band = (f >= FIT_BAND[0]) & (f <= FIT_BAND[1])
        fit = measure.fit_transfer(f[band], h[band])
        psrr_fit = float(measure.psrr_db(fit(np.array([F_SINE])))[0])
        t, vo = measure.read_tran_table(work / "tran_vout.txt")
        t2, vi = measure.read_tran_table(work / "tran_vin.txt")
        a_out, _, _ = measure.sine_amplitude(t, vo, F_SINE, periods=SINE_PERIODS)
        a_in, _, _ = measure.sine_amplitude(t2, vi, F_SINE, periods=SINE_PERIODS)
        psrr_tran = float(20 * np.log10(a_in / a_out))
        fn, dn = measure.read_noise_table(work / "noise.txt")
        noise = measure.integrate_noise(fn, dn, 10.0, 1e6)
    except (BenchError, measure.MeasureError, km.ModelError, OSError) as e:
        print(f"model: {e}", file=sys.stderr)
        return 1

    # tables for the datasheet's plots (tools/plots.py), in this run's folder
    np.savetxt(work / "draws.txt", np.column_stack([err * 1e3, code]), fmt=["%.6f", "%d"],
               header=f"model draws at this corner (seed {SEED_DRAWS}): VOUT - 1.2 V (mV), code")
    np.savetxt(work / "psrr_fit.txt",
               np.column_stack([f, -20 * np.log10(np.abs(h)), -20 * np.log10(np.abs(fit(f)))]),
               fmt="%.6e", header=f"f (Hz), PSRR of the AC run (dB), PSRR of the fit (dB; "
               f"fitted from {FIT_BAND[0]:g} to {FIT_BAND[1]:g} Hz); transient at "
               f"{F_SINE:g} Hz: {psrr_tran:.3f} dB")
    mv = 1e3
    fig = {
        "yield_pct": yield_pct,
        "err_worst_mv": err_worst * mv,
        "err_mean_mv": float(np.mean(err)) * mv,
        "err_sigma_mv": float(np.std(err, ddof=1)) * mv,
        "code_min": int(code.min()), "code_max": int(code.max()),
        "yield_drift_pct": yield_drift_pct,
        "drift_worst_mv": drift_worst * mv,
        "e_amp_nom_mv": e_amp_nom * mv, "sigma_amp_mv": sigma_amp * mv,
        "beta_nom": beta_nom, "sigma_beta_ppm": sigma_beta_rel * 1e6,
        "e_cmp_nom_mv": e_cmp_nom * mv, "sigma_cmp_mv": sigma_cmp * mv,
        "sigma_unit_pct": sigma_unit * 100, "unit_gm_over_id": unit["gm_over_id"],
        "step_mv": weights[0] * mv,
        "trim_lo_mv": (dfb[64] - dfb[0]) * mv, "trim_hi_mv": (dfb[127] - dfb[64]) * mv,
        "superposition_mv": km.worst(superposition)[1] * mv,
        "r_settle": r_settle,
        "psrr_fit_order": fit.order,
        "psrr_fit_rms_db": fit.rms_db,
        "psrr_fit_100k_db": psrr_fit,
        "psrr_tran_100k_db": psrr_tran,
        "psrr_err_db": abs(psrr_fit - psrr_tran),
        "noise_uvrms": noise * 1e6,
    }
    for name, value in fig.items():
        print(f"{name} = {value:.6g}")
    print(f"model: worst of {DRAWS} draws (seed {SEED_DRAWS}) is draw {i_worst}, "
          f"{err_worst * mv:+.3f} mV; spreads from {AMP_COPIES} amplifier, {DIV_COPIES} "
          f"divider and {CMP_COPIES} comparator mismatch samples (seeds {SEED_AMP} to "
          f"{SEED_AMP + AMP_COPIES - 1}, {SEED_DIV}, {SEED_CMP}); trim step errors from the "
          "kit's matching constants")
    print(f"Total elapsed time (seconds) = {time.monotonic() - start:.3f}")
    # CPU of this process and of the ngspice runs it waited for
    ru = [resource.getrusage(w) for w in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(r.ru_utime + r.ru_stime for r in ru):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
