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

## Results

RESULTS_TABLE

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
