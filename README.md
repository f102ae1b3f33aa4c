# bagstone-cfia

A readout amplifier for 350 ohm strain bridges on IHP SG13G2. It is a fully differential indirect
current-feedback instrumentation amplifier (CFIA) with a fixed gain of 16, built only from sg13_hv devices on a
3.0 to 3.6 V supply over -40 to 85 C. It trims its own offset once after supply-up, keeps the code through
power-down, and wakes from power-down in a few microseconds, so a node can sample its bridges in short bursts.

Both transconductors are linearized by local feedback. Each is a PMOS flipped-voltage-follower pair whose own
loop forces the input voltage across an rppd degeneration resistor, and the resistor current leaves through the
loop's feedback device straight into the summing stage's folding node. The main loop then balances
Gm1 vin against Gm2 vout, so the gain is the ratio R2/R1 = 32/2 of one 5 kohm rppd unit.

```
 bridge ─► input switch ─► Gm1 (R1) ─┐ currents into fp, fn    ┌──────────────────────► outp, outn
                                     ├─► folded-cascode ─► class-A Miller outputs ─┤     (10 pF each)
 outp, outn ─────────────► Gm2 (R2) ─┤   summing stage                              ├─► CMFB ─► summing stage
          IDAC ─► offset pair ───────┘                                              └─► StrongARM ─► comp
 bias (beta multiplier, start-up, power-down, ready) ─► every block
 offset-search logic (1.2 V) ─► level shifters ─► pd, cal, strobe, code0-code8
```

## Blocks

| Block | File | What it does |
|---|---|---|
| Transconductor pair | `circuit/cfia_gm_pair.sp` | PMOS flipped-voltage follower, I1 = 15 uA a side, common-gate fold as the local amplifier |
| Drawn core | `circuit/cfia_core.sp`, `layout/core.py` | Gm1 and Gm2 with R1 = 2 and R2 = 32 rppd units (w = 4 um), drawn in common centroid |
| Input switch | `circuit/cfia_cal_switch.sp` | in trim, both Gm1 gates see inp |
| Summing stage | `circuit/cfia_summing.sp` | folded cascode, NMOS class-A outputs, Miller capacitors with nulling resistors, outputs parked low in power-down |
| Common-mode feedback | `circuit/cfia_cmfb.sp` | rppd sense, PMOS pair against VOCM = vdd/3 |
| Current DAC | `circuit/cfia_idac.sp` | 9-bit offset-binary steering DAC, reference from PTAT and Vgs/R currents |
| Offset pair | `circuit/cfia_offset_gm.sp` | carries the DAC current into the folding nodes |
| Bias | `circuit/cfia_bias.sp` | constant-gm beta multiplier, start-up, power-down, ready flag |
| Level shifter | `circuit/cfia_level_shifter.sp` | 1.2 V to vdd, twelve instances |
| Comparator | `circuit/cfia_comparator.sp` | PMOS-input StrongARM with SR latch, output on vdd_logic |
| Top | `circuit/cfia.sp` | `cfia_amp` holds the blocks with the loop returns as ports, `cfia` ties them |
| Offset search | `logic/cfia_trim_sar.sv` | successive approximation on the comparator's sign, co-simulated in ngspice |

## Ports

| Port | Domain | Function |
|---|---|---|
| vdd, vss | 3.0 to 3.6 V | analog supply and ground |
| vdd_logic | 1.08 to 1.32 V | logic supply of the level shifters and outputs |
| inp, inn | analog | bridge inputs, common mode vdd/2 |
| outp, outn | analog | outputs around vdd/3, 2.4 Vpp differential full scale |
| pd | 1.2 V | power-down, active high |
| cal | 1.2 V | input switch to the trim position |
| strobe | 1.2 V | comparator clock |
| code0 to code8 | 1.2 V | trim code, 256 is the middle |
| comp | 1.2 V out | 1 when outp is above outn |
| ready | 1.2 V out | bias running and vdd high enough to trim |

After power-on reset the logic waits until ready has been high for 16 clocks of the 1 MHz node clock, sets cal
for 8 clocks, then decides bits 8 to 0 with 4 clocks each (3 to settle, 1 to strobe). The first search always
runs to the end with the amplifier on, and restarts if ready drops before it ends. After that, pd follows the
node's power-down request and the code is held until the next reset.

