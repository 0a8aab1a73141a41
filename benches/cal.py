#!/usr/bin/env python3
"""cal: the offset calibration replayed on DC operating points, one mismatch sample.

Per sample: the comparator's offset from its own deck (benches/comp.sp); one DC sweep of the
regulator (bias, core, divider, the comparator enabled with its clock low) over every code at
0.5 mA (sweep_path: down from the mid code to 0, then up from the mid code to 127), continued
from one operating point, which also keeps every node's voltage at every code; the FSM's
search replayed on that table with CMP = (FB - VREF > offset); then one run at the code
found, started from the sweep's own state there (.nodeset): a DC sweep of the load over 0.5,
0.1 and 1 mA, and a DC sweep of temperature from the corner's temperature to the other
end(s) of -20 to 85 C. Where the sweep's operating point fails or leaves VOUT outside 1.0
to 1.4 V (the bias's dead state), a second try starts the search's points from a start-up
transient (.nodeset), one operating point a run, and the run at the code found from the same
state, and says so.
"""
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
CODES = 1 << BITS
MID_CODE = 1 << (BITS - 1)
TEMP_RANGE = (-20.0, 85.0)
# the load index that the decks sweep: 0.5 mA for the calibration, 0.1 and 1 mA after it
LOADS = (0.5e-3, 0.1e-3, 1e-3)
LOAD_CAL, LOAD_LIGHT, LOAD_HEAVY = 0, 1, 2
TEMP_STEP_MAX = 5.0
# VOUT at every point of the code sweep lies here when the bias runs (the live operating
# point); the bias's dead state gives about 0 V
LIVE_VOUT = (1.0, 1.4)
# the first point of the load and temperature sweeps at the code found against the code
# table, at the same code, load and temperature: a first operating point is converged only to
# ngspice's tolerances (up to 0.4 mV at VOUT seen at ss), the points continued from it far
# closer; further apart, the sweep started from another state
SAME_STATE_V = 2e-3
# the code sweep leaves code 0 in this many steps of the MSB's drive: at code 0 (and 127) one
# side of the trim DAC carries no current, and a step out of it at once failed Newton, so
# that ngspice fell back to gmin stepping from zero, as costly as the first operating point
# and at ss up to 7 mV off the points around it; at ss 8 steps were too few (failure notes)
LEAD_STEPS = 16
# bias, divider and comparator are simulated in wrappers <block>_wl with their estimated wire
# loads (make xsch); every deck includes them after the cells, from the project's root
WIRELOADS = Path(__file__).resolve().parent.parent / "work" / "xsch" / "wireloads.spice"
# the solver settings tried in turn for a sweep's first operating point: with a 1 TOhm shunt
# on every node it converges without the singular matrix at the rppd's inner nodes; in one
# sample of 60 at ss it failed with the shunt and converged without (failure notes)
SOLVERS = (("a 1 TOhm shunt on every node", ".options rshunt=1e12"),
           ("no shunt", ""))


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


def check_code(code, bits=BITS):
    if not 0 <= code < (1 << bits):
        raise BenchError(f"code {code} out of range")
    return code


def code_drive(bits=BITS, path=None):
    """The trim inputs as the FSM's registers drive them: TRIMk is bit k of the code source
    at VOUT's level (the FSM runs from VOUT) or 0 V, TRIM_Nk its complement, each through
    1 kOhm. Along a sweep `path` (sweep_path) bit k's drive is that of the path's point
    v(p) instead, a fraction of VOUT between whole codes."""
    lines = []
    for k in range(bits - 1, -1, -1):
        if path is None:
            bit = f"(floor((v(code)+0.5)/{1 << k}) - 2*floor((v(code)+0.5)/{2 << k}))"
        else:
            bit = pwl_of_path([drives[k] for _, drives in path])
        lines += [f"BT{k} t{k}_s 0 V = v(vout)*{bit}",
                  f"BN{k} n{k}_s 0 V = v(vout)*(1 - {bit})",
                  f"RT{k} t{k}_s t{k} 1k",
                  f"RN{k} n{k}_s n{k} 1k"]
    return "\n".join(lines)


