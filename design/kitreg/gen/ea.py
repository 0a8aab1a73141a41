"""ea: the devices, sizes and reasons of the error amplifier; writes design/kitreg/ea.sch."""
from sch import Sch
s = Sch('ea: hv PMOS-input folded cascode, wide-swing PMOS mirror to VIN; FB on INP, VREF on INN; non-inverting INP to OUT')
s.ports(['VIN', 'VSS', 'INP', 'INN', 'OUT', 'FOLDA', 'FOLDB', 'EN_VIN', 'IB'])
s.text(0, -360, 'Cc (in core) enters FOLDB, the output-side fold node (indirect Miller). Currents at tt: tail 16, sinks 2 x 20, cascodes 2 x 13.6, bias legs 3 x 2 uA', 0.25)
X = [0, 600, 1200, 1800, 2400]
P, N = 'hv_pmos', 'hv_nmos'
# row 1: PMOS on VIN
s.dev(P, 'MPB', X[0], 0, dict(S='VIN', G='IB', D='IB', B='VIN'),
      'IB_EA diode: 5 units of 1 uA, L 4u in strong inversion so the tail and legs copy it closely', w='4u', l='4u', m=5)
s.dev(P, 'MPT', X[1], 0, dict(S='VIN', G='IB', D='TAIL', B='VIN'),
      'tail 16 uA (16 units): 8 uA a side, gm1 about 165 uS in weak inversion; gm1 tracks IB_EA, i.e. 1/R of the bias', w='4u', l='4u', m=16)
s.dev(P, 'MPNB', X[2], 0, dict(S='VIN', G='IB', D='NB', B='VIN'),
      '2 uA into the sink diode MNB', w='4u', l='4u', m=2)
s.dev(P, 'MPNC', X[3], 0, dict(S='VIN', G='IB', D='NC', B='VIN'),
      '2 uA into the cascode bias diode MNC', w='4u', l='4u', m=2)
s.dev(P, 'MPEN', X[4], 0, dict(S='VIN', G='EN_VIN', D='OUT', B='VIN'),
      'EN_VIN low pulls OUT to VIN: pass device off while the bias is down', w='2u', l='0.5u')
# row 2: input pair
s.dev(P, 'MP1', X[0], 250, dict(S='TAIL', G='INP', D='FOLDA', B='TAIL'),
      'INP (FB) input: weak inversion, gm/Id 20, gm1 about 165 uS at 8 uA; 50 um2 for 0.6 mV sigma; about 0.15 pF on FB; well on TAIL', w='100u', l='0.5u', ng=10)
s.dev(P, 'MP2', X[1], 250, dict(S='TAIL', G='INN', D='FOLDB', B='TAIL'),
      'INN (VREF) input, matched to MP1 (common centroid)', w='100u', l='0.5u', ng=10)
# row 2: wide-swing mirror
s.dev(P, 'MP5', X[2], 250, dict(S='VIN', G='MA', D='PA', B='VIN'),
      'mirror, FOLDA side: 13.6 uA, 40 um2, gm 80 uS (0.5 gm1)', w='20u', l='2u', ng=4)
s.dev(P, 'MP6', X[3], 250, dict(S='VIN', G='MA', D='PB', B='VIN'),
      'mirror, OUT side, matched to MP5', w='20u', l='2u', ng=4)
s.dev(P, 'MPPC', X[4], 250, dict(S='VIN', G='PC', D='PC', B='VIN'),
      'wide-swing cascode bias: Vsg about 1.3 V at 2 uA keeps MP5/MP6 about 0.1 V out of triode', w='2u', l='6u')
s.dev(P, 'MP7', X[2], 500, dict(S='PA', G='PC', D='MA', B='VIN'),
      'mirror cascode; MA is the mirror gate (wide swing)', w='20u', l='1u', ng=4)
s.dev(P, 'MP8', X[3], 500, dict(S='PB', G='PC', D='OUT', B='VIN'),
      'mirror cascode: OUT reaches within 0.2 V of VIN, pass device off at ff, 85 C', w='20u', l='1u', ng=4)
# row 4: NMOS cascodes
s.dev(N, 'MN5', X[2], 750, dict(D='MA', G='NC', S='FOLDA', B='VSS'),
      'fold cascode 13.6 uA, weak inversion: gm about 370 uS, over 2 gm1, so the fold node carries Cc as a current buffer to 9 MHz', w='100u', l='0.5u', ng=10)
s.dev(N, 'MN6', X[3], 750, dict(D='OUT', G='NC', S='FOLDB', B='VSS'),
      'fold cascode, OUT side, matched to MN5', w='100u', l='0.5u', ng=10)
s.dev(N, 'MNC', X[4], 750, dict(D='NC', G='NC', S='VSS', B='VSS'),
      'cascode bias: Vgs about 1.45 V at 2 uA sets the fold nodes near 0.7 V, above the sinks Vdsat of 0.4 V', w='1u', l='18u')
# row 5: sinks
s.dev(N, 'MN3', X[0], 1000, dict(D='FOLDA', G='NB', S='VSS', B='VSS'),
      'fold sink 20 uA (10 units): strong inversion, gm3/gm1 about 0.5, 240 um2', w='2u', l='12u', m=10)
s.dev(N, 'MN4', X[1], 1000, dict(D='FOLDB', G='NB', S='VSS', B='VSS'),
      'fold sink, FOLDB side, matched to MN3', w='2u', l='12u', m=10)
s.dev(N, 'MNB', X[2], 1000, dict(D='NB', G='NB', S='VSS', B='VSS'),
      'sink diode: one sink unit at 2 uA (1:10)', w='2u', l='12u')
s.dev(N, 'MNPC', X[3], 1000, dict(D='PC', G='NB', S='VSS', B='VSS'),
      '2 uA for the PC diode, one sink unit', w='2u', l='12u')
s.write('ea')
