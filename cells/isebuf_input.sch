v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------
isebuf_input.sch    pMOS input pair with cascoded mirror
------------------------------------------} -420 -620 0 0 0.35 0.35 {font=monospace}
T {ports} -420 -480 0 0 0.3 0.3 {layer=4}
T {tail: four pMOS units of 20u/2u, 40 uA,
V_SD 225 mV at inp = 0.35 V, ss, -10 C, 1.08 V} 40 -520 0 0 0.25 0.25 {layer=13}
T {80u/1u, gm 380 uS at 22 uA.
80 um2 a side, 0.37 mV sigma.} 500 -280 0 0 0.25 0.25 {layer=13}
T {32u/0.5u cascode. Low V_GS keeps d1
down for pair V_SD at inp = 0.05 V.} 500 -80 0 0 0.25 0.25 {layer=13}
T {24u/1u mirror. Short L keeps the
mirror pole high. 1.1 mV sigma at input.} 500 60 0 0 0.25 0.25 {layer=13}
T {7 kOhm. Its 0.14 V drop sets V_DS
near 0.14 V on Ml1 and Ml2, which
Y at 0.3 V (ff, 105 C) still leaves
to the cascode above them.} -210 -170 0 0 0.25 0.25 {layer=13}
N 80 -370 80 -340 {lab=tail}
N 200 -370 200 -340 {lab=tail}
N 320 -370 320 -340 {lab=tail}
N 440 -370 440 -340 {lab=tail}
N 80 -340 200 -340 {lab=tail}
N 200 -340 320 -340 {lab=tail}
N 320 -340 440 -340 {lab=tail}
N 80 -340 80 -280 {lab=tail}
N 440 -340 440 -280 {lab=tail}
N 440 -220 440 -80 {lab=y}
N 80 -220 80 -180 {lab=d1}
N 80 -120 80 -80 {lab=g1}
N 80 -20 80 50 {lab=s1}
N 440 -20 440 50 {lab=s2}
C {devices/iopin.sym} -400 -440 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -410 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -380 0 1 {name=p3 lab=inp}
C {devices/iopin.sym} -400 -350 0 1 {name=p4 lab=inn}
C {devices/iopin.sym} -400 -320 0 1 {name=p5 lab=y}
C {devices/iopin.sym} -400 -290 0 1 {name=p6 lab=pbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -400 0 0 {name=Mt1
l=2u
w=20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -400 0 0 {name=Mt2
l=2u
w=20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=Mt3
l=2u
w=20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -400 0 0 {name=Mt4
l=2u
w=20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -250 0 0 {name=Mi1
l=1u
w=80u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -250 0 0 {name=Mi2
l=1u
w=80u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 80 -150 0 0 {name=Rcas
w=1u
l=27u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -50 0 0 {name=Mc1
l=0.5u
w=32u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -50 0 0 {name=Mc2
l=0.5u
w=32u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 80 0 0 {name=Ml1
l=1u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 80 0 0 {name=Ml2
l=1u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 40 -400 0 0 {name=l1 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 160 -400 0 0 {name=l2 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l3 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 400 -400 0 0 {name=l4 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 80 -430 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 -430 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 -430 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -400 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 -400 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 -400 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 -340 0 1 {name=l13 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 40 -250 0 0 {name=l14 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 80 -250 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -250 0 0 {name=l16 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 440 -250 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -220 0 1 {name=l18 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 440 -80 0 1 {name=l19 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 80 -80 0 1 {name=l20 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 40 -50 0 0 {name=l21 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 80 -50 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 -50 0 0 {name=l23 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 440 -50 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 50 0 1 {name=l25 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 440 50 0 1 {name=l26 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 40 80 0 0 {name=l27 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 80 80 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 110 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 80 0 0 {name=l30 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 440 80 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 110 0 1 {name=l32 sig_type=std_logic lab=vss}
