#!/usr/bin/env python3
"""cal: the offset calibration replayed on DC operating points, one mismatch sample."""
import functools
import math
import os
import resource
import sys
import time
from pathlib import Path

import ngspice_run
# the shared runner's error and reader of 'name = number' lines; check_log for the tests
from ngspice_run import BenchError, check_log, figures as parse_figures  # noqa: F401

VOUT_NOMINAL = 1.2
BITS = 7
MID_CODE = 1 << (BITS - 1)
TEMP_RANGE = (-20.0, 85.0)
LOAD_CAL, LOAD_LIGHT, LOAD_HEAVY = 0.5e-3, 0.1e-3, 1e-3
R_ON, R_OFF = "1k", "1e12"
TEMP_STEP_MAX = 5.0


def sar_search(fb_above_vref, bits=BITS, fb_rises_with_code=True):
    """The FSM's search: start at the mid code; for each bit, MSB first, the trial bit is set
    and the comparator decides; with dFB/dcode > 0 the bit is cleared when FB is above VREF
    (the reverse for the other sign). fb_above_vref(code) is the comparator's decision at that
    code. Returns (code, [codes tried])."""
    code = 1 << (bits - 1)
    tried = []
    for bit in range(bits - 1, -1, -1):
        tried.append(code)
        above = fb_above_vref(code)
        if above == fb_rises_with_code:
            code &= ~(1 << bit)
        if bit > 0:
            code |= 1 << (bit - 1)
    return code, tried


def worst(values):
    """The value of largest magnitude (the worse error), keeping its sign."""
    if not values:
        raise BenchError("no value to take the worst of")
    return max(values, key=abs)


def drift_temperatures(corner_temp, temp_range=TEMP_RANGE):
    """Operating temperatures for the drift figure: the other end of the range where the
    calibration temperature is one end, else both ends."""
    lo, hi = temp_range
    ends = [t for t in (lo, hi) if abs(corner_temp - t) > 0.5]
    if not ends:
        raise BenchError(f"temperature range {temp_range} has no other end")
    return ends


def trim_params(code, bits=BITS):
    """.param lines that tie TRIMk to VOUT (bit set) or VSS, and TRIM_Nk the other way."""
    if not 0 <= code < (1 << bits):
        raise BenchError(f"code {code} out of range")
    words = []
    for k in range(bits):
        on = (code >> k) & 1
        words.append(f"rth{k}={R_ON if on else R_OFF} rtl{k}={R_OFF if on else R_ON}")
    return ".param " + " ".join(words)


def parse_final_state(text):
    """{node: volts} at the last time point of a 'wrdata ... all' table written with
    wr_vecnames and wr_singlescale, leaving out the devices' internal nodes ('#') and time."""
    rows = [r.split() for r in text.splitlines() if r.strip()]
    if len(rows) < 2:
        raise BenchError("the start-up table has no rows")
    names, last = rows[0], rows[-1]
    if len(last) != len(names):
        raise BenchError(f"the start-up table's last row has {len(last)} of {len(names)} columns")
    state = {}
    for name, value in zip(names, last):
        if "#" in name or name == "time":
            continue
        try:
            state[name] = float(value)
        except ValueError:
            raise BenchError(f"start-up value of {name} is not a number: {value!r}") from None
    if "vout" not in state:
        raise BenchError("the start-up table has no vout")
    return state


def nodeset_lines(volts):
    """.nodeset lines that start Newton at the started state: the bias has a second, dead
    operating point, and from ngspice's own initial guess the DC solution can fail or land
    there."""
    return "\n".join(f".nodeset v({n})={v:.6g}" for n, v in sorted(volts.items())
                     if not n.endswith("_s"))


def regulator_deck(header, netlist, code, iload, title, analysis, en_source, nodesets=""):
    """The regulator in calibration (bias, core, divider, the comparator enabled with its
    clock low, the por's input diode on IB_POR) at one code and load, with the analysis given."""
    trims = "\n".join(
        f"RTH{k} t{k} vout {{rth{k}}}\nRTL{k} t{k} 0 {{rtl{k}}}\n"
        f"RNH{k} n{k} vout {{rtl{k}}}\nRNL{k} n{k} 0 {{rth{k}}}" for k in range(BITS))
    tnodes = " ".join(f"t{k}" for k in range(BITS - 1, -1, -1))
    nnodes = " ".join(f"n{k}" for k in range(BITS - 1, -1, -1))
    return f"""* cal: {title}
.include {header}
.include {netlist}
{trim_params(code)}
.param iload={iload}
* --- force: supply, reference and enables through source impedances; CLK low (reset phase)
* VIN through 10 mOhm: with 0.1 Ohm or more ngspice stopped at node vin (failure notes)
VINS  vin_s 0 dc {{vdd}}
RVIN  vin_s vin 10m
VREFS vref_s 0 dc 0.6
RREF  vref_s vref 1k
VENS  en_s 0 {en_source}
REN   en_s en 1k
RCEN  en_s cen 1k
RCLK  clk 0 1k
* --- the regulator in calibration: bias, core, divider, comparator (enabled)
XBIAS vin 0 vref en en_vin ib_ea ib_dac ib_cmp ib_por en_off bias
* EN_OFF's next stage: the por's hv reset NMOS gate
XLOFF 0 en_off 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XCORE vin 0 vout fb vref en_vin ib_ea ib_dac {tnodes} {nnodes} core
XDIV  vout fb 0 divider
XCMP  vout 0 fb vref clk cen ib_cmp cmp comparator
* the por's input diode on VOUT, the next stage of IB_POR
XLPOR ib_por ib_por vout vout sg13_lv_pmos w=1u l=2u ng=1 m=1
{trims}
* --- load: drawing only once VOUT passes 1 V
BLOAD vout 0 I = {{iload}}*0.5*(1+tanh((v(vout)-1)/0.02))
{nodesets}
{analysis}
.end
"""


