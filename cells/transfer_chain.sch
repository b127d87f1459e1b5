v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {TRANSFER SWITCHES} 0 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M1 l=0.45u w=60u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=g1}
C {lab_pin.sym} 20 -130 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=n1}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=n1}
T {60u: one vdd of drive, 2 Ron C inside the 20 ns on-time at ss_cold} 0 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 0 0 {name=M2 l=0.45u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -100 0 0 {name=l5 lab=g2}
C {lab_pin.sym} 320 -130 0 0 {name=l6 lab=n1}
C {lab_pin.sym} 320 -70 0 0 {name=l7 lab=n2}
C {lab_pin.sym} 320 -100 0 0 {name=l8 lab=n2}
T {24u: two vdd of drive, 2 Ron C inside the on-time at ss_cold} 300 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=M3 l=0.45u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l9 lab=g3}
C {lab_pin.sym} 620 -130 0 0 {name=l10 lab=n2}
C {lab_pin.sym} 620 -70 0 0 {name=l11 lab=n3}
C {lab_pin.sym} 620 -100 0 0 {name=l12 lab=n3}
T {24u: as M2} 600 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -100 0 0 {name=M4 l=0.45u w=48u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -100 0 0 {name=l13 lab=g4}
C {lab_pin.sym} 920 -130 0 0 {name=l14 lab=n3}
C {lab_pin.sym} 920 -70 0 0 {name=l15 lab=vout}
C {lab_pin.sym} 920 -100 0 0 {name=l16 lab=vout}
T {48u: only about 0.9 vdd of kicked drive, so twice M2} 900 -200 0 0 0.2 0.2 {}
T {Each well sits on the later node, which is the higher one in both phases.} 0 -320 0 0 0.25 0.25 {}
T {FLYING CAPACITORS} 0 60 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C1 model=cap_cmim w=89.4u l=89.4u m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l17 lab=n1}
C {lab_pin.sym} 0 230 0 0 {name=l18 lab=plate1}
T {12 pF: 3/(f C) output resistance holds 2.9 V at 50 uA} 30 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=C2 model=cap_cmim w=89.4u l=89.4u m=1 spiceprefix=X}
C {lab_pin.sym} 300 170 0 0 {name=l19 lab=n2}
C {lab_pin.sym} 300 230 0 0 {name=l20 lab=plate2}
T {12 pF: as C1} 330 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=C3A model=cap_cmim w=126.5u l=126.5u m=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l21 lab=n3}
C {lab_pin.sym} 600 230 0 0 {name=l22 lab=mid3}
C {sg13g2_pr/cap_cmim.sym} 600 350 0 0 {name=C3B model=cap_cmim w=126.5u l=126.5u m=1 spiceprefix=X}
C {lab_pin.sym} 600 320 0 0 {name=l23 lab=mid3}
C {lab_pin.sym} 600 380 0 0 {name=l24 lab=plate3}
T {24 pF each, 12 pF in series, because C3 holds 3 vdd} 630 260 0 0 0.2 0.2 {}
T {WIRE LOADS} 0 460 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=C5 model=cparasitic C=0.3p spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l25 lab=n1}
C {lab_pin.sym} 0 630 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 150 600 0 0 {name=C6 model=cparasitic C=0.3p spiceprefix=X}
C {lab_pin.sym} 150 570 0 0 {name=l27 lab=n2}
C {lab_pin.sym} 150 630 0 0 {name=l28 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 600 0 0 {name=C7 model=cparasitic C=0.3p spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l29 lab=n3}
C {lab_pin.sym} 300 630 0 0 {name=l30 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 450 600 0 0 {name=C8 model=cparasitic C=0.1p spiceprefix=X}
C {lab_pin.sym} 450 570 0 0 {name=l31 lab=vout}
C {lab_pin.sym} 450 630 0 0 {name=l32 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 600 0 0 {name=C9 model=cparasitic C=0.15p spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l33 lab=plate1}
C {lab_pin.sym} 600 630 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 750 600 0 0 {name=C10 model=cparasitic C=0.15p spiceprefix=X}
C {lab_pin.sym} 750 570 0 0 {name=l35 lab=plate2}
C {lab_pin.sym} 750 630 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 600 0 0 {name=C11 model=cparasitic C=0.2p spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l37 lab=plate3}
C {lab_pin.sym} 900 630 0 0 {name=l38 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1050 600 0 0 {name=C12 model=cparasitic C=0.2p spiceprefix=X}
C {lab_pin.sym} 1050 570 0 0 {name=l39 lab=mid3}
C {lab_pin.sym} 1050 630 0 0 {name=l40 lab=vss}
T {Bottom plates carry the larger parasitic, so they face the buffers.} 0 700 0 0 0.25 0.25 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -60 0 0 {name=p2 lab=n1}
C {iopin.sym} -300 -20 0 0 {name=p3 lab=n2}
C {iopin.sym} -300 20 0 0 {name=p4 lab=n3}
C {iopin.sym} -300 60 0 0 {name=p5 lab=vout}
C {ipin.sym} -300 100 0 0 {name=p6 lab=g1}
C {ipin.sym} -300 140 0 0 {name=p7 lab=g2}
C {ipin.sym} -300 180 0 0 {name=p8 lab=g3}
C {ipin.sym} -300 220 0 0 {name=p9 lab=g4}
C {ipin.sym} -300 260 0 0 {name=p10 lab=plate1}
C {ipin.sym} -300 300 0 0 {name=p11 lab=plate2}
C {ipin.sym} -300 340 0 0 {name=p12 lab=plate3}
C {iopin.sym} -300 380 0 0 {name=p13 lab=vss}
