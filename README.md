# Kohva

Kohva is a charge-pump IP for power-management chips on IHP SG13G2. It is a three-stage, four-times PMOS linear charge pump that lifts a 1.2 V core supply (1.08 to 1.32 V) to a rail of up to four times the supply. Four-phase clocking cures reversion loss: the switch phases never overlap, and the bottom plates move only inside their dead gap. A fast range (20 MHz, all eight buffer segments) serves 50 uA, and a slow range (1 MHz, one segment, a longer gap) serves standby.

The whole pump runs on transistors at every corner. The pump core (transfer chain, flying capacitors, plate buffers, shifters and gate controls) is drawn in Magic and every figure below that runs through it comes from its extracted layout. The clock generator and the control logic are simulated from their schematics. A Python model of the pump takes its parameters from block simulations at each corner and is held to the transistors. The control logic has its own Icarus benches and goes through the kit's OpenROAD flow. The datasheet is `doc/datasheet.rst`.

## Block diagram

```
                 run, fast, long_dead
 en ---------+   +-----------------------------+
 range_slow -+-> | kohva_ctrl |                v
 clk --------+-> | (std cells)|   clk --> nonoverlap --+-- switch_a, switch_a_n --> shifters, gate controls --> g2, g4
                                                       +-- switch_b, switch_b_n --> shifters, gate controls --> g1, g3
                                                       +-- plate_a, plate_b -----> plate_buffer x3 ----> plate1..3

 vdd --M1-- n1 --M2-- n2 --M3-- n3 --M4-- vout
       g1   |   g2    |   g3    |   g4
            C1        C2        C3 (two MIMs in series)
            |         |         |
          plate1    plate2    plate3
```

Phase A (`switch_a`, M2 and M4 on) has `plate1` and `plate3` high. Phase B (`switch_b`, M1 and M3 on) has `plate2` high. `plate_a` and `plate_b` toggle in the middle of the dead gap between the two.

| Block | Cell | Source |
|---|---|---|
| Control logic | `kohva_ctrl` | `rtl/kohva_ctrl.sv`, synthesised by `make logic` onto kit standard cells |
| Non-overlap generator | `nonoverlap` | `cells/nonoverlap.sch` |
| Level shifters | `shifter_hung`, `shifter_hung_gate`, `shifter_standing` | `cells/` |
| Gate controls | `gate_control`, `gate_control_iso` | `cells/` |
| Bottom-plate buffer | `plate_buffer` | `cells/plate_buffer.sch` |
| Transfer chain | `transfer_chain` | `cells/transfer_chain.sch` |
| Pump core, top | `pump_core`, `kohva_analog`, `kohva` | `spice/`, and `layout/pump_core.tcl` for the drawn core |

`pump_core` is drawn by `layout/pump_core.tcl` and simulated from its extraction. The generator and the logic stay schematic. Their schematics give each MOSFET its width, length and finger count only, so the kit's MOS subcircuits compute the junction areas from these (the kit's pre-layout mode), and each carries its estimated wire capacitances as `cparasitic` devices.

## Layout

![pump_core layout](doc/pump_core.png)

`make layout` runs `layout/pump_core.tcl` in Magic. The script reads every device and net from the schematic netlists, so a resized cell is drawn again by the next build. It places each buffer and each transfer switch with its shifters and gate control as a pair of transistor rows around one channel, HV PMOS in their own wells on the node that the schematic ties, and the flying capacitors and kick stacks as MIM units right of the Metal3 spines. `make layout-png` draws the picture above (`scripts/layout_png.py`). The GDS is built and never committed.

