..
   ----------------------------------------------------------------------------
   datasheet.rst    isebuf class-AB buffer datasheet
   ----------------------------------------------------------------------------

isebuf class-AB unity-gain buffer
=================================

1. Description
--------------

isebuf is a unity-gain buffer with a class-AB, rail-to-rail output stage on
IHP SG13G2, built from sg13_lv devices on the 1.2 V core supply. It drives
the sampling capacitor of an on-die telemetry ADC, modelled as 5 pF in
parallel with 10 kΩ returned to 0.25 V, with a unity-gain frequency of at
least 15 MHz at 0.25 V on the extracted layout. The output stage is the
resistor-battery stage of Carvajal, Torralba, Ramírez-Angulo, Tombs and
Muñoz ("Low voltage class-AB output stages for CMOS op-amps", ESSCIRC 2002,
section 3 and figure 3). A replica loop sets its quiescent current, and four
static trim bits set the replica resistor R', which trims that current at
test.

The first stage is a folded cascode. A pMOS pair with a 40 µA tail folds
into two 40 µA NMOS sinks, whose drains sit near 0.17 V, so the pair keeps
its V_SD at the bottom of the input range. NMOS cascodes carry 20 µA on each
side up to a wide-swing cascoded pMOS load, and the output side drives node
Y, the gate of Moutn. The sinks are copies of a local diode Mfd, which one
10 µA tail unit Mvb feeds through Rv, and the drop across Rv sets the NMOS
cascode gate ncas. The pMOS cascode gate pcas is taken from Rp and the diode
Mpd in a second 10 µA branch. The stage draws about 100 µA.

The floating battery holds node X, the gate of Moutp, at Y + V_AB. Its
resistor R carries Ir from a pMOS source to an NMOS sink, and Cb across R
ties X to Y at high frequency. The replica loop makes V_AB equal to V_XQ −
V_YQ of two diodes, M1 and M2, each an eleventh finger of Moutp and Moutn,
so the output pair carries ten times their 10 µA. Miller compensation is Cc
with the series rppd resistor Rz from Y to the output.

A static enable pin en turns the buffer on. With en low, or with the bias
current missing, every branch is off and the output is high-impedance, so
several buffers can share one sampling node (section 13).

.. code-block:: text

      vdd                          vdd                    vddo
       |                            |                      |
     tail (pbias)              Ir source (pgate)         Moutp
       |                            |                      |
   inp -| pMOS pair |- inn          X -------- gate -------+
       |                            |  R || Cb             +--- out
   folded cascode ----------------- Y -------- gate -------+
                                    |                      |
                               Ir sink (ngate)           Moutn
                                                           |
      Cc + Rz from Y to out                               vsso

   input:   pair folds into 40 uA sinks Mf1, Mf2 (copies of Mfd) near 0.17 V
            NMOS cascodes Mn1, Mn2 (ncas) -> pMOS load Mp, Mq (pcas) -> Y
            ncas: Mvb (10 uA) -- Rv -- Mfd, Mcn 5 pF on ncas
            pcas: Rp -- Mpd -- MSP -- Mps (10 uA)

   replica: V1 (M1, I1 = 10 uA) -- R' with trim -- B -- Ir' sink (ngate)
            V2 (M2, I2 = 10 uA)    DA(B, V2) -> ngate -> converter -> pgate
            R = 8 units, R' = 15 1/8 units + trim, Ir = 2 Ir'

   enable:  on = en and (nbias copy > pull-up), off = not on
            on low: X, pgate, pbias, pcas to vdd; Y, ngate to vss; R opened at Y

The amplifier is made of seven leaf cells, each an xschem schematic in
``cells/`` and a Magic script in ``layout/``, listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - cell
     - contents
     - ports
   * - isebuf_enable
     - enable inverter, bias-present detector, on and off logic
     - vdd vss en nbias enb on off
   * - isebuf_bias
     - self-biased cascode NMOS mirror for the 10 µA bench current, pMOS
       diode for pbias, pbias and nbias clamps
     - vdd vss ibias nbias pbias enb on
   * - isebuf_input
     - pMOS pair, four-unit pMOS tail (40 µA), fold sinks copied from the
       local diode Mfd, NMOS cascodes, cascoded pMOS load, ncas and pcas
       biases, gate capacitor Mcn on ncas, pcas clamp MCQ and switch MSP
     - vdd vss inp inn y pbias on
   * - isebuf_replica
     - I1 sink, I2 source, differential amplifier with its compensation,
       converter, pgate and ngate clamps
     - vdd vss nbias pbias ncas v1 v2 bsense ngate pgate on off
   * - isebuf_battery
     - R and R' with four trim segments, switches and inverters, Ir and
       Ir' sources and sinks, X and Y clamps, series switches of R and
       their twin in R'
     - vdd vss x y ry v1 bforce ngate pgate trim0..trim3 on off
   * - isebuf_output
     - Moutp, Moutn and the replica diodes M1 and M2
     - vddo vsso vss x y out vdd v1 v2
   * - isebuf_comp
     - Cc with Rz from Y to out, Cb across X and Y
     - x y out vss

2. Pins
-------

