v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------
isebuf_comp.sch    Miller and battery capacitors
--------------------------------------------} 0 -600 0 0 0.3 0.3 {}
T {Rz: 2 kOhm, about 6/gm2 with gm2 = 3.1 mS. The LHP zero
near 70 MHz holds 60 deg at ff_cold, code 0, where gm2 is lowest.} 20 -405 0 0 0.2 0.2 {layer=13}
T {Cc: 2.17 pF, sets gm1/(2 pi Cc), 27 MHz at tt, 19 MHz at ss_hot.
Bottom plate (c1) on out, whose low impedance
absorbs its substrate capacitance.} 20 -120 0 0 0.2 0.2 {layer=13}
T {Cb: 2.65 pF, 11 x the 0.23 pF of Moutp gate and wiring at X.
Bottom plate (c1) on y, the lower-impedance side.} 480 -420 0 0 0.2 0.2 {layer=13}
N 200 -360 200 -330 {lab=y}
N 200 -270 200 -230 {lab=ncz}
N 200 -170 200 -150 {lab=out}
N 560 -340 560 -310 {lab=x}
N 560 -250 560 -230 {lab=y}
C {devices/iopin.sym} 40 -520 0 0 {name=p1 lab=x}
C {devices/iopin.sym} 40 -490 0 0 {name=p2 lab=y}
C {devices/iopin.sym} 40 -460 0 0 {name=p3 lab=out}
C {devices/iopin.sym} 40 -430 0 0 {name=p4 lab=vss}
C {sg13g2_pr/rppd.sym} 200 -300 0 0 {name=Rz
w=1e-6
l=7.2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 200 -200 0 0 {name=Cc
model=cap_cmim
w=38.0e-6
l=38.0e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 560 -280 0 0 {name=Cb
model=cap_cmim
w=42.0e-6
l=42.0e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 200 -360 0 0 {name=l1 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 200 -150 0 0 {name=l2 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 560 -340 0 0 {name=l4 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 560 -230 0 0 {name=l5 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 200 -250 0 0 {name=l6 sig_type=std_logic lab=ncz}