## Results

Every figure below comes from one `bash .ci/run` of commit a0c323f on a clean clone, with an empty HOME, on an
8-core machine with nothing else running. It took 50 min 12 s, of which `signoff run signoff/cfia.toml` spent
2928 s in its spec check. The figures are transistor simulations with the drawn core (`cfia_core`) from its
extracted layout and every other block from its schematic with estimated wire loads. Signoff's own status
column calls that "on the schematic", because most blocks are. The model row compares the Python model with
the whole amplifier's THD run at the same corner, and the logic and flow rows come from Icarus and OpenROAD.
The table is the run's own `spec/table.md`. Every row is met except the noise stretch row, which gates nothing,
so the verdict of `signoff/cfia.toml` is SIGNOFF PASS. The project's own open items (noise, the cost of the
run, the core's wiring on a resistance extraction and others) are in `signoff/pending`. In the same run
`signoff/core.toml` ended SIGNOFF PASS: zero DRC errors, LVS matched, the degeneration ratio row met and the
planted layout fault caught.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Burst error after trim and wake-up, typical corner | at most 2 | 0.0486 | % | tt | 0.0486 | 0.0486 | met on the schematic |
| Burst error after trim and wake-up, of full scale, over the mismatch run | at most 2 | 0.1112 | % | tt sample 10 | 0.0005 | 0.1112 | met on the schematic |
| Closed-loop gain | at least 15.84, at most 16.16 | 15.998 | V/V | ss_cold | 15.998 | 15.999 | met on the schematic |
| Closed-loop gain under mismatch | at least 15.84, at most 16.16 | 16.031 | V/V | ff_hot sample 18 | 15.971 | 16.031 | met on the schematic |
| THD at 10 kHz, 150 mVpp differential in, 10 pF on each output | at most -60 | -96.849 | dB | ff_hot | -99.687 | -96.849 | met on the schematic |
| THD at 10 kHz, typical corner (stretch) | at most -70 | -99.687 | dB | tt | -99.687 | -99.687 | met on the schematic (stretch) |
| Differential output swing held within 1% incremental gain | at least 2.4 | 3.3431 | V | ss_cold | 3.3431 | 4.4431 | met on the schematic |
| Input-referred offset after trim, magnitude, over the mismatch run | at most 500 | 178.9 | uV | ff_hot sample 8 | 9.186 | 178.9 | met on the schematic |
| Input-referred offset before trim, sigma over the mismatch run (reported) | no limit | 1562.6 | uV | tt, sigma of 10 samples | 1520.8 | 1600.9 | measured on the schematic (stretch) |
| Offset trim range, input-referred, smaller of the two ends | at least 16 | 34.674 | mV | tt | 34.674 | 35.692 | met on the schematic |
| Largest offset trim step between adjacent codes, input-referred | at most 250 | 141.96 | uV | ss_cold | 136.08 | 141.96 | met on the schematic |
| StrongARM comparator input-referred offset, sigma | at most 2 | 0.7022 | mV | ff_hot, sigma of 20 samples | 0.53729 | 0.7022 | met on the schematic |
| Power-down release to 0.1% settling, over the mismatch run | at most 10 | 3.7441 | us | ss_cold sample 2 | 1.4146 | 3.7441 | met on the schematic |
| Trim code bits changed across power-down and wake-up, over the mismatch run | at most 0 | 0 | bits | tt sample 1 | 0 | 0 | met on the schematic |
| -3 dB bandwidth, 10 pF on each output | at least 250 | 823.21 | kHz | ss_cold | 823.21 | 1216.5 | met on the schematic |
| Phase margin of the differential loop | at least 60 | 86.256 | deg | ff_hot | 86.256 | 87.307 | met on the schematic |
| Phase margin of the common-mode loop | at least 45 | 56.777 | deg | ff_hot | 56.777 | 67.05 | met on the schematic |
| Phase margin of the input transconductor's local loop | at least 45 | 92.357 | deg | ss_cold | 92.357 | 93.317 | met on the schematic |
| Phase margin of the feedback transconductor's local loop | at least 45 | 84.835 | deg | ff_hot | 84.835 | 85.933 | met on the schematic |
| Bias start-up to 1% of final current, slow supply ramp and power-down release | at most 5 | 1.2224 | us | ff_hot | 0.8637 | 1.2224 | met on the schematic |
| Active current from the 3.3 V supply | at most 700 | 366.05 | uA | tt | 366.05 | 366.05 | met on the schematic |
| Power-down current from the analog supply | at most 1000 | 53.388 | nA | ff_hot | 26.505 | 53.388 | met on the schematic |
| Retention leakage of the offset-search logic, worst flow corner (reported) | no limit | 173 | nW | tt | 173 | 173 | measured (stretch) |
| Input-referred noise density at 1 kHz from .noise (stretch) | at most 40 | 217.32 | nV/rtHz | tt | 217.32 | 217.32 | missed on the schematic (stretch) |
| Model THD against the transistors, magnitude of the difference | at most 3 | 0.42584 | dB | ss_cold | 0.11592 | 0.42584 | met on the schematic |
| Self-checking bench failures of the offset-search RTL | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing and DRC violations of the logic's flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup or hold slack, slow corner, 5% derate | at least 0 | 0.3632 | ns | tt | 0.3632 | 0.3632 | met |
| Worst setup or hold slack, fast corner, 5% derate | at least 0 | 0.0948 | ns | tt | 0.0948 | 0.0948 | met |
| Recovery to 0.1% from a +-150 mV input overload and from outputs forced high | at most 10 | 2.1584 | us | ss_cold | 1.2495 | 2.1584 | met on the schematic |
| Wake-up from power-down release to 0.1% settling, code forced to 0 and to 511, the later of the two | at most 10 | 4.5208 | us | ss_cold | 3.449 | 4.5208 | met on the schematic |
| Input-referred offset with the code found at 27 C and held, largest of 27 C, -40 C, 85 C, 3.0 V and 3.6 V | at most 500 | 187.66 | uV | ff_hot sample 1 | 34.658 | 187.66 | met on the schematic |
| Bias block alone, awake: unit current at its ordinary operating point (Newton, gmin or source stepping, no transient start) | at least 2.5, at most 10 | 3.8621 | uA | ss_cold | 3.8621 | 6.6044 | met on the schematic |