# How the start-up finds its EN-low first point, tried in this order. The start-up only
# gives the operating points their start (.nodeset); the figures come from those points.
# Under KLU, ngspice's own gmin stepping gave NaN in some samples, and a settling run with
# 100 ns steps failed in 18 of 20 samples at ff (failure notes). A 20 us run in 20 ns steps
# whose sources ramp over its first 10 us ended within 30 uV of the earlier 100 us run in
# 10 ns steps (one sample at tt), in about half the start-up's time; over 20 samples at each
# of tt, ss and ff, two needed the second try. Sparse 1.3 with ngspice's own homotopy is
# the second try.
STARTUP_SOLVERS = (
    ("KLU, 20 us settling run in 20 ns steps, sources ramped over 10 us", "klu",
     "optran 0 0 0 20n 20u 10u\n"),
    ("Sparse 1.3, ngspice's homotopy", "", ""),
)


def startup_deck(header, netlist, table, solver=STARTUP_SOLVERS[0]):
    """Start-up at code 64 and 0.5 mA at the corner's temperature: EN rises at 0.2 us; every
    node at the end (2.5 us; VOUT is in band about 1.5 us after EN in the whole circuit) is
    written to `table`, the state that starts the operating points. Steps of at most 2 ns,
    as in the whole-circuit bench: with 10 ns one sample stopped at 0.7 us at ss (failure
    notes). Ends at 4 us and at 2.5 us in place of 10 us gave the same operating points at
    codes 64 and 32 (FB within 0.3 uV) in one sample at each of tt, ss and ff."""
    _, option, first_point = solver
    analysis = f""".options interp {option}
.control
{first_point}tran 0.25u 2.5u 0 2n
set wr_vecnames
set wr_singlescale
wrdata {table} all
.endc"""
    return regulator_deck(header, netlist, MID_CODE, LOAD_CAL,
                          "start-up of kitreg at code 64, 0.5 mA", analysis,
                          "dc 0 pwl(0 0 0.2u 0 0.205u {vlogic})")


def dc_deck(header, netlist, code, iload, nodesets=""):
    """One DC operating point of the regulator at one code and load, at the corner's
    temperature; `nodesets` are .nodeset lines from the started state."""
    analysis = f""".control
op
let dfb = v(fb) - v(vref)
let vo = v(vout)
echo "dfb = $&dfb"
echo "vo = $&vo"
.endc"""
    return regulator_deck(header, netlist, code, iload,
                          f"one DC operating point of kitreg at code {code}, {iload * 1e3:g} mA",
                          analysis, "dc {vlogic}", nodesets)


def temp_sweep(t_from, t_to, step_max=TEMP_STEP_MAX):
    """(step, points) of a DC temperature sweep from t_from to t_to in equal steps of at most
    step_max, the end included."""
    if step_max <= 0:
        raise BenchError(f"temperature step {step_max} is not positive")
    span = t_to - t_from
    if abs(span) < 1e-9:
        raise BenchError(f"temperature sweep from {t_from} to itself")
    n = math.ceil(abs(span) / step_max - 1e-9)
    return span / n, n + 1


def sweep_deck(header, netlist, code, iload, t_from, t_to, table, nodesets=""):
    """The regulator at one code and load, swept in temperature from t_from (the corner's,
    where `nodesets` start it) to t_to; VOUT, FB and VREF at every point go to `table`."""
    step, _ = temp_sweep(t_from, t_to)
    analysis = f""".control
dc temp {t_from:g} {t_to:g} {step:.10g}
wrdata {table} v(vout) v(fb) v(vref)
.endc"""
    return regulator_deck(header, netlist, code, iload,
                          f"kitreg at code {code}, {iload * 1e3:g} mA, from {t_from:g} to "
                          f"{t_to:g} C", analysis, "dc {vlogic}", nodesets)


