..
   ----------------------------------------------------------------------------
   design_review.rst    findings against the isebuf plan and their cover
   ----------------------------------------------------------------------------

isebuf design review
====================

1. Findings
-----------

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and a second reading added case R1. The first
cut was then reviewed by reading its netlists and benches and running single
benches, which added F1 to F4, N1 and N2. The assembled buffer was reviewed
in the same way (G1 to G5, N3), and the plan of the second iteration by
checking devices at their bias points (P1 to P5). Each finding is a case
that fails the plan or the design as written. The table gives its severity,
the fix taken into the design and the run that covers it. A row marked open
has no fix in the design yet, and its failing case is the review's run on
the assembled extraction at commit b9b6bf0.

The runs are named as follows.

* The sign-off run is ``signoff run signoff/isebuf.toml`` at commit c3b1f8f
  (SIGNOFF PASS). The whole amplifier is simulated from the extraction of
  the assembled layout ``isebuf_open`` at the five locked corners.
* The power-down run is the same command at commit a42bf5f (SIGNOFF PASS),
  after the enable cell and the safe state were added. Rows G4 and P1 cite
  it. Against the sign-off run, its worst replica margin fell by 0.7°
  (60.6° to 59.9°), its held current rose by 0.6 µA at ff_hot, its
  follower error by 0.05 mV and the model's phase margin fell by 0.4°,
  and the upper 3σ bound of the offset moved from +3.30 mV to +2.42 mV.
  Every other worst figure moved by less than 0.3 units of its row.
* The range-end run is the same command on the circuit of commit 3ca13f3,
  after the folded-cascode first stage was drawn. It ran before the
  pending list was written, so it ended SIGNOFF FAIL on exactly the two
  range-end rows that the list now holds, and every other row and all
  three planted faults passed.
* The leaf run is the earlier sign-off run at commit 5688259, in which each
  leaf was simulated from its own extraction with estimated wiring between
  the cells.
* Bench runs are ``signoff sim signoff/isebuf.toml BENCH`` at commit
  efe587f, on the circuit of the leaf run.
* Diagnostic runs are ``make diagnostics`` (``signoff sim`` of
  ``benches/diagnostics.toml`` with ``--schematic``) at commit efe587f.
