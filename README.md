# Kohva

Kohva is a charge-pump IP for power-management chips on IHP SG13G2. It is a three-stage, four-times PMOS linear charge pump that lifts a 1.2 V core supply (1.08 to 1.32 V) to a rail of up to four times the supply. Four-phase clocking cures reversion loss: the switch phases never overlap, and the bottom plates move only inside their dead gap. A fast range (20 MHz, all eight buffer segments) serves 50 uA, and a slow range (1 MHz, one segment, a longer gap) serves standby.

The whole pump runs on transistors at every corner. The pump core (transfer chain, flying capacitors, plate buffers, shifters and gate controls) is drawn in Magic and every figure below that runs through it comes from its extracted layout. The clock generator and the control logic are simulated from their schematics. The Python model, the logic's own Icarus benches and its OpenROAD flow come next and are not built yet.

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
| Area | 125,184 um2 | `signoff run signoff/pump_core.toml` in the `.ci/run` of commit 4abb49d, LVS item |
| Devices, ports | 154 devices and 10 ports match the schematic | the same run |
| Kit DRC | no violation | the same run (density and antenna rules not run) |
| Extracted wiring | 2462 fF, no resistors (`parasitics = "c"`) | the same run |
| Core row `core_output` | 3.41 V at ss_cold, 4.49 V at ff_hot (at least 2.9 V) | the same run, extracted |
| Our rules (`scripts/layout_rules.py`) | 12 of 12 met. Farthest N+ 6.2 um from a substrate tie (LU.b, at most 20 um), closest wide-line neighbour 0.35 um on Metal2 | `make rules` |

TopMetal2 is not drawn, so its wide-line rule is reported as not drawn. The isolation boxes of the HV NMOS are left out of the LVS netlist and the extraction, and wire resistance is not extracted in CI. One fast run at tt with resistors moved the output by 4 mV (D2 and D3 of the design review).

## Results

Every figure in the table comes from the `signoff run signoff/kohva.toml` inside one `.ci/run` on a clean clone of commit 4abb49d on 2026-12-25. `pump_core` is simulated from its extracted layout with wire capacitance, and the generator, the logic and the bench's kit inverters from their schematics (signoff marks such a run "on the schematic", because not every cell is drawn). Each cell is the figure at that corner at the supply the row names. A mismatch row shows its worst sample at tt. A row with fewer corners gives its reason in `signoff/kohva.toml`.

| Row | Limit | tt | ss_cold | ff_hot | Bench, conditions |
|---|---|---|---|---|---|
| pump_typical | at least 2.9 V | 4.014 |  |  | fast |
| pump_corners | at least 2.9 V | 4.014 | 3.449 | 4.538 | fast |
| output_fast | at least 2.9 V | 3.542 | 3.449 | 3.606 | fast, vdd 1.08 |
| reverse_charge | at most 5 % | 0.013 | 2.098 | 0.064 | fast |
| reverse_charge_mismatch | at most 5 % | 0.015 | | | fast, 10 samples at tt, worst shown |
| efficiency | at least 38 % | 43.97 | 44.69 | 40.38 | fast |
| startup | at most 8 us | 3.415 | 3.915 | 3.160 | startup, vdd 1.08 |
| ripple (stretch) | at most 40 mV | 17.10 | 16.29 | 17.85 | fast |
| efficiency_typical (stretch) | at least 45 % | 43.97 |  |  | fast |
| output_slow | at least 3.2 V | 3.666 | 3.421 | 3.707 | slow, vdd 1.08 |
| supply_slow | at most 30 uA | 15.56 |  |  | slow |
| stress | at most 3.6 V | 2.600 | 2.600 | 2.604 | slow, vdd 1.32 |
| model_agreement | at most 3 % | not built | | | model |
| logic_bench | at most 0  | not built | | | logic |
| logic_reset | at most 0  | not built | | | logic |
| flow_setup_slack | at least 0 ns | not built | | | flow |
| flow_hold_slack | at least 0 ns | not built | | | flow |
| flow_violations | at most 0  | not built | | | flow |
| drift_fast (project) | at least -20 and at most 20 mV | 4.294 | 2.427 | 4.810 | fast |
| drift_slow (project) | at least -20 and at most 20 mV | 0.630 | -4.613 | 1.028 | slow |
| settled_startup (project) | at least 2.9 V | 3.555 | 3.467 | 3.619 | startup, vdd 1.08 |
| range_change (project) | at least 2.9 V |  | 3.417 |  | range |
| stress_lv (project) | at most 1.32 V | 1.471 | 1.464 | 1.556 | slow, vdd 1.32 |
| stress_unloaded (project) | at most 3.6 V | 2.749 | 2.756 | 2.749 | slow, vdd 1.32, iload 0 |
| stress_lv_unloaded (project) | at most 1.32 V | 1.471 | 1.464 | 1.555 | slow, vdd 1.32, iload 0 |
| startup_latch_on (project) | at most 8 us |  | 4.061 |  | startup, vdd 1.08, latch_on 1 |
| settled_latch_on (project) | at least 2.9 V |  | 3.467 |  | startup, vdd 1.08, latch_on 1 |
| restart (project) | at most 8 us |  | 0.778 | 1.573 | startup, charged 1, restart_v 2.9 |
| stopped_rest (project) | at most 10 mV |  | 0.118 | 0.175 | startup, charged 1, restart_v 2.9 |
| stopped_stress (project) | at most 3.6 V |  | 1.786 | 2.301 | startup, charged 1, restart_v 2.9 |
| running_stress (project) | at most 3.6 V |  | 2.132 | 2.615 | startup, charged 1, restart_v 2.9 |
| running_stress_lv (project) | at most 1.32 V |  | 1.385 | 1.579 | startup, charged 1, restart_v 2.9 |
| stopped_stress_lv (project) | at most 1.32 V |  | 1.301 | 1.416 | startup, charged 1, restart_v 2.9 |
| dead_gap_mismatch (project) | at least 4 ns | 4.877 | | | nonoverlap, 30 samples at tt, worst shown |
| plate_lead_mismatch (project) | at least 1 ns | 2.449 | | | nonoverlap, 30 samples at tt, worst shown |
| plate_lag_mismatch (project) | at least 1 ns | 2.342 | | | nonoverlap, 30 samples at tt, worst shown |