The top cell ``isebuf`` (``netlist/isebuf.spice``) has the pins below. Its
drawn level ``isebuf_open`` has the same pins plus bforce and bsense, the
two sides of the replica node B, which ``isebuf`` joins.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - pin
     - direction
     - range and use
   * - vdd, vss
     - supply
     - core supply, 1.08 V to 1.32 V
   * - vddo, vsso
     - supply
     - sources of Moutp and Moutn, joined to vdd and vss on the die; the
       body of Moutn is vss
   * - inp, inn
     - input
     - 0.05 V to 0.35 V; inn is joined to out in the follower
   * - out
     - output
     - rail-to-rail; load 5 pF in parallel with 10 kΩ to 0.25 V
   * - ibias
     - input
     - 10 µA pushed in from the tester's own source
   * - trim0..trim3
     - input
     - static trim code, trim0 the least significant bit, 0 V or vdd
   * - en
     - input
     - static enable, vdd for on, 0 V for off with the output
       high-impedance
   * - bforce, bsense
     - analog
     - isebuf_open only: battery and amplifier sides of node B

3. Operating conditions
-----------------------

Every figure is taken at the five corners below, with the load and bias of
section 2. The passives (rppd, cap_cmim) follow the transistors' corner.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 18 34

   * - corner
     - process
     - supply (V)
     - temperature (°C)
     - passives
   * - tt
     - tt
     - 1.20
     - 27
     - typical
   * - ss_hot
     - ss
     - 1.08
     - 105
     - wcs
   * - ss_cold
     - ss
     - 1.08
     - −10
     - wcs
   * - ff_hot
     - ff
     - 1.32
     - 105
     - bcs
   * - ff_cold
     - ff
     - 1.32
     - −10
     - bcs

4. Electrical characteristics
-----------------------------

The table below gives every row of the specification at each corner, with
the figure from the schematic beside the figure from the extracted assembly.
The extracted figures come from the range-end run, ``signoff run
signoff/isebuf.toml`` on the circuit of commit 3ca13f3, which simulates the
extraction of the whole drawn cell ``isebuf_open``. The schematic figures
come from ``signoff sim signoff/isebuf.toml BENCH --schematic`` on every
bench of the same commit, with the offset taken from 30 samples at tt. Note
that this schematic holds no wiring capacitance. Each leaf lost its
estimated wire capacitors when it was drawn, because they fail LVS, and the
extraction brings the real wiring. Each entry reads schematic / extracted.
Rows taken over the 16 trim codes give the worst code, and the range-end
rows give the worse of the inputs at 0.05 V and 0.35 V or the slowest of the
four range-end steps. The total supply current is judged at tt alone, and at
the other corners the entry is the highest supply current over the codes
from the iq bench of the same run.

The figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 10 14 14 14 13 13

   * - row
     - limit
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - open-loop DC gain (dB)
     - ≥ 55
     - 68.4 / 68.4
     - 65.5 / 65.5
     - 72.0 / 72.0
     - 60.7 / 60.7
     - 68.7 / 68.7
   * - unity-gain frequency (MHz)
     - ≥ 15
     - 23.9 / 23.5
     - 17.7 / 17.5
     - 25.7 / 25.3
     - 21.1 / 20.7
     - 28.6 / 28.2
   * - phase margin (°)
     - ≥ 55
     - 77.8 / 74.7
     - 81.4 / 78.6
     - 85.2 / 81.9
     - 70.7 / 67.9
     - 71.6 / 68.5
   * - held quiescent current (µA)
     - 85 to 115
     - 99.4 / 99.4
     - 101.0 / 101.0
     - 95.7 / 95.7
     - 103.4 / 103.4
     - 93.7 / 93.7
   * - 0.1 % settling, code 8 (ns)
     - ≤ 150
     - 50.0 / 48.2
     - 67.7 / 65.4
     - 58.3 / 56.9
     - 43.6 / 39.8
     - 38.2 / 36.4
   * - offset, mean ± 3σ of 30 samples (mV)
     - within ±9
     - −4.00 to +1.95 / −3.27 to +1.42
     - –
     - –
     - –
     - –
   * - lowest output-device current, code 8 (µA)
     - ≥ 10
     - 47.2 / 48.6
     - 49.8 / 51.0
     - 41.6 / 43.2
     - 61.0 / 61.7
     - 49.0 / 50.3
   * - follower error, 0.05 V to 0.35 V (mV)
     - ≤ 9
     - 0.88 / 0.88
     - 0.41 / 0.41
     - 0.08 / 0.08
     - 2.06 / 2.06
     - 1.21 / 1.21
   * - replica loop phase margin (°)
     - ≥ 55
     - 69.1 / 65.7
     - 78.1 / 75.1
     - 77.8 / 74.8
     - 67.7 / 64.5
     - 63.3 / 59.9
   * - start-up (µs)
     - ≤ 10
     - 3.41 / 3.45
     - 4.03 / 4.09
     - 4.71 / 4.82
     - 2.75 / 2.78
     - 2.87 / 2.91
   * - model settling agreement (%)
     - ≤ 10
     - 4.7 / 5.1
     - 5.8 / 6.1
     - 4.2 / 4.4
     - 5.9 / 6.0
     - 4.6 / 5.4
   * - model phase margin, own row (°)
     - ≥ 55
     - 86.2 / 83.4
     - 86.5 / 83.9
     - 93.2 / 91.6
     - 75.4 / 70.6
     - 82.1 / 78.8
   * - total supply current, highest code (µA)
     - ≤ 400 at tt
     - 242.8 / 242.8
     - 231.1 / 231.2
     - 219.0 / 219.0
     - 278.8 / 278.8
     - 263.9 / 263.9
   * - DC gain at 0.05 V and 0.35 V, code 8 (dB), missed and
       pending
     - ≥ 55
     - 47.1 / 47.1
     - 43.4 / 43.4
     - 51.6 / 51.6
     - 38.2 / 38.2
     - 47.9 / 47.9
   * - unity-gain frequency at 0.05 V and 0.35 V, code 8 (MHz),
       missed and pending
     - ≥ 15
     - 11.9 / 11.6
     - 7.9 / 7.7
     - 13.3 / 13.0
     - 9.2 / 8.9
     - 15.3 / 14.9
   * - phase margin at 0.05 V and 0.35 V, code 8 (°)
     - ≥ 55
     - 80.3 / 77.2
     - 82.8 / 80.0
     - 86.3 / 83.1
     - 73.9 / 71.0
     - 75.6 / 72.4
   * - 0.1 % settling of the range-end steps, code 8 (ns)
     - ≤ 150
     - 74.0 / 73.2
     - 110.1 / 109.9
     - 77.9 / 77.1
     - 102.1 / 102.5
     - 56.5 / 55.6
   * - current at code 8, stretch (µA)
     - 85 to 115
     - 99.4 / 99.4
     - 96.2 / 96.2
     - 92.6 / 92.6
     - 113.5 / 113.6
     - 105.1 / 105.1
   * - PSRR at 1 MHz, code 8, input at 0.25 V, stretch (dB)
     - ≥ 30
     - 30.2 / 30.2
     - 30.2 / 30.5
     - 32.8 / 33.2
     - 29.1 / 29.1
     - 31.2 / 31.1
   * - THD of the model, stretch (dB)
     - ≤ −60
     - −74.0 / −73.9
     - −66.9 / −66.8
     - −76.4 / −76.3
     - −67.3 / −67.3
     - −78.8 / −78.8
   * - trim estimate error, stretch (µA)
     - within ±3
     - −0.08 / −0.05
     - −4.24 / −4.22
     - −4.24 / −4.22
     - +4.42 / +4.44
     - +4.42 / +4.44

