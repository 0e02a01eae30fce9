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

7. Open-loop gain 49.7 dB at ff, 105 °C
---------------------------------------

With Moutn at 40 µm the quiescent Y fell to 0.24 V at ff, 1.32 V, 105 °C.
That left the cascode mirror (about 0.13 V for each device in weak
inversion at 105 °C) and the 1u/4u Ir sinks in triode, and the conductance
at Y doubled. Wider sinks gained 1.5 dB, and longer mirror devices gained
under 1 dB at a cost in phase margin, so the remedy had to be a higher Y.
Moutn is now ten 2.8 µm fingers, which lifts Y by about 50 mV, and the
battery runs at half its current (R of eight units, two sinks and two
sources at L = 8 µm), which halves its load on Y. Rcas rose from 6 kΩ to
7 kΩ. The openloop bench (``signoff sim``, every code) then gives 57.3 dB at
ff_hot, code 0, and at least 58.4 dB at the crossing corners.

8. Quiescent current following the supply
-----------------------------------------

With the code held, the quiescent current rose 15 % from 1.08 V to 1.32 V
at ss, 105 °C. Two causes were found in the operating point. First, the
trim scales V_AB by 16/R' (in units), and V_AB = vdd − V_SG1 − V_GS2 holds
the whole supply, so at any code but 8 a share of the supply reaches the
output pair's gate-source sum. Second, I1 and I2 came from 2 µm NMOS
mirrors at V_DS from 0.3 V to 0.98 V, and rose 5 % to 6 % with the supply.
The bias mirror is now a self-biased cascode (Rb carries ibias, so the
cascode gates sit 0.2 V above nbias), and its gate line also cascodes the
I1 sink. M1 and M2 became one finger of Moutp and Moutn, so the process
spread before trim fell and the chosen codes moved towards 8, where the
trim lets no supply through. A 1/8 unit added to R' centred the range.
The iq bench at tt, ss and ff, each at 1.08 V and 1.32 V and at −10 °C and
105 °C, now holds 95.3 µA to 111.0 µA.

9. Follower error 8.8 mV at ss, 105 °C
--------------------------------------

The first step of note 7 used 20 µm for Moutn. Y then sat at 0.47 V at ss,
105 °C with 0.05 V at the input, while the pair's common source was near
0.55 V, so the pair had about 80 mV of V_SD and the follower error rose
from 2.2 mV to 8.8 mV against the 9 mV limit. Moutn at 28 µm balances the
two corners. The follower error is then 3.3 mV at worst (ff_hot), and the
gain at ff_hot 57.3 dB. The loop gain at 0.05 V input stays low at ss_hot
(17 dB, 6.5 MHz) and is recorded in the input-level table.

10. Start-up passing with a dead replica loop
---------------------------------------------

The startup bench measured settling against the run's own final value, so
a replica loop with ngate tied to ground started in 0.15 µs with 770 µA in
the output pair. The bench now compares the end state with V1 − V2 scaled
by R/R' and with class-AB bounds on the output current, and reports a
wrong end state as a 1 ms start-up. At ff_hot the battery sits 20 mV
(3 %) below its target, so the band is 5 % of the target plus 10 mV.

11. Bias copy 16 % low with split fingers
-----------------------------------------

Drawing Mb3 (20 µm, one finger) as four 5 µm fingers dropped the pbias copy
from 9.97 µA to 8.37 µA in the bias cell's own bench, because the model's
narrow-width threshold shift differs between 5 µm and 20 µm fingers while
the tail and MI2 stay at 20 µm. Every device now keeps its schematic finger
width in the layout, so Mt1 to Mt4 and Mb3 are single 20 µm fingers.

12. Trim inverters at 0.12 µm in the assembly
---------------------------------------------

