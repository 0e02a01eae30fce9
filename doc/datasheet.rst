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

The amplifier is made of six leaf cells, each an xschem schematic in
``cells/`` and a Magic script in ``layout/``, listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - cell
     - contents
     - ports
   * - isebuf_bias
     - self-biased cascode NMOS mirror for the 10 µA bench current, pMOS
       diode for pbias
     - vdd vss ibias nbias pbias
   * - isebuf_input
     - pMOS pair, four-unit pMOS tail (40 µA), cascoded NMOS mirror
     - vdd vss inp inn y pbias
   * - isebuf_replica
     - I1 sink, I2 source, differential amplifier with its compensation,
       converter
     - vdd vss nbias pbias ncas v1 v2 bsense ngate pgate
   * - isebuf_battery
     - R and R' with four trim segments, switches and inverters, Ir and
       Ir' sources and sinks
     - vdd vss x y v1 bforce ngate pgate trim0..trim3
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
commit c3b1f8f, which simulates the extraction of the whole drawn cell
``isebuf_open`` (SIGNOFF PASS). The schematic figures come from ``signoff
sim signoff/isebuf.toml BENCH --schematic`` at the same commit (the offset
with 30 samples at tt). Note that this schematic holds no wiring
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
     - 57.3 / 57.3
     - 62.5 / 62.5
   * - unity-gain frequency (MHz)
     - ≥ 15
     - 24.4 / 23.9
     - 18.3 / 18.0
     - 26.1 / 25.5
     - 22.1 / 21.6
     - 29.1 / 28.4
   * - phase margin (°)
     - ≥ 55
     - 78.8 / 75.9
     - 82.3 / 79.5
     - 86.4 / 83.2
     - 71.8 / 69.2
     - 72.7 / 69.9
   * - held quiescent current (µA)
     - 85 to 115
     - 100.6 / 100.6
     - 101.2 / 101.2
     - 95.6 / 95.6
     - 111.0 / 111.0
     - 97.6 / 97.6
   * - 0.1 % settling (ns)
     - ≤ 150
     - 49.3 / 47.8
     - 66.5 / 64.2
     - 57.8 / 56.6
     - 41.0 / 36.6
     - 37.9 / 36.4
   * - offset, mean ± 3σ of 30 samples (mV)
     - within ±9
     - −4.27 to +3.68 / −3.15 to +3.30
     - –
     - –
     - –
     - –
   * - lowest output-device current (µA)
     - ≥ 10
     - 45.9 / 47.7
     - 52.7 / 53.9
     - 38.4 / 40.4
     - 65.9 / 67.0
     - 45.5 / 47.5
   * - follower error, 0.05 V to 0.35 V (mV)
     - ≤ 9
     - 0.29 / 0.29
     - 0.86 / 0.86
     - 1.71 / 1.71
     - 3.25 / 3.25
     - 0.20 / 0.20
   * - replica loop phase margin (°)
     - ≥ 55
     - 69.4 / 66.1
     - 77.5 / 74.4
     - 76.4 / 73.2
     - 69.5 / 66.4
     - 63.9 / 60.6
   * - start-up (µs)
     - ≤ 10
     - 3.47 / 3.51
     - 4.02 / 4.07
     - 4.46 / 4.55
     - 2.79 / 2.82
     - 2.92 / 2.95
   * - model settling agreement (%)
     - ≤ 10
     - 2.9 / 3.6
     - 3.6 / 3.6
     - 1.5 / 2.5
     - 1.5 / 2.7
     - 2.9 / 3.8
   * - model phase margin, own row (°)
     - ≥ 55
     - 88.7 / 85.7
     - 89.2 / 86.2
     - 92.3 / 91.0
     - 77.0 / 71.6
     - 84.6 / 81.0
   * - total supply current, highest code (µA)
     - ≤ 400 at tt
     - 188.7 / 188.7
     - 176.5 / –
     - 168.6 / –
     - 221.0 / –
     - 209.1 / –
   * - current at code 8, stretch (µA)
     - 85 to 115
     - 100.6 / 100.6
     - 97.5 / 97.5
     - 93.0 / 93.0
     - 117.6 / 117.6
     - 106.5 / 106.5
   * - PSRR at 1 MHz, stretch (dB)
     - ≥ 30
     - 29.9 / 29.7
     - 29.5 / 29.6
     - 31.6 / 31.7
     - 29.3 / 29.1
     - 31.0 / 30.7
   * - THD of the model, stretch (dB)
     - ≤ −60
     - −72.6 / −72.5
     - −60.3 / −60.2
     - −59.0 / −59.0
     - −62.0 / −61.9
     - −79.4 / −79.4

