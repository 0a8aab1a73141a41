Design review table
===================

One row for each finding of the design review of the plan (R1 to R12, first round; R13 to
R19, second round; R20 to R25, third round; R26 and R27, fourth round), for the two cases of the second reading of the plan (P1, P2), and for
each case that failed at the crossings of the ranges (X1). Each row gives the
failing case, its severity, the fix or the reason for none, and the test or run that covers
it. Severity: *high*, the regulator fails its function or a device its rating; *medium*, a
limit is missed in part of the range; *low*, a margin or the cost of checking. Where a part
is not built yet, the row says which step covers it. "Schematic" means a run of the xschem
netlists; "extracted" a run on the drawn core's extraction.

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 30 32

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - R1
     - FB on ea.INN makes the loop positive through the inverting pass device; VOUT stays at
       0 V
     - high
     - FB on ea.INP, VREF on ea.INN; the sign chain written once, in the top level and the
       FSM
     - ``loop`` prints the phase near DC (about 0 degrees); ``trim`` prints
       ``dfb_dcode_sign`` = +1; ``whole`` regulates (row ``vout_tt``), every CI run
   * - R2
     - direct Miller compensation ties the gate to VOUT at 100 kHz (PSRR) and leaves little
       phase margin at ff, 0.1 mA
     - medium
     - Cc from VOUT into the output-side fold node FOLDB (indirect compensation)
     - ``loop`` at 0.1 and 1 mA and ``psrr`` at tt, ss, ff in CI (extracted core); the
       crossings slow-hot and fast-cold (crossings document)
   * - R3
     - with no logic rail or EN_B in ``bias`` the regulator may start before EN
     - high
     - EN enters single-ended: hv NMOS against an rhigh pull-up, hv inverters, a pull-down
       for an open EN
     - ``whole`` from a DC start with EN low prints ``vout_before_en_mv`` (own row
       ``vout_before_en``), every CI run
   * - R4
     - a VIN ramp with EN high: the pass gate undefined, the POR unbiased, the search done
       at a starved VIN
     - high
     - resistor-defined defaults hold the pass device off until EN and BIAS_OK; the POR
       holds reset unbiased and needs VIN above 2.5 V
     - ``por`` prints ``por_vin_ok_v``; ``whole_ramp`` (10 us ramp, own rows
       ``ramp_done``, ``ramp_vout``, ``ramp_code``, ``ramp_peak`` at tt in CI); the 1 ms
       ramp by ``make ramp`` outside CI (README)
   * - R5
     - the POR's falling threshold inside the undershoot the limit allows: a load step
       resets the code after DONE
     - high
     - falls only below 0.65 V or after EN low for 1 us
     - ``por`` (``por_fall_v``, ``por_en_glitch_ok``, ``por_en_reset_us``); ``whole``
       after DONE with the clock stopped through a 0.1 to 1 mA step (``code_kept``)
   * - R6
     - the ea's output cannot turn the pass device down to 0.1 mA at ff, 85 C: VOUT rises
       toward VIN
     - high
     - wide-swing cascode mirror in the ea
     - ``loop`` prints ``vout_dc_err_mv`` at 0.1 and 1 mA (own row ``loop_dc_err``);
       ``vout_peak`` and ``load_step_peak`` at 1.32 V
   * - R7
     - the trim's input-referred value drifts with Id/gm1 over temperature; calibrated cold,
       run hot, the offset returns
     - medium
     - IB_DAC = VREF / R_u from a V-to-I in ``bias``, gm1 tracking 1/R: the step is a
       resistor ratio
     - ``cal`` prints ``vout_err_drift_mv`` (own row ``vout_drift``, 20 samples a corner);
       ``vtoi`` prints the V-to-I loop's margin; ``model`` adds the nominal drift to the far
       end of the range (code held) to its 2000 draws (``yield_drift_pct``, 100% in CI)
   * - R8
     - a 20 um2 comparator pair gives about 0.9 mV sigma; the preamp's headroom at ss, -20 C
       unknown
     - medium
     - NMOS-input preamplifier (chosen from a first run at ss, -20 C), pair 192 um2 each
     - ``comp`` over 30 samples at tt, ss and ff (locked row ``comp_offset``)
   * - R9
     - 1 um2 DAC units in weak inversion give a residue of about 4 LSB; the trial does not
       settle at ss
     - medium
     - 127 separate lv NMOS units of 50 um2 in strong inversion, hv cascodes per side, drawn
       as a common-centroid array with dummies
     - ``trim`` (``step_max_mv``); ``cal`` over 20 samples at every corner (extracted
       core); ``model`` draws the bits' errors (DAC unit sigma 0.93 to 1.04%) and settling
       (r_settle at most 5.3e-4) through the search
   * - R10
     - a current-source load on before VOUT exists pulls VOUT below ground
     - low
     - every bench's load draws only once VOUT passes 1 V
     - ``whole``, ``whole_ramp``, ``load_step``
   * - R11
     - the whole-circuit transient is CI's long pole
     - low
     - one run timed first; only the measured nodes saved
     - CI wall time and the per-bench CPU table in the README
   * - R12
     - the FB node's pole (30 kOhm against the gates) was not counted; a loop break at FB
       drops the ea's input capacitance
     - medium
     - the loop bench's probe at FB keeps FB's loads on both sides; a cmim across the
       divider's upper leg; the drawn divider's legs interleaved in one row with the cmim
       beside it
     - ``loop`` (rows ``phase_margin``, ``gain_margin``); ``divider_fb`` on the extracted
       divider alone, FB loaded by 0.45 pF (row ``fb_phase`` of ``signoff/divider.toml``:
       -3.07 to -4.11 degrees at 2 MHz, at most 5), every CI run
   * - R13
     - VOUT kicked to 1.317 V at tt (1.334 V at ff) above the lv rating when the comparator
       switched on, and dipped 27 mV when it switched off
     - high
     - the comparator and POR sinks on a gate line of their own (NOC), and the comparator's
       tail gate behind an RC of about 0.6 us, so its input pair's gate charge reaches FB
       slowly (failure note of the same name)
     - own rows ``vout_peak`` and ``load_step_peak`` at 1.32 V at tt, ss, ff,
       ``vout_after_done`` (VOUT within 12 mV of 1.2 V in the 1 us after DONE) and
       ``ramp_peak``, every CI run
   * - R14
     - CI took 43 minutes (aim 30); the comparator's offset transient was 73% of the CPU
     - low
     - the offset by a DC balance of the preamplifier and single clocked decisions bisected
       around it, 0.0625 mV resolution, every sample count kept; also showed the
       comparator's decision memory, mended (failure notes)
     - the README's table of each bench's CPU time from the clean-clone CI run
   * - R15
     - the kit's Magic cmim generator cuts a 63 um Cc to 30 um (1.4 pF) with no error
     - high
     - Cc as five cmim units of 28.2 x 28.2 um in ``core.spice`` and in the layout
     - ``signoff run signoff/core.toml`` (lvs); ``loop`` on the extracted core
   * - R16
     - the model's block runs see no mismatch (no samples on ``yield``): 100% whatever the
       design
     - high
     - spreads from the model's own fixed-seed runs on the corner's mismatch sections (20
       regulators, 100 dividers, 30 comparators), the trim's step errors from the kit's
       matching constants times a simulated gm / Id; a zero spread fails the bench
     - ``model`` prints each spread beside ``yield_pct`` (amplifier 1.49 to 1.56 mV, divider
       431 ppm, comparator 0.50 mV, DAC unit 0.93 to 1.04% in CI); pytest
       ``test_a_zero_spread_fails``; fault 3 takes ``yield`` to 0%
   * - R17
     - the model's PSRR fit compared with the points it was fitted to meets the row by
       construction
     - medium
     - the transistor side is an independent transient with a 100 kHz sine on VIN, on the
       extracted core, fitted with a sine over its last two periods; the fit uses the AC
       run from 1 Hz to 10 MHz
     - row ``model_psrr``: 0.008 to 0.026 dB in CI (fit 50.03 to 52.42 dB, transient 50.02
       to 52.44 dB); pytest of the fit on known transfers, garbled tables and swapped signs
   * - R18
     - faults aimed at netlists the judged runs no longer read once the core is extracted
     - medium
     - fault 1 (Cc to VSS) patches the layout script and the netlist together and rebuilds
       the layout; fault 3 goes into the divider, which the model simulates
     - ``signoff run`` faults of both configurations: fault 1 caught by ``phase_margin``
       (-12.8 degrees), fault 3 (a seventh rppd unit in the divider, ``make xsch``) by
       ``yield`` (0% at every corner), in CI. The divider is drawn but its extraction is not
       yet what the model simulates, so fault 3 still patches its schematic alone; its layout
       half waits for the put-back (pending list: ``fault3_layout``, ``putback``)
   * - R19
     - the FSM bench's one-step tolerance cannot see a skipped LSB decision
     - medium
     - the bench checks the exact code of the same search on its behavioural loop, with
       offsets at least 0.1 step from a threshold, and FB(code) < VREF + offset < FB(code + 1)
     - ``fsm`` with fault 4 (LSB decision skipped): 174 failures in CI; the one-step
       tolerance would have passed every one (each code one too high)
   * - R20
     - CI on a 2-core machine: the run-time table summed elapsed time under load, not CPU;
       the configurations started with their own job counts (more jobs than cores), and a
       clean clone held to 2 cores took 111.5 minutes of CI's 120
     - high
     - every deck prints its own ngspice process's CPU (``cpu_s``, ``tools/cpu_seconds.py``),
       the Python benches and the flow theirs; ``make check`` holds all configurations'
       jobs together to ``nproc``; the whole-circuit deck 24.5 us in place of 30.5 us,
       the calibration bench one DC sweep a sample in place of nine operating points, the
       comparator's decisions 0.16 us in place of 0.5 us
     - the README's CPU table from the clean-clone run it names, and its 2-core run;
       what is still over its aim stands in the pending list (``ci_time``)
   * - R21
     - calibration in 12 us at ss cannot come from a shorter wait alone; the por's EN filter
       sets the release about 6 us after EN at ss
     - low
     - step 6 (modes and margins). Part of the lever came with R25: the por no longer
       filters EN, so it releases as soon as VOUT passes 1.0 V and Q charges (DONE 14.5 us
       after EN at tt, schematic blocks, extracted core)
     - ``whole`` prints ``t_ready_us`` at tt, ss, ff (row ``cal_time``); the 12 us target
       is step 6's
   * - R22
     - RECAL lost once DONE has stopped the clock; LOAD and RECAL left open
     - medium
     - step 6 (modes and margins): not built
     - the FSM's bench and a whole-circuit run with RECAL, in step 6
   * - R23
     - quiescent current back to 65 uA collides with the gain-margin fix
     - low
     - step 6 (modes and margins): not built; 84.0 uA at tt as built (limit 100)
     - row ``iq`` at tt with ``loop`` at 0.1 and 1 mA
   * - R24
     - the flow would run twice (in the build and in ``fsm_flow``) and the routed netlist
       would not be what ``whole`` and the macro's LVS read
     - medium
     - step 5 (the macro): not built; ``fsm_flow`` still runs the flow itself
     - the macro's configuration, in step 5
   * - R25
     - EN low for 2 us in mid-search: the bias followed EN at once, the por reset the FSM
       only after 1.8 to 4.1 us; the search went on and ended at code 96 (VOUT +20.4 mV),
       and the restart from VOUT 0.76 V peaked at 1.607 V on the lv devices
     - high
     - one EN filter, in the bias (3 MOhm rhigh into 1.2 pF from VIN, a Schmitt trigger):
       EN must be low 1.5 us (ff) to 4.0 us (ss) before anything changes; its output
       EN_OFF turns the bias off and resets the por at once; a soft start lets the ea's
       pull-up on the pass gate go over about 0.5 us (failure notes)
     - own rows on ``whole_modes`` at tt in CI (``en_short``, ``en_long``,
       ``en_mid_search``, ``en_done``, ``en_vout``, ``en_code``, ``en_peak``): EN low 2 us
       and 0.5 us (shorter than the filter) and 4 us and 3.5 us (longer), after DONE and in
       mid-search; ``por_en_glitch`` and ``por_en_reset`` time the filter at tt, ss, ff
   * - R26
     - the whole decks stop ('timestep too small') where a regenerating node snaps while a
       supply or VOUT moves slowly (VIN falling to 2.2 V after DONE, VOUT rising through
       the por's release, the crossing ss_hot_high, the 1 ms ramp) and at looser charge
       tolerances at the first clock edges after the reset's release; no schematic carried
       estimated wire loads
     - medium
     - estimated wire loads (2 fF a net + 0.5 fF a device terminal, ``tools/wireloads.py``)
       on bias, por, divider and comparator in every bench that simulates them, the
       whole-circuit decks included; the stops traced to the kit MOS models' missing Newton
       limiting (a step over a whole kit-cell edge diverges) and mended in the benches'
       clock sources (a vertex every 1 ns along each edge); each deck at the loosest
       charge tolerance that every CI run passes with the same figures (failure notes). A
       VIN droop to 2.7 V and a brown-out to 2.2 V after the last search of
       ``whole_modes``: the droop changes nothing, the brown-out resets the FSM through the
       por's VIN check and a fresh search follows
     - own rows on ``whole_modes`` at tt in CI: ``droop_kept``, ``droop_vout``,
       ``brown_reset``, ``brown_done``, ``brown_vout``, ``brown_code``, ``dip_peak``; the
       failure notes' trials; the crossings of the whole circuit not yet run on the mended
       decks (pending list, ``crossings_whole``)
   * - R27
     - CPU time a run differs twofold between machines, so an 8-core CI run cannot show the
       margin of a 2-core machine (CI's limit 120 minutes)
     - high
     - the budget is a clean-clone run held to two cores (``taskset -c 0,1``); the
       regulator's rows in one configuration whose runs fill every core, the longest
       (``whole_modes``) started first; the calibration bench's sweep at 0.5 mA only, about
       half its CPU; time-outs from two-core times
     - the README's two-core run and CPU table; what is over 60 minutes stands in the
       pending list (``ci_time``)
   * - P1
     - the comparator's bias node fed from the VIN domain could sit at VIN on lv devices
       after DONE
     - high
     - IB_CMP and IB_POR are sunk by hv NMOS in ``bias`` and taken through lv PMOS diodes on
       VOUT, behind a switch in the comparator
     - own row ``ibcmp_peak`` (at most 1.32 V after DONE) in ``whole``, every CI run
   * - P2
     - with the plan's fold current the loop had 99.5 degrees of phase margin but 5.4 dB of
       gain margin at tt, 1 mA
     - high
     - fold sinks 2 x 20 uA and tail 16 uA; ``pm_deg`` is the worst over every unity
       crossing and ``gm_db`` is printed
     - own row ``gain_margin`` (at least 10 dB) at 0.1 and 1 mA at tt, ss, ff
   * - X1
     - the whole-circuit bench at ss MOS, 85 C, 3.6 V stopped in ngspice at a comparator
       evaluation edge (node vin) in the schematic-core run and in a mismatch sample on the
       extracted core; the nominal run on the extracted core met every row there
     - medium
     - none yet: the cause is not found (failure notes); the circuit calibrates there in
       ``whole_ramp``, and on 57d6d49 with chgtol 1e-17 the nominal run and both samples
       finished and met every row; with the CI deck's 1e-16, sample 1 stops
     - the crossings document; open in the pending list (``crossing_whole_ss_hot_high``)