The first assembly placed the leaves with getcell from the .mag files that
Magic saved beside each leaf's GDS. Those device cells come back on a 10 nm
grid, so the battery's 0.13 µm trim inverters extracted at 0.12 µm and LVS
failed. Leaves that share a generated device cell also had it renamed, and
writeall left the bias and replica .mag files pointing at missing names.
The assembly script now reads each leaf's finished GDS, which keeps the
5 nm geometry and the rppd marker layers.

13. Model settling 20 % fast
----------------------------

A fit of A0, two poles and a zero to the loop gain in frequency alone
matched the phase margin at tt, but its step settled about 20 % sooner than
the transistors, because the loop's excess phase comes from more than one
pole. The fit now also matches the follower's step error computed from the
same loop-gain samples, and the agreement is 2.5 % to 3.8 % at the locked
corners.

14. A smaller Cc losing its output pin
--------------------------------------

The agreement record's first copy with Cc 10 % smaller left the out pin in
place while the plate shrank from its lower-left corner, so out was open and
the trim sweep ran for over 8 minutes before it was stopped. The record now
moves the pin with the plate's edge and refuses a copy whose comp cell or
assembly fails DRC or LVS.

15. Bias detector pull-up moving the trim
-----------------------------------------

The first bias-present detector had a 0.3u/10u pull-up, which carries
1.08 µA from vdd whenever the bias is present. That current is part of the
supply current that the trim routine reads, so the estimate at tt rose by
1.1 µA and the routine picked code 7 in place of 8 on the schematic. The
pull-up is now 0.15u/20u (0.29 µA at tt), which the detector's 2 µA copy of
the bias still overrides at every corner, and the trim constant was taken
again with it.

16. Small vias in the assembly's enable routes
----------------------------------------------

The first drawing of the en, on and off routes used 0.3 µm square Via3 to
Via4 stacks where a wire changes from Metal3 to Metal5. The Metal4 pad of
such a stack is 0.09 µm², under the 0.144 µm² minimum (M4.d), and the
kit's DRC found three. Those stacks are now 0.5 µm by 0.3 µm.

17. Clamp devices too small for the generator's vias
----------------------------------------------------

The kit generator's drain and source vias on a 0.5 µm wide device come
within 0.19 µm of its gate pads (M2.b), and the Metal2 stub of a lone Via1
fails M2.d. MCX and MCY are drawn without them and leave their ring through
a flat Via1 and a Metal2 run, and the enable cell's 0.13 µm gates are
joined on Metal1 with no gate via. MPU at 0.15 µm width takes a gate
contact of half its length, because a full one comes 0.16 µm from its end
contacts (M1.b).

18. Cascode compensation against the two-pole model
---------------------------------------------------

The folded-cascode stage was first built with Cc and Rz returned to the fold
node, the source of the Y-side cascode, so that the crossing at 0.05 V does
not lose the factor A2/(1 + A2). The loop read 60° to 76° of margin and
16.8 MHz at 0.05 V at ss_hot on the schematic, but the model's 0.1 %
settling came out 14 % to 72 % fast against the transistors in four sizings
(40 µA or 50 µA fold sinks, 60u or 80u pair, Cc of 1.73 pF or 2.17 pF), so
the locked agreement row would have turned from met to missed. Cc loads the
fold node itself, so the local loop through Y, out, Cc and the fold node has
a pole near gm_c/Cc (about 30 MHz) and crosses near 90 MHz with little
phase left. The follower loop then crosses −180° near 85 MHz with only 4 dB
to 8 dB of gain margin, and a 5 mV step at tt takes 36 ns against the
model's 18 ns. Damping that mode needs a cascode gm near gm2·Cc²/(C_Y·C_L),
about 3 mS, against 0.4 mS at 20 µA. Cc and Rz therefore stay a Miller pair
from Y to the output (2.17 pF, 2 kΩ), where the follower loop keeps 20 dB to
30 dB of gain margin. Along the way a cascode gate fed from 23 kΩ let the
fold couple back and ring at 5 MHz, and a 2 kΩ Rz in the fold return made
the local loop worse. The 5 pF gate capacitor Mcn on ncas dates from then.