The extracted wiring lowers the unity-gain frequency by up to 0.7 MHz and
the loop and replica margins by up to 3.2° and 3.3°, while the extracted
step settles 1.2 ns to 4.4 ns sooner than the schematic's. The stretch rows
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
27 °C, 1.2 V and code 8. The routine refuses a curve that does not rise with
the code. The 10 µA of ibias comes from the tester's own source and is not
part of the supply current.

The held current at each corner, with the code that the routine picked at 27
°C and 1.2 V on that process, is given below (sign-off run at commit
c3b1f8f, extracted). The estimate error is the routine's estimate less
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
     - +0.03
     - 100.6
     - 100.6
   * - ss_hot
     - 12
     - −1.68
     - 101.2
     - 97.5
   * - ss_cold
     - 12
     - −1.68
     - 95.6
     - 93.0
   * - ff_hot
     - 5
     - +2.10
     - 111.0
     - 117.6
   * - ff_cold
     - 5
     - +2.10
     - 97.6
     - 106.5

The current against code at each corner is shown in
``doc/quiescent_current_trim_codes.png`` (same run). The code steps at the
corners run from 0.35 µA to 4.8 µA. The routine picks the code at 27 °C and
1.2 V, so the current held at a hot or cold corner moves away from 100 µA
with temperature and supply, by up to 11 µA at ff_hot.

.. image:: quiescent_current_trim_codes.png
   :width: 600px

At tt with code 8 held, the current is 98.9 µA at −10 °C, 100.6 µA at 27 °C
and 105.5 µA at 105 °C (``signoff sim signoff/isebuf.toml iq --corner tt
--at temp=-10,105`` at commit c3b1f8f, extracted).

7. Spread before and after trim
-------------------------------

The iq bench was run with 30 fixed-seed mismatch samples at tt (``make
mismatch``, ``doc/mismatch.rst``, extracted assembly, commit b14b6b3). Each
sample is trimmed by the production routine at 27 °C and 1.2 V. The spread
before and after trim is given below.

.. list-table::
   :header-rows: 1
   :widths: 40 40 20

   * - figure
     - range over 30 samples
     - σ
   * - current at code 8, before trim
     - 92.2 µA to 114.9 µA
     - 5.95 µA
   * - held current after trim
     - 97.6 µA to 102.6 µA
     - 1.31 µA
   * - chosen code
     - 0 to 12
     - 3.37
   * - estimate error
     - −2.25 µA to +2.62 µA
     - 1.19 µA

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
     - −0.30
     - 1.32
     - −4.27 to +3.68
     - −2.13 to +3.65
   * - extracted assembly
     - +0.08
     - 1.07
     - −3.15 to +3.30
     - −2.61 to +2.40

The schematic run is ``signoff sim signoff/isebuf.toml offset --schematic
--samples 30`` and the extracted run is the sign-off run, both at commit
c3b1f8f. The limit is ±9 mV at 3σ.

The histogram of the extracted samples is ``doc/offset_histogram.png``.

.. image:: offset_histogram.png
   :width: 600px

9. Loop gain against input level
--------------------------------