def sweep_path(lead_steps=LEAD_STEPS, bits=BITS):
    """The code sweep, point by point: (code, [drive of bit k for k = 0 .. bits - 1]). It
    starts at the mid code (only the start: that code comes again), goes down one code a
    point to 0, leaves 0 for the mid code by moving the MSB's drive in lead_steps equal steps
    (the points between have code None), and goes up one code a point to the last."""
    mid = 1 << (bits - 1)
    whole = [(c, [(c >> k) & 1 for k in range(bits)]) for c in range(1 << bits)]
    lead = [(None, [0] * (bits - 1) + [i / lead_steps]) for i in range(1, lead_steps)]
    return whole[mid::-1] + lead + whole[mid:]


def pwl_of_path(values):
    """A B-source expression that takes values[i] at point i of the path index v(p)."""
    return "pwl(v(p), " + ", ".join(f"{i}, {v:g}" for i, v in enumerate(values)) + ")"


def load_current():
    """The load current source's expression of the load index v(il) (LOADS), drawing only
    once VOUT passes 1 V."""
    mid = [(i + 0.5) for i in range(len(LOADS) - 1)]
    expr = f"{LOADS[-1]:g}"
    for m, i_load in reversed(list(zip(mid, LOADS[:-1]))):
        expr = f"(v(il) < {m:g} ? {i_load:g} : {expr})"
    return f"{expr}*0.5*(1+tanh((v(vout)-1)/0.02))"


def regulator_deck(header, netlist, title, analysis, code=MID_CODE, load=LOAD_CAL,
                   en_source="dc {vlogic}", nodesets="", solver=SOLVERS[0], path=None):
    """The regulator in calibration (bias, core, divider, the comparator enabled with its
    clock low, the por's input diode on IB_POR, EN_OFF's next stage) at one code and load
    index, with the analysis given; or, given a sweep `path`, at the path's point v(p) of the
    source VPATH (node code is then the point's code, -1 between codes)."""
    if path is None:
        code_source = f"VCODE code 0 dc {check_code(code)}"
    else:
        code_source = ("VPATH p 0 dc 0\nBCODE code 0 V = "
                       + pwl_of_path([-1 if c is None else c for c, _ in path]))
    tnodes = " ".join(f"t{k}" for k in range(BITS - 1, -1, -1))
    nnodes = " ".join(f"n{k}" for k in range(BITS - 1, -1, -1))
    return f"""* cal: {title}
.include {header}
.include {netlist}
.include {WIRELOADS}
* solver: {solver[0]}
{solver[1]}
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
* --- the trim code and the load index: DC sources that the analysis sets or sweeps
{code_source}
VIL   il 0 dc {load}
{code_drive(path=path)}
* --- the regulator in calibration: bias, core, divider, comparator (enabled)
XBIAS vin 0 vref en en_vin ib_ea ib_dac ib_cmp ib_por en_off bias_wl
* EN_OFF's next stage: the por's hv reset NMOS gate
XLOFF 0 en_off 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XCORE vin 0 vout fb vref en_vin ib_ea ib_dac {tnodes} {nnodes} core
XDIV  vout fb 0 divider_wl
XCMP  vout 0 fb vref clk cen ib_cmp cmp comparator_wl
* the por's input diode on VOUT, the next stage of IB_POR
XLPOR ib_por ib_por vout vout sg13_lv_pmos w=1u l=2u ng=1 m=1
* --- load: {", ".join(f"{i_load * 1e3:g} mA" for i_load in LOADS)} by the load index
BLOAD vout 0 I = {load_current()}
{nodesets}
{analysis}
.end
"""


def code_sweep_deck(header, netlist, table, states, solver=SOLVERS[0], path=None):
    """Every code at 0.5 mA along `path` (sweep_path), continued from one operating point at
    its first point: the path's index p is swept; FB, VREF, VOUT and the code at each point
    go to `table`, every node's voltage to `states` (the start of the run at the code
    found)."""
    path = sweep_path() if path is None else path
    analysis = f""".control
dc vpath 0 {len(path) - 1} 1
set wr_vecnames
set wr_singlescale
wrdata {table} v(fb) v(vref) v(vout) v(code) v(il)
wrdata {states} all
.endc"""
    return regulator_deck(header, netlist, "every code at 0.5 mA", analysis, solver=solver,
                          path=path)


