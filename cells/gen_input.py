#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# gen_input.py    folded-cascode input stage schematic generator
# -----------------------------------------------------------------------------

from schematic import Sch
s = Sch('isebuf_input', 'folded-cascode pMOS input stage', 'gen_input.py')
for i, p in enumerate('vdd vss inp inn y pbias on'.split()):
    s.iopin(-600, -560 + 40 * i, p)

# Tail and pair
s.text('Tail, 40 uA', -40, -560, 0.3)
for k in range(4):
    s.mos('pmos', f'Mt{k + 1}', 200 * k, -440, 'tail', 'pbias', 'vdd', 'vdd', '20u', '2u',
          note='four 20u/2u units of the pbias\ndiode, V_SD 0.22 V at inp = 0.35 V,\nss, -10 C' if k == 0 else None)
s.text('Pair', -40, -330, 0.3)
s.mos('pmos', 'Mi1', 0, -240, 'f1', 'inn', 'tail', 'vdd', '80u', '1u', 8,
      note='80u/1u, gm 370 uS at 20 uA.\nThe fold holds its drain near 0.17 V,\nso V_SD stays above 0.28 V at inp = 0.05 V')
s.mos('pmos', 'Mi2', 400, -240, 'fold', 'inp', 'tail', 'vdd', '80u', '1u', 8)

# Fold sinks and NMOS cascodes
s.text('Fold sinks, 40 uA', -40, -110, 0.3)
s.mos('nmos', 'Mf1', 0, -20, 'f1', 'nsg', 'vss', 'vss', '80u', '2u', 8,
      note='four copies of Mfd, so the load\nbranches carry 20 uA at every corner.\nV_DS 0.17 V to 0.21 V')
s.mos('nmos', 'Mf2', 400, -20, 'fold', 'nsg', 'vss', 'vss', '80u', '2u', 8)
s.text('Cascodes', -40, 110, 0.3)
s.mos('nmos', 'Mn1', 0, 200, 'gp', 'ncas', 'f1', 'vss', '30u', '0.5u', 4,
      note='30u/0.5u at 20 uA. Short and narrow,\nso its gate adds little to the fold\nnodes and their pole stays high')
s.mos('nmos', 'Mn2', 400, 200, 'y', 'ncas', 'fold', 'vss', '30u', '0.5u', 4)

# Cascoded pMOS load
s.text('Load, wide-swing mirror', 800, -560, 0.3)
s.mos('pmos', 'Mp1', 840, -440, 'p1', 'gp', 'vdd', 'vdd', '10u', '1u', 2,
      note='10u/1u. Small gates keep the mirror pole\nwell above the crossing, because a 20u/2u\nmirror left a pole-zero pair near 25 MHz\nthat the two-pole model could not follow')
s.mos('pmos', 'Mp2', 1240, -440, 'p2', 'gp', 'vdd', 'vdd', '10u', '1u', 2)
s.mos('pmos', 'Mq1', 840, -240, 'gp', 'pcas', 'p1', 'vdd', '10u', '0.5u', 2,
      note='gp drives both load gates, so\nthe diode side needs no resistor')
s.mos('pmos', 'Mq2', 1240, -240, 'y', 'pcas', 'p2', 'vdd', '10u', '0.5u', 2)

# Cascode biases
s.text('NMOS cascode bias', 800, -80, 0.3)
s.mos('pmos', 'Mvb', 840, 0, 'ncas', 'pbias', 'vdd', 'vdd', '20u', '2u',
      note='one tail unit, 10 uA')
s.res('Rv', 840, 130, 'ncas', 'nsg', '1u', '76u',
      note='20 kOhm, lifts ncas so the fold\nsits near 0.17 V')
s.mos('nmos', 'Mfd', 840, 260, 'nsg', 'nsg', 'vss', 'vss', '20u', '2u', 2,
      note='sink reference, 10 uA')
s.mos('nmos', 'Mcn', 1040, 260, 'vss', 'ncas', 'vss', 'vss', '40u', '10u', 4,
      note='gate capacitor on ncas, about 5 pF.\nHolds ncas while the fold nodes\nswing in a step')
s.text('pMOS cascode bias', 1240, -80, 0.3)
s.res('Rp', 1280, 20, 'vdd', 'pr', '1u', '90u',
      note='23 kOhm at 10 uA')
s.mos('pmos', 'Mpd', 1280, 150, 'pcas', 'pcas', 'pr', 'vdd', '5u', '1u')
s.mos('nmos', 'MSP', 1280, 280, 'pcas', 'on', 'psw', 'vss', '1u', '0.4u',
      note='opens the branch while on is low')
s.mos('nmos', 'Mps', 1280, 400, 'psw', 'nsg', 'vss', 'vss', '20u', '2u', 2,
      note='copy of Mfd, 10 uA')

# Safe-state clamp
s.text('Safe state', 1640, -560, 0.3)
s.mos('pmos', 'MCQ', 1680, -440, 'pcas', 'on', 'vdd', 'vdd', '1u', '0.4u',
      note='pcas to vdd while on is low, so Mq1 and\nMq2 cut the load off. A floating pcas\nleft 2 uA into the Y clamp at ff, 105 C.\ngp is not clamped, because Mn1 and Mf1\nleak 0.7 uA at ff, 105 C')

s.write()
