..
   ----------------------------------------------------------------------------
   design_review.rst    findings against the isebuf plan and their cover
   ----------------------------------------------------------------------------

isebuf design review
====================

1. Findings
-----------

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and a second reading added case R1. Each finding
is a case that fails the plan as first written. The table gives its severity,
the fix taken into the design and the run that covers it. Runs named
"sign-off run" are ``signoff run signoff/isebuf.toml`` at commit c29cb24, on
the schematic at the four locked corners; the others are ``signoff sim`` runs
of the named bench on the same commit.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - cover and state
   * - S1
     - A voltage injection at node B reads the replica loop's margin high,
       because the forcing side is R' of several hundred kΩ.
     - serious
     - Both loop benches use double injection (Middlebrook's voltage and
       current injection combined).
     - Done. The replica bench prints both readings. Sign-off run, ff_cold:
       code 0 reads 70.8° by voltage alone and 67.4° combined, code 15 reads
       91.5° and 83.7°. The replica_step bench (a 2 % ibias step) rings in
       the same order: ngate overshoots 12.7 % at ff_cold code 0, 6.8 % at
       tt code 0 (71.4°) and under 0.1 % at code 15. The overshoot is larger
       than a two-pole loop with these margins gives (about 5 % at 67°),
       because the step enters through I1, I2 and the DA tail at once, so
       this check is only a ranking.
   * - S2
     - The trim estimate drifts over process because the battery and replica
       currents move, and a bias source from vdd is not subtracted.
     - serious
     - R = 100 kΩ, R' = 4R, ibias from the bench's own source, one constant
       (84.8 µA) subtracted.
     - Partly open. The iq bench prints the estimate error at every corner:
       0.0 µA at tt, −4.2 µA at ss, +4.9 µA at ff, against a ±3 µA budget.
       The trimmed current still lies in 95.2 µA to 100.7 µA. Choosing the
       code from I(vddo) in the same trim sweeps gives 8 at tt, 11 at ss and
       6 at ff, against the routine's 8, 13 and 4, so the estimate error
       costs two of the 2.3 µA steps at ss and ff.
   * - S3
     - The offset budget had no room for systematic offset, and 2.5 mV σ
       fails 30 samples often.
     - serious
     - σ ≤ 1.9 mV and mean ≤ 1 mV targets; matched mirror drains (a
       self-biased cascode mirror); converter cascode holding its V_DS near
       the sinks'.
     - Done for 30 samples. Sign-off run: mean −0.52 mV, σ 1.31 mV.
       The balance bench without mismatch prints, at tt, ss_hot, ss_cold and
       ff_cold: out − inp −0.75, −0.59, −0.85, −0.74 mV; mirror drains
       1.8, 2.8, 1.5, 1.5 mV apart (Y is 33 mV to 43 mV above the diode-side
       cascode drain, which the cascode shields); top less bottom Ir 55, 37,
       52, 43 nA. Outside CI, ``signoff sim`` of the offset bench with
       300 samples (seeds 1 to 300, so the 30 of CI among them) gives mean
       −0.69 mV, σ 1.20 mV and a mean ± 3σ span of −4.29 mV to 2.90 mV.
   * - S4
     - The unity-gain frequency spreads 1.75 times, so 22 MHz at tt leaves
       15 MHz at ss_hot.
     - serious
     - gm1/(2π·Cc) near 27 MHz at tt; ff_cold code 0 treated as the margin
       corner and ss_hot code 0 as the bandwidth corner.
     - Done on the schematic. Sign-off run, codes 0, 8, 15: ss_hot 19.1,
       19.5, 19.7 MHz with 82.3°, 84.0°, 85.2°; ff_cold 32.8, 34.7, 36.0 MHz
       with 72.5°, 77.3°, 80.6°. The extracted run is to come.
   * - S5
     - Passives at the opposite corner to the transistors cost about 8° of
       margin.
     - serious
     - Design for 62° or more at every locked corner and code; crossing
       runs outside CI.
     - To come with the corner work (pending row isebuf_crossings).
   * - S6
     - The model's settling agreement is fragile when the loop rings.
     - serious
     - 70° at code 8 at every corner; model poles fitted per corner.
     - To come with the model (pending rows). Code 8 margin is already
       77.3° or more at every locked corner.
   * - M1
     - Minimum-length trim switches are off at ss, −10 °C, 1.08 V.
     - minor
     - L = 0.4 µm; on-resistance under a tenth of its segment.
     - Done. Switches bench at ss_cold, code 0: 204 Ω on the 3.1 kΩ LSB,
       453 Ω to 454 Ω on the others (6.2 kΩ and up); at code 15 all are off
       (above 2 TΩ).
   * - M2
     - About 1 mA flows through the output pair until the battery is set.
     - minor
     - The startup bench prints the peak and the battery's 90 % time.
     - Done. Sign-off run: peak I(vddo) 762 µA (tt), 386 µA (ss_hot),
       302 µA (ss_cold), 1.47 mA (ff_cold); V(x) − V(y) reaches 90 % 0.77 µs
       to 1.88 µs after the ramp.
   * - M3
     - A push of 3·IQ leaves the other device at 7 µA.
     - minor
     - Push below 2.4·IQ; the settle bench prints both peaks.
     - Done. Sign-off run: peaks 157 µA to 225 µA (at most 2.25·IQ), lowest
       device current 30.3 µA (ss_cold).
   * - M4
     - Pin currents carry about 2 µA of capacitive current in a step.
     - minor
     - Compare pin and drain current once at tt.
     - Done with the pins bench (``signoff sim``). Over both steps the pin
       and drain currents differ by up to 7.3 µA (Moutp) and 4.3 µA (Moutn)
       at tt, near the edges. At the minimum they agree: 38.29 µA from the
       drain against 38.21 µA from the pin at tt, 30.33 µA against 30.26 µA
       at ss_cold. The datasheet is to state this.
   * - M5
     - The supply table left ibias out.
     - minor
     - ibias from the bench's own source, listed apart.
     - Done in every bench's fixture.
   * - M6
     - X follows Y above about 2 MHz, not a few hundred kHz.
     - minor
     - Cb ≥ 10·C_X as the budget.
     - Done on gate and wiring capacitance: Cb = 2.65 pF against 0.23 pF
       (output block bench). With the Miller part of Moutp's C_gd the ratio
       is 5.2; raising Cb to 5 pF gained 0.2° only.
   * - R1
     - The extracted rows can all pass on schematics, and no assembled
       layout or analog configuration is planned, so wiring between cells is
       never judged.
     - serious
     - An assembled isebuf layout with bforce and bsense as separate pins,
       joined outside, and an analog configuration applying the extracted
       rows and the replica row to it.
     - Not built yet. Listed in ``signoff/pending`` (isebuf_layout,
       isebuf_extracted).