def parse_code_table(text, path=None):
    """{(code, LOAD_CAL): {'dfb': FB - VREF, 'vo': VOUT}} for every code, from the code
    sweep's table (a header row, then the sweep scale and v(fb), v(vref), v(vout), v(code),
    v(il)); its rows must follow `path` (sweep_path) point by point, at 0.5 mA (code -1
    between codes), and hold every code; a code met twice (the path's start) takes its later
    point, continued from the points before it."""
    path = [-1 if c is None else c for c, _ in (sweep_path() if path is None else path)]
    rows = [r.split() for r in text.splitlines() if r.strip()]
    if len(rows) < 2:
        raise BenchError("the code table has no rows")
    if len(rows) - 1 != len(path):
        raise BenchError(f"the code table has {len(rows) - 1} of {len(path)} points")
    points = {}
    for row, want in zip(rows[1:], path):
        if len(row) != 6:
            raise BenchError(f"a code table row has {len(row)} of 6 columns")
        try:
            _, fb, vref, vout, code, load = (float(x) for x in row)
        except ValueError:
            raise BenchError(f"the code table holds a row that is not numbers: {row}") from None
        if not all(math.isfinite(x) for x in (fb, vref, vout)):
            raise BenchError(f"the code table holds a value that is not finite: {row}")
        if abs(code - want) > 1e-6 or abs(load - LOAD_CAL) > 1e-6:
            raise BenchError(f"the code table is at code {code:g}, load index {load:g} where "
                             f"the sweep is at code {want:g}, load index {LOAD_CAL}: {row}")
        if want >= 0:
            points[(want, LOAD_CAL)] = {"dfb": fb - vref, "vo": vout}
    missing = [c for c in range(CODES) if (c, LOAD_CAL) not in points]
    if missing:
        raise BenchError(f"the code table lacks {len(missing)} codes, the first {missing[0]}")
    return points


def parse_state_at(text, code):
    """{node: volts} at the code sweep's last point at `code` (the table's, parse_code_table),
    from its 'wrdata ... all' table (written with wr_vecnames and wr_singlescale), leaving out
    the devices' internal nodes and branch currents ('#') and the sweep scale."""
    lines = iter(text.splitlines())
    names = next(lines, "").split()
    if "code" not in names or "vout" not in names:
        raise BenchError("the code sweep's state table has no code or vout column")
    col = names.index("code")
    found = None
    for line in lines:
        row = line.split()
        if not row:
            continue
        if len(row) != len(names):
            raise BenchError(f"a state table row has {len(row)} of {len(names)} columns")
        try:
            at = float(row[col])
        except ValueError:
            raise BenchError(f"the state table's code is not a number: {row[col]!r}") from None
        if abs(at - code) < 1e-6:
            found = row
    if found is None:
        raise BenchError(f"the state table has no point at code {code}")
    state = {}
    for name, value in zip(names, found):
        if "#" in name or name.endswith("-sweep"):
            continue
        try:
            state[name] = float(value)
        except ValueError:
            raise BenchError(f"state value of {name} is not a number: {value!r}") from None
        if not math.isfinite(state[name]):
            raise BenchError(f"state value of {name} is not finite: {value!r}")
    return state


def check_live(points, what):
    """Fail unless VOUT lies within LIVE_VOUT at every point: outside it the bias sits in its
    dead state or the loop is broken, and no figure of the table means anything."""
    lo, hi = LIVE_VOUT
    off = [(k, p["vo"]) for k, p in sorted(points.items()) if not lo < p["vo"] < hi]
    if off:
        key, vo = off[0]
        raise BenchError(f"{what}: VOUT {vo:.4g} V at code {key[0]}, load index {key[1]}, "
                         f"outside {lo} to {hi} V ({len(off)} such points)")


# The second try, where the code sweep fails: how the start-up finds its EN-low first point,
# tried in this order. The start-up only gives the operating points their start (.nodeset);
# the figures come from those points. Under KLU, ngspice's own gmin stepping gave NaN in some
# samples, and a settling run with 100 ns steps failed in 18 of 20 samples at ff (failure
# notes). Sparse 1.3 with ngspice's own homotopy is the last try.
STARTUP_SOLVERS = (
    ("KLU, 20 us settling run in 20 ns steps, sources ramped over 10 us", "klu",
     "optran 0 0 0 20n 20u 10u\n"),
    ("Sparse 1.3, ngspice's homotopy", "", ""),
)