* The crossing, input-level, mismatch and model agreement tables are
  ``doc/crossings.rst``, ``doc/levels.rst``, ``doc/mismatch.rst`` and
  ``doc/agreement.rst``, written by ``make crossings``, ``make levels``,
  ``make mismatch`` and ``make agreement``. The crossing table was taken on
  the circuit of the power-down run, and the other three on the assembled
  extraction before it.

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
     - Done. The replica bench prints both readings. Bench run at ff_cold:
       code 0 reads 64.2° by voltage alone and 60.4° combined, code 15
       reads 79.9° and 72.3°. The sign-off run's worst margin is 60.6°
       (ff_cold, code 0), and the analog configuration of isebuf_open
       breaks the loop at bforce and bsense of the drawn cell (61.7° at
       ff_cold, code 8). In the replica_step diagnostic (a 2 % ibias
       step) ngate overshoots 11.1 % at ff_cold, 5.0 % at tt and under
       1 % at ss, which ranks the corners in the same order. The step
       enters through I1, I2 and the DA tail at once, so this check is
       only a ranking.
   * - S2
     - The trim estimate drifts over process because the battery and replica
       currents move, and a bias source from vdd is not subtracted.
     - serious
     - R = 200 kΩ (two sinks) and R' about 4R, ibias from the bench's own
       source, cascoded bias mirrors, one constant (75.3 µA since the enable cell was added) subtracted.
     - Done. The iq bench prints the estimate error, and the stretch row
       trim_estimate_error holds it to ±3 µA at every corner. Sign-off
       run: 0.03 µA at tt, −1.68 µA at ss, +2.10 µA at ff. With 30
       mismatch samples at tt the error spans −2.25 µA to +2.62 µA. Bench run: the
       routine picks codes 8, 12 and 5 at tt, ss and ff, and the code
       chosen from I(vddo) in the same sweep is 8, 11 and 6, one step
       apart at ss and ff.
   * - S3
     - The offset budget had no room for systematic offset, and 2.5 mV σ
       fails 30 samples often.
     - serious
     - σ ≤ 1.9 mV and mean ≤ 1 mV targets; matched mirror drains (a
       self-biased cascode mirror); converter cascode holding its V_DS near
       the sinks'.
     - Done for 30 samples. Sign-off run (extracted): mean ± 3σ from
       −3.15 mV to 3.30 mV (mean 0.08 mV, σ 1.07 mV). On the schematic,
       as the specification takes it: −4.27 mV to 3.68 mV (``signoff sim
       ... offset --schematic --samples 30`` at commit c3b1f8f). The balance diagnostic without
       mismatch gives out − inp of −0.14, 0.09, −0.39, 1.49 and −0.12 mV at
       tt, ss_hot, ss_cold, ff_hot and ff_cold, mirror drains 3.7 mV to
       13.9 mV apart (Y sits 85 mV to 112 mV above the diode-side gate,
       which the cascode shields), and top less bottom Ir from −89 nA to
       14 nA. Bench run of offset with 300 samples (seeds 1 to 300): mean
       ± 3σ from −3.95 mV to 3.74 mV, σ 1.28 mV. The systematic offset at
       ff_hot (1.5 mV) exceeds the 1 mV target; the offset row is taken
       at tt.
   * - S4
     - The unity-gain frequency spreads 1.75 times, so 22 MHz at tt leaves
       15 MHz at ss_hot.
     - serious
     - gm1/(2π·Cc) near 25 MHz at tt; ff_cold code 0 treated as the margin
       corner and ss_hot code 0 as the bandwidth corner.
     - Done on the assembled extraction. Sign-off run over the 16 codes:
       ss_hot 17.97 MHz to 18.29 MHz with 79.5° or more, ff_cold
       28.38 MHz to 30.41 MHz with 69.9° or more, ff_hot 21.57 MHz to
       22.62 MHz with 69.2° or more.
   * - S5
     - Passives at the opposite corner to the transistors cost about 8° of
       margin.
     - serious
     - Design for 62° or more at every locked corner and code; crossing
       runs outside CI.
     - Done. The crossing table holds openloop, settle, iq, function,
       replica and startup, and every leaf's block bench, at ss_cold,
       ff_hot_low, ss_hot_high, ff_hot, ss_cold_bcs, ss_hot_bcs and
       ff_cold_wcs. Its state is given in section 2.
   * - S6
     - The model's settling agreement is fragile when the loop rings.
     - serious
     - 70° at code 8 at every corner; model poles fitted per corner.
     - Done. The model bench fits the model at every corner from the
       assembled extraction. Sign-off run: agreement 2.5 % to 3.8 %, code
       8 margin 72.3° or more. Outside CI (``make agreement``) Cc was moved
       by ±10 % in copies: 3.2 % to 4.6 % at tt and ff_cold, except Cc
       −10 % at ff_cold, which misses with 17.95 % (13.3 % before the
       enable cell), because the step's slow
       low-level tail is beyond two poles and a zero. It is kept as a
       listed miss in ``doc/agreement.rst``. The planted fault
       comp_zero_resistor_shorted moves the model's margin to 46.5° to
       53.2° and fails the row model_phase_margin at every corner.
   * - M1
     - Minimum-length trim switches are off at ss, −10 °C, 1.08 V.
     - minor
     - L = 0.4 µm; on-resistance under a tenth of its segment.
     - Done. Switches diagnostic at ss_cold, code 0: 229 Ω on the 3.1 kΩ
       LSB and 512 Ω to 513 Ω on the others (6.2 kΩ and up); at code 15
       all are off (above 1.8 TΩ).
   * - M2
     - About 1 mA flows through the output pair until the battery is set.
     - minor
     - The startup bench prints the peak and the battery's 90 % time.
     - Done. Bench run: peak I(vddo) 581 µA (tt), 287 µA (ss_hot),
       215 µA (ss_cold), 1.02 mA (ff_hot), 1.15 mA (ff_cold); V(x) − V(y)
       reaches 90 % 1.5 µs to 3.5 µs after the ramp.
   * - M3
     - A push of 3·IQ leaves the other device at 7 µA.
     - minor
     - Push below 2.4·IQ; the settle bench prints both peaks.
     - Done. Bench run: peaks 155 µA to 185 µA (at most 1.85·IQ), lowest
       device current 40.3 µA (ss_cold).
   * - M4
     - Pin currents carry about 2 µA of capacitive current in a step.
     - minor
     - Compare pin and drain current once at tt.
     - Done with the pins diagnostic. Over both steps the pin and drain
       currents differ by up to 7.3 µA (Moutp) and 3.2 µA (Moutn) at tt,
       near the edges. The lowest drain current is 45.9 µA at tt, against
       47.7 µA from the pins in the settle bench. The datasheet is to
       state this.
   * - M5
     - The supply table left ibias out.
     - minor
     - ibias from the bench's own source, listed apart.
     - Done in every bench's fixture.
   * - M6
     - X follows Y above about 2 MHz, not a few hundred kHz.
     - minor
     - Cb ≥ 10·C_X as the budget.
     - Done on the first cut: Cb = 2.65 pF against 0.23 pF of gate and
       wiring at X. Not measured again on the extracted cells.
   * - R1
     - The extracted rows can all pass on schematics, and no assembled
       layout or analog configuration is planned, so wiring between cells is
       never judged.
     - serious
     - An assembled isebuf layout with bforce and bsense as separate pins,
       joined outside, and an analog configuration applying the extracted
       rows and the replica row to it.
     - Done. ``layout/isebuf_open.tcl`` places the six drawn leaves with
       bforce and bsense as separate pins, and ``signoff/isebuf_open.toml``
       passes DRC, LVS and its replica margin row on it. Every locked row
       runs on its extraction in the sign-off run, and the estimated
       wiring is gone. The top-level wiring extracts at or below the old
       estimates (out about 8 fF against 20 fF, y 9 fF against 16 fF), so
       the worst figure of every frequency and time row moves by no more
       than 0.2 MHz, 0.2° or 0.2 ns from the leaf run. The offset samples
       moved more (−4.54 mV to 3.84 mV before, −3.15 mV to 3.30 mV now),
       which points to other mismatch draws for the renamed devices of the
       flat extraction rather than to the wiring. That was not checked
       further.
   * - F1
     - The open-loop gain is 49.7 dB at ff, 1.32 V, 105 °C, code 0, because
       Y at 0.24 V leaves the mirror and the Ir sinks in triode.
     - serious
     - Moutn as ten 2.8 µm fingers (Y near 0.29 V there), the battery at
       half current with 2u/8u sinks and 4u/8u sources, Rcas 7 kΩ. The
       locked corner ff_hot and the gain at every code cover it.
     - Done. Sign-off run: 57.30 dB at ff_hot, code 0, and at least
       59.95 dB at every other corner and code. The margin at ff_cold,
       code 0 is 69.9° and the unity-gain frequency at ss_hot, code 0 is
       17.97 MHz.
   * - F2
     - The held quiescent current reaches 115.2 µA at ss, 1.32 V, 105 °C,
       because M1 and M2 do not copy the output devices and the bias
       mirrors follow their V_DS.
     - serious
     - M1 and M2 as an eleventh finger of Moutp and Moutn; cascoded bias
       mirror and I1 sink; a 1/8 unit in R' to centre the trim.
     - Done. Sign-off run: 95.6 µA to 111.0 µA at the five corners. At tt
       with code 8 held, 98.9 µA at −10 °C and 105.5 µA at 105 °C
       (``--at temp``, commit c3b1f8f). The twelve cases below were run
       on the leaf run's circuit. The
       iq bench at tt, ss_hot and ff_hot, each at 1.08 V and 1.32 V and at
       −10 °C and 105 °C (``--at``, commit 5aee701), holds 95.6 µA to
       111.0 µA in all twelve cases, with the codes picked at 27 °C and
       1.2 V. The crossing table adds the passive crossings. Mismatch at tt
       (30 samples, assembled extraction with the enable cell): 94.1 µA to
       113.7 µA before trim and 97.7 µA to 102.6 µA after.
   * - F3
     - The start-up row passes with the replica loop dead.
     - serious
     - The startup bench compares the end state with V1 − V2 scaled by
       R/R' and with class-AB bounds on the output current, and reports a
       wrong state as a 1 ms start-up.
     - Done. The planted fault replica_inputs_swapped (the DA inputs
       swapped in the replica schematic and layout alike) fails the
       startup row at every corner in the sign-off run, with the replica
       cell rebuilt inside the assembly. ngate tied to
       vss, tried on a copy of the replica netlist, fails it too.
   * - F4
     - Gain and bandwidth fall at the low end of the input range.
     - minor
     - openloop takes the input level as a parameter; ``make levels``
       records 0.05 V, 0.25 V and 0.35 V at every locked corner.
     - Done. The input-level table gives 32.0 dB and 11.8 MHz at tt with
       0.05 V in, and 17.4 dB and 6.5 MHz at ss_hot, where the higher Y of
       F1 leaves the pair little V_SD. No locked row is taken there; the
       follower error over the range is 3.3 mV at worst.
   * - N1
     - ``make run`` and a failed netlist hide failure.
     - minor
     - ``make run`` keeps signoff's status; the netlist rule removes its
       output on any failure, shows xschem's log and refuses a netlist
       without devices.
     - Done. A garbled schematic on a copy stops make with "no devices"
       and leaves no netlist.
   * - N2
     - Benches accept a trim code outside 0 to 15.
     - minor
     - ``benches/trimcode.spice``, included by the fixture and the startup
       bench, stops ngspice on a code outside 0 to 15.
     - Done. settle at code 17 is reported as not measured, with the
       error naming trim_code_outside_0_to_15.
   * - G1
     - Steps into the bottom of the input range settle in up to 629 ns at
       ss_hot, code 8 (0.35 V to 0.05 V in 377 ns, 10 mV at 0.05 V in
       421 ns), where the loop gain is 17.4 dB and the unity-gain
       frequency 6.4 MHz, because Moutn is in triode and the pair leaves
       saturation.
     - serious
     - The first stage is a folded cascode: the pair folds into sinks
       near 0.17 V, so it keeps its V_SD at 0.05 V, and NMOS cascodes with
       a cascoded pMOS load give Y a few hundred kΩ even with Moutn in
       triode. Moutn runs on 2.0 µm fingers to keep Y above the fold
       floor at ff_hot.
     - Done for the settling. The bench ``settle_ends`` steps 0.35 V to
       0.05 V, 0.05 V to 0.35 V and 10 mV at each end, each to 0.1 % of
       its own step (row settling_range_ends, at most 150 ns), and the
       openloop bench takes the gain, crossing and margin at 0.05 V and
       0.35 V (rows dc_gain_range_ends, unity_gain_frequency_range_ends,
       phase_margin_range_ends). Range-end run: worst settling 109.9 ns
       (ss_hot) and margin 71.0°, met. The DC gain at 0.05 V (38.2 dB at
       ff_hot) and the crossing there (7.7 MHz at ss_hot) stay in the
       pending list with their attempts (notes, sections 22 and 23).
   * - G2
     - The held quiescent current with 30 fixed-seed mismatch samples at
       ff_hot runs from 103.0 µA to 115.8 µA (σ 2.98 µA, mean + 3σ about
       118 µA), and one sample is trimmed to code 0.
     - serious
     - Not taken yet. The planned fix holds the converter drain at B,
       runs the Ir sources and the pgate diode at one V_SD and budgets
       the untrimmed σ at 3 µA.
     - Open. Failing case from the review runs at commit b9b6bf0. No row
       is taken on the held current with mismatch yet.
   * - G3
     - The trim steps alternate at ff_hot (+4.0 µA to +4.8 µA at odd
       codes, +0.35 µA to +1.8 µA at even codes, 0.88 LSB from the mean
       step), and the trim segments lie outside the common-centroid
       array.
     - serious
     - Not taken yet (see P5).
     - Open. Failing case from the review runs at commit b9b6bf0.
   * - G4
     - With the bias current absent and the supply up, the output pair
       draws 0.63 mA at tt and 1.26 mA at ff_cold, with X and Y floating
       to a state in which both output devices conduct.
     - minor
     - A bias-present detector in the new enable cell drives the safe
       state when the bias is missing, exactly as with en low: X to vdd,
       Y, ngate and the Ir sinks off, pgate and pbias to vdd.
     - Done. The start-up bench holds the bias off for 20 µs after the
       supply ramp (row bias_absent_current, I(vddo) at most 10 µA) and
       then checks the intended final state (row bias_late_startup, at
       most 10 µs). Sign-off run at commit a42bf5f: I(vddo) at most
       0.054 µA (ff_hot) while the bias is missing, start-up 3.83 µs at
       worst (ss_cold) once it arrives. The enable cell's own row puts the
       detector's release between 0.83 µA and 1.53 µA of bias current.
   * - G5
     - At ss_cold, 1.08 V the DA tail (124 mV of V_SD against 163 mV) and
       the converter cascode (68 mV against 150 mV) are out of
       saturation, and at ff_hot, 1.32 V the bias mirror and the input
       mirror are out by 16 mV to 73 mV.
     - minor
     - The input mirror is gone with the folded cascode. The DA tail, the
       converter cascode and the bias mirror are not resized yet, because
       they belong to the copy chain and the bias of the replica loop.
     - Open in part. ``make headroom`` writes ``doc/headroom.rst``, which
       reads V_DS − V_DSsat of every MOS device at ss_cold, 1.08 V and
       ff_hot, 1.32 V with the input at 0.05 V, 0.25 V and 0.35 V, and
       names every analog device out of saturation. On the circuit of
       commit 3ca13f3 these are MCAS (−88.6 mV) and MDT (−60.1 mV) at
       ss_cold, and Mcb1 (−73.3 mV), Mb1 (−26.4 mV) and the diode-side
       load cascode Mq1 (−33.7 mV) at ff_hot. Mq1 needs about 50 mV less
       drop in Rp, which Mp1 can give (+72.8 mV there). Moutn at 0.05 V is
       out by design, and the bias detector MDET works as a comparator.
   * - N3
     - ``make run`` prints a missed stretch row like a binding one and
       ends without a verdict line, the README has no set-up steps or
       run times, ``make layout`` hides a missing Magic in a log, and
       parts of the datasheet and its plots disagree with their runs.
     - minor
     - ``make run`` now prints a stretch row as such and ends with one
       verdict line, and keeps signoff's status for a missed binding row.
       The README gives the set-up steps and run times, ``make layout``
       names a missing or failing Magic on the terminal, the iq and model
       benches run by hand say that they run under ``signoff sim``, the
       model-margin sentence of the datasheet matches its table, and each
       plot names its generator and the commit of its run, with both edges
       of the step drawn.
     - Done in part. ``tests/test_runlog.py``, ``tests/test_benches.py``
       and ``tests/test_plots.py`` cover the verdict line, the by-hand
       message and the plots. The pins diagnostic in the datasheet is
       still the one from before the assembly.
   * - P1
     - In the safe state with X at vdd and Y at vss, R (200 kΩ) would
       carry 6.0 µA at tt and 7.4 µA at 1.32 V with bcs resistors,
       against 1 µA for the whole buffer.
     - serious
     - Two series switches (2u/0.4u each) join R to Y and open in the
       safe state. An always-on twin of one unit sits in R' at B, so
       R'/R holds with both in the string.
     - Done. The power-down bench prints the current in R from its drop
       at the nominal 200 kΩ: 0.99 nA at tt and 89.9 nA at ff_hot, where
       the open switches leak, and the supply current with en low is
       0.42 µA at worst (ff_hot, sign-off run at commit a42bf5f). The
       switches diagnostic (schematic, commit e963027) reads the series
       pair at 0.504 to 0.517 of the twin's resistance, against R/R' of
       0.496 at code 8, and 379 Ω to 1.32 kΩ, under 0.7 % of R.
   * - P2
     - A2 of the output stage is about 1.0 to 1.4 with Moutn in triode
       at 0.05 V, so Miller compensation from Y would halve the crossing
       there.
     - serious
     - Cascode compensation was built (Cc and Rz returned to the source of
       the Y-side cascode) and held 16.8 MHz at 0.05 V, ss_hot on the
       schematic, but Cc loads the fold node and leaves a mode near
       85 MHz with 4 dB to 8 dB of gain margin, so the model's settling
       came out 14 % to 72 % fast (notes, section 18). Cc and Rz stay a
       Miller pair from Y.
     - Open. Range-end run: 7.7 MHz at 0.05 V, ss_hot, against 15 MHz,
       in the pending list. The model's settling agrees within 10 % at
       every corner.
   * - P3
     - The drift of the held current at ff_hot comes mainly from the
       battery copy chain: V_AB/(V1 − B) falls from 0.993 to 0.977 and the
       DA offset grows from 1.45 mV to 3.49 mV.
     - serious
     - Not taken yet.
     - Open.
   * - P4
     - A ±4σ trim span with four bits does not fit the ±6 µA budget with
       the untrimmed σ of 5.95 µA.
     - serious
     - Not taken yet. The planned fix budgets the untrimmed σ at 3 µA
       first.
     - Open.
   * - P5
     - The trim steps alternate because an on 16u/0.4u switch draws
       8.4 nA of gate current at ff_hot from node B, against an Ir' LSB
       of 14.7 nA.
     - minor
     - Not taken yet. The planned fix gives each switch a dummy driven in
       antiphase, or raises Ir'.
     - Open.