| Figure | Value | Source |
|---|---|---|
| Area | 137,664 um2 | `signoff run signoff/pump_core.toml` in the `.ci/run` of commit 24bcebf, LVS item |
| Devices, ports | 154 devices and 10 ports match the schematic | the same run |
| Kit DRC | no violation | the same run (density and antenna rules not run) |
| Extracted wiring | 2564 fF, no resistors (`parasitics = "c"`) | the same run |
| Core row `core_output` | 3.44 V at ss_cold, 4.49 V at ff_hot (at least 2.9 V) | the same run, extracted |
| Our rules (`scripts/layout_rules.py`) | 12 of 12 met. Farthest N+ 6.2 um from a substrate tie (LU.b, at most 20 um), closest wide-line neighbour 0.35 um on Metal2 | `make rules` in the same `.ci/run` |

TopMetal2 is not drawn, so its wide-line rule is reported as not drawn. The isolation boxes of the HV NMOS are left out of the LVS netlist and the extraction, and wire resistance is not extracted in CI. One fast run at tt with resistors moved the output by 4 mV (D2 and D3 of the design review).

## Results

Every figure in the table comes from the `signoff run signoff/kohva.toml` inside one `.ci/run` on a clean clone of commit 24bcebf on 2026-12-25 (its design is that of the tree; a later commit adds the docs from that run). `pump_core` is simulated from its extracted layout with wire capacitance, and the generator, the logic and the bench's kit inverters from their schematics (signoff marks such a run "on the schematic", because not every cell is drawn). Each cell is the figure at that corner at the supply the row names. A mismatch row shows its worst sample at tt, or at ss_cold for `switch_off_mismatch`. A row with fewer corners gives its reason in `signoff/kohva.toml`.