The ac, loops, noise and offset_held benches take their operating points from ngspice's transient start,
because the whole amplifier's ordinary operating point fails at tt and ss_cold and lands with the
comparator's latch balanced (852 uA) at ff_hot. Every analysis prints the point it solved (supply current,
output common mode, ready, the comparator's decision nodes and the method) and a point outside those windows
is refused, which answers signoff's note that such a point may float. offset_held reads three settled
transients per draw instead (worst 157.7 uV at tt, -40 C; 184.5 uV at ss_cold, -40 C and 3.6 V; 187.7 uV at
ff_hot, 85 C and 3.6 V). The bias block alone converges by the ordinary method at every corner (row
bias_static_start). The model's THD is -100.1 dB at tt, -97.6 dB at ss_cold and -97.0 dB at ff_hot, against
-99.7, -97.2 and -96.8 dB from the transistors. The three planted faults were caught: the trim path's switch
on the wrong gate by the gain row (8.63 V/V at ss_cold), the CMFB reference divider one unit short by the
output swing row (1.76 V at ss_cold), and the search clearing the next bit by the logic bench (815 failures).

The run's CPU time by bench, read from its run folders with `cpu-table` (each run's log time less its deck's
time, with eight runs sharing eight cores):

| Bench | Runs | Median min a run | Longest min | Total min |
|---|---|---|---|---|
| burst | 31 | 5.8 | 6.4 | 178.1 |
| trim | 3 | 18.2 | 18.9 | 55.0 |
| offset_held | 30 | 1.6 | 1.9 | 49.3 |
| dc | 63 | 0.5 | 0.7 | 30.9 |
| comp | 60 | 0.3 | 0.3 | 15.4 |
| model (three corners, six decks each) | 18 | 0.1 | 3.3 | 11.0 |
| loops | 3 | 3.2 | 3.9 | 9.8 |
| wake_codes | 3 | 1.8 | 4.7 | 8.3 |
| thd | 3 | 2.7 | 2.9 | 8.2 |
| current | 3 | 1.5 | 1.6 | 4.6 |
| startup | 3 | 1.3 | 1.4 | 3.9 |
| overload | 3 | 1.2 | 1.5 | 3.9 |
| ac | 3 | 0.8 | 1.8 | 3.3 |
| faults cal_switch_gate_swapped and cmfb_reference_unit_short (dc) | 6 | 0.4 | 0.4 | 2.1 |
| noise | 1 | 0.7 | 0.7 | 0.7 |
| bias_op | 3 | 0.0 | 0.0 | 0.0 |
| all | | | | 384.6 |