def startup_deck(header, netlist, table, solver=STARTUP_SOLVERS[0]):
    """Start-up at code 64 and 0.5 mA at the corner's temperature: EN rises at 0.2 us; every
    node at the end (2.5 us; VOUT is in band about 1.5 us after EN in the whole circuit) is
    written to `table`, the state that starts the operating points. Steps of at most 2 ns, as
    in the whole-circuit bench."""
    _, option, first_point = solver
    analysis = f""".options interp {option}
.control
{first_point}tran 0.25u 2.5u 0 2n
set wr_vecnames
set wr_singlescale
wrdata {table} all
.endc"""
    return regulator_deck(header, netlist, "start-up of kitreg at code 64, 0.5 mA", analysis,
                          en_source="dc 0 pwl(0 0 0.2u 0 0.205u {vlogic})")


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


def nodeset_lines(volts, digits=6):
    """.nodeset lines that start Newton at the started state: the bias has a second, dead
    operating point, and from ngspice's own initial guess the DC solution can fail or land
    there. The sources' own nodes and the code, path and load sources are left out."""
    return "\n".join(f".nodeset v({n})={v:.{digits}g}" for n, v in sorted(volts.items())
                     if not n.endswith("_s") and n not in ("code", "il", "p"))


def dc_deck(header, netlist, code, load, nodesets=""):
    """One DC operating point of the regulator at one code and load index, at the corner's
    temperature (the second try); `nodesets` are .nodeset lines from the started state."""
    analysis = """.control
op
let dfb = v(fb) - v(vref)
let vo = v(vout)
echo "dfb = $&dfb"
echo "vo = $&vo"
.endc"""
    return regulator_deck(header, netlist,
                          f"one DC operating point at code {code}, {LOADS[load] * 1e3:g} mA",
                          analysis, code, load, nodesets=nodesets)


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


def found_code_deck(header, netlist, code, t_from, t_tos, tables, nodesets="",
                    solver=SOLVERS[0]):
    """The regulator at the code found, at the corner's temperature t_from: a DC sweep of the
    load index over LOADS (0.5 mA first), then, for each of t_tos, a DC sweep of temperature
    at 0.5 mA from t_from to it; VOUT, FB and VREF at every point go to tables[0] (the loads)
    and tables[1:] (the temperatures). Each sweep starts from its own first operating point,
    which `nodesets` start."""
    if len(tables) != len(t_tos) + 1:
        raise BenchError(f"{len(tables)} tables for a load sweep and {len(t_tos)} "
                         "temperature sweeps")
    lines = [f"dc vil 0 {len(LOADS) - 1} 1", f"wrdata {tables[0]} v(vout) v(fb) v(vref)"]
    for t_to, table in zip(t_tos, tables[1:]):
        step, _ = temp_sweep(t_from, t_to)
        lines += [f"dc temp {t_from:g} {t_to:g} {step:.10g}",
                  f"wrdata {table} v(vout) v(fb) v(vref)"]
    analysis = ".control\n" + "\n".join(lines) + "\n.endc"
    loads = ", ".join(f"{i_load * 1e3:g}" for i_load in LOADS)
    ends = " and ".join(f"{t:g}" for t in t_tos)
    return regulator_deck(header, netlist,
                          f"kitreg at code {code}: {loads} mA at {t_from:g} C, then 0.5 mA "
                          f"from {t_from:g} to {ends} C",
                          analysis, code, LOAD_CAL, nodesets=nodesets, solver=solver)


def sweep_row(row, what):
    """The six numbers of one row of a sweep's table (wrdata of v(vout), v(fb), v(vref): scale
    and value for each); `what` names the sweep in the error."""
    try:
        vals = [float(x) for x in row]
    except ValueError:
        raise BenchError(f"{what} holds a row that is not numbers: {row}") from None
    if len(vals) != 6:
        raise BenchError(f"{what}'s row has {len(vals)} of 6 columns")
    if not all(math.isfinite(x) for x in vals):
        raise BenchError(f"{what} holds a value that is not finite: {row}")
    return vals


def parse_load_sweep(text, loads=len(LOADS)):
    """[{'vo', 'dfb'} at each load index, in order] of the load sweep's table (wrdata of
    v(vout), v(fb), v(vref): scale and value for each); row k must be at load index k."""
    rows = [r.split() for r in text.splitlines() if r.strip()]
    if len(rows) != loads:
        raise BenchError(f"the load sweep has {len(rows)} of {loads} points")
    points = []
    for index, row in enumerate(rows):
        vals = sweep_row(row, "the load sweep")
        if any(abs(vals[j] - index) > 1e-6 for j in (0, 2, 4)):
            raise BenchError(f"the load sweep's row {index} is at load index {vals[0]:g}")
        points.append({"vo": vals[1], "dfb": vals[3] - vals[5]})
    return points


