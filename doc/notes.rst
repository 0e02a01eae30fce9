..
   ----------------------------------------------------------------------------
   notes.rst    design failures met, causes and fixes
   ----------------------------------------------------------------------------

isebuf design notes
===================

1. Open-loop gain short with a plain mirror
-------------------------------------------

The first flat cut with a plain NMOS mirror gave 52.6 dB to 55 dB at tt.
NMOS output conductance at 0.25 V to 0.35 V is high in this kit (gm/gds of
about 25 to 35 even at L = 4 µm), and longer mirror or Moutn channels moved
the gain by less than 1 dB. The mirror is now a self-biased cascode, with a
6 kΩ rppd between the diode-side drain and the mirror gates, which sets the
mirror drains near 0.13 V. The worst corner now gives 59.1 dB (ss_hot).

2. Quiescent current 20 % high at code 8
-----------------------------------------

With M1 scaled exactly 1:10 from Moutp, the output pair carried 120 µA at tt.
M1 is a diode at 0.45 V of V_SD while Moutp sits at 0.95 V, and at
L = 0.4 µm the channel-length modulation makes up the difference. M1 was
widened to 13.5 µm so that code 8 gives 100 µA at tt.

3. Replica loop too fast for a plain capacitor
----------------------------------------------

The loop's gain-bandwidth is gm_DA · gm_sink · R' / C_ngate, and R' with the
node-B capacitance makes a pole near 2 MHz. A plain capacitor on ngate would
have needed about 17 pF. The DA runs at 1.4 µA, and a 25 kΩ rppd in series
with 3 pF puts a zero near 2 MHz that cancels the R' pole.

4. Converter cascode following the supply
-----------------------------------------

With the converter cascode gated from V1, the converter's V_DS followed vdd
and V_AB moved 18 mV between 1.08 V and 1.32 V at tt. The gate now hangs on
the DA tail (V2 + V_SG), so the converter sits near node B. The error between
V_AB and V1 − V2 fell below 3 mV at tt over supply (replica block bench).

5. Phase margin 44° at ff_cold, code 0
--------------------------------------

The first assembled run missed the margin row at ff_cold, code 0, with 43.8°.
The trim range then spanned 54 µA to 168 µA at that corner (replica block bench), so code 0 starved
gm2, and a 1 kΩ Rz placed the zero too high to help. The trim segments were
halved (1, 1/2, 1/4 and 1/8 unit, about ±18 % of IQ), Rz went to 2 kΩ and Cc
to 2.17 pF. The worst margin is now 72.5° at the same corner, and the lowest
unity-gain frequency 19.1 MHz at ss_hot.

6. Netlists from the wrong kit
------------------------------

The shell here carries PDK=sky130A, which a conditional assignment in the
Makefile let through. xschem then loaded the other kit's xschemrc, wrote
every IHP device as a missing symbol and still exited 0. The Makefile now
fixes PDK to ihp-sg13g2 and rejects a netlist that names a missing symbol.
