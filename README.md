# Kohva

Kohva is a charge-pump IP for power-management chips on IHP SG13G2. It is a three-stage, four-times PMOS linear charge pump that lifts a 1.2 V core supply (1.08 to 1.32 V) to a rail of up to four times the supply. Four-phase clocking cures reversion loss: the switch phases never overlap, and the bottom plates move only inside their dead gap. A fast range (20 MHz, all eight buffer segments) serves 50 uA, and a slow range (1 MHz, one segment, a longer gap) serves standby.

This tree holds the first cut of the whole pump on transistors, simulated from its schematics. No block is drawn yet.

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
| Pump core, top | `pump_core`, `kohva_analog`, `kohva` | `spice/` |

The schematics give each MOSFET its width, length and finger count only. The kit's MOS subcircuits compute the junction areas and perimeters from these when they are left at zero (the kit's pre-layout mode). Each schematic carries its estimated wire capacitances as `cparasitic` devices.

## Results

Every figure below comes from one `signoff run signoff/kohva.toml` on 2026-12-24, on the schematic netlists (estimated wire loads, no layout). Each cell gives the figure of the run at that corner, at the supply the row names. A row with one corner has a blank at the others. The mismatch row takes the worst of its ten fixed-seed samples at tt. The four project rows at the end were added to the configuration after that run, so their figures are read from the logs of the same run folders. A row marked not built has no bench yet.

| Row | Limit | tt | ss_cold | ff_hot | Bench, supply |
|---|---|---|---|---|---|
| pump_typical | at least 2.9 V | 3.951 |  |  | fast, corner vdd |
| pump_corners | at least 2.9 V | 3.951 | 3.41 | 4.458 | fast, corner vdd |
| output_fast | at least 2.9 V | 3.487 | 3.41 | 3.544 | fast, vdd 1.08 V |
| reverse_charge | at most 5 % | 3.6e-04 | 1.4e-08 | 0.01571 | fast, corner vdd |
| reverse_charge_mismatch | at most 5 % | 3.9e-04 |  |  | fast, corner vdd, 10 samples |
| efficiency | at least 38 % | 44.29 | 46.69 | 39.57 | fast, corner vdd |
| startup | at most 8 us | 3.46 | 3.811 | 3.162 | startup, vdd 1.08 V |
| ripple (stretch) | at most 40 mV | 17.25 | 16.56 | 17.77 | fast, corner vdd |
| efficiency_typical (stretch) | at least 45 % | 44.29 |  |  | fast, corner vdd |
| output_slow | at least 3.2 V | 3.614 | 3.564 | 3.65 | slow, vdd 1.08 V |
| supply_slow | at most 30 uA | 15.25 |  |  | slow, corner vdd |
| stress | at most 3.6 V | 3.329 | 3.312 | 3.366 | slow, vdd 1.32 V |
| model_agreement | at most 3 % | not built | not built | not built | model, corner vdd |
| logic_bench | at most 0 | not built |  |  | logic, corner vdd |
| logic_reset | at most 0 | not built |  |  | logic, corner vdd |
| flow_setup_slack | at least 0 ns | not built |  |  | flow, corner vdd |
| flow_hold_slack | at least 0 ns | not built |  |  | flow, corner vdd |
| flow_violations | at most 0 | not built |  |  | flow, corner vdd |
| drift_fast (project) | -20 to 20 mV | 3.714 | 3.114 | 3.703 | fast, corner vdd |
| drift_slow (project) | -20 to 20 mV | 1.34 | 0.768 | 1.719 | slow, corner vdd |
| settled_startup (project) | at least 2.9 V | 3.497 | 3.42 | 3.553 | startup, vdd 1.08 V |
| stress_lv (project) | at most 1.32 V | 1.469 | 1.47 | 1.461 | slow, vdd 1.32 V |

With the planted fault `tests/faults/weak_transfer.patch` (M2 at a hundredth of its width) the same run gave 1.90 V for pump_typical at tt, so the fault is caught.

Rows that are not met stand in `signoff/pending` with their figures. The model, the logic's own benches, the flow and the drawn `pump_core` are not built yet and stand there too.

### Bench run times

Each run has one ngspice thread. The times are the wall times of the run folders of the same sign-off run, with all eight cores busy, so a run alone is faster. Each deck also prints ngspice's analysis time of each pass in its log.

| Bench | Runs | Wall time a run | Plan's budget |
|---|---|---|---|
| fast | 16 (3 corners at two supplies, 10 mismatch samples) | 13.6 to 16.1 min | 7 min |
| slow | 7 | 5.9 to 9.3 min | 5 min |
| startup | 3 | 37.0 to 37.7 min | 25 min |

Every bench is over the plan's budget. The fast and startup decks carry the whole generator, whose edges set the time step, and ngspice's analysis time in the logs is within 2% of the wall time. The whole `signoff run` took 83 min of wall time and 399 min of CPU time on eight cores, the planted fault's rerun of 15 min included. `.ci/run` runs this same sign-off after the tests and the build, and prints its own time in seconds at the end.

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

Both commands install the Python packages the project imports, build the netlists and the logic from source, and need ngspice, xschem, Yosys and `signoff` on the PATH with the kit under `$PDK_ROOT`.

```
make fast-tt     # the fast bench at typical
make check       # the tests: pytest and signoff run signoff/kohva.toml
```

`.ci/run` runs `make check` on a clean clone and prints `signoff/pending`.

## Sign-off

```
signoff run signoff/kohva.toml
```

`signoff` is the project's sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its figure and reason. `SIGNOFF FAIL` fails CI.

## Documents

- `doc/design_review.rst` holds the review findings, each with its fix and the test or run that covers it.
- `doc/failures.rst` holds each design failure met on the way, with its cause and fix.
