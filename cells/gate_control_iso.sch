v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M1 l=0.45u w=14u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=pull_up}
C {lab_pin.sym} 20 -130 0 0 {name=l2 lab=hi}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=gate}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=hi}
T {lifts the gate by two vdd within about 2.6 ns at ss_cold on the drawn core, from a kick 0.95 vdd deep} 60 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l5 lab=pull_down}
C {lab_pin.sym} 20 70 0 0 {name=l6 lab=stack}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=lo}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=lo}
T {turn-on is not critical} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M3 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=pull_up}
C {lab_pin.sym} 20 -30 0 0 {name=l15 lab=gate}
C {lab_pin.sym} 20 30 0 0 {name=l16 lab=stack}
C {lab_pin.sym} 20 0 0 0 {name=l17 lab=lo}
T {Stacked on M2 and gated with M1, so it takes the gate's span off M2 while M2's gate lags below lo after a rising rail step.} 60 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 300 100 0 0 {name=D1 model=isolbox l=6u w=6u spiceprefix=X}
C {lab_pin.sym} 300 40 0 0 {name=l9 lab=lo}
C {lab_pin.sym} 300 100 0 0 {name=l10 lab=nwell}
C {lab_pin.sym} 300 160 0 0 {name=l11 lab=vss}
T {The p-well rides on lo, so the NMOS never sees more than two vdd to its body.} 340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 0 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l12 lab=gate}
C {lab_pin.sym} 600 30 0 0 {name=l13 lab=lo}
C {sg13g2_pr/cap_cpara.sym} 750 0 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 750 -30 0 0 {name=l18 lab=stack}
C {lab_pin.sym} 750 30 0 0 {name=l19 lab=lo}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=pull_up}
C {ipin.sym} -300 -60 0 0 {name=p2 lab=pull_down}
C {opin.sym} -300 -20 0 0 {name=p3 lab=gate}
C {iopin.sym} -300 20 0 0 {name=p4 lab=hi}
C {iopin.sym} -300 60 0 0 {name=p5 lab=lo}
C {iopin.sym} -300 100 0 0 {name=p6 lab=nwell}
C {iopin.sym} -300 140 0 0 {name=p7 lab=vss}