2. Crossings
------------

The crossing table (``make crossings``, ``doc/crossings.rst``, run on the
circuit of the sign-off run at commit a42bf5f and written at commit a7cbb27,
which changed documents alone) runs each bench below at ss_cold, ff_hot_low
(ff, 1.08 V, 105 °C), ss_hot_high (ss, 1.32 V, 105 °C), ff_hot, ss_cold_bcs,
ss_hot_bcs and ff_cold_wcs. Every binding row, every project row and every
leaf's own row is met there, the power-down rows and the enable cell's
detector among them. The worst figures over those corners are given below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - row
     - limit
     - worst
     - corner
   * - open-loop DC gain, codes 0 and 15
     - ≥ 55 dB
     - 57.37 dB
     - ff_hot, code 0
   * - unity-gain frequency, codes 0 and 15
     - ≥ 15 MHz
     - 18.20 MHz
     - ss_hot_high, code 0
   * - phase margin, codes 0 and 15
     - ≥ 55°
     - 68.93°
     - ff_hot_low, code 0
   * - settling
     - ≤ 150 ns
     - 63.8 ns
     - ss_hot_high
   * - lowest output-device current
     - ≥ 10 µA
     - 40.1 µA
     - ss_cold_bcs
   * - held quiescent current
     - 85 µA to 115 µA
     - 95.1 µA to 111.65 µA
     - ss_cold_bcs, ff_hot
   * - follower error
     - ≤ 9 mV
     - 3.42 mV
     - ff_hot_low
   * - replica loop margin, codes 0 and 15
     - ≥ 55°
     - 64.8°
     - ff_cold_wcs, code 0
   * - start-up
     - ≤ 10 µs
     - 4.56 µs
     - ss_cold
   * - supply current with en low
     - ≤ 1 µA
     - 0.42 µA
     - ff_hot
   * - output leakage with en low
     - ≤ 1 µA
     - 0.39 µA
     - ff_hot_low
   * - wake-up
     - ≤ 5 µs
     - 4.29 µs
     - ss_cold
   * - I(vddo) with the bias absent
     - ≤ 10 µA
     - 0.055 µA
     - ff_hot_low
   * - start-up once the late bias arrives
     - ≤ 10 µs
     - 3.83 µs
     - ss_cold
   * - follower error, disabled buffer on the output
     - ≤ 9 mV
     - 3.40 mV
     - ff_hot_low
   * - enable cell, detector release
     - 0.5 µA to 6 µA
     - 0.83 µA
     - ss_hot_bcs