The follower's loop gain is taken by double injection between out and inn,
at code 8, with the input at the two ends and the middle of its range
(``make levels``, ``doc/levels.rst``, on the extracted assembly at commit
9241324). No row is taken at 0.05 V. There Moutn's V_DS equals the output
and falls below its saturation voltage, so the gain drops, and the follower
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
     - 84.6
   * - tt
     - 0.25
     - 62.5
     - 24.4
     - 78.3
   * - tt
     - 0.35
     - 64.5
     - 24.8
     - 78.5
   * - ss_hot
     - 0.05
     - 17.4
     - 6.4
     - 93.6
   * - ss_hot
     - 0.25
     - 60.1
     - 18.2
     - 80.7
   * - ss_hot
     - 0.35
     - 62.3
     - 18.4
     - 80.9
   * - ss_cold
     - 0.05
     - 32.0
     - 10.8
     - 88.6
   * - ss_cold
     - 0.25
     - 63.3
     - 25.7
     - 84.1
   * - ss_cold
     - 0.35
     - 65.6
     - 26.1
     - 84.3
   * - ff_hot
     - 0.05
     - 23.9
     - 9.8
     - 84.2
   * - ff_hot
     - 0.25
     - 58.8
     - 22.2
     - 72.3
   * - ff_hot
     - 0.35
     - 60.5
     - 22.5
     - 72.4
   * - ff_cold
     - 0.05
     - 36.0
     - 15.5
     - 81.4
   * - ff_cold
     - 0.25
     - 63.2
     - 29.6
     - 74.0
   * - ff_cold
     - 0.35
     - 65.1
     - 30.1
     - 74.1

The loop gain and phase at codes 0 and 15 over the five corners are shown in
``doc/loop_gain_codes_0_15.png`` (sign-off run at commit c3b1f8f).

.. image:: loop_gain_codes_0_15.png
   :width: 600px

10. Settling and start-up
-------------------------

The follower steps from 0.15 V to 0.35 V and back through 1 kΩ with 1 ns
edges. The settling time is the later of the two edges to 0.1 % of the step
(``doc/follower_step_settling.png``). The peak and lowest currents of the
output devices over both edges are read at the vddo and vsso pins. The
start-up bench ramps the supply over 1 µs with the bias source switched on
with it. Start-up ends when the output and I(vddo) have settled and V(x) −
V(y) has reached the value that V1 − V2 and the trimmed R'/R set. All
figures are from the sign-off run at commit c3b1f8f, extracted.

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
     - 47.8
     - 47.7
     - 170 / 171
     - 3.51
     - 581
   * - ss_hot
     - 64.2
     - 53.9
     - 155 / 154
     - 4.07
     - 287
   * - ss_cold
     - 56.6
     - 40.4
     - 164 / 171
     - 4.55
     - 215
   * - ff_hot
     - 36.6
     - 67.0
     - 183 / 181
     - 2.82
     - 1018
   * - ff_cold
     - 36.4
     - 47.5
     - 183 / 185
     - 2.95
     - 1152

The pin currents include the capacitive current of the devices' own
junctions. The pins diagnostic (``make diagnostics``, schematic, tt, commit
efe587f, before the assembly) compares pin and drain currents over both
steps. They differ by up to 7.3 µA (Moutp) and 3.2 µA (Moutn) near the
edges, and the lowest drain current is 45.9 µA against 47.7 µA from the
pins.

11. Supply rejection and noise
------------------------------

PSRR is taken in the follower with the same ripple on vdd and vddo. Noise is
the input-referred density of the follower from ``.noise`` in the model
bench. ngspice devices are silent in transient, so every noise figure is an
estimate from ``.noise``. The model bench checks at each corner that a lone
rppd gives its full thermal noise (ratio 1.000 at all five corners). The 1
kΩ source resistor is left out of the figure.

The figures below are from the sign-off run at commit c3b1f8f, extracted.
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
     - 29.7
     - 65.7
     - 183
     - 23.3
     - 15.5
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
     - 65.4
     - 179
     - 21.9
     - 13.8
     - 44.1
   * - ff_hot
     - 29.1
     - 53.7
     - 192
     - 26.1
     - 18.6
     - 57.8
   * - ff_cold
     - 30.7
     - 67.1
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

