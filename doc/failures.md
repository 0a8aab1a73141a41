# Design failures

Each design failure met while building kitreg: symptom, cause, fix and the run that showed it.


## 2026-12-25 comp: transient stops with 'Timestep too small' at node vdd
Symptom: every run of the comp bench stops 1 to 3 ns after an edge of the clock source
(anywhere from 1 to 46 us), 'trouble with node "vdd"'; 30 of 30 mismatch runs at tt gave no
value. Cause: not found yet. It needs the StrongARM on a VDD with a source impedance (20 Ohm,
with or without the 100 pF cmim) and a clock with a kit cell's fast edge: the same deck runs
to the end with VDD from the source directly, without the StrongARM, or with the clock fed
through 1 kOhm with 5 ns edges straight into the comparator. Not cured by gear or trap,
reltol 1e-3, abstol/vntol, gmin, rshunt, itl4, pivtol/pivrel, KLU, bypass=0, a weaker
internal clock driver, or dropping the SR latch or the internal-node reset devices.
Fix: a charge tolerance of 1e-16 (`.options chgtol=1e-16` in the deck, see the FSM note below);
the deck then runs to the end (offset_mv = 0 without mismatch, 2 minutes a run).
Run: signoff sim signoff/kitreg.toml comp --corner tt --samples 0.

## 2026-12-25 ea: gm1 of 200 uS at 7 uA is beyond the hv PMOS
Symptom: DC sweeps of one sg13_hv_pmos at tt give gm/Id of at most 25 (30 nA, weak inversion;
n about 1.55), so 7 uA a side gives at most 175 uS, and 150 uS with a pair small enough for the
FB pole (100u/0.5u, about 0.15 pF on FB, R12). Cause: the plan assumed gm/Id 28.6. Fix: tail
16 uA (8 uA a side), the pair's well on TAIL: gm1 170 uS at tt; Cc 6 pF keeps f_u at 2.2 MHz
(1.8 MHz at ss); unit current IB_DAC / 96 = 26 nA keeps the trim step at 0.31 to 0.34 mV.
Run: ngspice DC sweep of sg13_hv_pmos w/l 400u/1u and 100u/0.5u at tt, then signoff sim
signoff/kitreg.toml trim --corner tt.

## 2026-12-25 loop: gain margin 5.4 dB at 1 mA with the plan's fold current
Symptom: with tail 14 uA and sinks 2 x 10 uA (cascodes at 4.6 uA, gm below gm1), loop at tt,
1 mA: pm_deg 99.5 but gm_db 5.4; |T| rises 17 dB above the -20 dB/dec line near 16 MHz and
the phase passes -180 degrees at 20 MHz where |T| is -5.9 dB. Cause: VOUT, Cc, the cascode
MN6, the gate and the pass device close a local loop whose crossover,
sqrt(gm_pass gm_c / (C_G C_L)), lies above gm_c / Cc, where Cc stops being a capacitor into a
current buffer; a low cascode gm gives its pole pair a Q of 3 to 4. Fix: sinks 2 x 20 uA and
tail 16 uA: cascodes at 14.4 uA, gm_c 380 uS = 2.2 gm1; now gm_db 15.1, -180 degrees at
33.5 MHz, pm_deg 92.1 (tt, 1 mA). Run: signoff sim signoff/kitreg.toml loop --corner tt, and
its generated deck rerun with the plan's sizes (MPT m=14, MN3 and MN4 m=5).

## 2026-12-25 whole (FSM part): 'Timestep too small' at the clock input of the kit cells
Symptom: the synthesised FSM alone as kit-cell transistors (2 MHz clock through 1 kOhm, reset
released at 1 us) stops at a clock edge between 0.75 and 7 us, 'trouble with node "clk"' (or
rst_n, cmp, t0); with reltol 1e-3 it runs but registers change at falling clock edges and
DONE rises after 3.75 us with a wrong code. Holding reset, or one flip-flop alone, runs
cleanly. Not cured by gear alone, abstol 1e-13, rshunt, trtol, gmin, 1 Ohm in place of 1 kOhm,
20 ns clock edges, or 2 fF on every net of the FSM. Cause: the timestep control with the default
charge tolerance (chgtol 1e-14) accepts steps across the cells' 0.1 ns internal edges that
Newton then cannot follow. Fix: chgtol 1e-16 (1e-15 also passed) with reltol 1e-4 and gear:
the FSM then finds the stand-in comparator's code (37 of 37) with DONE 11.5 us after reset
release; 620 s for 18 us. Set in the decks that carry kit logic (whole, comp), not in the
configuration, because the same option stopped the calibration bench's DC operating points
(next note). Run: scratch copies of the generated deck of `signoff sim ... whole` with an
ideal stand-in comparator, at tt.

## 2026-12-25 cal: DC operating point fails with chgtol 1e-16 in the options
Symptom: the first operating point of the calibration bench (code 64, 0.5 mA) stopped: gmin
and source stepping failed, then 'Transient op failed, timestep too small'. Cause: the charge
tolerance set for the logic transients also governs ngspice's transient operating point.
Fix: the option left out of the configuration's [spice] options and set only in the decks with
kit logic; the same operating point then converges (VOUT 1.2003 V). Run: signoff sim
signoff/kitreg.toml cal --corner tt --samples 0, and its op deck rerun by hand with and
without the option.

## 2026-12-25 bias: 16.8 uA from VIN with EN low
Symptom: first cut of bias, EN low: 16.8 uA from VIN (limit 0.1 uA). Cause: the V-to-I was
disabled by pulling its PMOS output device's gate node to VIN; that node is the drain of one
input PMOS, which then conducted backwards into the tail and the other input's mirror diode.
Fix: V-to-I rebuilt as an amplifier driving an NMOS follower, disabled by pulling the amplifier
output to VSS with the tail off; 14 pA at tt. Run: scratch ngspice operating point of the first
cut at tt, EN low (deck not kept).

## 2026-12-25 bias: V-to-I held VR at 0.78 V, not VREF
Symptom: VR 0.785 V against VREF 0.6 V. Cause: with a PMOS output device the amplifier output
sits at VIN - Vsg (about 2.1 V), but the PMOS input pair (gates at 0.6 V) stays saturated only
while its drain is below about 1.4 V: the output-side input device was in triode (Vds 0.14 V).
Fix: follower topology, amplifier output at VR + Vgs (1.36 V); VR 0.5977 V. Run: scratch
operating point at tt.

## 2026-12-25 bias: start-up leg kept injecting
Symptom: IB_EA 28 uA instead of 5 uA, the start-up sense node X at 1.5 V after start. Cause:
the sense node's pull-up (hv PMOS 0.5u/20u, about 2.3 uA) was stronger than the sense mirror
(0.5 uA), so the injector never turned off. Fix: start-up as a latch, preset by EN low and by
a cmim from VIN on power-up, reset by a 2.5 uA sense; no current after start. Run: scratch
transient at tt, EN rising at 1 us.

