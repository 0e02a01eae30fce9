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
least 15 MHz on the extracted layout. The output stage is the
resistor-battery stage of Carvajal, Torralba, Ramírez-Angulo, Tombs and
Muñoz ("Low voltage class-AB output stages for CMOS op-amps", ESSCIRC 2002,
section 3 and figure 3). A replica loop sets its quiescent current, and four
static trim bits set the replica resistor R', which trims that current at
test.

A pMOS pair with a self-biased cascode NMOS mirror drives node Y, the gate
of Moutn. The floating battery holds node X, the gate of Moutp, at Y + V_AB.
Its resistor R carries Ir from a pMOS source to an NMOS sink, and Cb across
R ties X to Y at high frequency. The replica loop makes V_AB equal to V_XQ −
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
   cascoded NMOS mirror ----------- Y -------- gate -------+
                                    |                      |
                               Ir sink (ngate)           Moutn
                                                           |
      Cc + Rz from Y to out                               vsso

   replica: V1 (M1, I1 = 10 uA) -- R' with trim -- B -- Ir' sink (ngate)
            V2 (M2, I2 = 10 uA)    DA(B, V2) -> ngate -> converter -> pgate
            R = 8 units, R' = 15 1/8 units + trim, Ir = 2 Ir'

   enable:  on = en and (nbias copy > pull-up), off = not on
            on low: X, pgate, pbias to vdd; Y, ngate to vss; R opened at Y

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
     - pMOS pair, four-unit pMOS tail (40 µA), cascoded NMOS mirror
     - vdd vss inp inn y pbias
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
The extracted figures come from ``signoff run signoff/isebuf.toml`` at
commit a42bf5f, which simulates the extraction of the whole drawn cell
``isebuf_open`` (SIGNOFF PASS). The schematic figures come from ``signoff
sim signoff/isebuf.toml BENCH --schematic`` on the same circuit and benches
(commit e963027, the offset with 30 samples at tt). Note that this schematic holds no wiring
capacitance. Each leaf lost its estimated wire capacitors when it was drawn,
because they fail LVS, and the extraction brings the real wiring. Each entry
reads schematic / extracted. Rows taken over the 16 trim codes give the
worst code, and the total supply current is taken at tt alone.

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
     - 62.1 / 62.1
     - 60.0 / 60.0
     - 63.2 / 63.2
     - 57.4 / 57.4
     - 62.5 / 62.5
   * - unity-gain frequency (MHz)
     - ≥ 15
     - 24.4 / 23.8
     - 18.3 / 17.9
     - 26.1 / 25.4
     - 22.0 / 21.5
     - 29.1 / 28.3
   * - phase margin (°)
     - ≥ 55
     - 78.5 / 75.5
     - 82.1 / 79.3
     - 86.1 / 82.9
     - 71.6 / 69.0
     - 72.4 / 69.5
   * - held quiescent current (µA)
     - 85 to 115
     - 100.6 / 100.6
     - 101.1 / 101.1
     - 95.5 / 95.5
     - 111.6 / 111.6
     - 97.5 / 97.5
   * - 0.1 % settling (ns)
     - ≤ 150
     - 49.2 / 47.6
     - 66.4 / 64.1
     - 57.7 / 56.5
     - 41.0 / 36.5
     - 37.7 / 36.2
   * - offset, mean ± 3σ of 30 samples (mV)
     - within ±9
     - −4.13 to +4.17 / −3.17 to +2.42
     - –
     - –
     - –
     - –
   * - lowest output-device current (µA)
     - ≥ 10
     - 46.0 / 47.8
     - 52.7 / 53.9
     - 38.5 / 40.5
     - 66.5 / 67.7
     - 45.6 / 47.5
   * - follower error, 0.05 V to 0.35 V (mV)
     - ≤ 9
     - 0.29 / 0.30
     - 0.84 / 0.84
     - 1.72 / 1.72
     - 3.30 / 3.30
     - 0.21 / 0.21
   * - replica loop phase margin (°)
     - ≥ 55
     - 68.8 / 65.4
     - 76.9 / 73.8
     - 75.9 / 72.6
     - 68.8 / 65.6
     - 63.3 / 59.9
   * - start-up (µs)
     - ≤ 10
     - 3.47 / 3.51
     - 4.03 / 4.09
     - 4.47 / 4.56
     - 2.79 / 2.83
     - 2.92 / 2.95
   * - model settling agreement (%)
     - ≤ 10
     - 3.0 / 3.6
     - 3.7 / 3.7
     - 1.6 / 2.6
     - 1.6 / 2.9
     - 3.0 / 3.9
   * - model phase margin, own row (°)
     - ≥ 55
     - 88.5 / 85.4
     - 89.0 / 85.9
     - 92.2 / 90.9
     - 76.8 / 71.2
     - 84.3 / 80.6
   * - total supply current, highest code (µA)
     - ≤ 400 at tt
     - 188.8 / 188.8
     - 176.6 / –
     - 168.7 / –
     - 221.9 / –
     - 209.4 / –
   * - current at code 8, stretch (µA)
     - 85 to 115
     - 100.6 / 100.6
     - 97.5 / 97.5
     - 92.9 / 92.9
     - 118.3 / 118.3
     - 106.3 / 106.4
   * - PSRR at 1 MHz, stretch (dB)
     - ≥ 30
     - 29.8 / 29.6
     - 29.5 / 29.6
     - 31.6 / 31.7
     - 29.3 / 29.0
     - 31.0 / 30.7
   * - THD of the model, stretch (dB)
     - ≤ −60
     - −72.5 / −72.5
     - −60.2 / −60.2
     - −59.0 / −58.9
     - −61.8 / −61.7
     - −79.3 / −79.3

