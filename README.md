# isebuf

isebuf is a class-AB unity-gain buffer with a rail-to-rail output for the
on-die voltage and temperature telemetry of an accelerator chip on IHP
SG13G2. It drives the sampling capacitor of the telemetry ADC (5 pF in
parallel with 10 kΩ returned to 0.25 V) from the 1.2 V core supply, with
sg13_lv devices only. The output stage is the resistor-battery class-AB stage
of Carvajal, Torralba, Ramírez-Angulo, Tombs and Muñoz ("Low voltage class-AB
output stages for CMOS op-amps", ESSCIRC 2002, section 3), whose quiescent
current is set by a replica loop and trimmed by four static bits. A static
enable pin turns every branch off and leaves the output high-impedance, so
several buffers can share one sampling node, and the same safe state holds
while the bias current is missing. Each disabled buffer on the node adds its
output capacitance to the load, and with three of them the unity-gain
frequency falls below 15 MHz at ss_hot (datasheet, section 13).

## 1. Block diagram

The first stage is a folded cascode. A pMOS pair (80u/1u) with a 40 µA tail
folds into two 40 µA NMOS sinks near 0.17 V, so the pair keeps its V_SD at
0.05 V input, and NMOS cascodes with a wide-swing cascoded pMOS load drive
node Y, the gate of Moutn. The sinks copy a local diode Mfd fed by one 10 µA
tail unit through Rv, whose drop sets the NMOS cascode gate ncas, and Rp with
the diode Mpd sets the pMOS cascode gate pcas. The stage draws about 100 µA,
and Cc with Rz stays a Miller pair from Y to the output.

The floating battery holds X, the gate of Moutp, at Y + V_AB. Its resistor R
carries Ir from a pMOS source to an NMOS sink, and Cb across R ties X to Y at
high frequency. The replica loop sets Ir so that V_AB equals V_XQ − V_YQ of two
replica diodes, M1 and M2, each an eleventh finger beside the ten of Moutp and
Moutn, which gives the output pair 100 µA. The 10 µA bias current is copied by
cascoded NMOS mirrors, whose cascode gates also hold the I1 sink.

The enable cell makes on = en and bias present, where a 1/5 copy of the bias
current must overcome a 0.3 µA pull-up. With on low, small clamps hold X,
pgate, pbias and pcas at vdd and Y and ngate at vss, nbias is held at vss
while en is low, and two series switches open R from Y, so no branch carries
current. An always-on twin of the series switch sits in R' at node B, so R'/R
is the same with both switches in the strings.

```
   vdd                          vdd                    vddo
    |                            |                      |
  tail (pbias)              Ir source (pgate)         Moutp
    |                            |                      |
 inp -| pMOS pair |- inn         X -------- gate -------+
    |                            |  R || Cb             +--- out --- 5 pF || 10 kohm to 0.25 V
 folded cascode ---------------- Y -------- gate -------+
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
```

## 2. Results

The figures below are from `signoff run signoff/isebuf.toml` on the circuit
of commit 3ca13f3, the range-end run, which simulates the extraction of the
assembled cell `isebuf_open` at the five locked corners. Every binding row of
the specification is met there. Two project rows are missed, the DC gain and
the unity-gain frequency with the input at 0.05 V, and both are listed in
`signoff/pending`, which CI prints. The run ended SIGNOFF FAIL on these two
rows alone, because it ran before that list was written. At 0.05 V Moutn is
in triode, so the output stage's gain is about 1 and the loop gain is that of
the first stage into Y. The attempts are in `doc/notes.rst` (sections 18, 22
and 23). Two stretch rows are missed and gate nothing: PSRR at 1 MHz is
29.1 dB at ff_hot, and the trim estimate error is −4.22 µA on ss and
+4.44 µA on ff against its ±3 µA budget. CI on a clean clone of commit
905f04c, the same circuit, repeats these figures and ends SIGNOFF OPEN on the
two pending rows, with the other eight configurations at SIGNOFF PASS. The
datasheet (`doc/datasheet.rst`) gives every figure per corner, with
the schematic run of the same commit beside the extracted one.

The corners are tt; ss at 1.08 V and 105 °C or −10 °C with wcs passives; ff
at 1.32 V and 105 °C or −10 °C with bcs passives. The worst corner is named
beside each figure.

| figure | limit | worst | where | status |
|---|---|---|---|---|
| open-loop DC gain, every code | ≥ 55 dB | 60.7 dB | ff_hot, code 0 | met, extracted |
| unity-gain frequency, every code | ≥ 15 MHz | 17.46 MHz | ss_hot, code 0 | met, extracted |
| phase margin, every code | ≥ 55° | 67.9° | ff_hot, code 0 | met, extracted |
| trimmed output quiescent current | 85 to 115 µA | 93.7 µA to 103.4 µA | ff_cold, ff_hot | met, extracted |
| quiescent current at code 8, untrimmed (stretch) | 85 to 115 µA | 113.6 µA | ff_hot | met, extracted |
| input offset, mean ± 3σ of 30 samples | within ±9 mV | −4.00 mV | tt | met, schematic (`--schematic`, same circuit) |
| input offset, mean ± 3σ of 30 samples | within ±9 mV | −3.27 mV | tt | met, extracted |
| 0.1 % settling, 0.15 V to 0.35 V step, code 8 | ≤ 150 ns | 65.4 ns | ss_hot | met, extracted |
| lowest output-device current in the step, code 8 | ≥ 10 µA | 43.2 µA | ss_cold | met, extracted |
| total supply current, highest code | ≤ 400 µA | 242.8 µA | tt | met, extracted |
| follower error, 0.05 V to 0.35 V | ≤ 9 mV | 2.06 mV | ff_hot | met, extracted |
| replica loop phase margin, every code | ≥ 55° | 59.9° | ff_cold, code 0 | met, extracted |
| start-up after a 1 µs supply ramp | ≤ 10 µs | 4.82 µs | ss_cold | met, extracted |
| model settling agreement | ≤ 10 % | 6.1 % | ss_hot | met, model against extracted |
| model phase margin (project row) | ≥ 55° | 70.6° | ff_hot | met, model |
| DC gain at 0.05 V and 0.35 V input, code 8 (project row) | ≥ 55 dB | 38.2 dB | ff_hot, 0.05 V | missed, pending, extracted |
| unity-gain frequency at 0.05 V and 0.35 V input, code 8 (project row) | ≥ 15 MHz | 7.69 MHz | ss_hot, 0.05 V | missed, pending, extracted |
| phase margin at 0.05 V and 0.35 V input, code 8 (project row) | ≥ 55° | 71.0° | ff_hot, 0.35 V | met, extracted |
| 0.1 % settling of four steps at the range ends, code 8 (project row) | ≤ 150 ns | 109.9 ns | ss_hot | met, extracted |
| supply current with en low (project row) | ≤ 1 µA | 0.47 µA | ff_hot | met, extracted |
| output leakage with en low, out at 0.05 V and 0.35 V (project row) | ≤ 1 µA | 0.24 µA | ff_hot | met, extracted |
| wake-up from en rising to 0.1 % (project row) | ≤ 5 µs | 4.65 µs | ss_cold | met, extracted |
| I(vddo) with the bias held off for 20 µs (project row) | ≤ 10 µA | 0.054 µA | ff_hot | met, extracted |
| start-up once the late bias arrives (project row) | ≤ 10 µs | 4.08 µs | ss_cold | met, extracted |
| follower error with a disabled buffer on the output (project row) | ≤ 9 mV | 2.06 mV | ff_hot | met, extracted |
| PSRR at 1 MHz, code 8, input at 0.25 V (stretch) | ≥ 30 dB | 29.1 dB | ff_hot | missed, extracted |
| THD from the model (stretch) | ≤ −60 dB | −66.8 dB | ss_hot | met, model |
| trim estimate error (budget, stretch row) | within ±3 µA | +4.44 µA | ff_hot (−4.22 µA on ss) | missed, extracted |

The range-end run catches its three planted faults. `replica_inputs_swapped`
fails the start-up row, `comp_zero_resistor_shorted` (Rz shorted in
schematic and layout) fails the model's phase margin row, and
`x_clamp_wrong_polarity` (the X clamp's gate on off in place of on, in
schematic and layout) fails the power-down supply row. A fourth fault,
`battery_link_missing`, fails LVS in the battery's configuration, and all
four were caught again in the CI run at commit 905f04c. The crossing corners, the loop gain against input level, the
trim spread with mismatch and the model agreement with Cc moved are in
`doc/crossings.rst`, `doc/levels.rst`, `doc/mismatch.rst` and
`doc/agreement.rst`, all run on this circuit. The design review and its
cover are in `doc/design_review.rst`, and the design failures met on the
way in `doc/notes.rst`.

## 3. Trim

The production routine (`isebuf/trim.py`) measures the supply current at each
of the 16 codes at 27 °C and 1.2 V, subtracts 132.5 µA and picks the code
whose estimate is nearest 100 µA. The constant is the supply current of every
branch but the output pair (the current drawn from vdd, not vddo) at tt,
27 °C, 1.2 V and code 8. It includes the folded-cascode first stage (about
100 µA) and the 0.3 µA of the enable cell's bias detector. With it the iq
bench of the range-end run reads an estimate error of −0.05 µA at tt,
−4.22 µA on ss and +4.44 µA on ff, and picks codes 8, 15 and 4. The held
current then lies between 93.7 µA (ff_cold) and 103.4 µA (ff_hot). The
errors on ss and ff leave the ±3 µA budget of the stretch row, because the
vdd current of the other branches follows the process. The quiescent current
rises with the code, and the routine refuses a curve that does not. The
10 µA bias current comes from the tester's own source into ibias and is not
part of the supply current.

## 4. Pins

The top cell `isebuf` is defined in `netlist/isebuf.spice` above
`isebuf_open` (`netlist/isebuf_open.spice`), which holds the seven leaf cells
of `cells/`.

| pin | use |
|---|---|
| vdd, vss | core supply, 1.08 V to 1.32 V |
| vddo, vsso | sources of Moutp and Moutn, joined to vdd and vss on the die; Moutn's body is vss |
| inp, inn | inputs, 0.05 V to 0.35 V |
| out | output |
| ibias | 10 µA pushed in by the bias source |
| trim0 to trim3 | static trim code, trim0 the least significant bit, 0 or vdd |
| en | static enable, vdd on, 0 off with the output high-impedance |

`isebuf_open` has the same pins plus bforce and bsense, the two sides of the
replica node B, for the replica loop bench. `isebuf` joins them.

## 5. Layout

Each leaf cell is drawn by one Magic script in `layout/`, and `make layout`
builds them into `build/layout/` (layout/gds_layers.py adds the rppd marker
layers that Magic leaves out). Every leaf has a configuration of kind analog
in `signoff/`, which checks DRC with the kit's KLayout deck, LVS and one row
from its block bench on the extraction. The leaves are listed below with
their area as `signoff run` reports it. The input cell, the output cell and
the assembly were redrawn at commit a8e509a, and every configuration passes
in the CI run at commit 905f04c.

| cell | area (µm²) | own row |
|---|---|---|
| isebuf_enable | 210 | bias current at which the detector releases |
| isebuf_input | 4522 | first-stage gain, tail current |
| isebuf_bias | 2321 | pbias copy of ibias, drop across Rb |
| isebuf_replica | 5318 | loop regulation error |
| isebuf_battery | 9001 | battery ratio at code 8 |
| isebuf_output | 361 | I(Moutp)/I(M1) |
| isebuf_comp | 3875 | Cc and Cb seen from y |
| isebuf_open | 35654 | replica loop phase margin at code 8 |

R and R' form one common-centroid array of 23 unit strips with a dummy at
each end, and the Ir and Ir' sources and sinks are each a common-centroid
row. The input cell (52.2 µm by 86.7 µm) places the pair, interleaved ABBA
with dummies, between the tail units, interleaves the load and cascode
pairs, and mirrors its two rows of fold sinks so that Mf1 and Mf2 share one
centroid.
The planted
fault `battery_link_missing` (one series link left out of the array script)
fails LVS in the battery's configuration. The safe-state devices sit in the
leaves they act on: the pbias and nbias clamps in the bias cell, the pcas
clamp and the switch of the pcas branch in the input cell, the pgate and
ngate clamps in the replica, and the X and Y clamps, the two series
switches of R and their twin in the battery, the twin between the pair. The
enable cell sits above the replica, and en, enb, on and off run through the
channel between the replica and the battery.

`layout/isebuf_open.tcl` reads the seven finished leaf GDS files, places them
in a cell of 147.55 µm by 241.64 µm and wires them with straight wires and
vias, with a vss grid on TopMetal1, a vdd strap on TopMetal2 and out, vddo
and vsso on Metal5. Its schematic for LVS, `build/cells/isebuf_open.spice`,
is written by the Makefile from `netlist/isebuf_open.spice` and the leaf
netlists. `signoff/isebuf.toml` lists this cell alone, so every row is
simulated from its extraction. `isebuf/rules.py` measures the kit's rules
LU.b and the wide-metal spaces (M1.e, M1.f, M2.e to M5.f, TM2.bR) again on
every built layout in CI, and its tests use small layouts in
`tests/cases/rules/`, written in KLayout's GDS2 text format by
`make_cases.py` there.

## 6. Use

The tools below must be on the path. The project needs the sign-off command
`signoff`, which judges the benches against the locked limits. Only its
verdict SIGNOFF PASS is signed off.

| tool | use |
|---|---|
| xschem | netlists the leaf cells with the kit's xschemrc |
| magic | draws the leaf cells from the scripts in `layout/` |
| ngspice | every bench |
| signoff | sign-off of the benches, DRC and LVS against the locked limits |
| Python with the klayout module (`$PYTHON_EXE`) | rppd marker layers in the GDS |
| Python 3 with pytest, numpy, scipy, matplotlib and klayout | trim routine, model, iq and model benches, rule script, records, plots, tests |
| IHP SG13G2 kit under `$PDK_ROOT` | models, symbols and device generators |

The two main commands are:

```
make run      # follower benches at tt, one line a row, then a verdict line
make check    # pytest, the rule script, then signoff run on every configuration in signoff/
```

The battery and replica schematics are typed out by `cells/gen_battery.py`
and `cells/gen_replica.py` (run them after editing), and the other four are
drawn by hand. `make` alone netlists the cells into `build/cells`. The other
targets are listed below; the last seven run outside CI.

| target | what it does |
|---|---|
| `make layout` | draws every leaf and the assembly into `build/layout` |
| `make rules` | the rule script on every built layout (part of `make check`) |
| `make blocks` | each leaf's own bench at tt, on its extraction |
| `make crossings` | buffer and block benches at the crossing corners, into `doc/crossings.rst` |
| `make levels` | loop gain at 0.05 V, 0.25 V and 0.35 V input, into `doc/levels.rst` |
| `make mismatch` | the iq bench with 30 mismatch samples at tt, into `doc/mismatch.rst` |
| `make agreement` | the model bench with Cc moved by ±10 % in copies, into `doc/agreement.rst` |
| `make headroom` | V_DS − V_DSsat of every MOS device at ss_cold and ff_hot on the schematic, into `doc/headroom.rst` |
| `make plots` | the datasheet's plots from a sign-off run, into `doc/` |
| `make diagnostics` | the review's device-level benches on the schematic |

`.ci/run` installs the Python packages, builds from source and runs
`make check`.

## 7. Set-up

The tools of section 6 must be on the path and the IHP SG13G2 kit installed
in `ihp-sg13g2/` under `$PDK_ROOT` (`/opt/pdk` unless set). The klayout
module must be importable by `python3` and by `$PYTHON_EXE`. A new work tree
is then set up and checked as below.

```
git clone <isebuf repository> isebuf
cd isebuf
python3 -m pip install numpy scipy pytest matplotlib
make          # netlists into build/cells
make run      # layouts into build/layout if needed, then the follower benches at tt
make check    # pytest, the rule script, then signoff run on every configuration
```

`make run` prints the rows of each bench as it ends, a stretch row as
`stretch row NAME, ...`, and closes with one verdict line, `make run: PASS`
or `make run: FAIL`, which names the binding rows missed and counts the
stretch misses. A missed stretch row gates nothing. A missed binding row, a
bench that could not run or a log that cannot be read fails the target with
signoff's exit status. The logs go to `build/run` (`RUN_OUT`), and
`SIM_CORES=N` limits signoff to N cores.

The run times are listed below. The time of `make run` excludes drawing the
layouts.

| command | time | run |
|---|---|---|
| `make run` | about 6 minutes on 2 cores | `make run SIM_CORES=2` with `build/` current, commit 4ed55c7+changes |
| `make check` | about 17 minutes on 8 cores (1006 s for the whole of `.ci/run`) | CI run on a clean clone of commit 905f04c |

## 8. Port from the reference design

The reference stage ran at 1.5 V with 0.85 V thresholds, where V_SGp + V_GSn
exceeded the supply, so its V_AB was negative and X and Y were cross-connected
to the output gates. With sg13_lv devices at L ≥ 0.4 µm the sum is about 0.8 V
at tt, so V_AB is positive at every corner (98 mV at ss_cold, 607 mV at
ff_hot, at the held code, from the start-up bench of the range-end run) and
the connection is straight. The replica loop therefore sets
Ir' = (V_XQ − V_YQ)/R'. R and R' are rppd strips of 25 kΩ units
(1 µm × 96 µm), and the reference design's input level shift is not needed
because the pMOS pair takes 0.05 V to 0.35 V directly. Device sizes and their
reasons are written beside each device in the schematics, and the datasheet's
section 5 sets them against the reference's.

## 9. Model

`isebuf/model.py` holds the follower's finite gain, offset, two poles and a
zero, slew rates, trimmed current, input noise from `.noise` and static
transfer curve. The command bench `benches/model.py` fits it at each corner
from simulations of the extracted assembly, prints its 0.1 % settling time
against the transistors' step (`settle_error_pct`) and the THD of a 10 kHz,
0.2 Vpp output around 0.2 V (`thd_db`).
