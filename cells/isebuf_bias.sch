v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------
isebuf_bias.sch    bias mirror from the ibias pin
------------------------------------------} -420 -420 0 0 0.35 0.35 {font=monospace}
T {ports} -420 -300 0 0 0.3 0.3 {layer=4}
T {nMOS unit, 10 uA at 5u/2u} -60 90 0 0 0.25 0.25 {layer=13}
T {Carries no DC. Keeps the pin
off the gate line and filters it
with the gate capacitance.} -300 40 0 0 0.25 0.25 {layer=13}
T {copy of Mb1, 10 uA
into the pMOS diode} 200 90 0 0 0.25 0.25 {layer=13}
T {pMOS unit, 10 uA at 20u/2u} 270 -180 0 0 0.25 0.25 {layer=13}
N -140 -60 -140 -30 {lab=ibias}
N -140 -60 20 -60 {lab=ibias}
N 20 -60 20 -30 {lab=ibias}
N -140 30 -140 60 {lab=nbias}
N -140 60 -20 60 {lab=nbias}
N -20 0 -20 60 {lab=nbias}
N 220 -120 220 -90 {lab=pbias}
N 220 -90 220 -30 {lab=pbias}
N 180 -150 180 -90 {lab=pbias}
N 180 -90 220 -90 {lab=pbias}
C {devices/iopin.sym} -400 -260 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -230 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -200 0 1 {name=p3 lab=ibias}
C {devices/iopin.sym} -400 -170 0 1 {name=p4 lab=nbias}
C {devices/iopin.sym} -400 -140 0 1 {name=p5 lab=pbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mb1
l=2u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} -140 0 0 0 {name=Rb
w=1u
l=76u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Mb2
l=2u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -150 0 0 {name=Mb3
l=2u
w=20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 0 0 0 {name=l5 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 220 30 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -180 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -90 0 0 {name=l10 sig_type=std_logic lab=pbias}