The fitted figures of the sign-off run at commit c3b1f8f are listed below. A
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
     - 17.6
     - 178
     - −440
     - 19.1 / 18.5
     - 23.2 / 85.7
     - 24.4 / 78.3
     - 46.2 / 47.8
     - 3.6
     - −72.5
   * - ss_hot
     - 60.1
     - 17.3
     - 181
     - −619
     - 17.3 / 16.1
     - 17.4 / 86.2
     - 18.2 / 80.7
     - 61.5 / 63.8
     - 3.6
     - −60.2
   * - ss_cold
     - 63.3
     - 15.6
     - 20.1
     - −19.4
     - 17.7 / 17.4
     - 23.4 / 91.0
     - 25.7 / 84.1
     - 55.2 / 56.6
     - 2.5
     - −59.0
   * - ff_hot
     - 58.8
     - 25.7
     - 160
     - +123
     - 18.4 / 16.8
     - 22.6 / 71.6
     - 22.2 / 72.3
     - 36.4 / 36.7
     - 2.7
     - −61.9
   * - ff_cold
     - 63.2
     - 19.9
     - 183
     - +7870
     - 20.1 / 19.8
     - 28.5 / 81.0
     - 29.6 / 74.0
     - 35.1 / 36.4
     - 3.8
     - −79.4

The agreement holds within 3.9 % at every corner, against the
specification's 10 %. The model's phase margin reads 1° to 7° above the
transistors' loop, and at ss_cold the fit places p2 and the zero close
together near 20 MHz, where they nearly cancel. The THD stretch row is met
at tt, ss_hot, ff_hot and ff_cold and missed at ss_cold (−59.0 dB). The
figure there follows the curvature of the static transfer curve from the DC
sweep, and a polynomial fit in place of the spline gives the same value.

Outside CI, ``make agreement`` (``doc/agreement.rst``, commit b14b6b3 with
the mismatch record not yet committed) moves the area of Cc by ±10 % in the
schematic and layout of copies and reruns the model bench at tt and ff_cold.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - case
     - tt (%)
     - ff_cold (%)
   * - default Cc
     - 3.56
     - 3.84
   * - Cc + 10 %
     - 3.55
     - 3.15
   * - Cc − 10 %
     - 4.52
     - 13.33

The case with Cc 10 % smaller at ff_cold misses the 10 % agreement. There
the transistors settle in 29.7 ns and the model in 25.9 ns. The loop's step
has a slow low-level tail that two poles and a zero do not reproduce, and
other fit weights and starting points did not close the gap. The
specification's row is taken on the design as drawn, where it is met at
every corner, and this case is kept as a listed miss.

13. Layout
----------

``isebuf_open`` is 147.6 µm by 205.9 µm (30,392 µm² as the sign-off reports
it) and is shown in ``doc/layout_isebuf_open.png``. Its script
``layout/isebuf_open.tcl`` places the six drawn leaves and wires them with
straight wires and vias. Power runs as a vss grid on TopMetal1 and a vdd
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
     - 30392
     - replica loop phase margin at code 8

Each configuration passes DRC with the kit's KLayout deck, LVS and its rows
at tt and two extreme corners of its own. ``isebuf/rules.py`` measures two of the kit's
rules again on every drawn cell in CI. Every part of an N+ area outside a
well must lie within 20 µm of a substrate tie (LU.b, worst 10.7 µm in the
assembly). The space beside a wide line must be 0.22 µm on Metal1 (wider
than 0.3 µm) and 0.24 µm on Metal2 to Metal5 (wider than 0.39 µm) over a run
above 1 µm, 0.6 µm where width and run pass 10 µm, and 5 µm on TopMetal2
(wider than 5 µm, run above 50 µm). The assembly has no violation.

14. Verification
----------------

CI (``.ci/run``) installs the Python packages, builds every netlist and
layout from source, runs the tests and the rule script, and runs ``signoff
run`` on every configuration in ``signoff/``. On a clean clone of commit 7c30bce
with an empty HOME it took 275 s on this machine, with 164 tests passed, no
rule broken in the 7 drawn cells and SIGNOFF PASS from all 8 configurations.
Three planted faults are applied to copies by the sign-off and must each
fail a row.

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
     - model phase margin row (46.5° to 53.2° against 55°)
   * - battery_link_missing
     - one series link of the R and R' array left out of the layout script
     - LVS of the battery cell