## 2026-12-25 bias: output currents 36% high at the ea's drain voltage
Symptom: IB_EA 7.3 uA with its drain at 2.5 V, 5.2 uA at 0.7 V. Cause: hv NMOS mirrors at
L = 1 um (the beta multiplier's length) have strong drain-induced threshold shift. Fix: a
separate 1.25 uA output branch into 1u/8u units; within 5% from 0.7 to 2.7 V. Run: scratch
mirror sweep at tt.

## 2026-12-25 por: a 0.5 us EN low pulse reset RST_N within 0.2 us
Symptom: RST_N fell 0.2 us after EN fell. Cause: EN low turns the bias off, so IB_POR and with
it Q's pull-up vanish at once, and Q (4 MOhm to VSS, only parasitic capacitance) fell in about
0.1 us. Fix: cmim on Q (now 0.8 pF, tau 3.2 us); a bias loss shorter than 1 us leaves RST_N
high. Run: scratch transient at tt.

## 2026-12-25 por: released at VOUT 0.6 V
Symptom: RST_N followed VOUT up from 0.6 V. Cause: the divider switch that sets the hysteresis
was driven by the VOUT comparator's output, which powers up in the released state, so the
comparator saw VOUT itself, not 0.56 VOUT; the comparators were also starved at low VDD by a
narrow IB diode. Fix: the switch driven by QB (reset by default through the rhigh on Q), the
release ("ok") side of each comparator driven only by its tail current, a wider IB diode.
Run: scratch transient at tt.

## 2026-12-25 por: 'timestep too small' at the instants RST_N switched
Symptom: the por deck stopped with 'timestep too small' (trouble at node vref, vina or vinb)
at RST_N release or reset, at one corner or another; any small change moved the failure.
Cause: not found; stiff nodes are suspected (VREF with only gates behind 1 kOhm; the cmim
model's 55 mOhm series resistor on VIN; slow edges through plain inverters). Fix: 0.2 pF
estimated wire load on VREF in the deck, the start-up cmim's bottom plate on VIN, Schmitt
triggers on Q and on the EN filter, chgtol 1e-16 in the deck; tt, ss and ff then ran.
Run: signoff sim signoff/kitreg.toml por --corner ss (and ff).

## 2026-12-25 por: por_rise_v read 0.30 V at ss
Symptom: por_rise_v 0.302 at ss. Cause: below about 0.4 V no lv logic switches; RST_N was a
leakage divider (about 0.45 VOUT) and crossed VOUT/2 once near 0.3 V. Fix: the release is
measured after VOUT passes 0.5 V; 1.040 V at ss. Run: signoff sim signoff/kitreg.toml por
--corner ss.

## 2026-12-25 por: release at 1.054 V at ss after the Schmitt trigger
Symptom: por_rise_v 1.054 V at ss (limit 1.05). Cause: the Schmitt trigger on Q waits for a
higher Q, which the 0.375 uA pull-up charges slowly at -20 C. Fix: pull-up 0.5 uA and the
divider tap from 0.565 to 0.56 VDD: 1.040 (ss), 1.013 (tt), 0.978 (ff). Run: signoff sim
signoff/kitreg.toml por --corner ss.

## 2026-12-25 cal: DC operating points fail with mismatch
Symptom: with mismatch (4 samples at tt) every first operating point (code 64, 0.5 mA) failed:
'singular matrix' at the divider's rppd internal nodes, gmin and source stepping failed, 'DC
solution failed'; without mismatch the same deck converged. Cause: the bias has a second, dead
operating point, and the homotopy from ngspice's initial guess does not find the live one
reliably. Fix: the bench first finds the operating point of the same corner without mismatch
(the sample's header with the kit's plain model sections) and starts every later operating
point there with .nodeset on all nodes; the failed sample 1 deck then converged directly
(VOUT 1.2020 V). Run: signoff sim signoff/kitreg.toml cal --corner tt --samples 4.

## 2026-12-25 whole: 'Timestep too small' at the POR's release
Symptom: the whole-circuit transient with chgtol 1e-17 and the default largest step (20 ns)
stopped at 4.56 us at tt and 7.24 us at ss, 'trouble with node "vin"', about when RST_N rises;
chgtol 1e-15 stopped at 4.25 us the same way. The same deck with a largest step of 12 ns passed
the point. Cause: as in the FSM note, steps that cross the kit cells' fast edges with Newton
then failing to follow; here the POR's output and the FSM's reset release. Fix: largest time
step 1 ns in the whole-circuit bench (with chgtol 1e-17). Cost: about 2 minutes of simulation
for each microsecond of circuit time with the machine loaded; the timeline was shortened
(EN at 0.5 us, clock stopped at 23 us, load steps by 29 us) without dropping any part of the
function (R11). Run: signoff sim signoff/kitreg.toml whole --corner tt (and ss), and scratch
copies of its deck with other options.

## 2026-12-25 cal, comp: 'Timestep too small' at node vin in mismatch runs
Symptom: in the first clean-clone CI run, 27 of 44 calibration samples stopped: the start-up
transient at 'trouble with node "vin"', the comparator deck at 'trouble with node "vdd"'. The
OSDI resistor model logged 'V(i1,c) voltage is greater than specified by vmax' on the kit
resistors tied to VIN (the bias's EN pull-up, the POR's VIN divider). Cause: with VIN fed
through 0.5 Ohm (1 Ohm in the comparator deck), Newton's steps move VIN and carry those
resistors into their vmax clamp, where the model's derivative breaks. Fix: VIN through
10 mOhm in the whole-circuit, comparator and calibration benches (0.1 Ohm still stopped,
10 mOhm and 1 mOhm passed on the failed sample), the comparator's supply through 2 Ohm, and a
10 ns largest step in the calibration's start-up. The benches that already passed at every
corner (loop, psrr, trim, load_step, noise) keep 0.5 Ohm. Run: .ci/run on a clean clone
(spec/cal/tt_sample_3 and ss_sample_4), then the failed decks rerun by hand.

## 2026-12-25 comp: still 'Timestep too small' at node vdd with VIN through 10 mOhm
Symptom: with the comparator's supply through 2 Ohm and its 100 pF cmim, 6 of 9 mismatch runs
at ss stopped at node vdd (the first at 1.0 us, just after a clock edge); through 20 Ohm, 9 of
20 of the calibration bench's comparator runs at ss had stopped. On the failed ss sample 2:
an ideal 100 pF in place of the cmim still stopped (17.5 us), no capacitor with 20 Ohm stopped
(3.0 us), no capacitor with 2 Ohm ran to the end. Cause: not found; the stops move with the
source impedance, the capacitor and the seed, as with the kit cells' edges in the FSM note.
Fix, for now: the comparator's supply through 2 Ohm without the cmim. Open: how many runs
still stop is in the pending list. Run: signoff sim signoff/kitreg.toml comp --corner ss
--samples 9, and its sample 2 rerun by hand.

## 2026-12-25 whole: the first clean-clone CI ran out of time
Symptom: in CI the whole-circuit runs at tt and ff took the whole 118 minutes allowed and CI
failed after 7094 s. Cause: ngspice's default solver, Sparse 1.3. In a scratch copy of the tt
deck cut to 3 us, with `rusage all`, matrix factoring took 755 of 968 s (78%), loading the
devices 174 s. Fix: `.options klu` in the deck: the same 3 us took 155 s (factoring 6.5 s);
the full 30.5 us ran in 21 minutes with 1 ns steps and 16 minutes with 5 ns steps, the
figures equal to four digits (vout_err_mv 0.345, t_ready_us 15.65, iq_ua 83.2), on a loaded
machine; the bench now takes steps of at most 2 ns. Run: scratch copies of the deck that
`signoff sim signoff/kitreg.toml whole --corner tt` wrote, then that command at ss (all eight
rows met, 16 minutes).

## 2026-12-25 whole: the DC start with EN low depends on the solver's path
Symptom: vout_before_en_mv read 0.02 mV with Sparse 1.3 (source stepping converged) and 39.6
mV with KLU (gmin and source stepping failed; ngspice's 10 us transient fallback). Cause:
with EN low the comparator, POR and FSM sit on a VOUT near 0 V and the matrix is near
singular (ngspice named the comparator's internal clock and tail nodes and an internal node
of a divider resistor); the fallback's 10 us leaves the 100 pF load charged. Fix: `optran
0 0 0 100n 100u 0` before the transient: the DC start is a 100 us settling run from the
start, VOUT 0.08 mV at tt. Run: scratch copies of the whole deck at tt with `op` only.

## 2026-12-25 cal: the start-up at -20 C found no first point
Symptom: 16 of 60 calibration runs in CI stopped in the start-up at -20 C that the drift
figure used ('Transient op failed', node vin). Cause: the same EN-low operating point as in
the whole-circuit note, at -20 C. Fix: the drift points start from the state that the start-up
at the corner's own temperature reached (.nodeset), with no start-up of their own; the failed
sample's point at -20 C then converged (VOUT 1.20014 V). The start-up deck also uses KLU.
Run: signoff sim signoff/kitreg.toml cal --corner tt --samples 4 (sample 4), and its decks
rerun by hand.

## 2026-12-25 comp: the stops at node vdd, more runs
Symptom: at ss, 30 mismatch runs of the comparator deck, the number that stop ('Timestep too
small', node vdd, 1.6 to 2 ns after a rising edge of the clock source, when the kit inverter
that drives CMP_CLK starts to switch): 14 with KLU, 12 with KLU and rshunt 1e12, 12 with
chgtol 1e-19, 18 with trap, 22 with reltol 1e-3, 26 with abstol 1e-10, 29 with the default
charge tolerance. Looser tolerances stop more often. The DC point reports the PSP models'
internal noise node of an off device as singular. Cause: not found. Fix: none from these
options; the deck keeps Sparse 1.3 and chgtol 1e-17 (the note 'cured by 1 ns steps' below
gives the fix that was then found). Run:
the 30 decks of signoff sim signoff/kitreg.toml comp --corner ss --samples 30, rerun by hand
with each option set.

## 2026-12-25 cal: one point at -20 C from the state at 85 C did not converge
Symptom: in the second clean-clone CI, 9 of 20 calibration runs at ff and 1 at tt stopped on
the drift point at -20 C ('DC solution failed', gmin and source stepping failed), now that it
started from the state at the corner's temperature. Cause: 105 C is too far for Newton from
that start. Fix: the drift figure comes from a DC sweep of temperature from the corner's to
the far end in steps of at most 5 C, each point started from the one before; the six failed
ff samples then gave -3.95 to +0.63 mV. Run: .ci/run on a clean clone of commit 8e2c043, then
signoff sim signoff/kitreg.toml cal --corner ff --samples 6.

## 2026-12-25 cal: the start-up stopped in three samples
Symptom: in the same CI the start-up of tt sample 14 and ss sample 14 stopped at its first
point ('Transient solution failed', every node NaN under KLU); after the next fix ss sample
13 stopped at 0.7 us ('timestep too small', node vin). Cause: KLU's gmin stepping at the
EN-low point (as in the whole-circuit note), and 10 ns steps through the POR's release. Fix:
the start-up's first point by a 100 us settling run (optran) and steps of at most 2 ns, as
in the whole-circuit bench: 16 of 16 at tt and 20 of 20 at ss then finished. Run: signoff sim
signoff/kitreg.toml cal --corner tt --samples 16, and --corner ss --samples 20.

## 2026-12-25 comp: the stops at node vdd, cured by 1 ns steps
Symptom: see the note before the last two: 11 of 30 comparator runs at ss stopped in CI.
Cause: time steps of up to 10 ns (the deck's default) carried the solver across the start of
the CMP_CLK inverter's switching. Fix: steps of at most 1 ns (0.5 ns also ran); the 11 failed
decks then ran to the end, and 30 of 30 runs at ss gave sigma 0.45 mV. Each run takes about
twice as long. Run: the 11 failed decks of the CI above rerun by hand, then signoff sim
signoff/kitreg.toml comp --corner ss --samples 30.

## 2026-12-25 cal: the 100 ns settling run failed at ff
Symptom: in the third clean-clone CI, 18 of 20 calibration runs at ff (and 2 at tt) stopped
in the start-up's first point: 'Transient op failed, timestep too small', node vin, with
the 100 us settling run in 100 ns steps. Cause: the same near-singular EN-low point; at ff
the settling run's steps were too coarse. Fix: the settling run in 10 ns steps, and Sparse
1.3 with ngspice's own homotopy as a second try, with a note in the run's log when it is
used: 20 of 20 runs at ff then finished (one through the second try). The start-up only
gives the operating points their start; the figures come from those points. Run: the
failed start-up decks of ff samples 1 and 2, tt sample 14 and ss sample 13 with four solver
settings by hand, then signoff sim signoff/kitreg.toml cal --corner ff --samples 20. That CI
was stopped once these failures showed.

## 2026-12-25 whole: VOUT kicked to 1.31 V when the comparator was enabled
Symptom: VOUT peaked at 1.317 V at tt (1.334 V at ff) 1.3 us after the reset release, on the
lv devices of the comparator, POR and FSM; a copy of the load_step deck with only CMP_EN
toggled at 0.5 mA gave 1.310 and 1.132 V at the enable. Cause: two paths. The enable stepped
IB_CMP from 0 to 0.75 V and kicked the gate line NO that the ea's bias sink shared; and, once
NO was split, the comparator's input pair still drew its gate charge (31 fC a side, 58 uA
peak) from FB, which sits behind the divider's 30 kOhm, within nanoseconds of the tail
turning on: FB jumped by 100 mV. Fix: the comparator and POR sinks on their own gate line
NOC (M23B to M25B in bias), and the comparator's tail gate behind 600 kOhm of rhigh and a
0.94 pF cmim, so the tail turns on and off over about 2 us: VOUT 1.1998 to 1.2032 V at the
enable and down to 1.1955 V at the disable (tt; 1.2028/1.1967 V at ss, 1.2042/1.1943 V at ff).
In the whole circuit at tt VOUT then peaks at 1.205 V and moves at most 5.6 mV in the 1 us
after DONE. Run: signoff sim of the scratch copy of load_step (CMP_EN high at 10 us, low at
30 us) at tt, ss and ff; then signoff sim signoff/kitreg.toml whole --corner tt (schematic).

## 2026-12-25 comp: the comparator's threshold remembered its last decision
Symptom: with the previous decision forced by an input 5 mV away, the next decision's
threshold was -0.656 mV after a 1 and +0.344 mV after a 0 (tt, nominal devices); 1.5 mV
instead of 5 mV gave the same figures, so the memory was not analog settling. The old
ramp bench's up and down toggle points (+0.38 and -0.88 mV) showed the same. Cause: the NAND
SR latch loaded the StrongARM's outputs LN and LP by its own state (the Miller capacitance
of its input devices follows Q and QB), so the latch's balance depended on the last decision.
Fix: two lv inverters on each of LN and LP before the SR latch; in reset both sides now see
the same load whatever the last decision was: -0.1565 mV after either decision. Run: scratch
copies of the comp deck with a 0.5 us pre-decision at +-5 mV and +-1.5 mV, at tt.

## 2026-12-25 comp: 100 s a run, 73% of CI's CPU time
Symptom: the comparator's offset transient (34 us in 1 ns steps, 58,896 points) took 100 s
of one core and ran 150 times in CI (comp and cal). Cause: a slow ramp of 68 clocked
decisions, of which only the few near the threshold carry information. Fix: a DC sweep finds
the preamplifier's balance, then single clocked decisions, each a 0.5 us transient from the
operating point at a fixed input, bracket the threshold within +-1 mV of the balance
(widened up to +-8 mV) and bisect it to 0.0625 mV. 10 s a run at tt, 12 s at ss (30 samples
in 6 min of CPU, sigma 0.47 mV). Run: signoff sim signoff/kitreg.toml comp --corner tt
--samples 0, and --corner ss.

## 2026-12-25 por: the explicit settling start stopped at several corners
Symptom: with the operating point from a settling run (optran) in place of ngspice's
fallback, the por deck stopped ('Transient op failed', node xba.enb1) or its transient
stopped ('timestep too small', node vina) when RST_N switched, at one or more of tt, ss, ff
and the crossing corners, depending on the settling run's step. Cause: VIN through 10 Ohm
(the kit resistors on VIN pass their vmax clamp under Newton's steps, as in the whole-circuit
note) and the charge tolerance 1e-16 at the kit flip-flops' reset pins. Fix: VIN through
10 mOhm, chgtol 1e-17, and a 40 us settling run whose sources ramp over its first 20 us:
all eight corners (tt, ss, ff and five crossings) finish. Run: signoff sim of scratch copies
of the por deck over the eight corners, five settling settings.

## 2026-12-25 layout: the kit's Magic generators and DRC deck, met while drawing the core
Symptom and fix, each from the runs of one part's scratch DRC and LVS (signoff run --only
drc,lvs): `magic::gencell sg13g2::ptap1` fails ("No import routine"): the substrate ties
are painted (p+ diffusion, contacts, Metal1) as the kit's own routine draws them. Magic's Tcl
has no `clock` command: scripts are timed from the shell. The kit's via1/via2 drawing
procedures read the box in internal units: the ea script switches units around them. The
generator's guard-ring taps (0.3 um) leave the thick-oxide marker 0.84 um wide at ring
corners (TGO.f): tap lines drawn 0.4 um wide. Two generator rings meeting put contacts
0.14 um apart (Cnt.b): one ring shares the other's side. The generator's full-length
source and drain Metal2 came 0.15 um from its gate straps (M2.b): source and drain
coverage 90%. Run: signoff run on the scratch configurations of ea, trimdac, passfet and cc.

## 2026-12-25 rules: the kit's deck misses two of the readings the specification asks for
Symptom: on scratch layouts the kit's KLayout deck flagged a wide line beside a narrow one
at 0.21 um on Metal1 but not two wide 0.5 um lines 0.21 um apart, and passed an N+ strip
reaching 30 um from a tie while flagging a separate piece 21.5 um away (LU.b as
"not_interacting"). Cause: the deck's readings of M1.e and LU.b. Fix: none in the deck (it
is the kit's); the project's rules measure (the `rules` bench) counts both: 2 wide-line
pairs and 2 LU.b pieces on those layouts. Run: signoff run --only drc on the scratch
layouts, and python3 layout/rules.py on the same GDS.

## 2026-12-26 whole: 'timestep too small' at node vin at the crossing ss_hot_high
Symptom: the whole-circuit bench at ss MOS, 85 C, 3.6 V stopped at 10.75 us ('timestep too
small', trouble with node "vin") in the schematic-core crossing run, and at 11.75 us in
mismatch sample 1 of a run on the extracted core; both instants are comparator evaluation
edges (CMP_CLK rising). The extracted core's nominal run at the same corner finished and met
every row, and whole_ramp finished at that corner. Cause: not found; the kit resistors on VIN
print vmax warnings under Newton's steps there, as in the earlier notes on node vin. Fix:
none yet; listed as open. Run: make -C work crossings-whole (build/crossings_whole), and
signoff sim of a scratch configuration with whole at ss_hot_high and two samples
(build/scratch/shh).

## 2026-12-26 whole_ramp: a looser solver stopped the VIN ramp
Symptom: to cut the whole-circuit runs' time (about 19 minutes each under CI's load), a copy
of whole with chgtol 1e-16 (in place of 1e-17) ran 33,042 points in 884 s and one with
steps of at most 4 ns (in place of 2 ns) 35,064 points in 995 s, against 42,140 points and
1,153 s in CI, with the same figures at tt; but the VIN-ramp deck with both settings
stopped at 9.78 us ('timestep too small', node vin) at tt. Cause: the same sensitivity at
node vin as in the earlier notes. Fix: none; both decks keep chgtol 1e-17 and 2 ns steps,
and CI's time stays over its aim (README). Run: signoff sim of scratch copies (whole_s4,
whole_c16 at tt; whole_ramp_x2 at tt).

## 2026-12-26 CI: 43 minutes after the comparator's bench was made cheaper
Symptom: the clean-clone CI of commit 58f4288 (the drawn core put back, comp at 12 s a run)
took 2606 s in `make -C work check`; the two whole-circuit mismatch samples and
the VIN ramp started only 23 minutes in. Cause: signoff dispatched the runs row by row, the
locked rows first, so the own rows' three 20-minute runs waited for the calibration and
comparator runs (237 CPU-minutes in all, 97 of them in `cal`, whose start-up settled for
100 us in 10 ns steps). Fix: those rows in a configuration of their own, `kitreg_modes`, run
beside `kitreg` by `make check`, and the start-up's settling run over 20 us with its sources
ramped: 1741 s in the next clean-clone CI (commit 2dfe35a). Run: .ci/run on clean clones of
both commits.

## 2026-12-26 FSM: comparator clock unknown while CLK is held low in reset
Symptom: the FSM's reset test in Icarus (`fsm_reset`) printed `unknown_outputs = 1`: with
RST_N low and CLK not yet started (held low), CMP_CLK was X; with CLK running or held high
every output was known. Cause: the comparator's clock gate is clocked by the inverted CLK, so
its latch loads only while CLK is high; before the first high phase it keeps its power-up
state, and CMP_CLK = ~CLK and that state (in silicon: either level, the comparator
evaluating with its bias off). Fix: CMP_CLK is the gate's output and CMP_EN, which the reset
clears and which changes only just after CLK rises, while the gated clock is low. Run:
`python3 benches/fsm.py reset` before (1) and after (0) the change.

## 2026-12-26 model: mismatch copies in one deck fell back to a transient operating point
Symptom: the model's spread run, 16 copies of bias, core and divider in one deck on the
mismatch sections, took 180 s at tt with its code swept in single steps (every point went
into gmin stepping), 72 s with the code moved in quarter steps, and 193 s at ss with the
code fixed, where gmin and source stepping both failed and ngspice's transient operating
point took over. Starting the copies from the nominal operating point (.nodeset) under KLU
stopped ngspice with 'doAnalyses: out of memory' before its first iteration, even with a
single .nodeset line; under Sparse 1.3 the deck did not finish in 300 s. Cause: the bias's
second, dead operating point and about 7,400 PSP devices in one matrix; KLU in this ngspice
does not take .nodeset here. Fix: one ngspice run a mismatch sample (20 runs of about 1 s),
each started by .nodeset from the nominal operating point, no KLU; the trim's step errors
from the kit's matching constants times a simulated gm / Id in place of swept copies. Run:
`signoff sim signoff/kitreg.toml model --corner tt` and `--corner ss,ff` (the spread
deck's logs), and the single-copy decks at ss by hand.

## 2026-12-26 CI: 38.6 minutes with the model and the FSM's flow added
Symptom: the clean-clone CI of commit 244fc1d (model, FSM bench, reset test and flow in)
took 2317 s in `make -C work check`; the five whole-circuit runs and the VIN ramp each took
34 to 36 minutes. Cause: about 13 runs at a time on 8 cores for most of the run, the
calibration bench alone 110 CPU-minutes, 60% of it the start-up transient that only seeds
the operating points' .nodeset (10 us in 2 ns steps); beside CI, a `make plots` run and a
few test runs were on the machine. Fix: the calibration's start-up ends at 4 us (same
operating points at codes 64 and 32, to 6 digits, in one sample at each corner; 25 s in
place of about 60 s alone). Run: .ci/run on a clean clone of 244fc1d; the start-up decks of
its cal run folders re-run by hand.
The next clean-clone CI (commit 7de6a9c, the whole deck at chgtol 1e-16, note below) took
1914 s: the VIN-ramp run (still 1e-17, 1885 s) and kitreg's fault stage (183 s after its rows)
ended last. Then: the start-up to 2.5 us (the same check), the model lighter (14 runs for the
amplifier's spread in place of 20, a 30 us transient with two periods fitted in place of 40 us
and three: 61 s in place of about 80 s at tt alone), the VIN ramp at 1e-16 (note below).

## 2026-12-26 whole: chgtol 1e-16 taken after five runs with the same figures
Not a failure but the follow-up of the note "a looser solver stopped the VIN ramp": the
whole-circuit deck with chgtol 1e-16 (in place of 1e-17), all else equal, gave the same
printed figures as CI's runs of commit 244fc1d at tt, ss, ff and tt mismatch samples 1 and 2
(codes 63, 63, 62, 58, 68; VOUT errors -0.273, -0.316, -0.396, -1.464, +0.958 mV). The
whole deck now uses it. Later the VIN-ramp deck (10 us ramp) with chgtol 1e-16 alone, steps
kept at 2 ns, gave the same figures as with 1e-17 at tt (DONE, -0.274 mV, code 63, peak
1.2052 V), so it takes 1e-16 too; the 1 ms ramp of `make ramp` has not been run with it.
Run: signoff sim of scratch configurations (whole_q with the sign-off corners and two
samples, build/scratch/q; whole_ramp_q at tt, build/scratch/rq).

## 2026-12-26 whole at ss_hot_high: finishes with chgtol 1e-17, stops with 1e-16
Symptom: the note of the same date on 'timestep too small' at node vin at the crossing
ss_hot_high, rerun on this session's sources (the FSM's CMP_CLK now gated by CMP_EN):
with chgtol 1e-17 the nominal run and mismatch samples 1 and 2 finished and met every row
(-0.241, -1.83 and +1.119 mV; codes 63, 58, 68). With chgtol 1e-16, the setting taken for
CI's time (note above), sample 1 stopped at 13.75 us ('timestep too small', node vin, a
comparator evaluation edge); with 1e-16 and 1 nF more from VIN to ground in the bench
(the supply's decoupling), sample 2 stopped at 4.3 us, and 1 Ohm with 10 nF on VIN ran out
of the session's time beside the others. Cause: not found; the same sensitivity at node
vin as in the earlier notes, now shown to depend on the charge tolerance. Fix: none in the
deck; CI's corners and samples finish with 1e-16, and the crossing stays open in the
pending list. Run: signoff sim of scratch configurations at ss_hot_high with two samples
(build/scratch/shh2 with 1e-17, shh3 with 1e-16, shh4 with 1e-16 and 1 nF).

## 2026-12-26 whole: EN low in mid-search corrupted the calibration and put 1.6 V on VOUT (R25)
Symptom: a review run of `whole` at tt on aafff19 with EN low from 8 to 10 us: the search went
on through the outage, DONE rose at code 96 with VOUT +20.4 mV, and VOUT peaked at 1.607 V at
the restart. Reproduced here without the FSM (bias, core, divider, por and comparator at code
64, the bench's load, EN low 8 to 10 us): VOUT sagged to 0.80 V and peaked at 1.631 V 0.24 us
after EN returned. Cause: two meanings of EN: the bias followed EN at once, the por reset
the FSM only after its own filter (1.8 to 4.1 us); and at the restart the ea's cascode gate
NC came back within 0.1 us while the fold sinks' gate NB lagged and FOLDB sat at 0.12 V
(Cc still held VOUT's charge), so MN6 pulled the pass gate to 2.38 V, below its 2.51 V
operating point, and VOUT overshot before the loop caught it. Fix: one EN filter, in the
bias: EN's input NMOS discharges ENB1 at once, ENB1 recharges through 3 MOhm of rhigh into
1.2 pF of cmim and a Schmitt trigger turns the regulator off only after EN has been low 1.5
us (ff) to 4.0 us (ss); its output EN_OFF also resets the por at once (an hv NMOS on Q), and
the por's own EN filter is gone. A soft start releases the ea's pull-up on the pass gate
gradually: EN_VIN rises through 1.2 MOhm into 0.22 pF. A restart after EN low just longer
than the filter then peaked at 1.2018 V (tt, 0.5 mA), 1.2020 V (ss, 0.1 mA) and 1.2081 V (ff,
no load); EN low 0.5 us changed nothing. Run: scratch decks of bias, core, divider, por and
comparator at tt, ss and ff (build/scratch/en1), `signoff sim signoff/kitreg.toml por
--corner tt,ss,ff`, `signoff sim signoff/kitreg_modes.toml whole_modes --corner tt` (every
EN row met; code 63 after each search).

## 2026-12-26 whole: no first point from the EN-low start with the EN filter's capacitor on VSS
Symptom: the whole-circuit deck's settling run with EN low stopped ('Transient op failed',
trouble with node vin), with the sources switched on (100 ns steps over 100 us) and ramped
(20 ns steps over 20 us); only 10 ns steps over 20 us finished, in 108 s. Without the
filter's capacitor, or without the Schmitt trigger's feedback, the 100 us run finished.
Cause: with VIN switched on, ENB1 rose through the 2 MOhm pull-up into the capacitor and the
Schmitt trigger snapped inside the settling run. Fix: the capacitor's bottom plate on VIN:
ENB1 follows VIN up with EN low (also the right behaviour at power-up: the filter does not
start in the on state), and both settling runs finish (about 27 s with 0.5 us of transient).
Run: scratch copies of the whole deck at tt (build/scratch/opt).

## 2026-12-26 whole, por: 'timestep too small' where a Schmitt trigger snaps
Symptom: with the new EN path, ngspice stopped (timestep 2.5e-21, trouble named at node vin
or vina, the first node of the list) at the snap of the por's Q Schmitt trigger at the reset's
release: `whole` at tt at 2.89 us (Q's capacitor 0.4 pF) and at 3.59 us (0.8 pF), `whole_modes`
at 31.5 us (the release after a long EN low), `por` at tt at 141.4 us; and at the snap of the
bias's EN-filter Schmitt trigger at ss (9.22 us in a scratch deck). Any small change moved or
removed a stop: Q's capacitor, the soft start's time constant (0.72 us, still settling at the
release), a device added to the por's divider foot. Cause: not found; every stop was at a
fast regenerative edge. Fix: weak feedback devices in both Schmitt triggers (por 0.3u/1u in
place of 0.3u/0.13u, bias 0.3u/4u in place of 0.5u/0.45u: hysteresis of tens of mV, enough on
edges of 0.6 V/us and slower), the soft start at 0.26 us (settled 2 us before the release),
Q's capacitor back at 0.8 pF; `por` then finished at tt, ss and ff. Run: scratch copies of the
whole deck (build/scratch/sv, build/scratch/ss) and of the por bench (build/scratch/porv,
four por variants at three corners each).

## 2026-12-26 whole at ss: 'timestep too small' at the clock edge that releases the FSM
Symptom: `whole` at ss stopped at 5.50 us, the second clock edge after the reset's release
(the synchroniser releasing the FSM's registers), trouble named at node vin; the same stop with
VIN fed straight from its source (then named at node vref). Fix: `.options rshunt=1e12` (1
TOhm from every node to ground) in the whole-circuit decks: the same deck then ran past it.
A charge tolerance of 1e-15 with the shunt (32% less CPU at tt and ff, the same figures) stopped
at ss at clock edges (2.5, 4.5, 4.75 us, with three versions of the por's Schmitt trigger), so
the decks keep 1e-16. Run: scratch copies of the ss deck (build/scratch/ss).

## 2026-12-26 cal: one operating point at 1 mA 0.56 mV off, and 100 s a sample
Symptom: the calibration bench took 100 to 135 s a sample at ss with mismatch (nine operating
points of 6 to 7 s, each through gmin stepping from the start-up's state, plus the start-up
and the comparator); in ss sample 1 its point at code 58 and 1 mA read 1.19881 V where 0.5 and
0.1 mA read 1.19827 and 1.19829 V: a load step that raised VOUT by 0.54 mV. Cause: each
operating point's gmin stepping can end on a slightly different solution within the
tolerances. Fix: one DC sweep of every code at 0.5, 0.1 and 1 mA, continued point to point
from one operating point (the load index inside, the code outside), with a 1 TOhm shunt on
every node (without it: a singular matrix at the rppd's inner nodes); the search is replayed
on its table. At code 58 it gives 1.198269, 1.198293 and 1.198253 V (0.5, 0.1, 1 mA); every
other figure of both ss samples and of tt within 10 uV of the old bench. 35 to 40 s a sample.
The start-up and one operating point a run stay as a second try, taken when the sweep fails
or leaves VOUT outside 1.0 to 1.4 V (printed as `second_try`). Run: `signoff sim
signoff/kitreg.toml cal --corner ss --samples 2` before and after, and --corner tt.

## 2026-12-26 CI: ngspice's 'rusage totalcputime' prints wall time
Symptom: two copies of one deck pinned to one core each printed 'Total elapsed time (seconds)
= 15.2' for 7.55 s of CPU; the README's CPU table, built from that line, summed elapsed time
under load. Cause: this ngspice's `rusage totalcputime` prints elapsed time. Fix: every deck
also runs `tools/cpu_seconds.py`, which prints the CPU time of the ngspice process that runs
it (`cpu_s`); the Python benches and the flow print their own and their children's; the
table (`tools/run_times.py`) sums `cpu_s`. Run: the two pinned copies by hand, then the
benches' `cpu_s` against `/usr/bin/time`.

## 2026-12-26 cal: the temperature sweep's first point off the code table at ss
Symptom: in the clean-clone CI of fccd75c, 4 of 20 calibration samples at ss stopped at the
bench's own check that the temperature sweep starts where the code table is (within 50 uV):
the first point read 54 to 383 uV off; in one more, every operating point of the code sweep
failed (gmin and source stepping, then ngspice's transient operating point) with the 1 TOhm
shunt. Cause: a first operating point is converged only to the options' tolerances (reltol
1e-4): in ss sample 15 it read 1.200320 V where the points continued from it, and the same
first point with reltol 1e-6, read 1.200703 and 1.200702 V; the table's points did not move
with reltol. The failed sample's code sweep converged without the shunt (through ngspice's
transient operating point). Fix: the drift figure is the sweep's last point, continued from
the first; the first need only be in the same state as the table (within 2 mV); a sweep
whose first point fails is tried again without the shunt, then from the start-up's state.
60 of 60 samples at tt, ss and ff then finished, two through a second try. Run: the failed
samples' decks rerun by hand; `signoff sim signoff/kitreg.toml cal --corner tt,ss,ff`
(build/scratch/cal60).

## 2026-12-26 CI on 2 cores: one core idle for the last hour
Symptom: the two-core run of 8a23851 (`taskset -c 0,1 bash .ci/run`) gave kitreg and
kitreg_modes one core each after the core's configuration. From the 8-core run's CPU seconds,
kitreg needs about 7,200 s and kitreg_modes about 3,900: kitreg_modes would end after about
65 minutes and kitreg would run alone on one core for about an hour more, about 125 minutes
in all, past CI's 120. The run was stopped after 13 minutes once this was seen. Fix: on
fewer than 4 cores `make check` runs the configurations one after the other with every core,
kitreg_modes before kitreg, and kitreg_modes lists whole_modes' rows first so that its
longest run (33 minutes) starts first and its two shorter runs share the other core. Run:
the CPU table of the 8-core CI of 8a23851 (README); the two-core run of 10bf8c2.

## 2026-12-26 cal: the code sweep restarted from zero on leaving codes 0 and 127
Symptom: at tt sample 1 the 384-point code sweep (every code at 0.5, 0.1 and 1 mA) took 7,387
Newton iterations; sweeping 0.5 mA alone took 6,004 and saved only 5 of 31 s. At ss some
tables held points up to 7 mV off their neighbours (sample 4: code 0 at 1.16667 V beside
1.16036 V at code 1), and at ss sample 4 the first operating point at code 0 fell back to a
transient operating point. Cause: at codes 0 and 127 one side of the trim DAC carries no
current and its cascode node floats at about 0.72 V; the step out of it fails Newton within
itl2 (100 or 400 did not help), and ngspice restarts gmin stepping from zero, as costly as a
first operating point and able to land off the neighbouring points. No search used those
codes, so no figure moved. Fix: the sweep runs at 0.5 mA only, from code 64 down to 0, leaves
0 for 64 by moving the MSB's drive in 16 steps (4 were enough at tt, 8 too few at ss), then
up to 127; the found code's 0.1 and 1 mA points and the temperature sweep run from the sweep's
own state at that code. Same codes and every figure within 0.005 mV on 4 samples at each of
tt, ss and ff; about 23 s a sample in place of 36 to 58 s. Run: scratch decks of the sweep;
`signoff sim ... cal --corner tt,ss,ff --samples 4`, the old bench against the new on the
same netlists.

## 2026-12-26 cal: the second try's start-up stops at tt sample 1 with the wire loads
Symptom: with the code sweep made to fail on purpose (a scratch run), the second try's
start-up transient at tt sample 1 stopped ('timestep too small', trouble named at node vin)
with KLU, and the Sparse solver's start-up exited 1; with the old and the new sweep alike.
Cause: not found; the same start-up deck with the blocks in place of their wire-load
wrappers finishes. The first try (the code sweep) finished in every sample run, so no CI
figure depends on it. Fix: none yet; it stays with the other stops of the wire-loaded
decks. Run: forced second tries at tt, two samples (scratch).

## 2026-12-26 whole, whole_modes: the decks stop with the estimated wire loads
Symptom: with bias, por, divider and comparator placed through their wire-load wrappers (2 fF
a net + 0.5 fF a device terminal), `whole` at ss stopped ('timestep too small', trouble named
at node vin) at 5.50 us with the deck's chgtol 1e-16 and 2 ns steps, at 10.00 us with 1e-16
and 10 ns steps, and at 7.50 us with 1e-15 and 10 ns steps; `itl4=100` left the last two
stops where they were. `whole_modes` stopped at 33.10 us (the reset's release after the 4 us
EN low) with 1e-15 and 2 ns steps and with 1e-16 and 10 ns steps, and at 16.25 us with 1e-15
and 10 ns steps. Every stop is at a clock edge or at the reset's release. At tt, ff and the
two tt mismatch samples `whole` finished with the loads: 1e-15 and 10 ns steps gave every
figure of 1e-16 and 2 ns at tt (code 63, -0.279 mV, 14.503 us, 84.015 uA) in 623 CPU-s
against 1070 (no loads, 2 ns); the loads moved `vout_done_dev_mv` from -5.80 to -6.06 mV at
tt and sample 2's code from 61 to 60. Three 12 us scratch runs at ss with 1e-16 and 2 ns
steps (the comparator without its loads; only the comparator with them; the por without
them) all ran past 5.50 us to their end, so the stop moves with any change, as the stops of
the Schmitt triggers did before. Cause: not found yet; a trace of the stops at looser
tolerances (the FSM's clock edges, the comparator's evaluation) is under way. Fix: none; the
whole-circuit decks place the bare blocks again (the state that CI has run at every corner
and sample), and their wire loads stand open in the pending list. Run: scratch copies of the
whole decks (build/scratch/me: wa, wb, wc, wd, e1, e2, fa to fc, wm_i, wm_ii).

## 2026-12-27 whole, comp: where the timestep collapses (trace, not yet taken)
Symptom: the stops above and those of R26 come at clock edges and at the reset's release, and
any change to the circuit moves them. Cause, from scratch traces of the whole deck and the
comparator's bench (a helper's runs, build/scratch/stops): the kit's MOS models (PSP through
OSDI) have no Newton limiting, so a time step that carries a kit cell, the StrongARM or a
Schmitt trigger through its whole switching diverges (node voltages of kV, then NaN), and
ngspice retries every smaller step from that state, down to 'timestep too small'. The charge
tolerance only decides how large the step is when an edge begins. Proposed mend, in the
bench's model of its clock source: CLK's edges as a PWL with a vertex every 1 ns (and 1, 2
and 4 ns after each edge), the same 5 ns edges as the pulse, so that every clock edge, and
the FSM and comparator switching on it, start from short steps. With it, the whole deck
with the wire loads finished at tt, ss and ff with chgtol 1e-16 and 10 ns steps (994, 961
and 924 CPU-s; codes 63, 63, 62, VOUT -0.279, -0.326, -0.389 mV, DONE 14.503, 16.004, 14.003
us: the CI figures; the loads move `vout_done_dev_mv` at tt to -6.06 mV) where the same deck
with the pulse source stopped at ss at 10.00 us; with chgtol 1e-14 and 1 ns steps at tt it gave the CI figures in 988 CPU-s; the
comparator's bench with the loads and 1e-14 gave all 30 samples at ss and ff (sigma 0.414
mV at ff against 0.416). Not taken yet: the two mismatch samples and whole_modes with it were
not run to their end in this work, and a tolerance that every CI run passes must be shown
on every corner and sample of whole and whole_modes, all comparator decks and the por
corners before the decks change (a decision taken on a few runs is what failed before). Run:
scratch copies of whole, whole_modes and comp (build/stops, build/scratch/stops).

## 2026-12-27 CI held to two cores: 123.4 minutes
Symptom: the clean-clone `.ci/run` of e83a946 held to two cores took 7402 s in `make -C work
check` (2:03:21 in all), past CI's limit of 120 minutes, with 227.3 CPU-minutes. Cause: the
six whole-circuit runs are 155 CPU-minutes of the rows' 214 (whole 1153 to 1233 CPU-s a run
on this machine against 913 to 947 for the same decks on the 8-core run of 8a23851;
whole_modes 3392 with the VIN dips, 25 us of simulated time more); signoff started
`whole_modes` only 61 minutes in, after the locked rows' runs, so its last half hour ran
alone with the fault stages after it. The order is signoff's own: a part read first in the
configuration did not change it. Fix: none within this run; the calibration bench's sweep
(-36% of its CPU) and one pool for all runs are in; the step-cap and tolerance levers wait
for the stops' mend (the note above). Run: `taskset -c 0,1 /usr/bin/time -v bash .ci/run` on
a clean clone of e83a946 with the specification beside it and an empty HOME.

## 2026-12-27 whole, whole_modes: the wire loads with the clock's vertices, and the tolerance
Symptom: with the blocks' wire-load wrappers and CLK as a PWL with a vertex every 1 ns at each
edge (the mend of the note above), chgtol 1e-15 and 10 ns steps (trial A) gave the CI figures
at tt and ff and in both tt mismatch samples (663, 657, 668 and 672 CPU-s), but `whole`
stopped at ss at 4.88 us ('timestep too small') and `whole_modes` at 9.74 us, during the
10 us VIN ramp; a breakpoint every 2 ns over the whole ramp (trial A2) stopped it at 9.743
us, so the step size is not what fails there. Cause: a self-timed edge, the por's Schmitt
trigger at the reset's release, which at 1e-15 diverges without Newton limiting in the MOS
models (the trace above), even at steps of 0.6 to 2.5 ns. Traced afterwards (scratch
reruns of A with every node saved and the raw file written at the stop): both stops are at
the power-on reset's release, between clock edges, with the por's Schmitt trigger switching
(its input Q, the delay capacitor's node, at its threshold; its output QB regenerating): at ss
(4.883 us) Q rose from 0.750 to 0.758 V and QB fell from 1.194 to 1.168 V over the
last three 10 ns steps; in `whole_modes` (9.743 us, VIN at 3.05 V on the ramp, VOUT settled
at 1.2011 V) Q rose through 0.716 V and QB fell to 1.151 V while ngspice had already cut the
step to 0.6 to 2.5 ns; RST_N had moved by microvolts in both. ngspice names node vin in both,
the first node of its list. So the failing edge is self-timed (no source's breakpoint can
lead into it) and short steps alone do not carry it (A2); 1e-16 does. Fix: chgtol 1e-16 with 10 ns steps and the
clock's vertices (trial B): `whole` finished at tt, ss, ff and both tt samples, with the CI
figures (codes 63, 63, 62, 68; VOUT -0.279, -0.326, -0.389, +1.257 mV; DONE on the same
clock edges) except sample 2, code 60 and +0.781 mV in place of 61 and +1.389 mV; A gave the
same 60, as did 1e-16 with 2 ns steps in the note before: the wire loads move it, not the
solver (its search ends one LSB lower, VOUT still well within the limit). `whole_modes` with
B finished with every row met: codes 63 (ramp, after the EN pulses, after the brown-out), 48
in both mid-search pulses, VOUT -0.353, -0.296, -0.644 (droop) and -0.363 mV against -0.353,
-0.298, -0.653 and -0.365 before, DONE 21.003 us after the ramp began and 12.503 us after
VIN's return as before; VOUT's peak, as VIN returns from the brown-out, rose from 1.2154 to
1.2195 V and the droop's excursion from -7.93 to -8.17 mV (whether the wire loads or the
solver settings moved them was not separated: each trial is 73 CPU-minutes). CPU: `whole`
1123 to 1181 s a run with eight runs on the machine's eight cores (ss 939 s with fewer), against
1153 to 1233 in the two-core CI run without loads; `whole_modes` 4383 s against 3392 (1e-15,
2 ns steps, no loads), so the tolerance buys no time in the whole decks. Runs: build/qB_whole_tt, build/qB_whole_ff,
build/qB_modes and scratch copies for A, A2 and B at ss, the trace in build/trA_ss2 and
build/trA_modes2 of a scratch copy (`signoff sim`, one core a run).

## 2026-12-27 comp, cal, por: the loosest charge tolerance of the block benches
Symptom: the comparator's bench (90 decks at tt, ss, ff, and inside `cal`, 60 samples) and
`por` (tt, ss, ff) ran at chgtol 1e-17 (comp 1077 and por 192 CPU-s in the two-core CI run
of e83a946, and the comparator's deck once in each of `cal`'s 60 samples). Trials, each against a
1e-17 run of the same commit: comp at 1e-15 gave every offset of all 90 decks and all 60
`cal` samples (codes, VOUT and comparator offset) unchanged, in 19% less CPU (985 against
1214 CPU-s for the 90 decks, 1443 against 1711 for `cal`); at 1e-14 it finished every deck
with the same codes and VOUT in `cal`, but moved one offset at ss (sample 7, -0.540 to
-0.478 mV) and one at ff by a bisection step (0.0625 mV), the comparator's sigma at ss 0.392
to 0.390 mV, for 16% less again. por at 1e-15 gave every threshold within 0.1 mV; at 1e-14
it stopped at ss at 138.95 us ('timestep too small' at node vrefa, as the EN filter's reset
of part A falls). Cause: a tolerance looser than the edges need. Fix: comp at 1e-15 (the
loosest that changes no figure; 1e-14 is also where the bench without wire loads stopped 4
of 30 samples before the clock's edge was mended), por at 1e-15. Runs: build/qC17_tt,
qC17_ss, qC17_ff, qC14_*, qC15_*, qK17, qK14, qK15, qP17, qP14, qP15 (`signoff sim`, one
core a run, scratch copies of the decks).

## 2026-12-27 CI held to two cores: 121.3 minutes with the wire loads
Symptom: the clean-clone `.ci/run` of 9bfa5a9 held to two cores, beside no other run, took
7280 s in `make -C work check` (2:01:19 in all), still past CI's limit of 120 minutes, with
206.9 CPU-minutes (227.3 before). Cause: the whole runs fell from 1153-1233 to 908-1033
CPU-s and the comparator's decks by 19%, but `whole_modes` rose from 3392 to 4059 CPU-s
(chgtol 1e-16 with the wire loads, where it had run bare at 1e-15), and signoff started it
48 minutes in, so its last half hour ran alone on one core; the same work started with
`whole_modes` first would take about 104 minutes. Fix: none within this run; its time-out
raised from 120 to 140 minutes (twice its 68 here). Run: `taskset -c 0,1 /usr/bin/time -v
bash .ci/run` on a clean clone of 9bfa5a9 with the specification beside it and an empty
HOME.

## 2026-12-27 comparator layout: fingers missing, rule errors, then a layout offset near its bound
Symptom: the first drawn comparator had Metal1 area errors on vias with no contact under them:
the first finger of the tail and of the input pair was absent; then 13 EXTB.b errors between
the rhigh rows, and Metal2 and Metal4 area errors (M2.d, M4.d). Once DRC- and LVS-clean, its
offset with nominal devices on the extraction was +0.136, +0.052 and +0.217 mV at tt, ss and
ff (bound 0.25 mV), against -0.08 mV on the schematic. Cause: the script made a device cell
(which reloads the top cell and resets the box) after setting the box for it; the rhigh
marker reaches 0.2 um past each body, so a 1.0 um row pitch left 0.1 um against 0.31; via
stacks and unused resistor heads left metal pieces below the minimum area; PN carried 1.24 fF
more than PP (a longer load strap) and LN and LP sat at different distances from the D1/D2 and
CLKI tracks. Fix: each device cell made before the box is set; the rows at 1.25 um pitch;
0.4 x 0.4 um pads; PN's and PP's straps of equal length, and an LT track along the full length
of LN and of LP. Offset then -0.066, -0.082 and -0.066 mV. The imbalance was found by deleting
or adding single capacitors in copies of the extracted netlist and rerunning the deck. Runs:
`signoff run signoff/comparator.toml --only drc`, `signoff sim signoff/comparator.toml
comp_nominal` (a worker's copy of the project).

## 2026-12-27 por layout: the 1:2 pair split into units moved the thresholds
Symptom: with the VOUT and VIN comparators' wide devices (M8, M15: w 0.6 um) drawn as two
0.3 um units around M7 and M14, LVS passed but the extracted por_rise read 1.0657 V at ss and
0.9473 V at ff (0.95 to 1.05). Cause: the kit's narrow-width effect: two 0.3 um fingers are
not one 0.6 um device, and the pair's 1:2 ratio is a deliberate offset (0.941 V at ff on the
schematic with the same split). Fix: each drawn as one 0.6 um finger, as the schematic has it.
Run: `signoff sim` of the por bench on the extraction at ss and ff (a worker's copy).

## 2026-12-27 por: its release 12 mV higher at ss on the extraction with the bias
Symptom: with the drawn por placed in `por.sp` (the bias as its schematic with wire loads),
por_rise read 1.0569 V at ss (limit 1.05; the schematic 1.0448), 1.0237 at tt and 0.9857 at ff;
at the deck's chgtol 1e-15 ngspice stopped at ss (192.16 us, part B's release) and at ff
(39.01 us, part A's release), so those two came from 1e-17. Cause: the extraction's
capacitance, the comparators' inner nodes (A1, DB1, NB, T1, T2, A2, DB2, TAPV) for +5.8 mV of
it (the per-net capacitances lumped onto the schematic: 1.0529 V in all). Fix: none yet; the
por is not put back into the regulator (signoff/pending). Its own configuration simulates it
alone with sources for the bias (por_alone: 1.0269, 1.0327, 1.0127 V at tt, ss, ff), where the
row is met. Runs: a worker's copy of `por.sp` on the extraction at tt, ss, ff;
`signoff run signoff/por.toml`.

## 2026-12-27 por_alone: a current source with a DC value only gave 0 A in the transient
Symptom: in the first por_alone deck the por never released its reset; IB sat 0.07 V below
VDD, and a 0 V source in series with the 0.5 uA sink read 0 A all through the transient,
where an operating point of the same circuit read 0.834 V and released. Cause: the
independent current source with only a DC value delivered nothing in the transient after
optran's supply ramp (a pwl value delivered 0.5 uA). Fix: the bias's sink as a behavioural
source that saturates above about 0.15 V and turns off at 0 V, as the bias's NMOS mirror does.
Run: scratch decks in a copy of the bench's run folder.

## 2026-12-27 whole_modes, whole_dips: 'timestep too small' at the por's release with blocks drawn
Symptom: with the divider's extraction in place of its schematic, `whole_modes` (split for CI's
time into the ramp with the EN pulses, 62 us, and `whole_dips`, a calibration from EN then the
VIN dips, 47 us) stopped at 33.09 us (the por's release after the long EN low) and
`whole_dips` at 3.455 us (the release after EN; 'singular matrix' at the internal source node
of the bias's M2A); `whole` at tt (KLU, the divider drawn) ran through with the same codes and VOUT as before (code 63,
-0.279 mV). chgtol 1e-17, itl4 50 and 200, maxord 2 all stopped at 3.455 us. With pivrel 1e-2
(KLU) both ran past; with the comparator's extraction as well, `whole_modes` then stopped at
9.74 us (the release at the end of the VIN ramp), also with pivrel 1e-1. Without KLU
(ngspice's sparse solver), with pivrel 1e-2, it ran past 9.74 us (405 s to 12 us); steps of at
most 2 ns and trtol 1, both with KLU, also ran past (463 and 578 s to 12 us). Cause: not found; every stop is
at the snap of the por's Schmitt trigger as RST_N begins to rise. Then `whole` itself, on the
sparse solver with pivrel 1e-2 and the divider and comparator drawn, stopped at tt at 3.450
us, the same release. Fix: none found; the regulator's benches went back to the blocks'
schematics with their wire loads and to the decks and solver of the last clean-clone CI run
(ff70086: whole_modes one run with the dips, KLU, no pivrel), and the four blocks stay drawn
and checked in their own configurations, not put back (signoff/pending: putback). Runs:
scratch copies of the runs' decks cut at 6, 12 and 36 us (one core each), then `signoff sim
signoff/kitreg.toml whole_modes whole_dips whole --corner tt`.