The extracted wiring lowers the unity-gain frequency by up to 0.8 MHz and
the loop and replica margins by up to 3.2° and 3.4°, while the extracted
step settles 1.2 ns to 4.5 ns sooner than the schematic's. The stretch rows
are printed by the sign-off and gate nothing. The untrimmed current at code
8 leaves its range at ff_hot, PSRR at 1 MHz is below 30 dB at tt, ss_hot and
ff_hot, and the THD of the model misses −60 dB at ss_cold. Every binding row
is met at every corner.

5. Port from the reference design
---------------------------------

The reference stage ran at 1.5 V in a 0.8 µm process with thresholds near
0.85 V. There V_SGp + V_GSn of the output pair exceeded the supply, so V_AB
was negative, and X and Y were cross-connected to the output gates. With
sg13_lv devices at L ≥ 0.4 µm the thresholds are about 0.3 V (n) and 0.4 V
(p), and V_SGp + V_GSn is about 0.8 V at tt. V_AB is therefore positive at
every corner (126 mV at ss_cold and 639 mV at ff_hot in the balance
diagnostic at commit efe587f), the connection is straight, and the replica
loop sets Ir' = (V_XQ − V_YQ)/R'. The changes are listed below.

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
     - 28/0.6 in 10 fingers
     - 100 µA at V_GS = 0.38 V in 2.8 µm fingers, which keeps Y near 0.29 V
       at ff_hot and the mirror and Ir sinks out of triode
   * - M1, M2 (replica diodes)
     - 50/1, 16.5/1
     - 8/0.4, 2.8/0.6
     - an eleventh finger of Moutp and Moutn, so the 1:10 copy holds over
       corners
   * - input pair
     - 500/1, 100 µA
     - 80/1 in 8 fingers, 40 µA tail
     - gm 380 µS at 22 µA, gm1/(2π·Cc) near 27 MHz at tt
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
so code 8 gives the nominal R', and a step moves the current by about 1.9 µA
at tt. The production routine (``isebuf/trim.py``) runs at 27 °C and 1.2 V.
It measures the supply current drawn from vdd and vddo at each of the 16
codes, subtracts 75.3 µA and picks the code whose estimate is nearest 100
µA. The constant is the current of every branch but the output pair at tt,
27 °C, 1.2 V and code 8, including the 0.3 µA of the enable cell's bias
detector. The routine refuses a curve that does not rise with
the code. The 10 µA of ibias comes from the tester's own source and is not
part of the supply current.