| Row | Limit | tt | ss_cold | ff_hot | Bench, conditions |
|---|---|---|---|---|---|
| pump_typical | at least 2.9 V | 4.009 |  |  | fast |
| pump_corners | at least 2.9 V | 4.009 | 3.449 | 4.530 | fast |
| output_fast | at least 2.9 V | 3.537 | 3.449 | 3.600 | fast, vdd 1.08 |
| reverse_charge | at most 5 % | 0.011 | 5.2e-09 | 0.049 | fast |
| reverse_charge_mismatch | at most 5 % | 0.012 |  |  | fast, 10 samples at tt, worst shown |
| efficiency | at least 38 % | 42.93 | 44.24 | 39.30 | fast |
| startup | at most 8 us | 3.511 | 4.165 | 3.210 | startup, vdd 1.08 |
| ripple (stretch) | at most 40 mV | 17.21 | 16.61 | 17.91 | fast |
| efficiency_typical (stretch) | at least 45 % | 42.93 |  |  | fast |
| output_slow | at least 3.2 V | 3.658 | 3.560 | 3.699 | slow, vdd 1.08 |
| supply_slow | at most 30 uA | 15.99 |  |  | slow |
| stress | at most 3.6 V | 2.600 | 2.600 | 2.620 | slow, vdd 1.32 |
| model_agreement | at most 3 % | 0.397 | 1.111 | 0.693 | model |
| logic_bench | at most 0 | 0 |  |  | logic |
| logic_reset | at most 0 | 0 |  |  | logic |
| flow_setup_slack | at least 0 ns | 4.280 |  |  | flow |
| flow_hold_slack | at least 0 ns | 0.123 |  |  | flow |
| flow_violations | at most 0 | 0 |  |  | flow |
| drift_fast (project) | at least -20 and at most 20 mV | 4.315 | 2.620 | 4.820 | fast |
| drift_slow (project) | at least -20 and at most 20 mV | 0.566 | -2.801 | 0.959 | slow |
| settled_startup (project) | at least 2.9 V | 3.549 | 3.459 | 3.612 | startup, vdd 1.08 |
| range_change (project) | at least 2.9 V |  | 3.435 |  | range |
| stress_lv (project) | at most 1.32 V | 1.518 | 1.540 | 1.525 | slow, vdd 1.32 |
| stress_unloaded (project) | at most 3.6 V | 2.748 | 2.757 | 2.765 | slow, vdd 1.32, iload 0 |
| stress_lv_unloaded (project) | at most 1.32 V | 1.516 | 1.540 | 1.524 | slow, vdd 1.32, iload 0 |
| startup_latch_on (project) | at most 8 us |  | 4.213 |  | startup, vdd 1.08, latch_on 1 |
| settled_latch_on (project) | at least 2.9 V |  | 3.458 |  | startup, vdd 1.08, latch_on 1 |
| restart (project) | at most 8 us |  | 0.804 | 1.582 | startup, charged 1, restart_v 2.9 |
| stopped_rest (project) | at most 10 mV |  | 0.122 | 0.233 | startup, charged 1, restart_v 2.9 |
| stopped_stress (project) | at most 3.6 V |  | 1.720 | 2.300 | startup, charged 1, restart_v 2.9 |
| running_stress (project) | at most 3.6 V |  | 2.129 | 2.616 | startup, charged 1, restart_v 2.9 |
| running_stress_lv (project) | at most 1.32 V |  | 1.359 | 1.579 | startup, charged 1, restart_v 2.9 |
| stopped_stress_lv (project) | at most 1.32 V |  | 1.300 | 1.373 | startup, charged 1, restart_v 2.9 |
| model_dead_gap (project) | at least 4 ns | 4.944 | 7.526 | 4.456 | model |
| dead_gap_mismatch (project) | at least 4 ns | 5.039 |  |  | nonoverlap, 30 samples at tt, worst shown |
| plate_lead_mismatch (project) | at least 1 ns | 2.583 |  |  | nonoverlap, 30 samples at tt, worst shown |
| plate_lag_mismatch (project) | at least 1 ns | 2.364 |  |  | nonoverlap, 30 samples at tt, worst shown |
| switch_off_margin (project) | at least 1 ns | 2.173 | 2.372 | 2.250 | fast |
| latch_junction (project) | at most 0.3 V | 1.108 | 0.987 | 1.220 | fast |
| switch_off_mismatch (project) | at least 1 ns |  | 2.267 |  | turnoff, 30 samples at ss_cold, worst shown |
| runt_clk_high_phase (project) | at least 4 ns | 7.958 | 10.11 | 7.164 | nonoverlap, clk high 4.5 to 10.2 ns |
| runt_clk_high_lead (project) | at least 1 ns | 2.634 | 4.327 | 2.486 | nonoverlap, clk high 4.5 to 10.2 ns |
| runt_clk_low_phase (project) | at least 4 ns | 7.803 | 9.845 | 7.073 | nonoverlap, clk low 4.5 to 10.2 ns |
| runt_clk_low_lead (project) | at least 1 ns | 2.634 | 4.327 | 2.486 | nonoverlap, clk low 4.5 to 10.2 ns |
| runt_late_run_phase (project) | at least 4 ns | 7.959 | 9.965 | 7.165 | nonoverlap, run 0.5 to 6.2 ns before clk falls |
| runt_late_run_lead (project) | at least 1 ns | 2.634 | 4.327 | 2.486 | nonoverlap, run 0.5 to 6.2 ns before clk falls |
| runt_clk_high_plate (project) | at least 4 ns | 13.09 | 17.91 | 11.82 | nonoverlap, clk high 10 to 15.7 ns |
| runt_clk_low_plate (project) | at least 4 ns | 12.88 | 17.66 | 11.72 | nonoverlap, clk low 10 to 15.7 ns |

