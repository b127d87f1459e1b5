v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {LATCH} 0 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=out_n}
C {lab_pin.sym} 20 -130 0 0 {name=l2 lab=rail}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=out_p}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=rail}
T {lifts the 0.87 pF out_p stack with its rail as the rail grows at start-up} 60 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 0 0 {name=M2 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -100 0 0 {name=l5 lab=out_p}
C {lab_pin.sym} 320 -130 0 0 {name=l6 lab=rail}
C {lab_pin.sym} 320 -70 0 0 {name=l7 lab=out_n}
C {lab_pin.sym} 320 -100 0 0 {name=l8 lab=rail}
T {out_n carries a third of out_p's stack, so it follows the rising rail first and the latch powers up with out_n high, the off state} 360 -140 0 0 0.2 0.2 {}
T {KICK STACKS} 0 40 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 150 0 0 {name=C1 model=cap_cmim w=34u l=34u m=1 spiceprefix=X}
C {lab_pin.sym} 0 120 0 0 {name=l9 lab=out_p}
C {lab_pin.sym} 0 180 0 0 {name=l10 lab=mid_p}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C2 model=cap_cmim w=34u l=34u m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l11 lab=mid_p}
C {lab_pin.sym} 0 330 0 0 {name=l12 lab=kick_p}
C {sg13g2_pr/cap_cmim.sym} 300 150 0 0 {name=C3 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 300 120 0 0 {name=l13 lab=out_n}
C {lab_pin.sym} 300 180 0 0 {name=l14 lab=mid_n}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=C4 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 300 270 0 0 {name=l15 lab=mid_n}
C {lab_pin.sym} 300 330 0 0 {name=l16 lab=kick_n}
T {1.7 pF each, 0.87 pF in series against about 60 fF of wiring and gates on out_p. At ss_cold the
pull-up runs below threshold, so each 30 mV of kick nearly triples its current.} 40 200 0 0 0.2 0.2 {}
T {0.6 pF each on out_n, which only helps the flip} 340 240 0 0 0.2 0.2 {}
T {The rail sits up to four vdd above the kick, so every coupling capacitor is a stack of two.} 0 380 0 0 0.2 0.2 {}
T {WIRE LOADS} 600 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 600 -100 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 -130 0 0 {name=l17 lab=out_p}
C {lab_pin.sym} 600 -70 0 0 {name=l18 lab=rail}
C {sg13g2_pr/cap_cpara.sym} 750 -100 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 750 -130 0 0 {name=l19 lab=out_n}
C {lab_pin.sym} 750 -70 0 0 {name=l20 lab=rail}
C {sg13g2_pr/cap_cpara.sym} 600 100 0 0 {name=C7 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 600 70 0 0 {name=l21 lab=mid_p}
C {lab_pin.sym} 600 130 0 0 {name=l22 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 750 100 0 0 {name=C8 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 750 70 0 0 {name=l23 lab=mid_n}
C {lab_pin.sym} 750 130 0 0 {name=l24 lab=vss}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=kick_p}
C {ipin.sym} -300 -60 0 0 {name=p2 lab=kick_n}
C {opin.sym} -300 -20 0 0 {name=p3 lab=out_p}
C {opin.sym} -300 20 0 0 {name=p4 lab=out_n}
C {iopin.sym} -300 60 0 0 {name=p5 lab=rail}
C {iopin.sym} -300 100 0 0 {name=p6 lab=vss}