The logic bench and the flow have no run deck, so the table does not see them. That is far over the 150
core-minutes aimed at, and about 190 minutes of CI on a 2-core machine. The benches changed since the run of
662acac (offset_held, loops, ac and noise) went from 18.2 to 63.1 core-minutes. The benches left as they were
took 1.3 to 2 times their time there (burst 178.1 against 90.7, dc 30.9 against 17.7), and one dc run at tt
alone on the same machine took 0.38 min against a median of 0.3 there, so part of the rise is the machine.
The burst and the 512-code trim transient are still more than half of it.

## Running it

The project needs the tools of the `chip` machine image: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`,
Icarus Verilog (with ngspice's `ivlng` co-simulation library), Yosys with `read_slang`, Python 3.11 with NumPy,
and `signoff`, the sign-off command installed on the machine. `signoff` runs the benches at each corner and
holds every figure to the specification. Only its last line `SIGNOFF PASS` is a sign-off; `SIGNOFF OPEN` means
every failing item is on the pending list.

Two commands do all the set-up on a fresh machine:

```
make          # builds the gm/ID tables, the logic and the core's GDS, then runs the burst bench at tt
make test     # what CI runs: build, pytest, then `signoff run` whole on every configuration in signoff/
```

`bash .ci/run` installs the Python packages (NumPy, gdstk, matplotlib, pytest) and runs `make test`. The core's layout
comes from `make layout`, which builds each device from the kit's PCells through KLayout's Python
(`$PYTHON_EXE`) and places and wires them with gdstk into `build/layout/cfia_core.gds`. Runs too long for CI
are make targets whose output is committed in `runs/` with the command that made it, failures included:
`make ratio` (R2/R1 over 200 draws), `make crossings` (each block's bench at the crossings of the supply,
temperature and process ranges), `make slow-ramp` (the offset search on a 150 us supply ramp) and
`make dac-compare` (the DAC drawn one device a bit against unit cells), `make model-bursts` (5000 wake-ups
of the model with the code held) and `make offset-search` (the model's offset search over 1000 drawn
amplifiers). `make flow` runs the offset-search logic through the kit's OpenROAD flow, and
`make plots RUN=build/signoff/cfia` writes the datasheet's results table and curves from a whole run. While
designing, one bench at one corner is `signoff sim signoff/cfia.toml BENCH --corner tt --samples 0`.

The datasheet, `doc/datasheet.rst`, describes the design, its pins, the model, the results of one whole run
with its curves, and the device and sizing choices of every block.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuit/` | one subcircuit a file |
| `layout/` | the core's layout script |
| `runs/` | recorded runs outside CI |
| `bench/` | ngspice decks of the sign-off benches, `bench/blocks/` the block benches, `bench/model/` the model's block decks, `bench/logic/` the logic's own benches |
| `logic/` | offset-search RTL |
| `flow/` | the logic's OpenROAD flow script and constraints |
| `cfia/` | gm/ID tables, THD and settling measurements, the model and its bench, the datasheet's plots |
| `signoff/` | configurations (`cfia.toml` for the amplifier, `core.toml` for the drawn core), locked limits and the pending list |
| `doc/` | datasheet, design review table, design failures, a plot of the core's layout |
| `tests/` | pytest cases of the measurement code, inputs in `tests/cases/`, planted faults in `tests/faults/` |