The extracted wiring lowers the unity-gain frequency by up to 0.47 MHz and
the loop and replica margins by up to 3.2° and 3.4°, while the extracted
step settles 1.4 ns to 3.8 ns sooner than the schematic's. Two of the
project's range-end rows are missed, both with the input at 0.05 V, and both
are listed in ``signoff/pending``. The range-end run ended SIGNOFF FAIL on
these two rows alone, because it ran before that list was written. At 0.05 V
Moutn is in triode and the loop gain is gm1·R_Y, which the battery's
uncascoded Ir sources and sinks hold near 0.3 MΩ, so the DC gain there stays
between 38.2 dB (ff_hot) and 51.6 dB (ss_cold) after three sizings (notes,
section 22). The crossing at 0.05 V loses the factor A2/(1 + A2) of the
Miller compensation and reads 7.7 MHz at ss_hot. Cascode compensation held
16.8 MHz there on the schematic but missed the model's settling agreement
(notes, sections 18 and 23). It misses at every corner on the extraction and
is met only at ff_cold on the schematic. Every other row that gates the
verdict is met at every corner. The stretch rows are printed by the sign-off
and gate nothing. PSRR at 1 MHz is below 30 dB at ff_hot (29.1 dB), and the
trim estimate error leaves its ±3 µA budget on both ss and ff processes
(section 6).

5. Port from the reference design
---------------------------------

The reference stage ran at 1.5 V in a 0.8 µm process with thresholds near
0.85 V. There V_SGp + V_GSn of the output pair exceeded the supply, so V_AB
was negative, and X and Y were cross-connected to the output gates. With
sg13_lv devices at L ≥ 0.4 µm the thresholds are about 0.3 V (n) and 0.4 V
(p), and V_SGp + V_GSn is about 0.8 V at tt. V_AB is therefore positive at
every corner (98 mV at ss_cold and 607 mV at ff_hot at the held code, at the
end of the start-up bench in the range-end run), the connection is straight,
and the replica loop sets Ir' = (V_XQ − V_YQ)/R'. The changes are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - item
     - reference (figure 3a, table I)
     - isebuf
     - reason
   * - supply, process
     - 1.5 V, 0.8 µm CMOS
     - 1.08 V to 1.32 V, sg13_lv
     - core supply of the telemetry die
   * - V_AB
     - negative, X and Y cross-connected
     - positive, X and Y straight
     - V_SGp + V_GSn below the supply at every corner
   * - Moutp
     - 500/1
     - 80/0.4 in 10 fingers
     - 100 µA at V_SG = 0.46 V, short L for a low gate load at X
   * - Moutn
     - 165/1
     - 20/0.6 in 10 fingers
     - 100 µA at V_GS = 0.40 V in 2.0 µm fingers, which lifts Y near the
       floor of a fold sink and its cascode at ff_hot and leaves V_AB near
       0.1 V at ss_cold, so the battery charges fast at wake-up
   * - M1, M2 (replica diodes)
     - 50/1, 16.5/1
     - 8/0.4, 2.0/0.6
     - an eleventh finger of Moutp and Moutn, so the 1:10 copy holds over
       corners
   * - input stage
     - 500/1, 100 µA
     - 80/1 pair in 8 fingers, 40 µA tail, folded into 40 µA sinks with a
       cascoded pMOS load
     - gm 370 µS at 20 µA, gm1/(2π·Cc) near 27 MHz at tt, and the fold
       near 0.17 V keeps the pair's V_SD at 0.05 V
   * - R, R'
     - 25 kΩ each
     - rppd, R = 200 kΩ, R' = 378 kΩ plus trim
     - a high R keeps the battery current small, rppd strips match in
       common centroid, and R' carries the trim
   * - I1 = I2
     - 7.5 µA
     - 10 µA, copied from ibias
     - the tester's own bias source
   * - Cc, Rz
     - 10 pF, 500 Ω
     - 2.17 pF cap_cmim, 2 kΩ rppd
     - 5 pF load, 15 MHz minimum, Rz about 6/gm of Moutn
   * - input level shift
     - 600 mV switched-capacitor shift
     - none
     - the pMOS pair takes 0.05 V to 0.35 V directly

