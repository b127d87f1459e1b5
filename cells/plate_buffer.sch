v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mnand_up_in0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=gate_p0}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {1.2u: on a falling input turns the pull-up off first} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=Mnand_up_release0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 250 0 0 {name=l5 lab=release_p0}
C {lab_pin.sym} 20 220 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 20 280 0 1 {name=l7 lab=gate_p0}
C {lab_pin.sym} 20 250 0 1 {name=l8 lab=vdd}
T {0.3u: only holds gate_p0 high, never on an edge} -60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=Mnand_down_release0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l9 lab=release_p0}
C {lab_pin.sym} 20 470 0 1 {name=l10 lab=gate_p0}
C {lab_pin.sym} 20 530 0 1 {name=l11 lab=nand_stack0}
C {lab_pin.sym} 20 500 0 1 {name=l12 lab=vss}
T {1.2u stack: turns the pull-up on, last input next to the output} -60 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=Mnand_down_in0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 750 0 0 {name=l13 lab=in}
C {lab_pin.sym} 20 720 0 1 {name=l14 lab=nand_stack0}
C {lab_pin.sym} 20 780 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 750 0 1 {name=l16 lab=vss}
T {1.2u stack, 1/7 of the group stack} -60 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=Mnor_up_in0 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l17 lab=in}
C {lab_pin.sym} 520 -30 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 520 30 0 1 {name=l19 lab=nor_stack0}
C {lab_pin.sym} 520 0 0 1 {name=l20 lab=vdd}
T {1.3u stack: turns the pull-down on} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 250 0 0 {name=Mnor_up_block0 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 250 0 0 {name=l21 lab=block_n0}
C {lab_pin.sym} 520 220 0 1 {name=l22 lab=nor_stack0}
C {lab_pin.sym} 520 280 0 1 {name=l23 lab=gate_n0}
C {lab_pin.sym} 520 250 0 1 {name=l24 lab=vdd}
T {1.3u stack, last input next to the output} 440 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 500 0 0 {name=Mnor_down_in0 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 500 0 0 {name=l25 lab=in}
C {lab_pin.sym} 520 470 0 1 {name=l26 lab=gate_n0}
C {lab_pin.sym} 520 530 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 520 500 0 1 {name=l28 lab=vss}
T {0.4u: on a rising input turns the pull-down off first} 440 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 750 0 0 {name=Mnor_down_block0 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 750 0 0 {name=l29 lab=block_n0}
C {lab_pin.sym} 520 720 0 1 {name=l30 lab=gate_n0}
C {lab_pin.sym} 520 780 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 520 750 0 1 {name=l32 lab=vss}
T {0.2u: only holds gate_n0 low} 440 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=Mrelease_up0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l33 lab=gate_n0}
C {lab_pin.sym} 1020 -30 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1020 30 0 1 {name=l35 lab=release_p0}
C {lab_pin.sym} 1020 0 0 1 {name=l36 lab=vdd}
T {0.3u over 0.15u: low threshold, so release_p0 rises} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=Mrelease_down0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 500 0 0 {name=l37 lab=gate_n0}
C {lab_pin.sym} 1020 470 0 1 {name=l38 lab=release_p0}
C {lab_pin.sym} 1020 530 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1020 500 0 1 {name=l40 lab=vss}
T {only once the pull-down gate is near vss} 940 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=Mblock_up0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l41 lab=gate_p0}
C {lab_pin.sym} 1520 -30 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1520 30 0 1 {name=l43 lab=block_n0}
C {lab_pin.sym} 1520 0 0 1 {name=l44 lab=vdd}
T {0.3u over 0.3u: block_n0 falls only once} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=Mblock_down0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 500 0 0 {name=l45 lab=gate_p0}
C {lab_pin.sym} 1520 470 0 1 {name=l46 lab=block_n0}
C {lab_pin.sym} 1520 530 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1520 500 0 1 {name=l48 lab=vss}
T {the pull-up gate is near vdd} 1440 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=Mpull_up0 l=0.13u w=22u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l49 lab=gate_p0}
C {lab_pin.sym} 2020 -30 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 2020 30 0 1 {name=l51 lab=plate}
C {lab_pin.sym} 2020 0 0 1 {name=l52 lab=vdd}
T {22u, one of 8 equal segments: alone it sets the slow-range edge, under 8 ns at ss_cold} 1940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 500 0 0 {name=Mpull_down0 l=0.13u w=9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 500 0 0 {name=l53 lab=gate_n0}
C {lab_pin.sym} 2020 470 0 1 {name=l54 lab=plate}
C {lab_pin.sym} 2020 530 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2020 500 0 1 {name=l56 lab=vss}
T {9u, one of 8 segments: holds the plate at vss while the pump is stopped} 1940 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=Mnand_up_in_group l=0.13u w=8.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1300 0 0 {name=l57 lab=in}
C {lab_pin.sym} 20 1270 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 20 1330 0 1 {name=l59 lab=gate_p_group}
C {lab_pin.sym} 20 1300 0 1 {name=l60 lab=vdd}
T {7 x 1.2u} -60 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1550 0 0 {name=Mnand_up_release_group l=0.13u w=2.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1550 0 0 {name=l61 lab=release_p_group}
C {lab_pin.sym} 20 1520 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 20 1580 0 1 {name=l63 lab=gate_p_group}
C {lab_pin.sym} 20 1550 0 1 {name=l64 lab=vdd}
T {7 x 0.3u} -60 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=Mnand_down_in_group l=0.13u w=8.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1800 0 0 {name=l65 lab=in}
C {lab_pin.sym} 20 1770 0 1 {name=l66 lab=gate_p_group}
C {lab_pin.sym} 20 1830 0 1 {name=l67 lab=nand_stack_group}
C {lab_pin.sym} 20 1800 0 1 {name=l68 lab=vss}
T {7 x 1.2u stack: gate_p_group, about 0.3 pF, falls in about 0.2 ns at tt} -60 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2050 0 0 {name=Mnand_down_release_group l=0.13u w=8.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2050 0 0 {name=l69 lab=release_p_group}
C {lab_pin.sym} 20 2020 0 1 {name=l70 lab=nand_stack_group}
C {lab_pin.sym} 20 2080 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 20 2050 0 1 {name=l72 lab=vss}
T {7 x 1.2u: enable next to vss, so the idle stack node stays inside the rails} -60 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1300 0 0 {name=Mnor_up_block_group l=0.13u w=9.1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1300 0 0 {name=l73 lab=block_n_group}
C {lab_pin.sym} 520 1270 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 520 1330 0 1 {name=l75 lab=nor_stack_group}
C {lab_pin.sym} 520 1300 0 1 {name=l76 lab=vdd}
T {7 x 1.3u: enable next to vdd, same reason} 440 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1550 0 0 {name=Mnor_up_in_group l=0.13u w=9.1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1550 0 0 {name=l77 lab=in}
C {lab_pin.sym} 520 1520 0 1 {name=l78 lab=nor_stack_group}
C {lab_pin.sym} 520 1580 0 1 {name=l79 lab=gate_n_group}
C {lab_pin.sym} 520 1550 0 1 {name=l80 lab=vdd}
T {7 x 1.3u stack: gate_n_group, about 0.15 pF} 440 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1800 0 0 {name=Mnor_down_in_group l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1800 0 0 {name=l81 lab=in}
C {lab_pin.sym} 520 1770 0 1 {name=l82 lab=gate_n_group}
C {lab_pin.sym} 520 1830 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 520 1800 0 1 {name=l84 lab=vss}
T {7 x 0.4u} 440 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2050 0 0 {name=Mnor_down_block_group l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 2050 0 0 {name=l85 lab=block_n_group}
C {lab_pin.sym} 520 2020 0 1 {name=l86 lab=gate_n_group}
C {lab_pin.sym} 520 2080 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 520 2050 0 1 {name=l88 lab=vss}
T {7 x 0.2u} 440 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1300 0 0 {name=Mrelease_up_slow_group l=0.13u w=2.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1300 0 0 {name=l89 lab=slow}
C {lab_pin.sym} 1020 1270 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 1020 1330 0 1 {name=l91 lab=release_stack_group}
C {lab_pin.sym} 1020 1300 0 1 {name=l92 lab=vdd}
T {7 x 0.3u: NOR with slow, release_p_group} 940 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1550 0 0 {name=Mrelease_up_gate_group l=0.13u w=2.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1550 0 0 {name=l93 lab=gate_n_group}
C {lab_pin.sym} 1020 1520 0 1 {name=l94 lab=release_stack_group}
C {lab_pin.sym} 1020 1580 0 1 {name=l95 lab=release_p_group}
C {lab_pin.sym} 1020 1550 0 1 {name=l96 lab=vdd}
T {stays low while slow is high} 940 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1800 0 0 {name=Mrelease_down_gate_group l=0.13u w=1.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1800 0 0 {name=l97 lab=gate_n_group}
C {lab_pin.sym} 1020 1770 0 1 {name=l98 lab=release_p_group}
C {lab_pin.sym} 1020 1830 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1020 1800 0 1 {name=l100 lab=vss}
T {7 x 0.15u: series pull-up keeps the threshold low} 940 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2050 0 0 {name=Mrelease_down_slow_group l=0.13u w=1.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2050 0 0 {name=l101 lab=slow}
C {lab_pin.sym} 1020 2020 0 1 {name=l102 lab=release_p_group}
C {lab_pin.sym} 1020 2080 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1020 2050 0 1 {name=l104 lab=vss}
T {7 x 0.15u} 940 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1300 0 0 {name=Mblock_up_gate_group l=0.13u w=2.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1300 0 0 {name=l105 lab=gate_p_group}
C {lab_pin.sym} 1520 1270 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 1520 1330 0 1 {name=l107 lab=block_n_group}
C {lab_pin.sym} 1520 1300 0 1 {name=l108 lab=vdd}
T {7 x 0.3u: NAND with fast, block_n_group} 1440 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1550 0 0 {name=Mblock_up_fast_group l=0.13u w=1.05u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1550 0 0 {name=l109 lab=fast}
C {lab_pin.sym} 1520 1520 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 1520 1580 0 1 {name=l111 lab=block_n_group}
C {lab_pin.sym} 1520 1550 0 1 {name=l112 lab=vdd}
T {stays high while fast is low; never on an edge} 1440 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1800 0 0 {name=Mblock_down_gate_group l=0.13u w=2.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1800 0 0 {name=l113 lab=gate_p_group}
C {lab_pin.sym} 1520 1770 0 1 {name=l114 lab=block_n_group}
C {lab_pin.sym} 1520 1830 0 1 {name=l115 lab=block_stack_group}
C {lab_pin.sym} 1520 1800 0 1 {name=l116 lab=vss}
T {7 x 0.3u stack keeps the threshold high} 1440 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2050 0 0 {name=Mblock_down_fast_group l=0.13u w=2.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 2050 0 0 {name=l117 lab=fast}
C {lab_pin.sym} 1520 2020 0 1 {name=l118 lab=block_stack_group}
C {lab_pin.sym} 1520 2080 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1520 2050 0 1 {name=l120 lab=vss}
T {7 x 0.3u} 1440 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1300 0 0 {name=Mpull_up_group l=0.13u w=154u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 1300 0 0 {name=l121 lab=gate_p_group}
C {lab_pin.sym} 2020 1270 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 2020 1330 0 1 {name=l123 lab=plate}
C {lab_pin.sym} 2020 1300 0 1 {name=l124 lab=vdd}
T {154u = 7 x 22u; 176u in all gives a 1 ns edge into 13.8 pF at ss and 1.08 V} 1940 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1800 0 0 {name=Mpull_down_group l=0.13u w=63u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1800 0 0 {name=l125 lab=gate_n_group}
C {lab_pin.sym} 2020 1770 0 1 {name=l126 lab=plate}
C {lab_pin.sym} 2020 1830 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 2020 1800 0 1 {name=l128 lab=vss}
T {63u = 7 x 9u; 72u in all matches the pull-up edge} 1940 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1300 0 0 {name=Mhold_up_group l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 1300 0 0 {name=l161 lab=fast}
C {lab_pin.sym} 2620 1270 0 1 {name=l162 lab=vdd}
C {lab_pin.sym} 2620 1330 0 1 {name=l163 lab=gate_p_group}
C {lab_pin.sym} 2620 1300 0 1 {name=l164 lab=vdd}
T {8u: holds the idle group's gate at vdd in the slow range, where a rising plate lifts it through the pull-up's drain overlap} 2540 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1800 0 0 {name=Mhold_down_group l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 1800 0 0 {name=l165 lab=slow}
C {lab_pin.sym} 2620 1770 0 1 {name=l166 lab=gate_n_group}
C {lab_pin.sym} 2620 1830 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 2620 1800 0 1 {name=l168 lab=vss}
T {4u: same at vss for a falling plate} 2540 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2400 0 0 {name=Mslow_up l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 2400 0 0 {name=l129 lab=fast}
C {lab_pin.sym} 2020 2370 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 2020 2430 0 1 {name=l131 lab=slow}
C {lab_pin.sym} 2020 2400 0 1 {name=l132 lab=vdd}
T {0.5u over 0.3u: drives only the release NOR inputs,} 1940 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2650 0 0 {name=Mslow_down l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 2650 0 0 {name=l133 lab=fast}
C {lab_pin.sym} 2020 2620 0 1 {name=l134 lab=slow}
C {lab_pin.sym} 2020 2680 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 2020 2650 0 1 {name=l136 lab=vss}
T {shared by segments 1 to 7} 1940 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 0 0 0 {name=Cwire_in model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3000 -30 0 1 {name=l137 lab=in}
C {lab_pin.sym} 3000 30 0 1 {name=l138 lab=vss}
T {input line along 8 segments} 2940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 250 0 0 {name=Cwire_fast model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3000 220 0 1 {name=l139 lab=fast}
C {lab_pin.sym} 3000 280 0 1 {name=l140 lab=vss}
T {enable line along 7 segments} 2940 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 500 0 0 {name=Cwire_slow model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3000 470 0 1 {name=l141 lab=slow}
C {lab_pin.sym} 3000 530 0 1 {name=l142 lab=vss}
T {enable line along 7 segments} 2940 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 750 0 0 {name=Cwire_plate model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 3000 720 0 1 {name=l143 lab=plate}
C {lab_pin.sym} 3000 780 0 1 {name=l144 lab=vss}
T {wide output strap to the plate pin} 2940 800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3500 0 0 0 {name=Cwire_gate_p0 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3500 -30 0 1 {name=l145 lab=gate_p0}
C {lab_pin.sym} 3500 30 0 1 {name=l146 lab=vss}
T {local gate} 3440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3500 250 0 0 {name=Cwire_gate_n0 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3500 220 0 1 {name=l147 lab=gate_n0}
C {lab_pin.sym} 3500 280 0 1 {name=l148 lab=vss}
T {local gate} 3440 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3500 500 0 0 {name=Cwire_release_p0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3500 470 0 1 {name=l149 lab=release_p0}
C {lab_pin.sym} 3500 530 0 1 {name=l150 lab=vss}
T {local} 3440 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3500 750 0 0 {name=Cwire_block_n0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3500 720 0 1 {name=l151 lab=block_n0}
C {lab_pin.sym} 3500 780 0 1 {name=l152 lab=vss}
T {local} 3440 800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4000 0 0 0 {name=Cwire_gate_p_group model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 4000 -30 0 1 {name=l153 lab=gate_p_group}
C {lab_pin.sym} 4000 30 0 1 {name=l154 lab=vss}
T {7 segments of gate line} 3940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4000 250 0 0 {name=Cwire_gate_n_group model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 4000 220 0 1 {name=l155 lab=gate_n_group}
C {lab_pin.sym} 4000 280 0 1 {name=l156 lab=vss}
T {7 segments of gate line} 3940 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4000 500 0 0 {name=Cwire_release_p_group model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 4000 470 0 1 {name=l157 lab=release_p_group}
C {lab_pin.sym} 4000 530 0 1 {name=l158 lab=vss}
T {7 local nets} 3940 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4000 750 0 0 {name=Cwire_block_n_group model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 4000 720 0 1 {name=l159 lab=block_n_group}
C {lab_pin.sym} 4000 780 0 1 {name=l160 lab=vss}
T {7 local nets} 3940 800 0 0 0.2 0.2 {}
T {Non-inverting segmented buffer for one flying-capacitor bottom plate. Each segment: gate_p = NAND(in, release_p), gate_n = NOR(in, block_n).} -400 -650 0 0 0.3 0.3 {}
T {release_p rises only after gate_n has fallen, and block_n falls only after gate_p has risen, so the pull-up and pull-down never conduct together.} -400 -610 0 0 0.3 0.3 {}
T {Segment 0 is always on. In segments 1 to 7, fast low holds release_p low and block_n high, so both output devices stay off.} -400 -570 0 0 0.3 0.3 {}
T {SEGMENTS 1 TO 7: simulated as one group of 7 times a segment's widths; layout draws 7 segments, each with its own predriver} -400 1150 0 0 0.3 0.3 {}
T {SEGMENT 0} -400 -150 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=fast}
C {opin.sym} -400 -320 0 0 {name=p3 lab=plate}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vss}
