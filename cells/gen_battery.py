#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# gen_battery.py    battery cell schematic generator
# -----------------------------------------------------------------------------

from schematic import Sch
s = Sch('isebuf_battery', 'floating battery with trimmed replica resistor', 'gen_battery.py')
for i, p in enumerate('vdd vss x y ry v1 bforce ngate pgate trim0 trim1 trim2 trim3 on off'.split()):
    s.iopin(-600, -560 + 40 * i, p)

s.text('Ir sources', -40, -560, 0.3)
for i in range(2):
    s.mos('pmos', f'MSRC{i + 1}', 250 * i, -400, 'x', 'pgate', 'vdd', 'vdd', '4u', '8u',
          note='L = 8 um: output resistance at X\nwith V_SD near 0.35 V at ff, 105 C' if i == 0 else None)

s.text('R', 1000, -560, 0.3)
chain = ['x'] + [f'r{i}' for i in range(1, 8)] + ['ry']
for i in range(8):
    s.res(f'R{i + 1}', 1000 + 250 * (i // 4), -400 + 100 * (i % 4), chain[i], chain[i + 1], '1u', '96u',
          note='25 kOhm unit, same strip as R\',\n200 kOhm in all: Ir and its sinks\nload Y half as much as at 100 kOhm' if i == 0 else None)

s.text('Ir sinks', -40, -160, 0.3)
for i in range(2):
    s.mos('nmos', f'MSNK{i + 1}', 250 * i, 0, 'y', 'ngate', 'vss', 'vss', '2u', '8u',
          note='2u/8u: saturated with Y at 0.3 V\n(ff, 105 C), low conductance at Y' if i == 0 else None)

s.text('Ir\' source and sink', 1340, -560, 0.3)
s.mos('pmos', 'MSRCP', 1400, -400, 'v1', 'pgate', 'vdd', 'vdd', '4u', '8u', note='one source unit, so M1\nkeeps carrying I1')
s.mos('nmos', 'MSNKP', 1400, 0, 'bforce', 'ngate', 'vss', 'vss', '2u', '8u', note='one sink unit, Ir = 2 Ir\'')

s.text('R\', 15 1/8 fixed units', 1660, -560, 0.3)
taps = ['v1'] + [f'rp{i}' for i in range(1, 16)] + ['tap3']
for i in range(15):
    s.res(f'RP{i + 1}', 1700 + 250 * (i // 7), -400 + 100 * (i % 7), taps[i], taps[i + 1], '1u', '96u')
s.res('RPQ', 1700 + 250 * 2, -400 + 100, 'rp15', 'tap3', '1u', '12u',
      note='1/8 unit centres the trim:\ncode 8 at tt, 13 at ss, 5 at ff')

s.text('Trim segments', 2410, -560, 0.3)
segments = [('RT3', 'tap3', 'tap2', '96u'), ('RT2', 'tap2', 'tap1', '48u'),
            ('RT1', 'tap1', 'tap0', '24u'), ('RT0', 'tap0', 'bt', '12u')]
for i, (name, p, m, l) in enumerate(segments):
    s.res(name, 2450, -400 + 100 * i, p, m, '1u', l)
s.text('1, 1/2, 1/4 and 1/8 unit,\nsmallest at bforce where\nthe switch drive is largest.\nRange about +-18 % of IQ', 2410, 100)

s.text('Trim switches', 2710, -560, 0.3)
switches = [('tap3', 'tap2'), ('tap2', 'tap1'), ('tap1', 'tap0'), ('tap0', 'bt')]
for n, (d, src) in zip((3, 2, 1, 0), switches):
    s.mos('nmos', f'MSW{n}', 2750, -400 + 160 * (3 - n), d, f'trimb{n}', src, 'vss', '16u' if n == 0 else '8u', '0.4u',
          note='16 um: Ron under a tenth of the\n3.1 kOhm LSB at ss, -10 C, 1.08 V.\nL = 0.4 um for a low threshold' if n == 0 else None)

s.text('Trim inverters', 3090, -560, 0.3)
for k, n in enumerate(range(4)):
    x = 3150 + 250 * k
    s.mos('pmos', f'MIP{n}', x, -400, f'trimb{n}', f'trim{n}', 'vdd', 'vdd', '1u', '0.13u')
    s.mos('nmos', f'MIN{n}', x, -220, f'trimb{n}', f'trim{n}', 'vss', 'vss', '0.5u', '0.13u')
s.text('static logic, minimum size', 3090, -120)

s.text('Safe state', 4190, -560, 0.3)
for i in range(2):
    s.mos('nmos', f'MSWR{i + 1}', 4250 + 250 * i, -400, 'ry', 'on', 'y', 'vss', '2u', '0.4u',
          note='R to Y, open in the safe state\nso R carries no current. Two units:\nRon is 1/2 of the twin, as R is of R\'' if i == 0 else None)
s.mos('nmos', 'MSWT', 4250, -220, 'bt', 'vdd', 'bforce', 'vss', '2u', '0.4u',
      note='always-on twin at B, one unit,\nso R\'/R holds with both switches')
s.mos('pmos', 'MCX', 4750, -400, 'x', 'on', 'vdd', 'vdd', '0.5u', '0.4u', note='X to vdd: Moutp off')
s.mos('nmos', 'MCY', 4750, -220, 'y', 'off', 'vss', 'vss', '0.5u', '0.4u', note='Y to vss: Moutn off')

s.write()