def parse_sweep(text, t_from, t_to, points):
    """({'vo', 'dfb'} at the first point, the same at the last) of a temperature sweep's
    table (wrdata of v(vout), v(fb), v(vref): scale and value for each); the table must hold
    `points` rows, start at t_from and end at t_to."""
    rows = [r.split() for r in text.splitlines() if r.strip()]
    if len(rows) != points:
        raise BenchError(f"the temperature sweep has {len(rows)} of {points} points")
    ends = []
    for row, t_want in ((rows[0], t_from), (rows[-1], t_to)):
        vals = sweep_row(row, "the temperature sweep")
        if abs(vals[0] - t_want) > 1e-3:
            raise BenchError(f"the temperature sweep is at {vals[0]:g} C where {t_want:g} C "
                             "was swept")
        ends.append({"vo": vals[1], "dfb": vals[3] - vals[5]})
    return ends[0], ends[1]


# each ngspice run of this bench: at most 30 minutes
run_ngspice = functools.partial(ngspice_run.run_ngspice, timeout=1800)


def comparator_offset_mv(header, netlist, stdcells, root, work):
    """The comparator's offset (mV) from its own deck, with this sample's header; the deck's
    'shell' lines (its CPU print, which signoff's $ROOT serves) are left out, and its include
    of the wire-load wrappers, relative to the project's root, is given from that root."""
    body = [ln for ln in (root / "benches" / "comp.sp").read_text().splitlines()
            if not ln.lstrip().lower().startswith(("shell ", ".include"))]
    deck = "\n".join([body[0], f".include {header}", f".include {netlist}",
                      f".include {WIRELOADS}", f".include {stdcells}"] + body[1:]) + "\n"
    out = run_ngspice(deck, work / "comp.sp")
    return parse_figures(out, ["offset_mv"])["offset_mv"]