19. Fold sinks that did not track the pair
------------------------------------------

Sinks of 10u/4u fingers on the nbias line carried 61.5 µA at ss_cold
against 40 µA at tt, because their threshold differs from the 5u/2u bias
diode's. The self-biased load then needed more than the supply left, and
the diode-side cascode fell to 57 mV of V_DS. The sinks are now copies of
a local diode Mfd, which a tail unit feeds, so the load branches carry
20 µA at every corner.

20. Y floor at ff, 105 °C and the wake-up
-----------------------------------------

With 2.8 µm Moutn fingers Y sits at 0.280 V at ff_hot, code 0, with the
output at 0.35 V, below the 0.316 V that a fold sink and its cascode need.
1.6 µm fingers lift Y to 0.335 V, but leave V_AB at 83 mV at ss_cold, and the
smaller Ir charges the battery so slowly that the wake-up took 5.06 µs on
the extraction against 5 µs. Moutn and M2 now use 2.0 µm fingers, and the
wake-up is 4.65 µs at ss_cold in the range-end run. The Y-side cascode then
sits 7 mV inside triode at ff_hot, code 0, with the output at 0.35 V on the
schematic, where the DC gain still reads 60 dB.

21. Load gates floating in the safe state
-----------------------------------------

With on low, pcas and gp floated, and the cascoded load carried 2.2 µA
into the Y clamp at ff_hot, twice the power-down limit. A clamp on gp
moved 0.7 µA into Mn1 and Mf1, whose thresholds near 0.1 V at 105 °C leak
at zero gate drive, so only pcas is clamped to vdd (MCQ), which cuts the
load off through Mq1 and Mq2, and a switch (MSP) opens the pcas bias
branch. The supply current with en low is 0.47 µA at ff_hot in the
range-end run.

22. DC gain at the bottom of the input range
--------------------------------------------

At 0.05 V Moutn is in triode (V_DS 50 mV) and the output stage's own gain
is about 1, so the loop gain is gm1·R_Y. The battery's two Ir sources and
two Ir sinks load Y with about 1.3 µS at ff_hot, and the cascode side adds
about 1.7 µS, so R_Y stays near 0.3 MΩ and the loop gain near 35 dB to
50 dB. Three sizings were tried: 10 µA load branches with sinks on nbias
(35 dB to 48 dB), 20 µA branches with a local sink reference (40 dB to
53.5 dB) and 2u/1u cascodes (35 dB to 50 dB). 55 dB needs R_Y of about
1.8 MΩ at gm1 = 0.32 mS, so the battery's sources and sinks must be
cascoded with their V_DSsat under Y at ff_hot, which belongs with the copy
chain of the battery. The row stays in the pending list.

23. Crossing at the bottom of the input range
---------------------------------------------

With Miller compensation the crossing at 0.05 V is gm1/(2π·Cc) ·
A2/(1 + A2), about half of that at 0.25 V, because A2 is near 1 there. The
cascode compensation of note 18 held 16.8 MHz at ss_hot but could not be
kept, and a larger gm1/Cc would push the crossing at 0.25 V, ff_cold past
the output pole. The row stays in the pending list with the Miller
figure.

24. A slow pMOS mirror against the two-pole model
-------------------------------------------------

With 20u/2u load devices and 20u/1u cascodes, the gate node gp carried
about 1 pF, and the mirror's pole-zero pair sat near 25 MHz, inside the
loop's crossing. The extracted step settled in 49 ns at tt and 56 ns at
ss_hot while the fitted two-pole model gave 37 ns, so the agreement row
read 25 % and 33 %. The load is now 10u/1u with 10u/0.5u cascodes, a
quarter of the gate area, and the model agrees within 6.1 % at every
corner in the range-end run. The follower's margin rose to 67.9° at worst
(ff_hot, code 0), and the 0.1 % settling is 65.4 ns at worst (ss_hot).
