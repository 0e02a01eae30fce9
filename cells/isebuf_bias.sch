v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------
isebuf_bias.sch    cascoded bias mirror from the ibias pin
------------------------------------------} -420 -420 0 0 0.35 0.35 {font=monospace}
T {ports} -420 -300 0 0 0.3 0.3 {layer=4}
T {Rb: 20 kOhm carries the 10 uA, so ibias sits
0.2 V above nbias. The cascodes on ibias then hold
Mb1, Mb2 and the replica's MI1 at the same VDS,
near 0.2 V, and their currents no longer follow
the supply through pbias or v1.} -420 120 0 0 0.25 0.25 {layer=13}
T {nMOS unit, 10 uA at 5u/2u} -60 180 0 0 0.25 0.25 {layer=13}
T {cascode unit 5u/1u} -60 -130 0 0 0.25 0.25 {layer=13}
T {copy of Mb1 and Mcb1,
10 uA into the pMOS diode} 260 160 0 0 0.25 0.25 {layer=13}
T {pMOS unit, 10 uA at 20u/2u} 300 -300 0 0 0.25 0.25 {layer=13}
T {safe-state clamps} 520 -300 0 0 0.3 0.3 {layer=4}
T {pbias to vdd: input tail,
I2 and DA tail off} 620 -200 0 0 0.25 0.25 {layer=13}
T {nbias to vss with en low:
the ibias current returns
here, not through Mb2} 620 10 0 0 0.25 0.25 {layer=13}
N -140 -90 -140 -60 {lab=ibias}
N -140 0 -140 30 {lab=nbias}
N 20 -120 20 -90 {lab=nbias}
N 20 -30 20 0 {lab=nd1}
N 20 60 20 90 {lab=vss}
N 260 -30 260 0 {lab=nd2}
N 260 -120 260 -90 {lab=pbias}
N 260 -210 260 -240 {lab=vdd}
N 260 -150 260 -120 {lab=pbias}
N 220 -180 220 -120 {lab=pbias}
N 220 -120 260 -120 {lab=pbias}
C {devices/iopin.sym} -400 -260 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -230 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -200 0 1 {name=p3 lab=ibias}
C {devices/iopin.sym} -400 -170 0 1 {name=p4 lab=nbias}
C {devices/iopin.sym} -400 -140 0 1 {name=p5 lab=pbias}
C {devices/iopin.sym} -400 -110 0 1 {name=p6 lab=enb}
C {devices/iopin.sym} -400 -80 0 1 {name=p7 lab=on}
C {sg13g2_pr/rppd.sym} -140 -30 0 0 {name=Rb
w=1u
l=76u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=Mcb1
l=1u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 30 0 0 {name=Mb1
l=2u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -60 0 0 {name=Mcb2
l=1u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 30 0 0 {name=Mb2
l=2u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -180 0 0 {name=Mb3
l=2u
w=20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -140 -90 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -140 30 0 0 {name=l2 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l3 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l4 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 30 0 0 {name=l6 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 90 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l9 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 260 -60 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 30 0 0 {name=l11 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 260 30 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 60 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 -240 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 -180 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -180 0 0 {name=l16 sig_type=std_logic lab=pbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -180 0 0 {name=Mpc
l=0.4u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 30 0 0 {name=Mnc
l=0.4u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -180 0 0 {name=l17 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 580 -210 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -180 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -150 0 1 {name=l20 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 540 30 0 0 {name=l21 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 580 0 0 1 {name=l22 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 580 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 60 0 1 {name=l24 sig_type=std_logic lab=vss}