The held current at each corner, with the code that the routine picked at 27
°C and 1.2 V on that process, is given below (sign-off run at commit
a42bf5f, extracted). The estimate error is the routine's estimate less
I(vddo) at the chosen code.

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
     - +0.01
     - 100.6
     - 100.6
   * - ss_hot
     - 12
     - −1.75
     - 101.1
     - 97.5
   * - ss_cold
     - 12
     - −1.75
     - 95.5
     - 92.9
   * - ff_hot
     - 5
     - +2.12
     - 111.6
     - 118.3
   * - ff_cold
     - 5
     - +2.12
     - 97.5
     - 106.4

The current against code at each corner is shown in
``doc/quiescent_current_trim_codes.png`` (same run). The code steps at the
corners run from 0.39 µA to 4.8 µA. The routine picks the code at 27 °C and
1.2 V, so the current held at a hot or cold corner moves away from 100 µA
with temperature and supply, by up to 12 µA at ff_hot.

.. image:: quiescent_current_trim_codes.png
   :width: 600px

At tt with code 8 held, the current was 98.9 µA at −10 °C, 100.6 µA at 27 °C
and 105.5 µA at 105 °C (``signoff sim signoff/isebuf.toml iq --corner tt
--at temp=-10,105`` at commit c3b1f8f, extracted, before the enable cell).

7. Spread before and after trim
-------------------------------

The iq bench was run with 30 fixed-seed mismatch samples at tt (``make
mismatch``, ``doc/mismatch.rst``, extracted assembly, commit 5fb7f83). Each
sample is trimmed by the production routine at 27 °C and 1.2 V. The spread
before and after trim is given below.

.. list-table::
   :header-rows: 1
   :widths: 40 40 20

   * - figure
     - range over 30 samples
     - σ
   * - current at code 8, before trim
     - 94.1 µA to 113.7 µA
     - 4.97 µA
   * - held current after trim
     - 97.7 µA to 102.6 µA
     - 1.44 µA
   * - chosen code
     - 0 to 11
     - 2.51
   * - estimate error
     - −2.56 µA to +1.93 µA
     - 1.25 µA

The record before the enable cell (commit b14b6b3) gave σ 5.95 µA at
code 8. The extracted devices are numbered afresh when cells are added, so
a sample draws other mismatch for the same device, and the two records are
two draws of 30 samples.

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
     - +0.02
     - 1.38
     - −4.13 to +4.17
     - −3.14 to +3.18
   * - extracted assembly
     - −0.38
     - 0.93
     - −3.17 to +2.42
     - −2.13 to +1.92

The schematic run is ``signoff sim signoff/isebuf.toml offset --schematic``
at commit e963027 and the extracted run is the sign-off run at commit
a42bf5f, on the same circuit. The limit is ±9 mV at 3σ.

The histogram of the extracted samples is ``doc/offset_histogram.png``.

.. image:: offset_histogram.png
   :width: 600px

9. Loop gain against input level
--------------------------------

The follower's loop gain is taken by double injection between out and inn,
at code 8, with the input at both ends of its range and at 0.25 V (``make
levels``, ``doc/levels.rst``, on the extracted assembly with the enable
cell). No row is taken at 0.05 V. There Moutn's V_DS equals the output and
falls below its saturation voltage, so the gain drops, and the follower
error over the whole range stays within the 9 mV limit (section 4).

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
     - 32.0
     - 11.5
     - 84.4
   * - tt
     - 0.25
     - 62.5
     - 24.4
     - 78.0
   * - tt
     - 0.35
     - 64.5
     - 24.8
     - 78.2
   * - ss_hot
     - 0.05
     - 17.5
     - 6.3
     - 93.5
   * - ss_hot
     - 0.25
     - 60.1
     - 18.1
     - 80.5
   * - ss_hot
     - 0.35
     - 62.3
     - 18.4
     - 80.7
   * - ss_cold
     - 0.05
     - 32.1
     - 10.8
     - 88.5
   * - ss_cold
     - 0.25
     - 63.3
     - 25.7
     - 83.8
   * - ss_cold
     - 0.35
     - 65.6
     - 26.0
     - 83.9
   * - ff_hot
     - 0.05
     - 23.8
     - 9.8
     - 84.3
   * - ff_hot
     - 0.25
     - 58.8
     - 22.1
     - 72.1
   * - ff_hot
     - 0.35
     - 60.5
     - 22.5
     - 72.2
   * - ff_cold
     - 0.05
     - 36.0
     - 15.4
     - 81.2
   * - ff_cold
     - 0.25
     - 63.2
     - 29.5
     - 73.6
   * - ff_cold
     - 0.35
     - 65.1
     - 30.0
     - 73.7

