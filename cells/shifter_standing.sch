v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {LATCH} 0 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=M1 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=out_n}
C {lab_pin.sym} 20 -130 0 0 {name=l2 lab=out_p}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=rail}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=body}
T {wider, so the latch powers up with out_p low, the off state} 60 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -100 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -100 0 0 {name=l5 lab=out_p}
C {lab_pin.sym} 320 -130 0 0 {name=l6 lab=out_n}
C {lab_pin.sym} 320 -70 0 0 {name=l7 lab=rail}
C {lab_pin.sym} 320 -100 0 0 {name=l8 lab=body}
T {small, the kick does the work} 360 -140 0 0 0.2 0.2 {}
T {BODY} 600 -260 0 0 0.4 0.4 {}
T {The p-well sits on body, at or below the rail's low level, so when the rail steps up by a vdd
the node left behind stays above its body and no drain junction conducts. Stage 2 stands on vss,
stage 3 on n1 inside the isolated well of its gate control.} 600 -240 0 0 0.2 0.2 {}
T {KICK CAPACITORS} 0 40 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 150 0 0 {name=C1 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 0 120 0 0 {name=l12 lab=out_p}
C {lab_pin.sym} 0 180 0 0 {name=l13 lab=kick_p}
C {sg13g2_pr/cap_cmim.sym} 300 150 0 0 {name=C2 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 300 120 0 0 {name=l14 lab=out_n}
C {lab_pin.sym} 300 180 0 0 {name=l15 lab=kick_n}
T {0.22 pF against about 20 fF, one MIM is enough because the rail stays within one vdd of the kick} 0 220 0 0 0.2 0.2 {}
T {WIRE LOADS} 600 40 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 600 150 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 120 0 0 {name=l16 lab=out_p}
C {lab_pin.sym} 600 180 0 0 {name=l17 lab=rail}
C {sg13g2_pr/cap_cpara.sym} 750 150 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 750 120 0 0 {name=l18 lab=out_n}
C {lab_pin.sym} 750 180 0 0 {name=l19 lab=rail}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=kick_p}
C {ipin.sym} -300 -60 0 0 {name=p2 lab=kick_n}
C {opin.sym} -300 -20 0 0 {name=p3 lab=out_p}
C {opin.sym} -300 20 0 0 {name=p4 lab=out_n}
C {iopin.sym} -300 60 0 0 {name=p5 lab=rail}
C {iopin.sym} -300 100 0 0 {name=p6 lab=body}
C {iopin.sym} -300 140 0 0 {name=p7 lab=vss}
