#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# gen_enable.py    enable and bias-present logic schematic generator
# -----------------------------------------------------------------------------

from schematic import Sch
s = Sch('isebuf_enable', 'enable and bias-present logic', 'gen_enable.py')
for i, p in enumerate('vdd vss en nbias enb on off'.split()):
    s.iopin(-600, -560 + 40 * i, p)

s.text('Enable inverter', -40, -560, 0.3)
s.mos('pmos', 'MEP', 0, -400, 'enb', 'en', 'vdd', 'vdd', '1u', '0.13u')
s.mos('nmos', 'MEN', 0, -220, 'enb', 'en', 'vss', 'vss', '0.5u', '0.13u')

s.text('Bias-present detector', 260, -560, 0.3)
s.mos('pmos', 'MPU', 300, -400, 'det', 'vss', 'vdd', 'vdd', '0.15u', '20u',
      note='weak pull-up, about 0.3 uA,\nno current once det is high')
s.mos('nmos', 'MDET', 300, -220, 'det', 'nbias', 'vss', 'vss', '1u', '2u',
      note='1/5 of the nbias unit, 2 uA\nwith the bias present')

s.text('on = en and bias present', 660, -560, 0.3)
s.mos('pmos', 'MNP1', 700, -460, 'nor1', 'enb', 'vdd', 'vdd', '2u', '0.13u')
s.mos('pmos', 'MNP2', 700, -340, 'on', 'det', 'nor1', 'vdd', '2u', '0.13u')
s.mos('nmos', 'MNN1', 700, -200, 'on', 'enb', 'vss', 'vss', '0.5u', '0.13u')
s.mos('nmos', 'MNN2', 950, -200, 'on', 'det', 'vss', 'vss', '0.5u', '0.13u')

s.text('off inverter', 1160, -560, 0.3)
s.mos('pmos', 'MOP', 1200, -400, 'off', 'on', 'vdd', 'vdd', '1u', '0.13u')
s.mos('nmos', 'MON', 1200, -220, 'off', 'on', 'vss', 'vss', '0.5u', '0.13u')
s.text('static logic, minimum length', 1160, -120)

s.write()