class Regulator:
    """The regulator's DC points of one sample: from the code sweep, or (second try) from
    one operating point a run started at the start-up's state; then the loads and
    temperatures at the code found."""

    def __init__(self, header, netlist, work):
        self.header, self.netlist, self.work = header, netlist, work
        self.points = None
        self.starts = []
        # the code sweep's every node at every point, and the solver it ran with
        self.states, self.sweep_solver = None, None

    def sweep_codes(self):
        """The code table, from the first of SOLVERS whose sweep finishes with the bias
        live at every point."""
        for k, solver in enumerate(SOLVERS):
            table, states = self.work / f"codes{k}.txt", self.work / f"codes{k}_states.txt"
            try:
                run_ngspice(code_sweep_deck(self.header, self.netlist, table.name, states.name,
                                            solver),
                            self.work / f"codes{k}.sp")
                points = parse_code_table(table.read_text())
                check_live(points, "the code sweep")
            except BenchError as e:
                if k == len(SOLVERS) - 1:
                    raise
                print(f"cal: note: the code sweep with {solver[0]} failed ({e}); trying "
                      f"{SOLVERS[k + 1][0]}", file=sys.stderr)
                continue
            self.points, self.states, self.sweep_solver = points, states, solver
            return

    def sweep_state(self, code):
        """.nodeset lines of every node at `code` from the code sweep, to 10 digits; the
        sweep's state table (every node at every point, about 7 MB) is removed once read."""
        try:
            state = parse_state_at(self.states.read_text(), code)
        finally:
            self.states.unlink(missing_ok=True)
        return nodeset_lines(state, digits=10)

    def nodesets(self):
        """.nodeset lines from the start-up at the corner's temperature (second try)."""
        if not self.starts:
            for k, solver in enumerate(STARTUP_SOLVERS):
                tag = f"startup{k}"
                try:
                    run_ngspice(startup_deck(self.header, self.netlist, f"{tag}.txt", solver),
                                self.work / f"{tag}.sp")
                except BenchError as e:
                    if k == len(STARTUP_SOLVERS) - 1:
                        raise
                    print(f"cal: note: start-up with {solver[0]} failed ({e}); "
                          f"trying {STARTUP_SOLVERS[k + 1][0]}", file=sys.stderr)
                    continue
                state = parse_final_state((self.work / f"{tag}.txt").read_text())
                self.starts.append(nodeset_lines(state))
                break
        return self.starts[0]

    def point(self, code, load=LOAD_CAL):
        if self.points is None:
            self.points = {}
        key = (check_code(code), load)
        if key not in self.points:
            tag = f"op_c{code}_i{LOADS[load] * 1e6:g}u"
            out = run_ngspice(dc_deck(self.header, self.netlist, code, load, self.nodesets()),
                              self.work / f"{tag}.sp")
            point = parse_figures(out, ["dfb", "vo"])
            check_live({key: point}, tag)
            self.points[key] = point
        return self.points[key]

    def at_code(self, code, t_from, t_tos, second_try):
        """([{'vo', 'dfb'} at each load index], [the same at each of t_tos]) at the code
        found: one run of found_code_deck, each of whose sweeps must start in the same state
        as the table at that code (SAME_STATE_V). The run starts from the code sweep's own
        state at that code, then from ngspice's own operating point with each of SOLVERS,
        then from the start-up's state; from the start-up's state at once where the code
        sweep already needed it."""
        tag = f"found_c{code}"
        tries = [] if second_try else (
            [("the code sweep's state", self.sweep_solver, lambda: self.sweep_state(code))]
            + [("its own operating point", s, lambda: "") for s in SOLVERS])
        tries.append(("the start-up's state", SOLVERS[0], self.nodesets))
        here = self.point(code)
        for k, (start, solver, nodesets) in enumerate(tries):
            tables = [f"{tag}_{k}_loads.txt"] + [f"{tag}_{k}_t{t:g}.txt" for t in t_tos]
            try:
                run_ngspice(found_code_deck(self.header, self.netlist, code, t_from, t_tos,
                                            tables, nodesets(), solver),
                            self.work / f"{tag}_{k}.sp")
                loads = parse_load_sweep((self.work / tables[0]).read_text())
                check_live({(code, i): p for i, p in enumerate(loads)}, f"{tag} loads")
                firsts, ends = [(loads[LOAD_CAL], "the load sweep")], []
                for t_to, table in zip(t_tos, tables[1:]):
                    _, n = temp_sweep(t_from, t_to)
                    first, last = parse_sweep((self.work / table).read_text(), t_from, t_to, n)
                    check_live({(code, LOAD_CAL): first, (code, -1): last}, f"{tag} {t_to:g} C")
                    firsts.append((first, f"the sweep to {t_to:g} C"))
                    ends.append(last)
                for first, what in firsts:
                    if abs(first["vo"] - here["vo"]) > SAME_STATE_V:
                        raise BenchError(f"{tag}: {what} starts at VOUT {first['vo']:.6f} V "
                                         f"where the code table gives {here['vo']:.6f} V")
            except BenchError as e:
                if k == len(tries) - 1:
                    raise
                print(f"cal: note: {tag} from {start} with {solver[0]} failed ({e}); trying "
                      f"from {tries[k + 1][0]}", file=sys.stderr)
                continue
            return loads, ends
        raise BenchError(f"{tag}: no try left")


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
        reg = Regulator(header, netlist, work)
        second_try = False
        try:
            reg.sweep_codes()
        except BenchError as e:
            print(f"cal: note: the code sweep failed ({e}); second try: one operating point "
                  "a run from the start-up's state", file=sys.stderr)
            reg.points, second_try = None, True
        code, _ = sar_search(lambda c: reg.point(c)["dfb"] > offset_mv * 1e-3)
        loads, ends = reg.at_code(code, corner_temp, drift_temperatures(corner_temp),
                                  second_try)
        err = lambda p: 1e3 * (p["vo"] - VOUT_NOMINAL)
        figures = {
            "comp_offset_mv": offset_mv,
            "vout_err_uncal_mv": err(reg.point(MID_CODE)),
            "vout_err_mv": err(reg.point(code)),
            "code": code,
            "vout_err_light_mv": err(loads[LOAD_LIGHT]),
            "vout_err_heavy_mv": err(loads[LOAD_HEAVY]),
            "vout_err_drift_mv": worst([err(e) for e in ends]),
            "second_try": int(second_try),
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