- `pump_core.toml` ended SIGNOFF PASS in that run, and `kohva.toml` SIGNOFF OPEN: every row failed there stands in `signoff/pending`, and all three planted faults of `kohva.toml` were caught. With `tests/faults/weak_transfer.patch` (M2 a hundred times longer, drawn and extracted again) `pump_typical` fails. Its fast run had stopped with too small a time step under gear integration, so the fast bench runs with damped trapezoidal integration (`doc/failures.rst`).
- The project rows `stress_lv`, `stress_lv_unloaded`, `running_stress_lv` and `stopped_stress_lv` are missed and stand in `signoff/pending` with their figures. Each names the records of its attempts in `doc/attempts/` as out of reach. At 1.32 V any LV node kicked past its rail fails them: a plate or a predriver gate of the plate buffers, the generator's minimum-width timer node (at tt and ss_cold since the clock latch of T3), a stack node of the generator's request gate, or a stack node inside the control logic's kit flop, which the kit's other reset flops share.
- The project row `latch_junction` is missed at every corner and stands in `signoff/pending`, out of reach after six recorded attempts. Each hung latch node that sits at its rail is held by its kick capacitor to a switch line that stands still while the rail steps down with its plate, so it rises about a vdd above the rail, and the stage-3 standing node falls as far below `n1` when `plate1` rises (T4 of the design review). The MOS models carry no parasitic bipolars, so the injection into the wells is not simulated.
- The plate edge waits for the generator's LV hold delay and for an HV replica of the gate controls' pull-up, whichever runs longer, so it follows the HV devices over corner, temperature and supply. The replica does not see the kick's depth or the mismatch of one switch's path, and `switch_off_mismatch` holds those with 30 samples at ss_cold.
- The regulated mode's rows (`reg_typical`, `reg_corners`, `reg_slow`, `reg_phase_margin_fast`, `reg_phase_margin_slow`, `reg_startup`) are in the limits and stand in `signoff/pending` as not built yet.
- With `tests/faults/top_plate_via.patch` (the TopVia1 to each capacitor's top plate left out) the LVS of `pump_core.toml` fails. With `tests/faults/short_dead_time.patch` (the generator's wait-delay legs 0.16 um long instead of 1.6 um) the model's dead gap falls below 4 ns and `model_dead_gap` fails. With `tests/faults/logic_slip.patch` (a one-stage enable synchroniser) `logic_bench` counts failed checks.
- The stretch row `ripple` is met. The stretch row `efficiency_typical` is missed and stands in `signoff/pending` as a project item with its figure.

### Turn-off against the plate edges

The fast bench measures on the whole pump, with the core extracted, how long before each plate passes 10 % of its swing every transfer switch's source-gate voltage has fallen below 0.3 V. The hung latch kicks each pull-up's gate 0.95 vdd below its rail through a 0.87 pF stack, and the pull-up of M2 and M3 is 14 um. At ss_cold the pull-up runs below threshold, where the kick's depth sets its current far more than its width (T1 of the design review). The generator moves the plates only once both its LV hold delay and an HV replica of this pull-up have run, so the plate edge comes later where the HV devices are slow. The figures are from the same run.

| Switch | tt | ss_cold | ff_hot |
|---|---|---|---|
| M1 | 2.61 ns | 4.20 ns | 2.49 ns |
| M2 | 2.17 ns | 2.37 ns | 2.25 ns |
| M3 | 2.35 ns | 2.81 ns | 2.37 ns |
| M4 | 3.11 ns | 5.05 ns | 2.81 ns |
| Reverse charge, worst switch | 0.011 % | 5e-9 % | 0.049 % |