def parse_sweep_end(text, t_to, points):
    """{'vo', 'dfb'} at the last point of a temperature sweep's table (wrdata of v(vout),
    v(fb), v(vref): scale and value for each); the table must hold `points` rows and end at
    t_to."""
    rows = [r.split() for r in text.splitlines() if r.strip()]
    if len(rows) != points:
        raise BenchError(f"the temperature sweep has {len(rows)} of {points} points")
    try:
        last = [float(x) for x in rows[-1]]
    except ValueError:
        raise BenchError(f"the temperature sweep's last row is not numbers: {rows[-1]}") from None
    if len(last) != 6:
        raise BenchError(f"the temperature sweep's last row has {len(last)} of 6 columns")
    if not all(math.isfinite(x) for x in last):
        raise BenchError(f"the temperature sweep's last row is not finite: {rows[-1]}")
    if abs(last[0] - t_to) > 1e-3:
        raise BenchError(f"the temperature sweep ends at {last[0]:g} C, not {t_to:g} C")
    return {"vo": last[1], "dfb": last[3] - last[5]}


# each ngspice run of this bench: at most 30 minutes
run_ngspice = functools.partial(ngspice_run.run_ngspice, timeout=1800)


def comparator_offset_mv(header, netlist, stdcells, root, work):
    """The comparator's offset (mV) from its own deck, with this sample's header."""
    body = (root / "benches" / "comp.sp").read_text().splitlines()
    deck = "\n".join([body[0], f".include {header}", f".include {netlist}",
                      f".include {stdcells}"] + body[1:]) + "\n"
    out = run_ngspice(deck, work / "comp.sp")
    return parse_figures(out, ["offset_mv"])["offset_mv"]


def main():
    start = time.monotonic()
    env = os.environ
    try:
        header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
        work = Path(env["SIGNOFF_DIR"])
        corner_temp = float(env["SIGNOFF_TEMP"])
        pdk_root = env["PDK_ROOT"]
    except (KeyError, ValueError) as e:
        print(f"cal: environment not set by signoff: {e}", file=sys.stderr)
        return 2
    root = Path(__file__).resolve().parent.parent
    stdcells = Path(pdk_root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    try:
        offset_mv = comparator_offset_mv(header, netlist, stdcells, root, work)
        starts = []

        def nodesets():
            """.nodeset lines from the start-up at the corner's temperature."""
            if not starts:
                for k, solver in enumerate(STARTUP_SOLVERS):
                    tag = f"startup{k}"
                    try:
                        run_ngspice(startup_deck(header, netlist, f"{tag}.txt", solver),
                                    work / f"{tag}.sp")
                    except BenchError as e:
                        if k == len(STARTUP_SOLVERS) - 1:
                            raise
                        print(f"cal: note: start-up with {solver[0]} failed ({e}); "
                              f"trying {STARTUP_SOLVERS[k + 1][0]}", file=sys.stderr)
                        continue
                    state = parse_final_state((work / f"{tag}.txt").read_text())
                    starts.append(nodeset_lines(state))
                    break
            return starts[0]

        points = {}

        def op(code, iload=LOAD_CAL):
            key = (code, iload)
            if key not in points:
                tag = f"op_c{code}_i{iload * 1e6:g}u"
                out = run_ngspice(dc_deck(header, netlist, code, iload, nodesets()),
                                  work / f"{tag}.sp")
                points[key] = parse_figures(out, ["dfb", "vo"])
            return points[key]

        def swept(code, temp, iload=LOAD_CAL):
            tag = f"sweep_c{code}_i{iload * 1e6:g}u_t{temp:g}"
            run_ngspice(sweep_deck(header, netlist, code, iload, corner_temp, temp,
                                   f"{tag}.txt", nodesets()), work / f"{tag}.sp")
            _, n = temp_sweep(corner_temp, temp)
            return parse_sweep_end((work / f"{tag}.txt").read_text(), temp, n)

        code, _ = sar_search(lambda c: op(c)["dfb"] > offset_mv * 1e-3)
        err = lambda p: 1e3 * (p["vo"] - VOUT_NOMINAL)
        figures = {
            "comp_offset_mv": offset_mv,
            "vout_err_uncal_mv": err(op(MID_CODE)),
            "vout_err_mv": err(op(code)),
            "code": code,
            "vout_err_light_mv": err(op(code, LOAD_LIGHT)),
            "vout_err_heavy_mv": err(op(code, LOAD_HEAVY)),
            "vout_err_drift_mv": worst([err(swept(code, t))
                                        for t in drift_temperatures(corner_temp)]),
        }
    except BenchError as e:
        print(f"cal: {e}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"Total elapsed time (seconds) = {time.monotonic() - start:.3f}")
    # CPU of this process and of the ngspice runs it waited for
    ru = [resource.getrusage(w) for w in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(r.ru_utime + r.ru_stime for r in ru):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
