v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -800 40 0 0 {name=p2 lab=run}
C {ipin.sym} -800 80 0 0 {name=p3 lab=long_dead}
C {opin.sym} -800 120 0 0 {name=p4 lab=switch_a}
C {opin.sym} -800 160 0 0 {name=p5 lab=switch_a_n}
C {opin.sym} -800 200 0 0 {name=p6 lab=switch_b}
C {opin.sym} -800 240 0 0 {name=p7 lab=switch_b_n}
C {opin.sym} -800 280 0 0 {name=p8 lab=plate_a}
C {opin.sym} -800 320 0 0 {name=p9 lab=plate_b}
C {iopin.sym} -800 360 0 0 {name=p10 lab=vdd}
C {iopin.sym} -800 400 0 0 {name=p11 lab=vss}
T {CLOCK AND MODE INVERTERS} 0 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mclk_n_up l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=lp_clk_n_up_g lab=clk}
C {lab_pin.sym} 20 -30 0 1 {name=lp_clk_n_up_s lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=lp_clk_n_up_d lab=clk_n}
C {lab_pin.sym} 20 0 0 1 {name=lp_clk_n_up_b lab=vdd}
T {1.5u: clk_n for phase B, small load on clk} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=Mclk_n_down l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=lp_clk_n_down_g lab=clk}
C {lab_pin.sym} 520 -30 0 1 {name=lp_clk_n_down_d lab=clk_n}
C {lab_pin.sym} 520 30 0 1 {name=lp_clk_n_down_s lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=lp_clk_n_down_b lab=vss}
T {0.8u: matches the pull-up} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=Mlong_dead_n_up l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=lp_long_dead_n_up_g lab=long_dead}
C {lab_pin.sym} 1020 -30 0 1 {name=lp_long_dead_n_up_s lab=vdd}
C {lab_pin.sym} 1020 30 0 1 {name=lp_long_dead_n_up_d lab=long_dead_n}
C {lab_pin.sym} 1020 0 0 1 {name=lp_long_dead_n_up_b lab=vdd}
T {0.3u: static mode line, moves only at a clk edge} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=Mlong_dead_n_down l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=lp_long_dead_n_down_g lab=long_dead}
C {lab_pin.sym} 1520 -30 0 1 {name=lp_long_dead_n_down_d lab=long_dead_n}
C {lab_pin.sym} 1520 30 0 1 {name=lp_long_dead_n_down_s lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=lp_long_dead_n_down_b lab=vss}
T {0.15u: minimum} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 0 0 0 {name=Cwire_clk model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=lp_wire_clk_p lab=clk}
C {lab_pin.sym} 2000 30 0 0 {name=lp_wire_clk_m lab=vss}
T {clk to both halves} 2020 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2300 0 0 0 {name=Cwire_clk_n model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2300 -30 0 0 {name=lp_wire_clk_n_p lab=clk_n}
C {lab_pin.sym} 2300 30 0 0 {name=lp_wire_clk_n_m lab=vss}
T {clk_n to half B} 2320 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 0 0 0 {name=Cwire_run model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 0 {name=lp_wire_run_p lab=run}
C {lab_pin.sym} 2600 30 0 0 {name=lp_wire_run_m lab=vss}
T {run to both halves} 2620 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2900 0 0 0 {name=Cwire_long_dead model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2900 -30 0 0 {name=lp_wire_long_dead_p lab=long_dead}
C {lab_pin.sym} 2900 30 0 0 {name=lp_wire_long_dead_m lab=vss}
T {short input net} 2920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3200 0 0 0 {name=Cwire_long_dead_n model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3200 -30 0 0 {name=lp_wire_long_dead_n_p lab=long_dead_n}
C {lab_pin.sym} 3200 30 0 0 {name=lp_wire_long_dead_n_m lab=vss}
T {to all four delay legs} 3220 50 0 0 0.2 0.2 {}
T {PHASE A REQUEST} 0 400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=Mrequest_up_clk_a l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=lp_request_up_clk_a_g lab=clk}
C {lab_pin.sym} 20 570 0 1 {name=lp_request_up_clk_a_s lab=vdd}
C {lab_pin.sym} 20 630 0 1 {name=lp_request_up_clk_a_d lab=request_a}
C {lab_pin.sym} 20 600 0 1 {name=lp_request_up_clk_a_b lab=vdd}
T {2.5u: lifts request_a fast, so switch_a falls fast} -60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=Mrequest_up_run_a l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 600 0 0 {name=lp_request_up_run_a_g lab=run}
C {lab_pin.sym} 520 570 0 1 {name=lp_request_up_run_a_s lab=vdd}
C {lab_pin.sym} 520 630 0 1 {name=lp_request_up_run_a_d lab=request_a}
C {lab_pin.sym} 520 600 0 1 {name=lp_request_up_run_a_b lab=vdd}
T {2.5u: stop turns the phase off at once} 440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=Mrequest_up_ready_a l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 600 0 0 {name=lp_request_up_ready_a_g lab=ready_a}
C {lab_pin.sym} 1020 570 0 1 {name=lp_request_up_ready_a_s lab=vdd}
C {lab_pin.sym} 1020 630 0 1 {name=lp_request_up_ready_a_d lab=request_a}
C {lab_pin.sym} 1020 600 0 1 {name=lp_request_up_ready_a_b lab=vdd}
T {2.5u: same as the other inputs} 940 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=Mrequest_down_ready_a l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 600 0 0 {name=lp_request_down_ready_a_g lab=ready_a}
C {lab_pin.sym} 1520 570 0 1 {name=lp_request_down_ready_a_d lab=request_a}
C {lab_pin.sym} 1520 630 0 1 {name=lp_request_down_ready_a_s lab=request_stack1_a}
C {lab_pin.sym} 1520 600 0 1 {name=lp_request_down_ready_a_b lab=vss}
T {3u stack: ready_a comes last, so next to the output} 1440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=Mrequest_down_clk_a l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 600 0 0 {name=lp_request_down_clk_a_g lab=clk}
C {lab_pin.sym} 2020 570 0 1 {name=lp_request_down_clk_a_d lab=request_stack1_a}
C {lab_pin.sym} 2020 630 0 1 {name=lp_request_down_clk_a_s lab=request_stack2_a}
C {lab_pin.sym} 2020 600 0 1 {name=lp_request_down_clk_a_b lab=vss}
T {3u stack} 1940 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 600 0 0 {name=Mrequest_down_run_a l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 600 0 0 {name=lp_request_down_run_a_g lab=run}
C {lab_pin.sym} 2520 570 0 1 {name=lp_request_down_run_a_d lab=request_stack2_a}
C {lab_pin.sym} 2520 630 0 1 {name=lp_request_down_run_a_s lab=vss}
C {lab_pin.sym} 2520 600 0 1 {name=lp_request_down_run_a_b lab=vss}
T {3u stack} 2440 650 0 0 0.2 0.2 {}
T {PHASE A LINE DRIVERS} 0 750 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=Mline_up_a l=0.13u w=34u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=lp_line_up_a_g lab=request_a}
C {lab_pin.sym} 20 870 0 1 {name=lp_line_up_a_s lab=vdd}
C {lab_pin.sym} 20 930 0 1 {name=lp_line_up_a_d lab=switch_a}
C {lab_pin.sym} 20 900 0 1 {name=lp_line_up_a_b lab=vdd}
T {34u: 1.5 pF line rises about as fast as it falls} -60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 900 0 0 {name=Mline_down_a l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 900 0 0 {name=lp_line_down_a_g lab=request_a}
C {lab_pin.sym} 520 870 0 1 {name=lp_line_down_a_d lab=switch_a}
C {lab_pin.sym} 520 930 0 1 {name=lp_line_down_a_s lab=vss}
C {lab_pin.sym} 520 900 0 1 {name=lp_line_down_a_b lab=vss}
T {20u: 1.5 pF falls in 0.45 ns at ss_cold} 440 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 900 0 0 {name=Mpre_up_a l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 900 0 0 {name=lp_pre_up_a_g lab=request_a}
C {lab_pin.sym} 1020 870 0 1 {name=lp_pre_up_a_s lab=vdd}
C {lab_pin.sym} 1020 930 0 1 {name=lp_pre_up_a_d lab=request_n_a}
C {lab_pin.sym} 1020 900 0 1 {name=lp_pre_up_a_b lab=vdd}
T {8u: pre-driver for switch_a_n} 940 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=Mpre_down_a l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 900 0 0 {name=lp_pre_down_a_g lab=request_a}
C {lab_pin.sym} 1520 870 0 1 {name=lp_pre_down_a_d lab=request_n_a}
C {lab_pin.sym} 1520 930 0 1 {name=lp_pre_down_a_s lab=vss}
C {lab_pin.sym} 1520 900 0 1 {name=lp_pre_down_a_b lab=vss}
T {6u: strong, switch_a_n rises with the fall of switch_a} 1440 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=Mline_n_up_a l=0.13u w=36u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 900 0 0 {name=lp_line_n_up_a_g lab=request_n_a}
C {lab_pin.sym} 2020 870 0 1 {name=lp_line_n_up_a_s lab=vdd}
C {lab_pin.sym} 2020 930 0 1 {name=lp_line_n_up_a_d lab=switch_a_n}
C {lab_pin.sym} 2020 900 0 1 {name=lp_line_n_up_a_b lab=vdd}
T {36u: above switch_a's driver to make up the pre-driver} 1940 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 900 0 0 {name=Mline_n_down_a l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 900 0 0 {name=lp_line_n_down_a_g lab=request_n_a}
C {lab_pin.sym} 2520 870 0 1 {name=lp_line_n_down_a_d lab=switch_a_n}
C {lab_pin.sym} 2520 930 0 1 {name=lp_line_n_down_a_s lab=vss}
C {lab_pin.sym} 2520 900 0 1 {name=lp_line_n_down_a_b lab=vss}
T {24u: same reason} 2440 950 0 0 0.2 0.2 {}
T {PHASE A HOLD, SLOW FALL} 0 1050 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=Mhold_up_a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=lp_hold_up_a_g lab=request_a}
C {lab_pin.sym} 20 1170 0 1 {name=lp_hold_up_a_s lab=vdd}
C {lab_pin.sym} 20 1230 0 1 {name=lp_hold_up_a_d lab=hold_a}
C {lab_pin.sym} 20 1200 0 1 {name=lp_hold_up_a_b lab=vdd}
T {0.6u: hold_a rises at once with the phase} -60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1200 0 0 {name=Mhold_weak_a l=5.64u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1200 0 0 {name=lp_hold_weak_a_g lab=request_a}
C {lab_pin.sym} 520 1170 0 1 {name=lp_hold_weak_a_d lab=hold_a}
C {lab_pin.sym} 520 1230 0 1 {name=lp_hold_weak_a_s lab=vss}
C {lab_pin.sym} 520 1200 0 1 {name=lp_hold_weak_a_b lab=vss}
T {0.15u/5.64u: alone in the slow range, plate edge 9 ns after the phase} 440 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=Mhold_strong_a l=3u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1200 0 0 {name=lp_hold_strong_a_g lab=request_a}
C {lab_pin.sym} 1020 1170 0 1 {name=lp_hold_strong_a_d lab=hold_leg_a}
C {lab_pin.sym} 1020 1230 0 1 {name=lp_hold_strong_a_s lab=vss}
C {lab_pin.sym} 1020 1200 0 1 {name=lp_hold_strong_a_b lab=vss}
T {0.4u/2.7u: added in the fast range, plate edge 2.5 ns after the phase at tt, 3.2 ns at ss_cold} 940 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=Mhold_enable_a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1200 0 0 {name=lp_hold_enable_a_g lab=long_dead_n}
C {lab_pin.sym} 1520 1170 0 1 {name=lp_hold_enable_a_d lab=hold_a}
C {lab_pin.sym} 1520 1230 0 1 {name=lp_hold_enable_a_s lab=hold_leg_a}
C {lab_pin.sym} 1520 1200 0 1 {name=lp_hold_enable_a_b lab=vss}
T {0.3u: switches the strong leg, no timing of its own} 1440 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8500 1200 0 0 {name=Mhold_enable_p_a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8480 1200 0 0 {name=lp_hold_enable_p_a_g lab=long_dead}
C {lab_pin.sym} 8520 1170 0 1 {name=lp_hold_enable_p_a_s lab=hold_a}
C {lab_pin.sym} 8520 1230 0 1 {name=lp_hold_enable_p_a_d lab=hold_leg_a}
C {lab_pin.sym} 8520 1200 0 1 {name=lp_hold_enable_p_a_b lab=vdd}
T {0.3u: with the NMOS a full switch, so the leg never floats above the delay node} 8440 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 1500 0 0 {name=Mhold_park_a l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5980 1500 0 0 {name=lp_hold_park_a_g lab=long_dead}
C {lab_pin.sym} 6020 1470 0 1 {name=lp_hold_park_a_d lab=hold_leg_a}
C {lab_pin.sym} 6020 1530 0 1 {name=lp_hold_park_a_s lab=vss}
C {lab_pin.sym} 6020 1500 0 1 {name=lp_hold_park_a_b lab=vss}
T {0.15u: holds the idle leg at vss, so it cannot float below ground} 5940 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1200 0 0 {name=Chold_a model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1170 0 0 {name=lp_hold_a_plus lab=hold_a}
C {lab_pin.sym} 2000 1230 0 0 {name=lp_hold_a_minus lab=vss}
T {37 fF MIM: low at ss_cold, high at ff_hot, against the devices} 2020 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1200 0 0 {name=Mhold_n_up_a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 1200 0 0 {name=lp_hold_n_up_a_g lab=hold_a}
C {lab_pin.sym} 2520 1170 0 1 {name=lp_hold_n_up_a_s lab=vdd}
C {lab_pin.sym} 2520 1230 0 1 {name=lp_hold_n_up_a_d lab=hold_a_n}
C {lab_pin.sym} 2520 1200 0 1 {name=lp_hold_n_up_a_b lab=vdd}
T {0.6u: sharp hold_a_n for the plate of phase B} 2440 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1200 0 0 {name=Mhold_n_down_a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 1200 0 0 {name=lp_hold_n_down_a_g lab=hold_a}
C {lab_pin.sym} 3020 1170 0 1 {name=lp_hold_n_down_a_d lab=hold_a_n}
C {lab_pin.sym} 3020 1230 0 1 {name=lp_hold_n_down_a_s lab=vss}
C {lab_pin.sym} 3020 1200 0 1 {name=lp_hold_n_down_a_b lab=vss}
T {0.3u: switches near mid-rail} 2940 1250 0 0 0.2 0.2 {}
T {PLATE A, AOI31 plate_n_a = !(hold_a + clk run hold_b_n)} 0 1350 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=Mplate_n_down_hold_a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=lp_plate_n_down_hold_a_g lab=hold_a}
C {lab_pin.sym} 20 1470 0 1 {name=lp_plate_n_down_hold_a_d lab=plate_n_a}
C {lab_pin.sym} 20 1530 0 1 {name=lp_plate_n_down_hold_a_s lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=lp_plate_n_down_hold_a_b lab=vss}
T {0.6u: holds plate A high until hold_a has fallen} -60 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1500 0 0 {name=Mplate_n_down_other_a l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1500 0 0 {name=lp_plate_n_down_other_a_g lab=hold_b_n}
C {lab_pin.sym} 520 1470 0 1 {name=lp_plate_n_down_other_a_d lab=plate_n_a}
C {lab_pin.sym} 520 1530 0 1 {name=lp_plate_n_down_other_a_s lab=plate_stack1_a}
C {lab_pin.sym} 520 1500 0 1 {name=lp_plate_n_down_other_a_b lab=vss}
T {0.9u stack: hold_b_n next to the output, the last input of a running edge} 440 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1500 0 0 {name=Mplate_n_down_clk_a l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1500 0 0 {name=lp_plate_n_down_clk_a_g lab=clk}
C {lab_pin.sym} 1020 1470 0 1 {name=lp_plate_n_down_clk_a_d lab=plate_stack2_a}
C {lab_pin.sym} 1020 1530 0 1 {name=lp_plate_n_down_clk_a_s lab=vss}
C {lab_pin.sym} 1020 1500 0 1 {name=lp_plate_n_down_clk_a_b lab=vss}
T {0.9u stack} 940 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1500 0 0 {name=Mplate_n_down_run_a l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1500 0 0 {name=lp_plate_n_down_run_a_g lab=run}
C {lab_pin.sym} 1520 1470 0 1 {name=lp_plate_n_down_run_a_d lab=plate_stack1_a}
C {lab_pin.sym} 1520 1530 0 1 {name=lp_plate_n_down_run_a_s lab=plate_stack2_a}
C {lab_pin.sym} 1520 1500 0 1 {name=lp_plate_n_down_run_a_b lab=vss}
T {0.9u stack: run between the others, so while stopped the node that the clock pulls below vss never meets a terminal at vdd} 1440 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1500 0 0 {name=Mplate_n_up_clk_a l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 1500 0 0 {name=lp_plate_n_up_clk_a_g lab=clk}
C {lab_pin.sym} 2020 1470 0 1 {name=lp_plate_n_up_clk_a_s lab=vdd}
C {lab_pin.sym} 2020 1530 0 1 {name=lp_plate_n_up_clk_a_d lab=plate_pull_a}
C {lab_pin.sym} 2020 1500 0 1 {name=lp_plate_n_up_clk_a_b lab=vdd}
T {1.2u: in series with the hold pull-up} 1940 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1500 0 0 {name=Mplate_n_up_run_a l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 1500 0 0 {name=lp_plate_n_up_run_a_g lab=run}
C {lab_pin.sym} 2520 1470 0 1 {name=lp_plate_n_up_run_a_s lab=vdd}
C {lab_pin.sym} 2520 1530 0 1 {name=lp_plate_n_up_run_a_d lab=plate_pull_a}
C {lab_pin.sym} 2520 1500 0 1 {name=lp_plate_n_up_run_a_b lab=vdd}
T {1.2u: same} 2440 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1500 0 0 {name=Mplate_n_up_other_a l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 1500 0 0 {name=lp_plate_n_up_other_a_g lab=hold_b_n}
C {lab_pin.sym} 3020 1470 0 1 {name=lp_plate_n_up_other_a_s lab=vdd}
C {lab_pin.sym} 3020 1530 0 1 {name=lp_plate_n_up_other_a_d lab=plate_pull_a}
C {lab_pin.sym} 3020 1500 0 1 {name=lp_plate_n_up_other_a_b lab=vdd}
T {1.2u: same} 2940 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1500 0 0 {name=Mplate_n_up_hold_a l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3480 1500 0 0 {name=lp_plate_n_up_hold_a_g lab=hold_a}
C {lab_pin.sym} 3520 1470 0 1 {name=lp_plate_n_up_hold_a_s lab=plate_pull_a}
C {lab_pin.sym} 3520 1530 0 1 {name=lp_plate_n_up_hold_a_d lab=plate_n_a}
C {lab_pin.sym} 3520 1500 0 1 {name=lp_plate_n_up_hold_a_b lab=vdd}
T {1.2u: plate A falls where hold_a crosses} 3440 1550 0 0 0.2 0.2 {}
T {PLATE A DRIVER AND PHASE A READY, SLOW RISE} 0 1650 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=Mplate_up_a l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1800 0 0 {name=lp_plate_up_a_g lab=plate_n_a}
C {lab_pin.sym} 20 1770 0 1 {name=lp_plate_up_a_s lab=vdd}
C {lab_pin.sym} 20 1830 0 1 {name=lp_plate_up_a_d lab=plate_a}
C {lab_pin.sym} 20 1800 0 1 {name=lp_plate_up_a_b lab=vdd}
T {3u: 0.3 pF of two plate buffers} -60 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1800 0 0 {name=Mplate_down_a l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1800 0 0 {name=lp_plate_down_a_g lab=plate_n_a}
C {lab_pin.sym} 520 1770 0 1 {name=lp_plate_down_a_d lab=plate_a}
C {lab_pin.sym} 520 1830 0 1 {name=lp_plate_down_a_s lab=vss}
C {lab_pin.sym} 520 1800 0 1 {name=lp_plate_down_a_b lab=vss}
T {1.5u: same load} 440 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1800 0 0 {name=Mwait_up_a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1800 0 0 {name=lp_wait_up_a_g lab=plate_a}
C {lab_pin.sym} 1020 1770 0 1 {name=lp_wait_up_a_s lab=vdd}
C {lab_pin.sym} 1020 1830 0 1 {name=lp_wait_up_a_d lab=wait_a}
C {lab_pin.sym} 1020 1800 0 1 {name=lp_wait_up_a_b lab=vdd}
T {0.6u: ready_a drops at once with plate A} 940 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1800 0 0 {name=Mwait_weak_a l=5.45u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1800 0 0 {name=lp_wait_weak_a_g lab=plate_a}
C {lab_pin.sym} 1520 1770 0 1 {name=lp_wait_weak_a_d lab=wait_a}
C {lab_pin.sym} 1520 1830 0 1 {name=lp_wait_weak_a_s lab=vss}
C {lab_pin.sym} 1520 1800 0 1 {name=lp_wait_weak_a_b lab=vss}
T {0.15u/5.45u: alone in the slow range, phase 11 ns after the plate} 1440 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1800 0 0 {name=Mwait_strong_a l=1.6u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1800 0 0 {name=lp_wait_strong_a_g lab=plate_a}
C {lab_pin.sym} 2020 1770 0 1 {name=lp_wait_strong_a_d lab=wait_leg_a}
C {lab_pin.sym} 2020 1830 0 1 {name=lp_wait_strong_a_s lab=vss}
C {lab_pin.sym} 2020 1800 0 1 {name=lp_wait_strong_a_b lab=vss}
T {0.4u/1.6u: added in the fast range, next phase 2.5 ns after the plate at tt} 1940 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1800 0 0 {name=Mwait_enable_a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 1800 0 0 {name=lp_wait_enable_a_g lab=long_dead_n}
C {lab_pin.sym} 2520 1770 0 1 {name=lp_wait_enable_a_d lab=wait_a}
C {lab_pin.sym} 2520 1830 0 1 {name=lp_wait_enable_a_s lab=wait_leg_a}
C {lab_pin.sym} 2520 1800 0 1 {name=lp_wait_enable_a_b lab=vss}
T {0.3u: switches the strong leg} 2440 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9000 1800 0 0 {name=Mwait_enable_p_a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8980 1800 0 0 {name=lp_wait_enable_p_a_g lab=long_dead}
C {lab_pin.sym} 9020 1770 0 1 {name=lp_wait_enable_p_a_s lab=wait_a}
C {lab_pin.sym} 9020 1830 0 1 {name=lp_wait_enable_p_a_d lab=wait_leg_a}
C {lab_pin.sym} 9020 1800 0 1 {name=lp_wait_enable_p_a_b lab=vdd}
T {0.3u: with the NMOS a full switch, so the leg never floats above the delay node} 8940 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6500 2100 0 0 {name=Mwait_park_a l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6480 2100 0 0 {name=lp_wait_park_a_g lab=long_dead}
C {lab_pin.sym} 6520 2070 0 1 {name=lp_wait_park_a_d lab=wait_leg_a}
C {lab_pin.sym} 6520 2130 0 1 {name=lp_wait_park_a_s lab=vss}
C {lab_pin.sym} 6520 2100 0 1 {name=lp_wait_park_a_b lab=vss}
T {0.15u: holds the idle leg at vss, so it cannot float below ground} 6440 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 1800 0 0 {name=Cwait_a model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 1770 0 0 {name=lp_wait_a_plus lab=wait_a}
C {lab_pin.sym} 3000 1830 0 0 {name=lp_wait_a_minus lab=vss}
T {54 fF MIM: tracks the devices over corners} 3020 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1800 0 0 {name=Mready_up_a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3480 1800 0 0 {name=lp_ready_up_a_g lab=wait_a}
C {lab_pin.sym} 3520 1770 0 1 {name=lp_ready_up_a_s lab=vdd}
C {lab_pin.sym} 3520 1830 0 1 {name=lp_ready_up_a_d lab=ready_a}
C {lab_pin.sym} 3520 1800 0 1 {name=lp_ready_up_a_b lab=vdd}
T {1u: sharp edge for the request NAND} 3440 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1800 0 0 {name=Mready_down_a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 1800 0 0 {name=lp_ready_down_a_g lab=wait_a}
C {lab_pin.sym} 4020 1770 0 1 {name=lp_ready_down_a_d lab=ready_a}
C {lab_pin.sym} 4020 1830 0 1 {name=lp_ready_down_a_s lab=vss}
C {lab_pin.sym} 4020 1800 0 1 {name=lp_ready_down_a_b lab=vss}
T {0.5u: switches near mid-rail} 3940 1850 0 0 0.2 0.2 {}
T {PHASE A WIRE LOADS} 0 1950 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 2100 0 0 {name=Cwire_request_a model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 0 2070 0 0 {name=lp_wire_request_a_p lab=request_a}
C {lab_pin.sym} 0 2130 0 0 {name=lp_wire_request_a_m lab=vss}
T {to both line drivers and the hold} 20 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 2100 0 0 {name=Cwire_request_n_a model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 400 2070 0 0 {name=lp_wire_request_n_a_p lab=request_n_a}
C {lab_pin.sym} 400 2130 0 0 {name=lp_wire_request_n_a_m lab=vss}
T {pre-driver to driver} 420 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 2100 0 0 {name=Cwire_hold_a model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 2070 0 0 {name=lp_wire_hold_a_p lab=hold_a}
C {lab_pin.sym} 800 2130 0 0 {name=lp_wire_hold_a_m lab=vss}
T {local} 820 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 2100 0 0 {name=Cwire_hold_a_n model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1200 2070 0 0 {name=lp_wire_hold_a_n_p lab=hold_a_n}
C {lab_pin.sym} 1200 2130 0 0 {name=lp_wire_hold_a_n_m lab=vss}
T {crosses to half B} 1220 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 2100 0 0 {name=Cwire_plate_n_a model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 2070 0 0 {name=lp_wire_plate_n_a_p lab=plate_n_a}
C {lab_pin.sym} 1600 2130 0 0 {name=lp_wire_plate_n_a_m lab=vss}
T {local} 1620 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 2100 0 0 {name=Cwire_wait_a model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 2070 0 0 {name=lp_wire_wait_a_p lab=wait_a}
C {lab_pin.sym} 2000 2130 0 0 {name=lp_wire_wait_a_m lab=vss}
T {local} 2020 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 2100 0 0 {name=Cwire_ready_a model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2400 2070 0 0 {name=lp_wire_ready_a_p lab=ready_a}
C {lab_pin.sym} 2400 2130 0 0 {name=lp_wire_ready_a_m lab=vss}
T {back to the request NAND} 2420 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 2100 0 0 {name=Cwire_switch_a model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2800 2070 0 0 {name=lp_wire_switch_a_p lab=switch_a}
C {lab_pin.sym} 2800 2130 0 0 {name=lp_wire_switch_a_m lab=vss}
T {line out to the shifters} 2820 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3200 2100 0 0 {name=Cwire_switch_a_n model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 3200 2070 0 0 {name=lp_wire_switch_a_n_p lab=switch_a_n}
C {lab_pin.sym} 3200 2130 0 0 {name=lp_wire_switch_a_n_m lab=vss}
T {line out to the shifters} 3220 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3600 2100 0 0 {name=Cwire_plate_a model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 3600 2070 0 0 {name=lp_wire_plate_a_p lab=plate_a}
C {lab_pin.sym} 3600 2130 0 0 {name=lp_wire_plate_a_m lab=vss}
T {to two plate buffers} 3620 2150 0 0 0.2 0.2 {}
T {PHASE B REQUEST} 0 2400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=Mrequest_up_clk_b l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2600 0 0 {name=lp_request_up_clk_b_g lab=clk_n}
C {lab_pin.sym} 20 2570 0 1 {name=lp_request_up_clk_b_s lab=vdd}
C {lab_pin.sym} 20 2630 0 1 {name=lp_request_up_clk_b_d lab=request_b}
C {lab_pin.sym} 20 2600 0 1 {name=lp_request_up_clk_b_b lab=vdd}
T {2.5u: lifts request_b fast, so switch_b falls fast} -60 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2600 0 0 {name=Mrequest_up_run_b l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 2600 0 0 {name=lp_request_up_run_b_g lab=run}
C {lab_pin.sym} 520 2570 0 1 {name=lp_request_up_run_b_s lab=vdd}
C {lab_pin.sym} 520 2630 0 1 {name=lp_request_up_run_b_d lab=request_b}
C {lab_pin.sym} 520 2600 0 1 {name=lp_request_up_run_b_b lab=vdd}
T {2.5u: stop turns the phase off at once} 440 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2600 0 0 {name=Mrequest_up_ready_b l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2600 0 0 {name=lp_request_up_ready_b_g lab=ready_b}
C {lab_pin.sym} 1020 2570 0 1 {name=lp_request_up_ready_b_s lab=vdd}
C {lab_pin.sym} 1020 2630 0 1 {name=lp_request_up_ready_b_d lab=request_b}
C {lab_pin.sym} 1020 2600 0 1 {name=lp_request_up_ready_b_b lab=vdd}
T {2.5u: same as the other inputs} 940 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2600 0 0 {name=Mrequest_down_ready_b l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 2600 0 0 {name=lp_request_down_ready_b_g lab=ready_b}
C {lab_pin.sym} 1520 2570 0 1 {name=lp_request_down_ready_b_d lab=request_b}
C {lab_pin.sym} 1520 2630 0 1 {name=lp_request_down_ready_b_s lab=request_stack1_b}
C {lab_pin.sym} 1520 2600 0 1 {name=lp_request_down_ready_b_b lab=vss}
T {3u stack: ready_b comes last, so next to the output} 1440 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2600 0 0 {name=Mrequest_down_clk_b l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 2600 0 0 {name=lp_request_down_clk_b_g lab=clk_n}
C {lab_pin.sym} 2020 2570 0 1 {name=lp_request_down_clk_b_d lab=request_stack1_b}
C {lab_pin.sym} 2020 2630 0 1 {name=lp_request_down_clk_b_s lab=request_stack2_b}
C {lab_pin.sym} 2020 2600 0 1 {name=lp_request_down_clk_b_b lab=vss}
T {3u stack} 1940 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 2600 0 0 {name=Mrequest_down_run_b l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 2600 0 0 {name=lp_request_down_run_b_g lab=run}
C {lab_pin.sym} 2520 2570 0 1 {name=lp_request_down_run_b_d lab=request_stack2_b}
C {lab_pin.sym} 2520 2630 0 1 {name=lp_request_down_run_b_s lab=vss}
C {lab_pin.sym} 2520 2600 0 1 {name=lp_request_down_run_b_b lab=vss}
T {3u stack} 2440 2650 0 0 0.2 0.2 {}
T {PHASE B LINE DRIVERS} 0 2750 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2900 0 0 {name=Mline_up_b l=0.13u w=34u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2900 0 0 {name=lp_line_up_b_g lab=request_b}
C {lab_pin.sym} 20 2870 0 1 {name=lp_line_up_b_s lab=vdd}
C {lab_pin.sym} 20 2930 0 1 {name=lp_line_up_b_d lab=switch_b}
C {lab_pin.sym} 20 2900 0 1 {name=lp_line_up_b_b lab=vdd}
T {34u: 1.5 pF line rises about as fast as it falls} -60 2950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2900 0 0 {name=Mline_down_b l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 2900 0 0 {name=lp_line_down_b_g lab=request_b}
C {lab_pin.sym} 520 2870 0 1 {name=lp_line_down_b_d lab=switch_b}
C {lab_pin.sym} 520 2930 0 1 {name=lp_line_down_b_s lab=vss}
C {lab_pin.sym} 520 2900 0 1 {name=lp_line_down_b_b lab=vss}
T {20u: 1.5 pF falls in 0.45 ns at ss_cold} 440 2950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2900 0 0 {name=Mpre_up_b l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2900 0 0 {name=lp_pre_up_b_g lab=request_b}
C {lab_pin.sym} 1020 2870 0 1 {name=lp_pre_up_b_s lab=vdd}
C {lab_pin.sym} 1020 2930 0 1 {name=lp_pre_up_b_d lab=request_n_b}
C {lab_pin.sym} 1020 2900 0 1 {name=lp_pre_up_b_b lab=vdd}
T {8u: pre-driver for switch_b_n} 940 2950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2900 0 0 {name=Mpre_down_b l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 2900 0 0 {name=lp_pre_down_b_g lab=request_b}
C {lab_pin.sym} 1520 2870 0 1 {name=lp_pre_down_b_d lab=request_n_b}
C {lab_pin.sym} 1520 2930 0 1 {name=lp_pre_down_b_s lab=vss}
C {lab_pin.sym} 1520 2900 0 1 {name=lp_pre_down_b_b lab=vss}
T {6u: strong, switch_b_n rises with the fall of switch_b} 1440 2950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2900 0 0 {name=Mline_n_up_b l=0.13u w=36u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 2900 0 0 {name=lp_line_n_up_b_g lab=request_n_b}
C {lab_pin.sym} 2020 2870 0 1 {name=lp_line_n_up_b_s lab=vdd}
C {lab_pin.sym} 2020 2930 0 1 {name=lp_line_n_up_b_d lab=switch_b_n}
C {lab_pin.sym} 2020 2900 0 1 {name=lp_line_n_up_b_b lab=vdd}
T {36u: above switch_b's driver to make up the pre-driver} 1940 2950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 2900 0 0 {name=Mline_n_down_b l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 2900 0 0 {name=lp_line_n_down_b_g lab=request_n_b}
C {lab_pin.sym} 2520 2870 0 1 {name=lp_line_n_down_b_d lab=switch_b_n}
C {lab_pin.sym} 2520 2930 0 1 {name=lp_line_n_down_b_s lab=vss}
C {lab_pin.sym} 2520 2900 0 1 {name=lp_line_n_down_b_b lab=vss}
T {24u: same reason} 2440 2950 0 0 0.2 0.2 {}
T {PHASE B HOLD, SLOW FALL} 0 3050 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3200 0 0 {name=Mhold_up_b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 3200 0 0 {name=lp_hold_up_b_g lab=request_b}
C {lab_pin.sym} 20 3170 0 1 {name=lp_hold_up_b_s lab=vdd}
C {lab_pin.sym} 20 3230 0 1 {name=lp_hold_up_b_d lab=hold_b}
C {lab_pin.sym} 20 3200 0 1 {name=lp_hold_up_b_b lab=vdd}
T {0.6u: hold_b rises at once with the phase} -60 3250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3200 0 0 {name=Mhold_weak_b l=5.64u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 3200 0 0 {name=lp_hold_weak_b_g lab=request_b}
C {lab_pin.sym} 520 3170 0 1 {name=lp_hold_weak_b_d lab=hold_b}
C {lab_pin.sym} 520 3230 0 1 {name=lp_hold_weak_b_s lab=vss}
C {lab_pin.sym} 520 3200 0 1 {name=lp_hold_weak_b_b lab=vss}
T {0.15u/5.64u: alone in the slow range, plate edge 9 ns after the phase} 440 3250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3200 0 0 {name=Mhold_strong_b l=3u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3200 0 0 {name=lp_hold_strong_b_g lab=request_b}
C {lab_pin.sym} 1020 3170 0 1 {name=lp_hold_strong_b_d lab=hold_leg_b}
C {lab_pin.sym} 1020 3230 0 1 {name=lp_hold_strong_b_s lab=vss}
C {lab_pin.sym} 1020 3200 0 1 {name=lp_hold_strong_b_b lab=vss}
T {0.4u/2.7u: added in the fast range, plate edge 2.5 ns after the phase at tt, 3.2 ns at ss_cold} 940 3250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3200 0 0 {name=Mhold_enable_b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 3200 0 0 {name=lp_hold_enable_b_g lab=long_dead_n}
C {lab_pin.sym} 1520 3170 0 1 {name=lp_hold_enable_b_d lab=hold_b}
C {lab_pin.sym} 1520 3230 0 1 {name=lp_hold_enable_b_s lab=hold_leg_b}
C {lab_pin.sym} 1520 3200 0 1 {name=lp_hold_enable_b_b lab=vss}
T {0.3u: switches the strong leg, no timing of its own} 1440 3250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8500 3200 0 0 {name=Mhold_enable_p_b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8480 3200 0 0 {name=lp_hold_enable_p_b_g lab=long_dead}
C {lab_pin.sym} 8520 3170 0 1 {name=lp_hold_enable_p_b_s lab=hold_b}
C {lab_pin.sym} 8520 3230 0 1 {name=lp_hold_enable_p_b_d lab=hold_leg_b}
C {lab_pin.sym} 8520 3200 0 1 {name=lp_hold_enable_p_b_b lab=vdd}
T {0.3u: with the NMOS a full switch, so the leg never floats above the delay node} 8440 3250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 3500 0 0 {name=Mhold_park_b l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6980 3500 0 0 {name=lp_hold_park_b_g lab=long_dead}
C {lab_pin.sym} 7020 3470 0 1 {name=lp_hold_park_b_d lab=hold_leg_b}
C {lab_pin.sym} 7020 3530 0 1 {name=lp_hold_park_b_s lab=vss}
C {lab_pin.sym} 7020 3500 0 1 {name=lp_hold_park_b_b lab=vss}
T {0.15u: holds the idle leg at vss, so it cannot float below ground} 6940 3550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 3200 0 0 {name=Chold_b model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 3170 0 0 {name=lp_hold_b_plus lab=hold_b}
C {lab_pin.sym} 2000 3230 0 0 {name=lp_hold_b_minus lab=vss}
T {37 fF MIM: low at ss_cold, high at ff_hot, against the devices} 2020 3250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 3200 0 0 {name=Mhold_n_up_b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 3200 0 0 {name=lp_hold_n_up_b_g lab=hold_b}
C {lab_pin.sym} 2520 3170 0 1 {name=lp_hold_n_up_b_s lab=vdd}
C {lab_pin.sym} 2520 3230 0 1 {name=lp_hold_n_up_b_d lab=hold_b_n}
C {lab_pin.sym} 2520 3200 0 1 {name=lp_hold_n_up_b_b lab=vdd}
T {0.6u: sharp hold_b_n for the plate of phase A} 2440 3250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 3200 0 0 {name=Mhold_n_down_b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 3200 0 0 {name=lp_hold_n_down_b_g lab=hold_b}
C {lab_pin.sym} 3020 3170 0 1 {name=lp_hold_n_down_b_d lab=hold_b_n}
C {lab_pin.sym} 3020 3230 0 1 {name=lp_hold_n_down_b_s lab=vss}
C {lab_pin.sym} 3020 3200 0 1 {name=lp_hold_n_down_b_b lab=vss}
T {0.3u: switches near mid-rail} 2940 3250 0 0 0.2 0.2 {}
T {PLATE B, AOI31 plate_n_b = !(hold_b + clk_n run hold_a_n)} 0 3350 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3500 0 0 {name=Mplate_n_down_hold_b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 3500 0 0 {name=lp_plate_n_down_hold_b_g lab=hold_b}
C {lab_pin.sym} 20 3470 0 1 {name=lp_plate_n_down_hold_b_d lab=plate_n_b}
C {lab_pin.sym} 20 3530 0 1 {name=lp_plate_n_down_hold_b_s lab=vss}
C {lab_pin.sym} 20 3500 0 1 {name=lp_plate_n_down_hold_b_b lab=vss}
T {0.6u: holds plate B high until hold_b has fallen} -60 3550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3500 0 0 {name=Mplate_n_down_other_b l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 3500 0 0 {name=lp_plate_n_down_other_b_g lab=hold_a_n}
C {lab_pin.sym} 520 3470 0 1 {name=lp_plate_n_down_other_b_d lab=plate_n_b}
C {lab_pin.sym} 520 3530 0 1 {name=lp_plate_n_down_other_b_s lab=plate_stack1_b}
C {lab_pin.sym} 520 3500 0 1 {name=lp_plate_n_down_other_b_b lab=vss}
T {0.9u stack: hold_a_n next to the output, the last input of a running edge} 440 3550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3500 0 0 {name=Mplate_n_down_clk_b l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3500 0 0 {name=lp_plate_n_down_clk_b_g lab=clk_n}
C {lab_pin.sym} 1020 3470 0 1 {name=lp_plate_n_down_clk_b_d lab=plate_stack2_b}
C {lab_pin.sym} 1020 3530 0 1 {name=lp_plate_n_down_clk_b_s lab=vss}
C {lab_pin.sym} 1020 3500 0 1 {name=lp_plate_n_down_clk_b_b lab=vss}
T {0.9u stack} 940 3550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3500 0 0 {name=Mplate_n_down_run_b l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 3500 0 0 {name=lp_plate_n_down_run_b_g lab=run}
C {lab_pin.sym} 1520 3470 0 1 {name=lp_plate_n_down_run_b_d lab=plate_stack1_b}
C {lab_pin.sym} 1520 3530 0 1 {name=lp_plate_n_down_run_b_s lab=plate_stack2_b}
C {lab_pin.sym} 1520 3500 0 1 {name=lp_plate_n_down_run_b_b lab=vss}
T {0.9u stack: run between the others, so while stopped the node that the clock pulls below vss never meets a terminal at vdd} 1440 3550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3500 0 0 {name=Mplate_n_up_clk_b l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 3500 0 0 {name=lp_plate_n_up_clk_b_g lab=clk_n}
C {lab_pin.sym} 2020 3470 0 1 {name=lp_plate_n_up_clk_b_s lab=vdd}
C {lab_pin.sym} 2020 3530 0 1 {name=lp_plate_n_up_clk_b_d lab=plate_pull_b}
C {lab_pin.sym} 2020 3500 0 1 {name=lp_plate_n_up_clk_b_b lab=vdd}
T {1.2u: in series with the hold pull-up} 1940 3550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 3500 0 0 {name=Mplate_n_up_run_b l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 3500 0 0 {name=lp_plate_n_up_run_b_g lab=run}
C {lab_pin.sym} 2520 3470 0 1 {name=lp_plate_n_up_run_b_s lab=vdd}
C {lab_pin.sym} 2520 3530 0 1 {name=lp_plate_n_up_run_b_d lab=plate_pull_b}
C {lab_pin.sym} 2520 3500 0 1 {name=lp_plate_n_up_run_b_b lab=vdd}
T {1.2u: same} 2440 3550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 3500 0 0 {name=Mplate_n_up_other_b l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 3500 0 0 {name=lp_plate_n_up_other_b_g lab=hold_a_n}
C {lab_pin.sym} 3020 3470 0 1 {name=lp_plate_n_up_other_b_s lab=vdd}
C {lab_pin.sym} 3020 3530 0 1 {name=lp_plate_n_up_other_b_d lab=plate_pull_b}
C {lab_pin.sym} 3020 3500 0 1 {name=lp_plate_n_up_other_b_b lab=vdd}
T {1.2u: same} 2940 3550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 3500 0 0 {name=Mplate_n_up_hold_b l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3480 3500 0 0 {name=lp_plate_n_up_hold_b_g lab=hold_b}
C {lab_pin.sym} 3520 3470 0 1 {name=lp_plate_n_up_hold_b_s lab=plate_pull_b}
C {lab_pin.sym} 3520 3530 0 1 {name=lp_plate_n_up_hold_b_d lab=plate_n_b}
C {lab_pin.sym} 3520 3500 0 1 {name=lp_plate_n_up_hold_b_b lab=vdd}
T {1.2u: plate B falls where hold_b crosses} 3440 3550 0 0 0.2 0.2 {}
T {PLATE B DRIVER AND PHASE B READY, SLOW RISE} 0 3650 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3800 0 0 {name=Mplate_up_b l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 3800 0 0 {name=lp_plate_up_b_g lab=plate_n_b}
C {lab_pin.sym} 20 3770 0 1 {name=lp_plate_up_b_s lab=vdd}
C {lab_pin.sym} 20 3830 0 1 {name=lp_plate_up_b_d lab=plate_b}
C {lab_pin.sym} 20 3800 0 1 {name=lp_plate_up_b_b lab=vdd}
T {1.5u: one plate buffer, half of plate A, so equal edges} -60 3850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3800 0 0 {name=Mplate_down_b l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 3800 0 0 {name=lp_plate_down_b_g lab=plate_n_b}
C {lab_pin.sym} 520 3770 0 1 {name=lp_plate_down_b_d lab=plate_b}
C {lab_pin.sym} 520 3830 0 1 {name=lp_plate_down_b_s lab=vss}
C {lab_pin.sym} 520 3800 0 1 {name=lp_plate_down_b_b lab=vss}
T {0.75u: same} 440 3850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 3800 0 0 {name=Mwait_up_b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 3800 0 0 {name=lp_wait_up_b_g lab=plate_b}
C {lab_pin.sym} 1020 3770 0 1 {name=lp_wait_up_b_s lab=vdd}
C {lab_pin.sym} 1020 3830 0 1 {name=lp_wait_up_b_d lab=wait_b}
C {lab_pin.sym} 1020 3800 0 1 {name=lp_wait_up_b_b lab=vdd}
T {0.6u: ready_b drops at once with plate B} 940 3850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3800 0 0 {name=Mwait_weak_b l=5.45u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 3800 0 0 {name=lp_wait_weak_b_g lab=plate_b}
C {lab_pin.sym} 1520 3770 0 1 {name=lp_wait_weak_b_d lab=wait_b}
C {lab_pin.sym} 1520 3830 0 1 {name=lp_wait_weak_b_s lab=vss}
C {lab_pin.sym} 1520 3800 0 1 {name=lp_wait_weak_b_b lab=vss}
T {0.15u/5.45u: alone in the slow range, phase 11 ns after the plate} 1440 3850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3800 0 0 {name=Mwait_strong_b l=1.6u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 3800 0 0 {name=lp_wait_strong_b_g lab=plate_b}
C {lab_pin.sym} 2020 3770 0 1 {name=lp_wait_strong_b_d lab=wait_leg_b}
C {lab_pin.sym} 2020 3830 0 1 {name=lp_wait_strong_b_s lab=vss}
C {lab_pin.sym} 2020 3800 0 1 {name=lp_wait_strong_b_b lab=vss}
T {0.4u/1.6u: added in the fast range, next phase 2.5 ns after the plate at tt} 1940 3850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 3800 0 0 {name=Mwait_enable_b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 3800 0 0 {name=lp_wait_enable_b_g lab=long_dead_n}
C {lab_pin.sym} 2520 3770 0 1 {name=lp_wait_enable_b_d lab=wait_b}
C {lab_pin.sym} 2520 3830 0 1 {name=lp_wait_enable_b_s lab=wait_leg_b}
C {lab_pin.sym} 2520 3800 0 1 {name=lp_wait_enable_b_b lab=vss}
T {0.3u: switches the strong leg} 2440 3850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9000 3800 0 0 {name=Mwait_enable_p_b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8980 3800 0 0 {name=lp_wait_enable_p_b_g lab=long_dead}
C {lab_pin.sym} 9020 3770 0 1 {name=lp_wait_enable_p_b_s lab=wait_b}
C {lab_pin.sym} 9020 3830 0 1 {name=lp_wait_enable_p_b_d lab=wait_leg_b}
C {lab_pin.sym} 9020 3800 0 1 {name=lp_wait_enable_p_b_b lab=vdd}
T {0.3u: with the NMOS a full switch, so the leg never floats above the delay node} 8940 3850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7500 4100 0 0 {name=Mwait_park_b l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7480 4100 0 0 {name=lp_wait_park_b_g lab=long_dead}
C {lab_pin.sym} 7520 4070 0 1 {name=lp_wait_park_b_d lab=wait_leg_b}
C {lab_pin.sym} 7520 4130 0 1 {name=lp_wait_park_b_s lab=vss}
C {lab_pin.sym} 7520 4100 0 1 {name=lp_wait_park_b_b lab=vss}
T {0.15u: holds the idle leg at vss, so it cannot float below ground} 7440 4150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 3800 0 0 {name=Cwait_b model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 3770 0 0 {name=lp_wait_b_plus lab=wait_b}
C {lab_pin.sym} 3000 3830 0 0 {name=lp_wait_b_minus lab=vss}
T {54 fF MIM: tracks the devices over corners} 3020 3850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 3800 0 0 {name=Mready_up_b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3480 3800 0 0 {name=lp_ready_up_b_g lab=wait_b}
C {lab_pin.sym} 3520 3770 0 1 {name=lp_ready_up_b_s lab=vdd}
C {lab_pin.sym} 3520 3830 0 1 {name=lp_ready_up_b_d lab=ready_b}
C {lab_pin.sym} 3520 3800 0 1 {name=lp_ready_up_b_b lab=vdd}
T {1u: sharp edge for the request NAND} 3440 3850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 3800 0 0 {name=Mready_down_b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 3800 0 0 {name=lp_ready_down_b_g lab=wait_b}
C {lab_pin.sym} 4020 3770 0 1 {name=lp_ready_down_b_d lab=ready_b}
C {lab_pin.sym} 4020 3830 0 1 {name=lp_ready_down_b_s lab=vss}
C {lab_pin.sym} 4020 3800 0 1 {name=lp_ready_down_b_b lab=vss}
T {0.5u: switches near mid-rail} 3940 3850 0 0 0.2 0.2 {}
T {PHASE B WIRE LOADS} 0 3950 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 4100 0 0 {name=Cwire_request_b model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 0 4070 0 0 {name=lp_wire_request_b_p lab=request_b}
C {lab_pin.sym} 0 4130 0 0 {name=lp_wire_request_b_m lab=vss}
T {to both line drivers and the hold} 20 4150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 4100 0 0 {name=Cwire_request_n_b model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 400 4070 0 0 {name=lp_wire_request_n_b_p lab=request_n_b}
C {lab_pin.sym} 400 4130 0 0 {name=lp_wire_request_n_b_m lab=vss}
T {pre-driver to driver} 420 4150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 4100 0 0 {name=Cwire_hold_b model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 4070 0 0 {name=lp_wire_hold_b_p lab=hold_b}
C {lab_pin.sym} 800 4130 0 0 {name=lp_wire_hold_b_m lab=vss}
T {local} 820 4150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 4100 0 0 {name=Cwire_hold_b_n model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1200 4070 0 0 {name=lp_wire_hold_b_n_p lab=hold_b_n}
C {lab_pin.sym} 1200 4130 0 0 {name=lp_wire_hold_b_n_m lab=vss}
T {crosses to half A} 1220 4150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 4100 0 0 {name=Cwire_plate_n_b model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 4070 0 0 {name=lp_wire_plate_n_b_p lab=plate_n_b}
C {lab_pin.sym} 1600 4130 0 0 {name=lp_wire_plate_n_b_m lab=vss}
T {local} 1620 4150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 4100 0 0 {name=Cwire_wait_b model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 4070 0 0 {name=lp_wire_wait_b_p lab=wait_b}
C {lab_pin.sym} 2000 4130 0 0 {name=lp_wire_wait_b_m lab=vss}
T {local} 2020 4150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 4100 0 0 {name=Cwire_ready_b model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2400 4070 0 0 {name=lp_wire_ready_b_p lab=ready_b}
C {lab_pin.sym} 2400 4130 0 0 {name=lp_wire_ready_b_m lab=vss}
T {back to the request NAND} 2420 4150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 4100 0 0 {name=Cwire_switch_b model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2800 4070 0 0 {name=lp_wire_switch_b_p lab=switch_b}
C {lab_pin.sym} 2800 4130 0 0 {name=lp_wire_switch_b_m lab=vss}
T {line out to the shifters} 2820 4150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3200 4100 0 0 {name=Cwire_switch_b_n model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 3200 4070 0 0 {name=lp_wire_switch_b_n_p lab=switch_b_n}
C {lab_pin.sym} 3200 4130 0 0 {name=lp_wire_switch_b_n_m lab=vss}
T {line out to the shifters} 3220 4150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3600 4100 0 0 {name=Cwire_plate_b model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 3600 4070 0 0 {name=lp_wire_plate_b_p lab=plate_b}
C {lab_pin.sym} 3600 4130 0 0 {name=lp_wire_plate_b_m lab=vss}
T {to one plate buffer} 3620 4150 0 0 0.2 0.2 {}
