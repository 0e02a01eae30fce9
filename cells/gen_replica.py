#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# gen_replica.py    replica cell schematic generator
# -----------------------------------------------------------------------------

from schematic import Sch
s = Sch('isebuf_replica', 'replica bias loop for the battery', 'gen_replica.py')
for i, p in enumerate('vdd vss nbias pbias ncas v1 v2 bsense ngate pgate on off'.split()):
    s.iopin(-600, -560 + 40 * i, p)

s.text('Replica currents', -40, -560, 0.3)
s.mos('nmos', 'MCI1', 0, -260, 'v1', 'ncas', 'ni1', 'vss', '5u', '1u',
      note='cascode: I1 stays 10 uA\nas v1 follows vdd')
s.mos('nmos', 'MI1', 0, -100, 'ni1', 'nbias', 'vss', 'vss', '5u', '2u', note='nbias unit, I1 = 10 uA\ninto M1 in the output cell')
s.mos('pmos', 'MI2', 300, -400, 'v2', 'pbias', 'vdd', 'vdd', '20u', '2u', note='pbias unit, I2 = 10 uA\ninto M2 in the output cell')

s.text('Difference amplifier', 560, -560, 0.3)
s.mos('pmos', 'MDT', 750, -460, 'dtail', 'pbias', 'vdd', 'vdd', '2u', '2u', note='1/10 pbias unit, 1.4 uA\nsets the slew into ngate')
s.mos('pmos', 'MDA1', 600, -280, 'dd', 'bsense', 'dtail', 'vdd', '2u', '2u', note='weak inversion, small\ngate load on node B')
s.mos('pmos', 'MDA2', 900, -280, 'ngate', 'v2', 'dtail', 'vdd', '2u', '2u')
s.mos('nmos', 'MDL1', 600, -100, 'dd', 'dd', 'vss', 'vss', '1u', '4u', note='long L for gain')
s.mos('nmos', 'MDL2', 900, -100, 'ngate', 'dd', 'vss', 'vss', '1u', '4u')

s.text('Loop compensation', 1140, -560, 0.3)
s.res('RZ', 1200, -400, 'ngate', 'ncomp', '1u', '96u',
      note='25 kOhm, one R unit.\nZero at 2 MHz cancels\nthe pole of R\' at node B')
s.cmim('CNG', 1200, -250, 'ncomp', 'vss', '45u', '45u', note='3.0 pF dominant pole')

s.text('Converter', 1540, -560, 0.3)
s.mos('pmos', 'MPD', 1600, -400, 'pgate', 'pgate', 'vdd', 'vdd', '4u', '8u', note='copy of the Ir source unit')
s.mos('nmos', 'MCAS', 1600, -220, 'pgate', 'dtail', 'casc', 'vss', '1u', '8u',
      note='Gate at dtail (V2 + VSG), so casc\nsits near node B over supply and\ntemperature. A gate at v1 follows vdd.')
s.mos('nmos', 'MCONV', 1600, -60, 'casc', 'ngate', 'vss', 'vss', '2u', '8u', note='copy of the Ir\' sink unit')

s.text('Safe-state clamps', 1840, -560, 0.3)
s.mos('pmos', 'MCLP', 1900, -400, 'pgate', 'on', 'vdd', 'vdd', '1u', '0.4u', note='pgate to vdd: Ir and Ir\'\nsources off')
s.mos('nmos', 'MCLN', 1900, -220, 'ngate', 'off', 'vss', 'vss', '1u', '0.4u', note='ngate to vss: sinks and\nconverter off')

s.write()
