"""trimdac and passfet: devices, sizes and reasons; writes design/kitreg/trimdac.sch and passfet.sch."""
from sch import Sch
s = Sch('trimdac: 7-bit binary current trim into the fold nodes; 127 lv NMOS units of 26 nA, a set bit (TRIMk high) sinks from FOLDB and raises FB')
ports = ['FOLDA', 'FOLDB', 'VSS', 'IB'] + [f'TRIM{k}' for k in range(6, -1, -1)] + [f'TRIM_N{k}' for k in range(6, -1, -1)]
s.ports(ports)
s.text(0, -360, 'step = 2 Iu / gm1 = 0.3 mV at the ea input; Iu = IB_DAC / 96 = VREF / (96 R_u). Units are separate instances (MUk[..]) so that they mismatch as real units', 0.25)
H, L = 'hv_nmos', 'lv_nmos'
s.dev(H, 'MR', 0, 0, dict(D='IB', G='IB', S='RD', B='VSS'),
      'cascode replica diode, density of MCA/MCB: CA and CB sit at about RD (0.36 V at tt), every lv node below 0.6 V', w='10u', l='1u')
s.dev(L, 'MD', 0, 300, dict(D='RD', G='RD', S='VSS', B='VSS'),
      'reference diode: 96 units (kit m, one draw for the whole diode) at 2.5 uA: Iu 26 nA', w='0.5u', l='100u', m=96)
s.dev(H, 'MCA', 700, 0, dict(D='FOLDA', G='IB', S='CA', B='VSS'),
      'hv cascode, FOLDA side: the fold node (0.7 V, up to VIN at fault) never reaches an lv device', w='10u', l='1u')
s.dev(H, 'MCB', 1400, 0, dict(D='FOLDB', G='IB', S='CB', B='VSS'),
      'hv cascode, FOLDB side', w='10u', l='1u')
for k in range(7):
    y = 300 + 300 * (k + 1)
    s.dev(L, f'MSA{k}', 700, y, dict(D='CA', G=f'TRIM_N{k}', S=f'D{k}', B='VSS'),
          f'bit {k} to FOLDA when TRIM_N{k} is high (0.85 V of gate drive, 1 mV drop at {2**k} units)', w='1u', l='0.5u')
    s.dev(L, f'MSB{k}', 1400, y, dict(D='CB', G=f'TRIM{k}', S=f'D{k}', B='VSS'),
          f'bit {k} to FOLDB when TRIM{k} is high', w='1u', l='0.5u')
    name = f'MU{k}[{2**k - 1}:0]' if k > 0 else 'MU0'
    s.dev(L, name, 2100, y, dict(D=f'D{k}', G='RD', S='VSS', B='VSS'),
          f'bit {k}: {2**k} unit{"s" if k else ""} of 50 um2, gm/Id 10: unit sigma about 1%', w='0.5u', l='100u')
s.write('trimdac')

s = Sch('passfet: hv PMOS pass device, 40 fingers')
s.ports(['VIN', 'G', 'VOUT'])
s.dev('hv_pmos', 'MP', 0, 0, dict(S='VIN', G='G', D='VOUT', B='VIN'),
      'Vsg 0.98 V at 1 mA (ss, -20 C): gate at 1.7 V from VIN 2.7 V; 0.11 mA at Vsg 0.54 V (ff, 85 C), weak inversion; Cgg 0.6 pF', w='400u', l='0.5u', ng=40)
s.write('passfet')
