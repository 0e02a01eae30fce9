v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------
isebuf_output.sch    class-AB output pair and replica diodes
------------------------------------------} 0 -560 0 0 0.3 0.3 {}
T {Moutp: about 100 uA quiescent at VSG = 0.46 V.
L = 0.4 um keeps |Vth| near 0.37 V (halo).
Ten 8 um fingers. M1 is an eleventh finger, 1:10.} 470 -430 0 0 0.2 0.2 {layer=13}
T {Moutn: about 100 uA quiescent at VGS = 0.40 V.
Ten 2.0 um fingers, L = 0.6 um. Narrow enough to lift Y
near the fold sink and Y-side cascode floors at ff, 105 C
(0.16 V + 0.15 V); wide enough to leave V_AB 0.1 V at
ss, -10 C, so the battery charges fast at wake-up.
M2 is an eleventh finger, 1:10.
Body on vss, source on vsso (separate pin).} 470 -130 0 0 0.2 0.2 {layer=13}
T {M1 and M2 sit beside the fingers they copy.
Sources on vdd and vss, the replica side.} 760 -460 0 0 0.2 0.2 {layer=13}
N 400 -340 400 -370 {lab=vddo}
N 400 -310 440 -310 {lab=vddo}
N 400 -280 400 -210 {lab=out}
N 400 -240 520 -240 {lab=out}
N 400 -150 400 -120 {lab=vsso}
N 400 -180 440 -180 {lab=vss}
N 300 -310 360 -310 {lab=x}
N 300 -180 360 -180 {lab=y}
C {devices/iopin.sym} 40 -460 0 0 {name=p1 lab=vddo}
C {devices/iopin.sym} 40 -430 0 0 {name=p2 lab=vsso}
C {devices/iopin.sym} 40 -400 0 0 {name=p3 lab=vss}
C {devices/iopin.sym} 40 -340 0 0 {name=p4 lab=x}
C {devices/iopin.sym} 40 -310 0 0 {name=p5 lab=y}
C {devices/iopin.sym} 40 -280 0 0 {name=p6 lab=out}
C {devices/iopin.sym} 40 -250 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 40 -220 0 0 {name=p8 lab=v1}
C {devices/iopin.sym} 40 -190 0 0 {name=p9 lab=v2}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -310 0 0 {name=Moutp
l=0.4u
w=80u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -180 0 0 {name=Moutn
l=0.6u
w=20u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -370 0 0 {name=l1 sig_type=std_logic lab=vddo}
C {devices/lab_pin.sym} 440 -310 0 1 {name=l2 sig_type=std_logic lab=vddo}
C {devices/lab_pin.sym} 520 -240 0 1 {name=l3 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 400 -120 0 0 {name=l4 sig_type=std_logic lab=vsso}
C {devices/lab_pin.sym} 440 -180 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 -310 0 0 {name=l6 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 300 -180 0 0 {name=l7 sig_type=std_logic lab=y}
N 820 -340 820 -370 {lab=vdd}
N 820 -310 860 -310 {lab=vdd}
N 820 -280 820 -250 {lab=v1}
N 760 -310 780 -310 {lab=v1}
N 820 -210 820 -240 {lab=v2}
N 820 -150 820 -120 {lab=vss}
N 820 -180 860 -180 {lab=vss}
N 760 -180 780 -180 {lab=v2}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -310 0 0 {name=M1
l=0.4u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -180 0 0 {name=M2
l=0.6u
w=2.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 -310 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -250 0 1 {name=l10 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 760 -310 0 0 {name=l11 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 820 -240 0 1 {name=l12 sig_type=std_logic lab=v2}
C {devices/lab_pin.sym} 820 -120 0 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 -180 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 -180 0 0 {name=l15 sig_type=std_logic lab=v2}
