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
Fix: open. Run: signoff sim signoff/kitreg.toml comp --corner tt.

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
