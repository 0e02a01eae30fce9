# isebuf

isebuf is a class-AB unity-gain buffer with a rail-to-rail output for the
on-die voltage and temperature telemetry of an accelerator chip on IHP
SG13G2. It drives the sampling capacitor of the telemetry ADC (5 pF in
parallel with 10 kΩ returned to 0.25 V) from the 1.2 V core supply, with
sg13_lv devices only. The output stage is the resistor-battery class-AB stage
of Carvajal, Torralba, Ramírez-Angulo, Tombs and Muñoz ("Low voltage class-AB
output stages for CMOS op-amps", ESSCIRC 2002, section 3), whose quiescent
current is set by a replica loop and trimmed by four static bits.

## 1. Block diagram

A pMOS pair with a cascoded NMOS mirror drives node Y, the gate of Moutn. The
floating battery holds X, the gate of Moutp, at Y + V_AB. Its resistor R
carries Ir from a pMOS source to an NMOS sink, and Cb across R ties X to Y at
high frequency. The replica loop sets Ir so that V_AB equals V_XQ − V_YQ of two
1:10 replica diodes, which gives the output pair 100 µA.

```
   vdd                          vdd                    vddo
    |                            |                      |
  tail (pbias)              Ir source (pgate)         Moutp
    |                            |                      |
 inp -| pMOS pair |- inn         X -------- gate -------+
    |                            |  R || Cb             +--- out --- 5 pF || 10 kohm to 0.25 V
 cascoded NMOS mirror ---------- Y -------- gate -------+
                                 |                      |
                            Ir sink (ngate)           Moutn
                                                        |
   Cc + Rz from Y to out                               vsso

 replica: V1 (M1, I1 = 10 uA) -- R' with trim -- B -- Ir' sink (ngate)
          V2 (M2, I2 = 10 uA)    DA(B, V2) -> ngate -> converter -> pgate
```

## 2. Results

The figures below come from `signoff run signoff/isebuf.toml` at commit
c29cb24, on the schematic with estimated wire capacitance, at the four locked
corners (tt; ss at 1.08 V and 105 °C or −10 °C with wcs passives; ff at
1.32 V and −10 °C with bcs passives). No layout is drawn yet, so no figure is
from an extracted netlist. The worst corner is named beside each figure.

| figure | limit | worst | where | status |
|---|---|---|---|---|
| open-loop DC gain | ≥ 55 dB | 59.1 dB | ss_hot | met, schematic |
| unity-gain frequency, every code | ≥ 15 MHz | 19.1 MHz | ss_hot, code 0 | met, schematic |
| phase margin, every code | ≥ 55° | 72.5° | ff_cold, code 0 | met, schematic |
| trimmed output quiescent current | 85 to 115 µA | 95.2 µA | ff_cold | met, schematic |
| quiescent current at code 8, untrimmed (stretch) | 85 to 115 µA | 110.1 µA | ff_cold | met, schematic |
| input offset, mean ± 3σ of 30 samples | within ±9 mV | −4.45 mV | tt | met, schematic |
| 0.1 % settling, 0.15 V to 0.35 V step | ≤ 150 ns | 64.3 ns | ss_hot | met, schematic |
| lowest output-device current in the step | ≥ 10 µA | 30.3 µA | ss_cold | met, schematic |
| total supply current, highest code | ≤ 400 µA | 201.5 µA | tt | met, schematic |
| follower error, 0.05 V to 0.35 V | ≤ 9 mV | 2.24 mV | ss_hot | met, schematic |
| replica loop phase margin, every code | ≥ 55° | 67.4° | ff_cold, code 0 | met, schematic |
| start-up after a 1 µs supply ramp | ≤ 10 µs | 2.56 µs | ss_cold | met, schematic |
| PSRR at 1 MHz (stretch) | ≥ 30 dB | 29.3 dB | ss_hot | missed, schematic |
| model settling agreement | ≤ 10 % | | | not built |
| THD from the model (stretch) | ≤ −60 dB | | | not built |

Every row still to be met or built is listed in `signoff/pending`, which CI
prints. The extracted rows of the specification are judged on the schematic
until the layout exists.

## 3. Trim

The production routine (`isebuf/trim.py`) measures the supply current at each
of the 16 codes at 27 °C and 1.2 V, subtracts 84.8 µA and picks the code whose
estimate is nearest 100 µA. The constant is the supply current of every branch
but the output pair (the current drawn from vdd, not vddo) at tt, 27 °C,
1.2 V and code 8, from the iq bench's trim sweep at commit c29cb24. The
quiescent current rises with the code, and the routine refuses a curve that
does not. The 10 µA bias current comes from the tester's own source into
ibias and is not part of the supply current.

## 4. Pins

The top cell `isebuf` is defined in `netlist/isebuf.spice` above the six leaf
cells in `cells/`.

| pin | use |
|---|---|
| vdd, vss | core supply, 1.08 V to 1.32 V |
| vddo, vsso | sources of Moutp and Moutn, joined to vdd and vss on the die; Moutn's body is vss |
| inp, inn | inputs, 0.05 V to 0.35 V |
| out | output |
| ibias | 10 µA pushed in by the bias source |
| trim0 to trim3 | static trim code, trim0 the least significant bit, 0 or vdd |

`isebuf_open` has the same pins plus bforce and bsense, the two sides of the
replica node B, for the replica loop bench.

## 5. Use

The tools below must be on the path. The project needs the sign-off command
`signoff`, which judges the benches against the locked limits. Only its
verdict SIGNOFF PASS is signed off.

| tool | use |
|---|---|
| xschem | netlists the leaf cells with the kit's xschemrc |
| ngspice | every bench |
| signoff | sign-off of the benches against the locked limits |
| Python 3 with pytest | trim routine, iq bench, tests (CI also installs numpy, scipy and matplotlib for the model to come) |
| IHP SG13G2 kit under `$PDK_ROOT` | models and symbols |

The two main commands are:

```
make run      # follower benches at tt, one line a row
make check    # pytest, then signoff run on every configuration in signoff/
```

The battery and replica schematics are typed out by `cells/gen_battery.py`
and `cells/gen_replica.py` (run them after editing), and the other four are
drawn by hand. `make` alone netlists the cells into `build/cells`, and `make blocks` runs the
block testbenches in `benches/blocks` at tt. `.ci/run` installs the Python
packages, builds from source and runs `make check`.

## 6. Port from the reference design

The reference stage ran at 1.5 V with 0.85 V thresholds, where V_SGp + V_GSn
exceeded the supply, so its V_AB was negative and X and Y were cross-connected
to the output gates. With sg13_lv devices at L ≥ 0.4 µm the sum is about
0.8 V at tt, so V_AB is positive at every corner (179 mV at ss_cold, 585 mV at
ff_cold, from the balance bench) and the connection is straight. The replica
loop therefore sets Ir' = (V_XQ − V_YQ)/R'. R and R' are rppd strips of
25 kΩ units (1 µm × 96 µm), and the reference design's input level shift is
not needed because the pMOS pair takes 0.05 V to 0.35 V directly. Device sizes
and their reasons are written beside each device in the schematics.