The loop gain and phase at codes 0 and 15 over the five corners are shown in
``doc/loop_gain_codes_0_15.png`` (sign-off run at commit a42bf5f).

.. image:: loop_gain_codes_0_15.png
   :width: 600px

10. Settling and start-up
-------------------------

The follower steps from 0.15 V to 0.35 V and back through 1 kΩ with 1 ns
edges. The settling time is the later of the two edges to 0.1 % of the step.
``doc/follower_step_settling.png`` draws the rising and the falling edge at
every corner, the output above and its error to the final value below, and
labels each edge with its own settling time. The peak and lowest currents
of the output devices over both edges are read at the vddo and vsso pins. The
start-up bench ramps the supply over 1 µs with the bias source switched on
with it. Start-up ends when the output and I(vddo) have settled and V(x) −
V(y) has reached the value that V1 − V2 and the trimmed R'/R set. All
figures are from the sign-off run at commit a42bf5f, extracted.

.. image:: follower_step_settling.png
   :width: 600px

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
     - 47.6
     - 47.8
     - 170 / 170
     - 3.51
     - 583
   * - ss_hot
     - 64.1
     - 53.9
     - 155 / 154
     - 4.09
     - 288
   * - ss_cold
     - 56.5
     - 40.5
     - 164 / 170
     - 4.56
     - 216
   * - ff_hot
     - 36.5
     - 67.7
     - 183 / 181
     - 2.83
     - 1020
   * - ff_cold
     - 36.2
     - 47.5
     - 182 / 184
     - 2.95
     - 1154

The pin currents include the capacitive current of the devices' own
junctions. The pins diagnostic (``make diagnostics``, schematic, tt, commit
e963027) compares pin and drain currents over both steps. They differ by up
to 7.33 µA (Moutp) and 3.17 µA (Moutn) near the edges, and the lowest drain
current is 46.05 µA against 46.0 µA from the pins in the schematic's settle
run.

11. Supply rejection and noise
------------------------------

PSRR is taken in the follower with the same ripple on vdd and vddo. Noise is
the input-referred density of the follower from ``.noise`` in the model
bench. ngspice devices are silent in transient, so every noise figure is an
estimate from ``.noise``. The model bench checks at each corner that a lone
rppd gives its full thermal noise (ratio 1.000 at all five corners). The 1
kΩ source resistor is left out of the figure.

The figures below are from the sign-off run at commit a42bf5f, extracted.
The integrated noise covers 100 Hz to 10 MHz.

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
     - 29.6
     - 65.8
     - 183
     - 23.3
     - 15.6
     - 48.9
   * - ss_hot
     - 29.6
     - 63.4
     - 208
     - 27.1
     - 18.4
     - 58.5
   * - ss_cold
     - 31.7
     - 65.5
     - 179
     - 21.9
     - 13.8
     - 44.1
   * - ff_hot
     - 29.0
     - 54.1
     - 192
     - 26.1
     - 18.6
     - 57.9
   * - ff_cold
     - 30.7
     - 67.3
     - 168
     - 21.4
     - 14.2
     - 44.6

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