The 30 samples of `benches/blocks/turnoff.sp` at ss_cold (M3's path with the generator and plate buffers, and the drawn wiring of that path) range from 2.267 to 3.151 ns. The plates move once both the generator's LV hold delay and its HV replica of the pull-up have run (T1 of the design review).

### Starts and restarts

The rows above run the discharged start at every corner with 1.08 V, the opposite latch state at ss_cold, and a stop in the middle of a phase with a restart once the output has fallen to 2.9 V at ss_cold and ff_hot. `make start-cases` runs the rest at every corner. Its last run took about 100 minutes on 3 cores, beside other work. The restart from 2.9 V ran on commit 37a6a2f and the other cases on commit 0a1e031, both before the stage-2 standing latch moved onto the substrate (B4), so these are not figures of the final tree. Each start-up time is to 90 % of the settled output, from `en` rising, with `pump_core` extracted.

| Case | Supply | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| every latch on (`latch_on=1`) | 1.08 V | 3.46 us, 3.555 V | 4.02 us, 3.463 V | 3.16 us, 3.620 V |
| stage-2 and stage-3 hung latches flipped (`hung_flip=1`) | 1.08 V | 3.46 us, 3.555 V | 6.51 us, 3.466 V | 3.16 us, 3.620 V |
| both of these together | 1.08 V | 3.46 us | 6.66 us | 3.16 us |
| stop, restart from 2.9 V | 1.08 V | 0.89 us | 0.76 us | 0.87 us |
| stop, restart from 2.9 V | corner's own | 1.44 us | 0.76 us | 1.57 us |
| stop, restart from 50 mV | 1.08 V | 3.29 us | 3.73 us | 3.03 us |
| stop, restart from 50 mV | corner's own | 3.26 us | 3.73 us | 2.99 us |

Every start and restart reaches 90 % within 8 us. The flipped hung latches at ss_cold are the slowest start, with 1.3 us of margin. In these runs `stopped_stress_lv` read up to 1.416 V at ff_hot (restart from 2.9 V) and 1.358 V (from 50 mV), the kit flop of the pending list.

### Loss table

Supply charge per period at tt, 1.2 V, fast range, 50 uA, from the fast bench of the same run (extracted core). The bench feeds the generator from its own supply and senses each line from the generator to the core. A line draws from the supply only while it rises. Each pull-up's current is summed over its fingers.

| Share | Mean current | Charge a period | Of the supply |
|---|---|---|---|
| Generator, its own logic and delays | 15.0 uA | 0.749 pC | 3.8 % |
| Switch lines: shifter kicks, gate controls and M1's gate | 47.1 uA | 2.355 pC | 11.9 % |
| Plate lines: plate buffer inputs | 7.6 uA | 0.381 pC | 1.9 % |
| Plate buffer 1 pull-up (plate1) | 71.2 uA | 3.559 pC | 18.0 % |
| Plate buffer 2 pull-up (plate2) | 75.2 uA | 3.758 pC | 19.0 % |
| Plate buffer 3 pull-up (plate3) | 73.1 uA | 3.655 pC | 18.5 % |
| Rest of the core on vdd: buffer predrivers, M2's standing shifter and gate control | 51.2 uA | 2.562 pC | 12.9 % |
| Charge into the chain through M1 | 55.5 uA | 2.775 pC | 14.0 % |
| Supply in all | 395.9 uA | 19.794 pC | 100 % |
| Delivered to the load | 50.9 uA | 2.544 pC | |

The three plate pull-ups take 55 % of the supply. Most of that charge moves the bottom plates and their parasitics, not the stage charge. The rest of the core (the predrivers and M2's standing shifter and gate control on vdd) comes next, then the switch lines that kick the shifters. The deeper out_p stacks and wider pull-ups of the turn-off raised the switch lines' share from 41.9 to 46.6 uA. The generator's own share rose from 11.5 to 15.0 uA with the clock latch and its timers (T3 of the design review) and the HV replica (T1). The stretch row `efficiency_typical` is missed with 42.93 % at tt (at least 45 %). A smaller out_n kick stack in the hung shifters cut the switch-line share and gave 45.2 %, but it stalled the start at ss_cold and was taken out (see `doc/failures.rst`). The next effort goes to the pull-ups' bottom-plate charge and the predrivers.

### Bench run times

Each run has one ngspice thread, and the times are the wall times of the run folders of the same `.ci/run`, with all eight cores busy.

| Bench | Runs | Wall time a run | Netlist |
|---|---|---|---|
| startup | 6 | 12.2 to 15.2 min | extracted core, logic |
| model | 3 | 9.1 to 9.5 min | extracted core |
| fast | 16 (3 corners, 2 at 1.08 V, 10 mismatch samples and the tt run of `pump_typical`) | 4.2 to 4.5 min | extracted core |
| slow | 12 | 4.6 to 5.3 min | extracted core |
| range | 1 | 9.8 min | extracted core, logic |
| nonoverlap | 45 (30 mismatch samples at tt and the runt sweeps at three corners) | 0.3 to 1.4 min | schematic generator |
| turnoff | 30 (mismatch samples at ss_cold) | 0.3 min | schematic cells of M3's path |
| logic | 1 (no corner) | under 1 s | RTL and gates in Icarus |
| flow | 1 (no corner) | 42 s on two cores | OpenROAD flow |
| core (`pump_core.toml`) | 3 | about 2.6 min (158 s for the three together) | extracted core |

In that run `make check` took 3496 s (58 min): the spec check of `kohva.toml` 2315 s, its three planted faults 1002 s, and all of `pump_core.toml` with its DRC, LVS, extraction and planted fault about 170 s. That is close to the hour that CI may take on 8 cores.

## Model

`model/` is a Python model of the pump (numpy and scipy) that the command bench `model` (`python3 -m model.bench`) builds afresh at each corner from block simulations of the same netlists that the sign-off simulates. `model/pump.py` holds the equations.

- **Output.** The ideal Dickson level vdd + Σ a·Vs, where a = C/(C+Cp) is each stage's share of its plate step, less each stage's drop q/(C+Cp) and each switch's settling residual q/(Cs(exp(t_on/(Ron·Cs))−1)). With Ron = 0 and no parasitics this is (N+1)·vdd − N·I/(f·C) exactly. Each switch passes the load's charge per period plus what the shifters and gate controls take from the nodes after it.
- **Ripple and mean.** The output over one period, piece by piece: Cout alone drains while M4 is off, then M4 closes on C3 and the step between them decays with Ron·Cs while both drain.
- **Efficiency.** Charge from vdd per period is M1's fill, each buffer's share a of what its stage passes on plus its lift of the stage parasitic, and the overhead of the generator, shifters, gate controls and buffers.
- **Start-up and restart.** The chain period by period from its nodes (discharged, or at their settled levels with the output at 2.9 V), after the logic's two-cycle delay, to 90 % of the settled mean.
- **Hold-up.** The time for which 100 pF alone holds the rail above 2.9 V with the load and the stopped core's leakage.
- **Largest load.** The load at which the mean output falls to 2.9 V, found with scipy's `brentq`.

The bench runs these block simulations at each corner, then one whole-pump run (`model/decks/pump.sp`).

| Block simulation | Deck | Gives |
|---|---|---|
| Each flying capacitor's MIM units, ramped by 1 V | `model/blocks.py` | C1, C2 and the series C3 |
| Generator driving the extracted core, stage nodes forced onto their loaded levels (flat between plate steps), fast and slow range | `model/decks/forced.sp` | on-time, dead gap, plate swing, stage parasitics, the drivers' charge from each node, overhead charge, each switch's gate drive |
| Each transfer switch's fingers at that gate drive and its stage levels | `model/blocks.py` | Ron of M1 to M4 |
| Stopped pump with the output held | `model/blocks.py` | output leakage |
| Whole pump: 50 uA on 100 pF, then 75, 25 and 10 uA on 10 pF | `model/decks/pump.sp` | the transistors' output at four loads |

The other loads run on 10 pF so that each settles inside its pass, and the model is evaluated with that Cout there. The bench prints `vout_error_pct` for `model_agreement`, the model's own figures and every parameter, and writes them with its curves to `model.json` in its run folder. A missing or garbled parameter file stops it. `tests/test_model.py` checks the equations against known answers.

Model against transistors, fast range, from the model bench of the same `.ci/run` of commit 24bcebf. Transistors are the whole pump with `pump_core` extracted and the generator schematic.

| Load, Cout | tt model | tt transistors | ss_cold model | ss_cold transistors | ff_hot model | ff_hot transistors |
|---|---|---|---|---|---|---|
| 50 uA, 100 pF | 4.012 V | 3.996 V | 3.490 V | 3.452 V | 4.541 V | 4.510 V |
| 75 uA, 10 pF | 3.648 V | 3.679 V | 3.079 V | 3.084 V | 4.207 V | 4.225 V |
| 25 uA, 10 pF | 4.302 V | 4.277 V | 3.820 V | 3.753 V | 4.803 V | 4.776 V |
| 10 uA, 10 pF | 4.498 V | 4.469 V | 4.042 V | 3.967 V | 4.982 V | 4.951 V |
| Error at 50 uA (`model_agreement`, at most 3 %) | 0.40 % | | 1.11 % | | 0.69 % | |

The model is within 1.9 % at every load and corner, and reads high at all but 75 uA. It leaves out reverse charge through a switch that turns off late, the buffers' own resistance and the stage nodes' movement while the drivers draw.

These figures come from the model alone, in the same runs. The transistor column is the sign-off's own row at that corner's supply where one exists (the same run).

| Model figure | tt | ss_cold | ff_hot | Transistors (row) |
|---|---|---|---|---|
| Ripple, 50 uA, 100 pF | 17.6 mV | 16.8 mV | 18.1 mV | 17.2, 16.6, 17.9 mV (`ripple`) |
| Efficiency, 50 uA | 42.1 % | 44.6 % | 38.7 % | 42.93, 44.24, 39.30 % (`efficiency`) |
| Start-up to 90 %, 50 uA | 3.30 us | 3.70 us | 3.05 us | none at the corner's supply (`startup` is at 1.08 V) |
| Restart from 2.9 V | 1.35 us | 0.75 us | 1.60 us | 0.80 us at ss_cold, 1.58 us at ff_hot (`restart`) |
| Hold-up above 2.9 V, stopped, 2 uA | 85 us | 63 us | 109 us | none |
| Hold-up above 2.9 V, stopped, 50 uA | 2.2 us | 1.2 us | 3.3 us | none |
| Largest load with the output at 2.9 V or above | 140 uA | 92 uA | 197 uA | none |
| Stopped output leakage | 0.56 nA | 0.52 nA | 1.03 nA | none |
| Slow range output, 2 uA | 4.115 V | 3.618 V | 4.611 V | none at the corner's supply except ss_cold (3.560 V, `output_slow`) |
| Slow range supply, 2 uA | 16.3 uA | 14.5 uA | 21.6 uA | 15.99 uA at tt (`supply_slow`) |

The stopped output leakage is an operating point of the stopped pump with every node shunted by 1 Tohm, which puts about 4 pA of its own on the held output. Before, the operating point fell back on ngspice's transient search and read 6.6 to 12.3 nA without reaching DC (`doc/failures.rst`).

The model's start-up treats every switch as a resistor from the first cycle. The transistors' start is slower, because M2 to M4 pump as diodes until their rails have grown. In the slow range the model reads 0.06 V above the transistors at ss_cold.

## Logic and flow

`benches/logic/ctrl_tb.sv` is a self-checking SystemVerilog bench of `rtl/kohva_ctrl.sv` in Icarus. It holds a reference model of the two-flop synchronisers and the asynchronous clear, drives directed cases (enable and range pulses of one, two and many cycles, `en` falling between and on clock edges, range moving with `en`) and 3000 random cycles from a fixed seed, and checks all three outputs twice a cycle (6258 checks). `benches/logic/reset_tb.sv` starts every flop and input unknown, clears with `en` low and counts unknown outputs over 8 samples. `scripts/logic_bench.py` runs both on the RTL and on the synthesised gates with the kit's cell models (zero delay), and prints `failures` and `unknown_outputs`, the sums of both views.

`scripts/flow.sh` takes the RTL through the kit's stock OpenROAD flow (`flow/config.mk`, `flow/constraint.sdc`) with the slow and fast libraries, a 50 ns clock and a 5 % derate, and `scripts/flow_report.py` prints the worst setup and hold slack over both corners and the violations.

| Figure | Value |
|---|---|
| logic_bench, failed checks | 0 (RTL 0, gates 0) |
| logic_reset, unknown outputs after the clear | 0 |
| Die, core | 61.49 x 61.49 um, core 25.92 x 22.68 um in 6 rows, 51 % used |
| Cells | 16 (4 sg13g2_dfrbpq_1, an inverter, a tie, 3 clock buffers, 5 port buffers, 2 hold delays) and 82 fill |
| Setup slack, slow (1.08 V, 125 C) and fast (1.32 V, -40 C) | 4.280 and 4.713 ns |
| Hold slack, slow and fast | 0.368 and 0.123 ns |
| Routing, DRC and antenna violations, unrouted nets | 0 |
| Run time | logic about 1 s, flow 40 s |

The figures come from the `.ci/run` of commit 0daa365 (the die, cells and each corner's slack from the flow's own reports in its run folder). The RTL has not changed since, and the `.ci/run` of commit 24bcebf gave the same failed checks, unknown outputs, worst slacks and violations. The setup figure is the 5 ns bound on `en` and `range_slow` into the flops' reset and synchroniser inputs. The flow's `make lvs` fails as installed and is not used. The kit's whole-die density and fill rules are not part of `violations`.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | core supply and pump input |
| vss | ground | 0 V | substrate and ground |
| clk | input | vdd | pump clock, 20 MHz in the fast range, 1 MHz in the slow range. A started switch phase runs for its minimum width even if its clk half ends first, and the next phase waits for it, so a short high or low time stretches the clock inside the generator. Swept from 4.5 ns (the `runt_*` rows, the generator's block bench with capacitor loads in the `.ci/run` of commit 24bcebf), every switch phase lasts 7.0 ns or more and every plate edge comes 2.4 ns or more after its switch phase falls at every corner. No runt clock has been run on the whole pump. The slow range was not swept. |
| en | input | vdd | enable, asynchronous. Low stops the pump at once and clears the logic. The pump starts two clock cycles after it rises. |
| range_slow | input | vdd | 0 selects the fast range (all 8 segments, 5 ns gap), 1 the slow range (one segment, 20 ns gap). Slow the clock to 1 MHz before raising it. To return, lower it and wait three clock cycles before raising the clock to 20 MHz, because the 20 ns gap leaves no switch phase in a 25 ns half period. |
| vout | output | up to 4 vdd | pumped rail |

## Set-up and tests

The commands install the Python packages that the project imports, build the netlists, the logic, the layout, its extraction and the switch finger list from source, and need ngspice, xschem, Yosys, Magic and `signoff` on the PATH with the kit under `$PDK_ROOT`.

```
make check        # the README's test command: pytest, our layout rules, then signoff run of both configurations
make fast-tt      # the fast bench at typical
make logic-bench  # the logic's Icarus benches on the RTL and the gates
make flow         # the logic through the OpenROAD flow, into build/flow
make datasheet    # the datasheet's tables and plots from build/signoff/kohva
make start-cases  # every start and restart at every corner, outside CI (about 100 minutes on 3 cores)
scripts/crossing.sh shifter ss_cold_hi   # one block bench at a named crossing
```

`.ci/run` installs what it uses, runs `make check` on a clean clone and prints `signoff/pending`. It fails unless every configuration ends SIGNOFF PASS or SIGNOFF OPEN.

## Sign-off

```
signoff run signoff/pump_core.toml
signoff run signoff/kohva.toml
```

`signoff` is the project's sign-off command, and the project needs it. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its figure and reason. `SIGNOFF FAIL` fails CI. `pump_core.toml` signs off the drawn core alone (DRC, LVS, extraction, its core row and the planted layout fault). `kohva.toml` holds the specification's rows and ours, with `pump_core` taken from its layout.

## Documents

- `doc/design_review.rst` holds the review findings, each with its fix and the test or run that covers it, the recorded block runs and the crossing runs.
- `doc/failures.rst` holds each design failure met on the way, with its cause and fix.
- `doc/datasheet.rst` is the datasheet. Its tables (`doc/datasheet_results.rst`) and plots are generated by `make datasheet` (`scripts/datasheet.py`) from a sign-off run, and the committed ones come from the `.ci/run` of commit 0daa365.
- `doc/attempts/` holds one record for each attempt on a row that stands out of reach, and the rows name them.