6. Quiescent current and trim
-----------------------------

The output pair carries ten times the replica current, set by V_AB = R·Ir =
V_XQ − V_YQ. R' is 15 1/8 units of 25 kΩ plus the code in steps of 1/8 unit,
so code 8 gives the nominal R', and a step moves the current by about 1.6 µA
at tt. The production routine (``isebuf/trim.py``) runs at 27 °C and 1.2 V.
It measures the supply current drawn from vdd and vddo at each of the 16
codes, subtracts 132.5 µA and picks the code whose estimate is nearest 100
µA. The constant is the current of every branch but the output pair at tt,
27 °C, 1.2 V and code 8. It includes the folded-cascode first stage (about
100 µA) and the 0.3 µA of the enable cell's bias detector. The routine
refuses a curve that does not rise with the code. The 10 µA of ibias comes
from the tester's own source and is not part of the supply current.

The held current at each corner, with the code that the routine picked at 27
°C and 1.2 V on that process, is given below (iq bench of the range-end run,
extracted). The estimate error is the routine's estimate less I(vddo) at the
chosen code.

The codes and currents are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 24 24 24

   * - corner
     - code
     - estimate error (µA)
     - held I(vddo) (µA)
     - I(vddo) at code 8 (µA)
   * - tt
     - 8
     - −0.05
     - 99.4
     - 99.4
   * - ss_hot
     - 15
     - −4.22
     - 101.0
     - 96.2
   * - ss_cold
     - 15
     - −4.22
     - 95.7
     - 92.6
   * - ff_hot
     - 4
     - +4.44
     - 103.4
     - 113.6
   * - ff_cold
     - 4
     - +4.44
     - 93.7
     - 105.1

The held current stays within 85 µA to 115 µA at every corner. The estimate
error is the current of the other branches at 27 °C less 132.5 µA, and that
current follows the process. The stretch row on the error, with its budget
of ±3 µA, is therefore missed at −4.22 µA on ss and +4.44 µA on ff. The
routine picks code 15, the top of the range, on ss, where the output current
alone would give code 12, and code 4 on ff in place of 6. The schematic run
of section 4 reads −4.24 µA and +4.42 µA. The constant was 75.3 µA before
the folded-cascode stage, and the errors were −1.75 µA and +2.12 µA then
(sign-off run at commit a42bf5f).

The code steps at the corners run from 0.41 µA to 4.05 µA in the range-end
run. The routine picks the code at 27 °C and 1.2 V, so the current held at a
hot or cold corner moves away from 100 µA with temperature and supply, by up
to 6.3 µA at ff_cold.

The plot of current against code, ``doc/quiescent_current_trim_codes.png``,
shows the range-end run (plotted at commit 9757b34).

.. image:: quiescent_current_trim_codes.png
   :width: 600px

At tt with code 8 held, the current was 98.9 µA at −10 °C, 100.6 µA at 27 °C
and 105.5 µA at 105 °C (``signoff sim signoff/isebuf.toml iq --corner tt
--at temp=-10,105`` at commit c3b1f8f, extracted, before the enable cell and
the folded-cascode first stage). This sweep has not been repeated on the
present circuit.

7. Spread before and after trim
-------------------------------

The iq bench was run with 30 fixed-seed mismatch samples at tt (``make
mismatch``, ``doc/mismatch.rst``, extracted assembly, run at commit cbab594,
which holds the circuit of commit 3ca13f3). Each sample is trimmed by the
production routine at 27 °C and 1.2 V. The spread before and after trim is
given below.

.. list-table::
   :header-rows: 1
   :widths: 40 40 20

   * - figure
     - range over 30 samples
     - σ
   * - current at code 8, before trim
     - 85.8 µA to 111.2 µA
     - 5.69 µA
   * - held current after trim
     - 94.0 µA to 103.1 µA
     - 2.41 µA
   * - chosen code
     - 1 to 15
     - 4.13
   * - estimate error
     - −5.17 µA to +5.56 µA
     - 2.54 µA

The record before the folded-cascode first stage (commit 5fb7f83) gave σ
4.97 µA at code 8, 1.44 µA after trim and 1.25 µA for the estimate error.
The estimate error now spreads about twice as wide, and the trimmed σ
exceeds the 1.6 µA code step at tt. The extracted devices are numbered afresh
when cells change, so a sample draws other mismatch for the same device,
and the two records are two draws of 30 samples.

8. Offset
---------