The fitted figures of the sign-off run at commit a42bf5f are listed below. A
negative zero lies in the left half-plane. The settling times are the later
edge of each step, and the agreement is the worse edge.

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
     - 62.5
     - 17.5
     - 180
     - −497
     - 19.1 / 18.5
     - 23.2 / 85.4
     - 24.4 / 78.0
     - 46.1 / 47.7
     - 3.6
     - −72.5
   * - ss_hot
     - 60.1
     - 17.2
     - 182
     - −740
     - 17.3 / 16.1
     - 17.4 / 85.9
     - 18.1 / 80.5
     - 61.3 / 63.7
     - 3.7
     - −60.2
   * - ss_cold
     - 63.3
     - 15.6
     - 19.5
     - −18.9
     - 17.7 / 17.5
     - 23.3 / 90.9
     - 25.7 / 83.8
     - 55.0 / 56.5
     - 2.6
     - −58.9
   * - ff_hot
     - 58.8
     - 25.6
     - 162
     - +117
     - 18.3 / 16.8
     - 22.6 / 71.2
     - 22.1 / 72.1
     - 36.2 / 36.5
     - 2.9
     - −61.7
   * - ff_cold
     - 63.2
     - 19.9
     - 186
     - +2100
     - 20.1 / 19.7
     - 28.5 / 80.6
     - 29.5 / 73.6
     - 34.9 / 36.2
     - 3.9
     - −79.3

The agreement holds within 3.9 % at every corner, against the
specification's 10 %. The model's phase margin less the transistors' runs
from −0.9° (ff_hot) to +7.4° (tt). At ss_cold the fit places p2 and the zero
close together near 19 MHz, where they nearly cancel. The THD stretch row is met
at tt, ss_hot, ff_hot and ff_cold and missed at ss_cold (−58.9 dB). The
figure there follows the curvature of the static transfer curve from the DC
sweep, and a polynomial fit in place of the spline gives the same value.

Outside CI, ``make agreement`` (``doc/agreement.rst``, commit 62b8160)
moves the area of Cc by ±10 % in the
schematic and layout of copies and reruns the model bench at tt and ff_cold.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - case
     - tt (%)
     - ff_cold (%)
   * - default Cc
     - 3.62
     - 3.95
   * - Cc + 10 %
     - 3.61
     - 3.20
   * - Cc − 10 %
     - 4.64
     - 17.95

The case with Cc 10 % smaller at ff_cold misses the 10 % agreement. There
the transistors settle in 29.5 ns and the model in 24.4 ns (13.33 % in
the record before the enable cell, commit b14b6b3). The loop's step
has a slow low-level tail that two poles and a zero do not reproduce, and
other fit weights and starting points did not close the gap. The
specification's row is taken on the design as drawn, where it is met at
every corner, and this case is kept as a listed miss.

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
     - pbias to vdd, so the input tail, I2 and the DA tail are off
   * - Mnc
     - bias
     - nMOS 1u/0.4u, gate at enb
     - nbias to vss with en low, where the ibias current then returns

The two series switches in R have half the resistance of their twin in
R', as R has half that of R', so V_AB = V_XQ − V_YQ holds with both in the
strings. The switches diagnostic (schematic, commit e963027) reads the
series pair at 0.504 to 0.517 of the twin over the five corners, against
R/R' of 0.496 at code 8, and the pair at 379 Ω to 1.32 kΩ, under 0.7 % of
R. The extracted capacitance on X rose by 2.7 fF and on Y by 3.4 fF against
the assembly without the safe state (``signoff extract
signoff/isebuf_open.toml`` at commits b9b6bf0 and e963027). Against the
sign-off run at commit c3b1f8f, the worst unity-gain frequency moved from
17.97 MHz to 17.95 MHz and the worst phase margin from 69.2° to 69.0°.

The power-down figures are listed below, extracted. The power-down rows are
from the sign-off run of CI at commit 40d427f and the others from the
sign-off run at commit a42bf5f, whose figures the later run repeats. The
supply current with en low is the highest over the output held at 0.05 V,
0.25 V and 0.35 V, 5 µs to 20 µs after en falls from normal operation, and
the output leakage is the pin current with the output forced to 0.05 V and
0.35 V. The bench then repeats both with en low from the start of the run,
and each row takes the higher of the two. The current in R is taken from
its drop at the nominal 200 kΩ. Wake-up is timed from en rising, 20 µs
after the supply, until the output stays within 0.1 % of its 0.25 V and
I(vddo) within 2 %, with the final state checked as in the start-up row.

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
     - 0.008
     - 0.059
     - 0.002
     - 0.425
     - 0.009
   * - output leakage, en low (µA), ≤ 1
     - 0.005
     - 0.030
     - 0.0003
     - 0.387
     - 0.004
   * - current in R, en low (nA)
     - 0.99
     - 6.7
     - 0.005
     - 89.9
     - 0.70
   * - wake-up (µs), ≤ 5
     - 3.49
     - 3.68
     - 4.29
     - 3.13
     - 3.18
   * - peak I(vddo) in the wake-up (µA)
     - 272
     - 138
     - 138
     - 571
     - 644
   * - I(vddo), bias absent (µA), ≤ 10
     - 0.0003
     - 0.0059
     - 0.0002
     - 0.054
     - 0.0002
   * - supply current, bias absent (µA)
     - 0.019
     - 0.065
     - 0.020
     - 0.353
     - 0.017
   * - start-up once the bias arrives (µs), ≤ 10
     - 3.14
     - 3.43
     - 3.83
     - 2.69
     - 2.75
   * - follower error, disabled buffer on the output (mV), ≤ 9
     - 0.30
     - 0.84
     - 1.72
     - 3.29
     - 0.21