- `pump_core.toml` ended SIGNOFF PASS in that run, and `kohva.toml` SIGNOFF OPEN.
- The project rows `stress_lv`, `stress_lv_unloaded`, `running_stress_lv` and `stopped_stress_lv` are missed and stand in `signoff/pending` with their figures and attempts. The last two are set, at least at one corner, inside the control logic's kit flop. The model, the logic's Icarus benches and the flow are not built yet and stand there too.
- With `tests/faults/top_plate_via.patch` (a stage wire left off its via) the LVS of `pump_core.toml` fails, so that fault is caught. With `tests/faults/weak_transfer.patch` (M2 a hundred times longer, drawn and extracted again) the fast run at tt misses `pump_typical`, so that fault is caught too.
- The stretch row `ripple` is met. The stretch row `efficiency_typical` is missed and stands in `signoff/pending` as a project item with its figure.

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
| Generator, its own logic and delays | 12.8 uA | 0.640 pC | 3.3 % |
| Switch lines: shifter kicks, gate controls and M1's gate | 41.9 uA | 2.095 pC | 10.9 % |
| Plate lines: plate buffer inputs | 7.6 uA | 0.381 pC | 2.0 % |
| Plate buffer 1 pull-up (plate1) | 70.9 uA | 3.543 pC | 18.4 % |
| Plate buffer 2 pull-up (plate2) | 74.1 uA | 3.704 pC | 19.2 % |
| Plate buffer 3 pull-up (plate3) | 72.0 uA | 3.602 pC | 18.7 % |
| Rest of the core on vdd: buffer predrivers, M2's standing shifter and gate control | 51.1 uA | 2.554 pC | 13.2 % |
| Charge into the chain through M1 | 55.2 uA | 2.761 pC | 14.3 % |
| Supply in all | 385.6 uA | 19.280 pC | 100 % |
| Delivered to the load | 50.7 uA | 2.534 pC | |

The three plate pull-ups take 56 % of the supply. Most of that charge moves the bottom plates and their parasitics, not the stage charge. The rest of the core (the predrivers and M2's standing shifter and gate control on vdd) comes next, then the switch lines that kick the shifters. The stretch row `efficiency_typical` is missed with 43.97 % at tt (at least 45 %). A smaller out_n kick stack in the hung shifters cut the switch-line share and gave 45.2 %, but it stalled the start at ss_cold and was taken out (see `doc/failures.rst`). The next effort goes to the pull-ups' bottom-plate charge and the predrivers.

### Bench run times

Each run has one ngspice thread, and the times are the wall times of the run folders of the same `.ci/run`, with all eight cores busy.

| Bench | Runs | Wall time a run | Netlist |
|---|---|---|---|
| fast | 16 (3 corners, 2 at 1.08 V, 10 mismatch samples and the tt run of `pump_typical`) | 4.4 to 5.0 min | extracted core |
| slow | 12 | 3.1 to 3.6 min | extracted core |
| startup | 6 | 9.2 to 10.6 min | extracted core, logic |
| range | 1 | 7.7 min | extracted core, logic |
| nonoverlap | 30 | 0.1 to 0.2 min | schematic generator |
| core (`pump_core.toml`) | 3 | 2.6 to 2.8 min | extracted core |

In that run `make check` took 2171 s (36 min): the spec check of `kohva.toml` 1746 s, its planted fault 241 s, and all of `pump_core.toml` with its DRC, LVS and extraction about 180 s. Before this issue the fast bench took 13.6 to 16.1 min a run on the schematics and the start-up bench 37 min.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | core supply and pump input |
| vss | ground | 0 V | substrate and ground |
| clk | input | vdd | pump clock, 20 MHz in the fast range, 1 MHz in the slow range |
| en | input | vdd | enable, asynchronous. Low stops the pump at once and clears the logic. The pump starts two clock cycles after it rises. |
| range_slow | input | vdd | 0 selects the fast range (all 8 segments, 5 ns gap), 1 the slow range (one segment, 20 ns gap). Slow the clock to 1 MHz before raising it. To return, lower it and wait three clock cycles before raising the clock to 20 MHz, because the 20 ns gap leaves no switch phase in a 25 ns half period. |
| vout | output | up to 4 vdd | pumped rail |

## Set-up and tests

The commands install the Python packages that the project imports, build the netlists, the logic, the layout, its extraction and the switch finger list from source, and need ngspice, xschem, Yosys, Magic and `signoff` on the PATH with the kit under `$PDK_ROOT`.

```
make check        # the README's test command: pytest, our layout rules, then signoff run of both configurations
make fast-tt      # the fast bench at typical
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
