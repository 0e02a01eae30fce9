v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------
isebuf_output.sch    class-AB output pair
------------------------------------------} 0 -560 0 0 0.3 0.3 {}
T {Moutp: about 100 uA quiescent at VSG = 0.46 V.
L = 0.4 um keeps |Vth| near 0.37 V (halo).
Eight 10 um fingers. Replica M1 copies it 1:10 by current.} 470 -430 0 0 0.2 0.2 {layer=13}
T {Moutn: about 100 uA quiescent at VGS = 0.33 V.
L = 0.6 um, longer than Moutp, for gds at VDS = 0.25 V.
Four 10 um fingers. Replica M2 copies it 1:10 by current.
Body on vss, source on vsso (separate pin).} 470 -130 0 0 0.2 0.2 {layer=13}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -310 0 0 {name=Moutp
l=0.4u
w=80u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -180 0 0 {name=Moutn
l=0.6u
w=40u
ng=4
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