The held current at ss with 1.32 V and 105 °C is 110.90 µA. The untrimmed
current at code 8 (a stretch row) reaches 118.3 µA at ff_hot, the only row
missed in the table.

3. Open points
--------------

The points below were found while drawing and assembling the cells. The
first two are mended, and the others are not.

* The input cell's own row (first-stage gain) moved by only 0.4 dB to
  0.8 dB with one tail unit left out, and the bias cell's row (pbias copy)
  stayed inside its limits with Rb shorted. Each cell now has a second row,
  the tail current (36 µA to 44 µA) and the drop across Rb (140 mV to
  260 mV). On copies of the schematic netlists at the cells' three corners
  the missing tail unit gives 29.8 µA to 30.4 µA and the shorted Rb 0 mV,
  so both rows miss, while the intact cells give 39.6 µA to 40.4 µA and
  178 mV to 217 mV.
* The leaf .mag files that Magic saves come back on a 10 nm grid, so the
  battery's 0.13 µm trim inverters extracted at 0.12 µm when the assembly
  read them with getcell. ``layout/isebuf_open.tcl`` reads each leaf's
  finished GDS instead.
* The battery cell leaves about 1,500 µm² unused above the trim inverters,
  an estimate from its floor plan. The trim inverters' nMOS have no guard
  ring, because the kit generator's gate pad at 0.5 µm/0.13 µm fails M2.b
  beside the drain strip. The switch rings tie the substrate within about
  13 µm of them.
* The battery's block bench copies the output devices' sizes for its load,
  so it must follow any change to the output cell.
* Extraction puts 17.6 fF on bforce and 25 fF to 30 fF on ngate and pgate
  inside the leaves, against estimates of 2 fF to 8 fF. The replica margin
  at ff_cold, code 0 is 60.6° in the sign-off run and 59.9° in the
  power-down run, the lowest margin of the design.
* The model's agreement misses with Cc 10 % smaller at ff_cold (17.95 %,
  ``doc/agreement.rst``), outside the locked corners and the drawn Cc.
* Three stretch rows are missed in the power-down run and gate nothing:
  the untrimmed current at code 8 (118.3 µA at ff_hot), PSRR at 1 MHz
  (29.0 dB at ff_hot, below 30 dB at tt and ss_hot too) and the model's
  THD (−58.9 dB at ss_cold).