The input offset is taken in the follower at 0.25 V over 30 fixed-seed
mismatch samples at tt, untrimmed. The specification takes it on the
schematic. Both runs are given below.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 22 20

   * - netlist
     - mean (mV)
     - σ (mV)
     - mean ± 3σ (mV)
     - samples
   * - schematic (specification's row)
     - −1.03
     - 0.99
     - −4.00 to +1.95
     - −3.61 to +0.72
   * - extracted assembly
     - −0.93
     - 0.78
     - −3.27 to +1.42
     - −2.51 to +0.56

The schematic run is ``signoff sim signoff/isebuf.toml offset --schematic``
and the extracted run is the range-end run, both on the circuit of commit
3ca13f3. The limit is ±9 mV at 3σ.

The histogram ``doc/offset_histogram.png`` shows the extracted samples of
the range-end run (plotted at commit 9757b34).

.. image:: offset_histogram.png
   :width: 600px

9. Loop gain against input level
--------------------------------

The follower's loop gain is taken by double injection between out and inn,
at code 8, with the input at both ends of its range and at 0.25 V (``make
levels``, ``doc/levels.rst``, run at commit 3ca13f3 on the extracted
assembly). Its figures at 0.05 V and 0.35 V are those of the range-end rows
of section 4. At 0.05 V Moutn's V_DS equals the output and falls below its
saturation voltage, so the output stage's own gain is about 1 and the loop
gain is gm1·R_Y. The DC gain there is 38.2 dB to 51.6 dB and the crossing
7.7 MHz to 14.9 MHz, both under their limits at every corner and both in the
pending list (notes, sections 22 and 23). The follower error over the whole
range stays within 2.06 mV against the 9 mV limit (section 4).

The figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - corner
     - input (V)
     - DC gain (dB)
     - UGF (MHz)
     - phase margin (°)
   * - tt
     - 0.05
     - 47.1
     - 11.6
     - 81.5
   * - tt
     - 0.25
     - 69.0
     - 24.0
     - 76.8
   * - tt
     - 0.35
     - 69.6
     - 24.2
     - 77.2
   * - ss_hot
     - 0.05
     - 43.4
     - 7.7
     - 82.7
   * - ss_hot
     - 0.25
     - 65.8
     - 17.6
     - 79.5
   * - ss_hot
     - 0.35
     - 66.6
     - 17.8
     - 80.0
   * - ss_cold
     - 0.05
     - 51.6
     - 13.0
     - 84.7
   * - ss_cold
     - 0.25
     - 72.2
     - 25.5
     - 82.5
   * - ss_cold
     - 0.35
     - 72.7
     - 25.6
     - 83.1
   * - ff_hot
     - 0.05
     - 38.2
     - 8.9
     - 80.0
   * - ff_hot
     - 0.25
     - 62.5
     - 21.3
     - 70.7
   * - ff_hot
     - 0.35
     - 63.5
     - 21.6
     - 71.0
   * - ff_cold
     - 0.05
     - 47.9
     - 14.9
     - 79.2
   * - ff_cold
     - 0.25
     - 69.7
     - 29.3
     - 72.1
   * - ff_cold
     - 0.35
     - 70.3
     - 29.6
     - 72.4

The plot of loop gain and phase at codes 0 and 15 over the five corners,
``doc/loop_gain_codes_0_15.png``, shows the range-end run (plotted at commit
9757b34).

.. image:: loop_gain_codes_0_15.png
   :width: 600px

10. Settling and start-up
-------------------------

The follower steps from 0.15 V to 0.35 V and back through 1 kΩ with 1 ns
edges, at code 8 at every corner, not at the code held in section 6. The
settling time is the later of the two edges to 0.1 % of the step.
The peak and lowest currents of the output devices over both edges are read
at the vddo and vsso pins. The start-up bench ramps the supply over 1 µs
with the bias source switched on with it. Start-up ends when the output and
I(vddo) have settled and V(x) − V(y) has reached the value that V1 − V2 and
the trimmed R'/R set. All figures are from the range-end run, extracted.

The settling and start-up figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 14 18 22 14 20

   * - corner
     - settling (ns)
     - lowest device current (µA)
     - peak I(vddo) / I(vsso) in the step (µA)
     - start-up (µs)
     - peak I(vddo) at start-up (µA)
   * - tt
     - 48.2
     - 48.6
     - 164 / 175
     - 3.45
     - 478
   * - ss_hot
     - 65.4
     - 51.0
     - 153 / 156
     - 4.09
     - 234
   * - ss_cold
     - 56.9
     - 43.2
     - 158 / 167
     - 4.82
     - 175
   * - ff_hot
     - 39.8
     - 61.7
     - 176 / 182
     - 2.78
     - 789
   * - ff_cold
     - 36.4
     - 50.3
     - 174 / 190
     - 2.91
     - 944

The bench ``settle_ends``, also at code 8, steps into both ends of the
input range, each step to 0.1 % of its own size, and the row takes the
slowest of the four. The two steps that end at the bottom of the range are
the slowest at every corner, because the loop gain and the crossing are
lowest there (section 9). The figures of the same run are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - corner
     - 0.35 V to 0.05 V (ns)
     - 0.05 V to 0.35 V (ns)
     - 0.35 V to 0.34 V (ns)
     - 0.05 V to 0.06 V (ns)
   * - tt
     - 73.2
     - 54.0
     - 45.0
     - 72.3
   * - ss_hot
     - 105.6
     - 71.3
     - 62.0
     - 109.9
   * - ss_cold
     - 77.1
     - 62.7
     - 54.0
     - 74.6
   * - ff_hot
     - 80.8
     - 45.9
     - 35.0
     - 102.5
   * - ff_cold
     - 55.6
     - 41.5
     - 33.2
     - 52.9

The plot ``doc/follower_step_settling.png`` draws the rising and the falling
edge of the 0.15 V to 0.35 V step at every corner, the output above and its
error to the final value below, with each edge's own settling time, from
the range-end run (plotted at commit 9757b34).

.. image:: follower_step_settling.png
   :width: 600px

The pin currents include the capacitive current of the devices' own
junctions. The pins diagnostic (``make diagnostics``, schematic, tt, commit
e963027, before the folded-cascode first stage) compared pin and drain
currents over both steps. They differed by up to 7.33 µA (Moutp) and
3.17 µA (Moutn) near the edges, and the lowest drain current was 46.05 µA
against 46.0 µA from the pins in that commit's schematic settle run. This
diagnostic has not been repeated on the present circuit.

11. Supply rejection and noise
------------------------------

PSRR is taken in the follower with the same ripple on vdd and vddo. Noise is
the input-referred density of the follower from ``.noise`` in the model
bench. ngspice devices are silent in transient, so every noise figure is an
estimate from ``.noise``. The model bench checks at each corner that a lone
rppd gives its full thermal noise (ratio 1.000 at all five corners). The 1
kΩ source resistor is left out of the figure.

The figures below are from the range-end run, extracted. The integrated
noise covers 100 Hz to 10 MHz.

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 16 14 14 16

   * - corner
     - PSRR at 1 MHz (dB)
     - PSRR at 10 kHz (dB)
     - noise at 1 kHz (nV/√Hz)
     - at 100 kHz
     - at 1 MHz
     - integrated (µV rms)
   * - tt
     - 30.2
     - 51.1
     - 235
     - 29.5
     - 19.5
     - 61.8
   * - ss_hot
     - 30.5
     - 46.3
     - 283
     - 35.7
     - 23.6
     - 75.5
   * - ss_cold
     - 33.2
     - 49.2
     - 215
     - 26.6
     - 17.1
     - 54.7
   * - ff_hot
     - 29.1
     - 53.6
     - 280
     - 35.7
     - 24.2
     - 76.1
   * - ff_cold
     - 31.1
     - 54.6
     - 212
     - 26.6
     - 17.7
     - 55.9

PSRR is taken at code 8 with the input at 0.25 V, where it misses its 30 dB
stretch limit at ff_hot alone. With the input at 0.05 V it also misses at tt
and ss_hot (the same bench with the input moved, on the extraction at commit
da4e1c6, outside the sign-off).

12. Model
---------

``isebuf/model.py`` holds the follower as a loop gain A(s) = A0 (1 −
s/ω_z)/((1 + s/ω_p1)(1 + s/ω_p2)), an input offset, a tanh-shaped first
stage whose rising and falling slew rates are fitted to a 0.05 V to 0.35 V
step, the trimmed quiescent current, the input noise from ``.noise`` and the
static transfer curve from a DC sweep. The model bench fits it at each
corner from simulations of the extracted assembly (loop gain, DC sweep,
noise, large step, trim sweep) and compares its 0.1 % settling time with the
transistors' step. The THD is that of a 10 kHz sine of 0.2 Vpp around 0.2 V
through the transfer curve and the finite loop gain.

The fitted figures of the range-end run are listed below. A negative zero
lies in the left half-plane. The settling times are the later edge of each
step, and the agreement is the worse edge.

.. list-table::
   :header-rows: 1
   :widths: 8 7 7 7 8 10 11 11 11 9 8

   * - corner
     - A0 (dB)
     - p1 (kHz)
     - p2 (MHz)
     - zero (MHz)
     - slew up / down (V/µs)
     - model UGF (MHz) / PM (°)
     - transistor UGF (MHz) / PM (°)
     - settling model / transistors (ns)
     - agreement (%)
     - THD (dB)
   * - tt
     - 69.0
     - 8.09
     - 193
     - −10200
     - 16.4 / 18.3
     - 22.7 / 83.4
     - 24.0 / 76.8
     - 46.4 / 48.3
     - 5.1
     - −73.9
   * - ss_hot
     - 65.8
     - 8.71
     - 171
     - +1890
     - 14.6 / 15.0
     - 16.8 / 83.9
     - 17.6 / 79.5
     - 61.8 / 65.6
     - 6.1
     - −66.8
   * - ss_cold
     - 72.2
     - 5.54
     - 39.1
     - −36.8
     - 15.3 / 17.2
     - 23.0 / 91.6
     - 25.5 / 82.5
     - 54.6 / 57.1
     - 4.4
     - −76.3
   * - ff_hot
     - 62.5
     - 16.0
     - 166
     - +102
     - 15.9 / 16.7
     - 21.7 / 70.6
     - 21.3 / 70.7
     - 37.8 / 39.8
     - 6.0
     - −67.3
   * - ff_cold
     - 69.7
     - 9.28
     - 210
     - +449
     - 17.8 / 20.1
     - 28.0 / 78.8
     - 29.3 / 72.1
     - 35.3 / 36.5
     - 5.4
     - −78.8

The agreement holds within 6.1 % at every corner, against the
specification's 10 %. The model's phase margin less the transistors' runs
from −0.1° (ff_hot) to +9.1° (ss_cold). At ss_cold the fit places p2 and the
zero close together near 38 MHz, where they nearly cancel. The THD stretch
row is met at every corner, with −66.8 dB at worst (ss_hot).

Outside CI, ``make agreement`` (``doc/agreement.rst``, run at commit
cbab594, which holds the circuit of commit 3ca13f3) moves the area of Cc by
±10 % in the schematic and layout of copies and reruns the model bench at
tt and ff_cold on their extraction. The agreement of each case is given
below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - case
     - tt (%)
     - ff_cold (%)
   * - default Cc
     - 5.10
     - 5.44
   * - Cc + 10 %
     - 5.29
     - 5.08
   * - Cc − 10 %
     - 5.18
     - 25.55

The case with Cc 10 % smaller at ff_cold misses the 10 % agreement. There
the transistors settle in 30.0 ns and the model in 23.1 ns. The record
before the folded-cascode first stage (commit 62b8160) missed in the same
case with 17.95 %. The specification's row is taken on the design as
drawn, where it is met at every corner, and this case is kept as a listed
miss.

13. Power-down and safe state
-----------------------------

The enable cell drives two complementary lines, on and off. on is high when
en is high and the bias is present, which the cell detects with a 1u/2u
copy of the nbias unit (about 2 µA with the bias there) against a 0.15u/20u
pMOS pull-up of about 0.3 µA. With on low the buffer is in its safe state,
and the clamps below hold every internal node so that no branch conducts.
In normal operation every clamp is off.

The safe-state devices are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 16 22 44

   * - device
     - cell
     - size
     - action with on low
   * - MCX
     - battery
     - pMOS 0.5u/0.4u
     - X to vdd, so Moutp is off
   * - MCY
     - battery
     - nMOS 0.5u/0.4u
     - Y to vss, so Moutn is off
   * - MSWR1, MSWR2
     - battery
     - nMOS 2u/0.4u each
     - open R from Y, so R carries no current from X to Y
   * - MSWT
     - battery
     - nMOS 2u/0.4u, gate at vdd
     - always-on twin of one series unit in R' at node B
   * - MCLP
     - replica
     - pMOS 1u/0.4u
     - pgate to vdd, so the Ir, Ir' and converter sources are off
   * - MCLN
     - replica
     - nMOS 1u/0.4u
     - ngate to vss, so the sinks and the converter are off
   * - Mpc
     - bias
     - pMOS 1u/0.4u
     - pbias to vdd, so the input tail, Mvb, I2 and the DA tail are off
   * - Mnc
     - bias
     - nMOS 1u/0.4u, gate at enb
     - nbias to vss with en low, where the ibias current then returns
   * - MCQ
     - input
     - pMOS 1u/0.4u
     - pcas to vdd, so the load cascodes Mq1 and Mq2 cut the load off
   * - MSP
     - input
     - nMOS 1u/0.4u
     - opens the pcas bias branch

In the input cell only pcas is clamped, which cuts the load off. The load
gate gp is left free, because a clamp there moved leakage into Mn1 and Mf1
at ff_hot (notes, section 21).

The two series switches in R have half the resistance of their twin in
R', as R has half that of R', so V_AB = V_XQ − V_YQ holds with both in the
strings. The switches diagnostic (schematic, commit e963027) reads the
series pair at 0.504 to 0.517 of the twin over the five corners, against
R/R' of 0.496 at code 8, and the pair at 379 Ω to 1.32 kΩ, under 0.7 % of
R. When the safe state was added, before the folded-cascode first stage,
the extracted capacitance on X rose by 2.7 fF and on Y by 3.4 fF against
the assembly without it (``signoff extract
signoff/isebuf_open.toml`` at commits b9b6bf0 and e963027). Between the
sign-off runs at commits c3b1f8f and a42bf5f, the worst unity-gain
frequency moved from 17.97 MHz to 17.95 MHz and the worst phase margin from
69.2° to 69.0°.

The power-down figures are listed below, from the range-end run,
extracted. The supply current with en low is the highest over the output
held at 0.05 V, 0.25 V and 0.35 V, 5 µs to 20 µs after en falls from normal
operation, and the output leakage is the pin current with the output forced
to 0.05 V and 0.35 V. The bench then repeats both with en low from the start
of the run, and each row takes the higher of the two. The current in R is
taken from its drop at the nominal 200 kΩ. Wake-up is timed from en rising,
20 µs after the supply, until the output stays within 0.1 % of its 0.25 V
and I(vddo) within 2 %, with the final state checked as in the start-up row.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - supply current, en low (µA), ≤ 1
     - 0.010
     - 0.062
     - 0.002
     - 0.472
     - 0.013
   * - output leakage, en low (µA), ≤ 1
     - 0.003
     - 0.017
     - 0.0002
     - 0.240
     - 0.002
   * - current in R, en low (nA)
     - 0.99
     - 6.7
     - 0.005
     - 89.9
     - 0.70
   * - wake-up (µs), ≤ 5
     - 3.40
     - 3.69
     - 4.65
     - 3.06
     - 3.12
   * - peak I(vddo) in the wake-up (µA)
     - 229
     - 127
     - 135
     - 468
     - 539
   * - I(vddo), bias absent (µA), ≤ 10
     - 0.0003
     - 0.0059
     - 0.0002
     - 0.054
     - 0.0002
   * - supply current, bias absent (µA)
     - 0.026
     - 0.077
     - 0.020
     - 0.404
     - 0.024
   * - start-up once the bias arrives (µs), ≤ 10
     - 3.07
     - 3.38
     - 4.08
     - 2.63
     - 2.70
   * - follower error, disabled buffer on the output (mV), ≤ 9
     - 0.88
     - 0.41
     - 0.08
     - 2.06
     - 1.21

With the bias missing the detector holds on low, so the buffer sits in the
same safe state as with en low while the supply is up. The start-up bench
ramps the supply over 1 µs and holds the bias source off for a further
20 µs, and I(vddo) is read from the end of the ramp until the bias ramps
in. The enable cell's own row puts the detector's release at 1.53 µA of
current in the lone nbias diode of the cell's own bench at tt, 0.83 µA at
ss_hot and 1.25 µA at ff_hot (``signoff run signoff/isebuf_enable.toml``,
commit e963027). In the assembled buffer, on rises at a lower ibias (ibias
swept up with en high, on the extraction at commit da4e1c6, outside the
sign-off).

Several buffers can drive one sampling node of the telemetry ADC, with one
enabled at a time. The figures of section 4 are for the specification's load
alone. Each disabled buffer on the node adds its output capacitance to that
load and lowers the unity-gain frequency, which falls below 15 MHz at ss_hot
with three disabled buffers (double injection on the extraction at commit
da4e1c6, outside the sign-off). The shared-output bench puts a disabled
buffer, its input at the other end of the range, on the output of an
enabled follower, and the follower error over 0.05 V to 0.35 V is the same
as the single buffer's within 0.01 mV in the range-end run.

14. Layout
----------

``isebuf_open`` is 147.55 µm by 241.64 µm (35,654 µm² as the sign-off
reports it). Its script ``layout/isebuf_open.tcl`` places the seven drawn
leaves and wires them with straight wires and vias. The enable cell sits
above the replica, and en, enb, on and off run through the channel between
the replica and the battery, on to the top edge of the bias cell and to the
battery's right edge. Power runs as a vss grid on TopMetal1 and a vdd strap
on TopMetal2, and out, vddo and vsso are 2 µm or wider on Metal5. R, R' and
the two Ir source pairs are placed in common centroid in the battery cell.
In the input cell the pair, interleaved ABBA with dummies, is placed between
the tail units, the load and cascode pairs are interleaved, and the two rows
of fold sinks mirror each other, so Mf1 and Mf2 share one centroid.

The plot ``doc/layout_isebuf_open.png`` shows the assembly of commit
9757b34, with the redrawn input cell at the top left.

.. image:: layout_isebuf_open.png
   :width: 600px

The leaves are listed below with their area and their own rows.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - cell
     - area (µm²)
     - own rows in its analog configuration
   * - isebuf_enable
     - 210
     - bias current at which the detector releases
   * - isebuf_input
     - 4522
     - first-stage gain, tail current
   * - isebuf_bias
     - 2321
     - pbias copy of ibias, drop across Rb
   * - isebuf_replica
     - 5318
     - loop regulation error
   * - isebuf_battery
     - 9001
     - battery ratio at code 8
   * - isebuf_output
     - 361
     - I(Moutp)/I(M1)
   * - isebuf_comp
     - 3875
     - Cc and Cb seen from y
   * - isebuf_open
     - 35654
     - replica loop phase margin at code 8

isebuf_input is 52.2 µm by 86.7 µm. Each configuration passes DRC with the
kit's KLayout deck, LVS and its rows at tt and two extreme corners of its
own. The three redrawn cells were run again in their own configurations on
the layouts of commit a8e509a (SIGNOFF PASS). There isebuf_input reads a
first-stage gain of 40.8 dB to 45.3 dB (39 dB to 51 dB) and a tail current
of 39.6 µA to 40.4 µA (36 µA to 44 µA), isebuf_output a ratio I(Moutp)/I(M1)
of 10.37 to 10.88 (9.8 to 11.4), and isebuf_open a replica margin of 60.9°
at worst (ff_cold, at least 55°). Every configuration, the four unchanged
leaves among them, ends SIGNOFF PASS in the CI run at commit 905f04c.

``isebuf/rules.py`` measures two of the kit's rules again on every drawn
cell in CI. Every part of an N+ area outside a well must lie within 20 µm of
a substrate tie (LU.b). The space beside a wide line must be 0.22 µm on
Metal1 (wider than 0.3 µm) and 0.24 µm on Metal2 to Metal5 (wider than 0.39
µm) over a run above 1 µm, 0.6 µm where width and run pass 10 µm, and 5 µm
on TopMetal2 (wider than 5 µm, run above 50 µm). Run on the built layouts of
the three redrawn cells (``python3 -m isebuf.rules`` at commit 3ca13f3), the
script finds no violation, and the worst LU.b distance is 15.7 µm in both
isebuf_input and the assembly. In the CI run at commit 905f04c the script
finds all 8 drawn cells clean.

15. Verification
----------------

CI (``.ci/run``) installs the Python packages, builds every netlist and
layout from source, runs the tests and the rule script, and runs ``signoff
run`` on every configuration in ``signoff/``. On a clean clone of commit
905f04c with an empty HOME it took 1006 s on this machine, with 217 tests
passed and no rule broken in the 8 drawn cells. ``signoff run
signoff/isebuf.toml`` ended SIGNOFF OPEN on the two range-end rows of the
pending list, with every other row met and the figures of the range-end
run repeated, and the other eight configurations ended SIGNOFF PASS.

Four planted faults are applied to copies by the sign-off and must each
fail a row. The first three were caught in the range-end run, as listed
below, and all four again in the CI run at commit 905f04c. The fourth
belongs to the battery's configuration.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - fault
     - slip
     - caught by
   * - replica_inputs_swapped
     - the differential amplifier's inputs swapped in the replica schematic
       and layout
     - start-up row, every corner
   * - comp_zero_resistor_shorted
     - Cc returned straight to Y, Rz shorted in schematic and layout
     - model phase margin row (44.5° to 52.2° against 55°)
   * - x_clamp_wrong_polarity
     - the X clamp's gate on off in place of on, in the battery's
       schematic and layout
     - power-down supply row (6299 µA at ff_hot, 66.6 µA or more at every
       corner)
   * - battery_link_missing
     - one series link of the R and R' array left out of the layout script
     - LVS of the battery cell
