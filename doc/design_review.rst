Second review of the plan: cases and what became of them
=========================================================

Two cases came from a second reading of the plan and the specification, made without any
simulation. Each was run in the shortest simulation that shows it; the result and what was
done are below. Both held for the plan as written.

Case 1: the comparator's bias node could rise to VIN
----------------------------------------------------

The plan had ``bias`` source IB_CMP from the VIN domain, with no input that tells it when
calibration is over. Had that current come from an hv PMOS mirror (as IB_DAC must, to feed
NMOS units), then once DONE rises and CMP_EN opens the comparator's bias path, the mirror
would pull the open node to VIN (3.6 V at ff) and hold 1.2 V devices there for as long as the
regulator runs. ngspice models no breakdown and VOUT's peak would not show it.

What was done: IB_CMP (and IB_POR, for the same reason) is a current sunk to VSS by an hv NMOS
in ``bias``; the comparator takes it through an lv PMOS diode on its own supply (VOUT), behind
an lv PMOS switch that CMP_EN opens. With the comparator off the sink pulls the node down, not
up. The own row ``ibcmp_peak`` (the highest IB_CMP node voltage after DONE, at most 1.32 V) is
measured in the whole-circuit bench at every corner.

Case 2: a cascode gm below gm1 lets the loop peak while the phase margin passes
-----------------------------------------------------------------------------

With the plan's currents (tail 14 uA, fold sinks 2 x 10 uA) the fold cascodes carry about
5 uA, so their gm sits below the input pair's. Cc then stops acting into a current buffer at
a frequency near the inner loop's crossover, and that loop (VOUT, Cc, the cascode, the gate,
the pass device) forms a pole pair of high Q.

What was shown: the loop bench at tt and 1 mA, with the plan's sizes, gave a phase margin of
99.5 degrees at the first crossing but a gain margin of only 5.4 dB: the loop gain rose about
17 dB above its -20 dB/decade line near 16 MHz and crossed -180 degrees at 20 MHz at -5.9 dB.
A phase margin taken at the first crossing alone would have passed it.

What was done: fold sinks 2 x 20 uA and tail 16 uA, so the cascodes carry 14.4 uA with a gm of
2.2 times gm1; the gain margin is now 15.1 dB at tt, 1 mA. The loop bench's ``pm_deg`` is the
worst phase margin over every unity-gain crossing, and it prints ``gm_db``, the gain margin at
every -180 degree crossing above the first unity crossing; the own row ``gain_margin`` asks
for at least 10 dB at 0.1 and 1 mA at every corner.