With the bias missing the detector holds on low, so the buffer sits in the
same safe state as with en low while the supply is up. The start-up bench
ramps the supply over 1 µs and holds the bias source off for a further
20 µs, and I(vddo) is read from the end of the ramp until the bias ramps
in. The enable cell's own row puts the detector's release at 1.53 µA of
bias current at tt, 0.83 µA at ss_hot and 1.25 µA at ff_hot
(``signoff run signoff/isebuf_enable.toml``, commit e963027).

Several buffers can drive one sampling node of the telemetry ADC, with one
enabled at a time. The shared-output bench puts a disabled buffer, its
input at the other end of the range, on the output of an enabled follower,
and the follower error over 0.05 V to 0.35 V is the same as the single
buffer's within 0.01 mV.

14. Layout
----------

``isebuf_open`` is 147.9 µm by 205.9 µm (30,464 µm² as the sign-off reports
it) and is shown in ``doc/layout_isebuf_open.png``. Its script
``layout/isebuf_open.tcl`` places the seven drawn leaves and wires them with
straight wires and vias. The enable cell sits above the replica, and en,
enb, on and off run through the channel between the replica and the
battery, on to the top edge of the bias cell and to the battery's right
edge. Power runs as a vss grid on TopMetal1 and a vdd
strap on TopMetal2, and out, vddo and vsso are 2 µm or wider on Metal5. R,
R' and the two Ir source pairs are placed in common centroid in the battery
cell, and the input pair and its mirror are drawn ABBA with dummies. The
leaves are listed below with their own rows.

.. image:: layout_isebuf_open.png
   :width: 600px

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
     - 2607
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
     - 30464
     - replica loop phase margin at code 8

Each configuration passes DRC with the kit's KLayout deck, LVS and its rows
at tt and two extreme corners of its own. ``isebuf/rules.py`` measures two of the kit's
rules again on every drawn cell in CI. Every part of an N+ area outside a
well must lie within 20 µm of a substrate tie (LU.b, worst 10.7 µm in the
assembly). The space beside a wide line must be 0.22 µm on Metal1 (wider
than 0.3 µm) and 0.24 µm on Metal2 to Metal5 (wider than 0.39 µm) over a run
above 1 µm, 0.6 µm where width and run pass 10 µm, and 5 µm on TopMetal2
(wider than 5 µm, run above 50 µm). The assembly has no violation.

15. Verification
----------------

CI (``.ci/run``) installs the Python packages, builds every netlist and
layout from source, runs the tests and the rule script, and runs ``signoff
run`` on every configuration in ``signoff/``. On a clean clone of commit
40d427f with an empty HOME it took 497 s on this machine, with 164 tests
passed, no rule broken in the 8 drawn cells and SIGNOFF PASS from all 9
configurations. Four planted faults are applied to copies by the sign-off
and must each fail a row. The figures below are from that run.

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
     - model phase margin row (46.2° to 53.1° against 55°)
   * - x_clamp_wrong_polarity
     - the X clamp's gate on off in place of on, in the battery's
       schematic and layout
     - power-down supply row (6299 µA at ff_hot, over 1 µA at every corner)
   * - battery_link_missing
     - one series link of the R and R' array left out of the layout script
     - LVS of the battery cell
