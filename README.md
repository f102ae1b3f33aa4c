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

Every figure below comes from one `bash .ci/run` of commit b8b9246 on a clean clone, with an empty HOME, on an
8-core machine with nothing else running. It took 23 min 34 s, of which `signoff run signoff/cfia.toml` spent
1192 s in its spec check and 193 s in its fault check. The figures are transistor simulations with the drawn core (`cfia_core`) from its
extracted layout (capacitance only) and every other block from its schematic with estimated wire loads.
Signoff's own status column calls that "on the schematic", because most blocks are. The model rows come from
the Python model at each corner, and the logic and flow rows from Icarus and OpenROAD. The table is the run's
own `spec/table.md`. Every row is met except the noise stretch row, which gates nothing, so the verdict of
`signoff/cfia.toml` is SIGNOFF PASS. The project's own open items (noise, the cost of the run and others) are
in `signoff/pending`. In the same run `signoff/core.toml` ended SIGNOFF PASS: zero DRC errors, LVS matched,
the degeneration ratio read four-wire on the core extracted with its wiring resistance (16.011, 16.010 and
15.996 at tt, ss_cold and ff_hot) and the planted layout fault caught.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Burst error after trim and wake-up, typical corner | at most 2 | 0.042 | % | tt | 0.042 | 0.042 | met on the schematic |
| Burst error after trim and wake-up, of full scale, over the mismatch run | at most 2 | 0.1568 | % | ss_cold sample 8 | 0.0044 | 0.1568 | met on the schematic |
| Closed-loop gain | at least 15.84, at most 16.16 | 15.998 | V/V | ss_cold | 15.998 | 15.999 | met on the schematic |
| Closed-loop gain under mismatch | at least 15.84, at most 16.16 | 16.032 | V/V | ff_hot sample 8 | 15.98 | 16.032 | met on the schematic |
| THD at 10 kHz, 150 mVpp differential in, 10 pF on each output | at most -60 | -96.86 | dB | ff_hot | -99.758 | -96.86 | met on the schematic |
| THD at 10 kHz, typical corner (stretch) | at most -70 | -99.758 | dB | tt | -99.758 | -99.758 | met on the schematic (stretch) |
| Differential output swing held within 1% incremental gain | at least 2.4 | 3.3431 | V | ss_cold | 3.3431 | 4.4431 | met on the schematic |
| Input-referred offset after trim, magnitude, over the mismatch run | at most 500 | 118.2 | uV | ss_cold sample 8 | 3.0007 | 118.2 | met on the schematic |
| Input-referred offset before trim, sigma over the mismatch run (reported) | no limit | 1923.5 | uV | tt, sigma of 10 samples | 1877.5 | 2022.8 | measured on the schematic (stretch) |
| Offset trim range, input-referred, smaller of the two ends | at least 16 | 34.674 | mV | tt | 34.674 | 35.692 | met on the schematic |
| Largest offset trim step between adjacent codes, input-referred | at most 250 | 142.28 | uV | ss_cold | 136 | 142.28 | met on the schematic |
| StrongARM comparator input-referred offset, sigma | at most 2 | 0.7022 | mV | ff_hot, sigma of 20 samples | 0.53729 | 0.7022 | met on the schematic |
| Power-down release to 0.1% settling, over the mismatch run | at most 10 | 3.7247 | us | ss_cold sample 6 | 1.4116 | 3.7247 | met on the schematic |
| Trim code bits changed across power-down and wake-up, over the mismatch run | at most 0 | 0 | bits | tt sample 1 | 0 | 0 | met on the schematic |
| -3 dB bandwidth, 10 pF on each output | at least 250 | 805.94 | kHz | ss_cold | 805.94 | 1184.6 | met on the schematic |
| Phase margin of the differential loop | at least 60 | 87.513 | deg | ff_hot | 87.513 | 88.351 | met on the schematic |
| Phase margin of the common-mode loop | at least 45 | 55.962 | deg | ff_hot | 55.962 | 66.509 | met on the schematic |
| Phase margin of the input transconductor's local loop | at least 45 | 91.504 | deg | ss_cold | 91.504 | 92.419 | met on the schematic |
| Phase margin of the feedback transconductor's local loop | at least 45 | 84.932 | deg | ff_hot | 84.932 | 85.968 | met on the schematic |
| Bias start-up to 1% of final current, slow supply ramp and power-down release | at most 5 | 1.2221 | us | ff_hot | 0.8612 | 1.2221 | met on the schematic |
| Active current from the 3.3 V supply | at most 700 | 366.05 | uA | tt | 366.05 | 366.05 | met on the schematic |
| Power-down current from the analog supply | at most 1000 | 53.762 | nA | ff_hot | 26.511 | 53.762 | met on the schematic |
| Retention leakage of the offset-search logic, worst flow corner (reported) | no limit | 173 | nW | tt | 173 | 173 | measured (stretch) |
| Input-referred noise density at 1 kHz from .noise (stretch) | at most 40 | 217.32 | nV/rtHz | tt | 217.32 | 217.32 | missed on the schematic (stretch) |
| Model THD against the transistors, magnitude of the difference | at most 3 | 0.44379 | dB | tt | 0.12303 | 0.44379 | met on the schematic |
| Self-checking bench failures of the offset-search RTL | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing and DRC violations of the logic's flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup or hold slack, slow corner, 5% derate | at least 0 | 0.3632 | ns | tt | 0.3632 | 0.3632 | met |
| Worst setup or hold slack, fast corner, 5% derate | at least 0 | 0.0948 | ns | tt | 0.0948 | 0.0948 | met |
| Recovery to 0.1% from a +-150 mV input overload and from outputs forced high | at most 10 | 2.1775 | us | ss_cold | 1.2704 | 2.1775 | met on the schematic |
| Wake-up from power-down release to 0.1% settling, code forced to 0 and to 511, the later of the two | at most 10 | 4.533 | us | ss_cold | 3.4553 | 4.533 | met on the schematic |
| Input-referred offset with the code found at 27 C and held, largest of 27 C, -40 C, 85 C, 3.0 V and 3.6 V | at most 500 | 272.43 | uV | tt sample 6 | 20.639 | 272.43 | met on the schematic |
| Bias block alone, awake: unit current at its ordinary operating point (Newton, gmin or source stepping, no transient start) | at least 2.5, at most 10 | 3.8621 | uA | ss_cold | 3.8621 | 6.6044 | met on the schematic |
| DC loop gain of the differential loop in the model, Gm2's feedback transconductance over the summing stage's need | at least 66 | 93.091 | dB | ff_hot | 93.091 | 95.457 | met on the schematic |

The ac, loops, noise and offset_held benches take their operating points from ngspice's transient start,
because the whole amplifier's ordinary operating point fails at tt and ss_cold and lands with the
comparator's latch balanced at ff_hot. Every analysis prints the point it solved (supply current, output
common mode, ready, the comparator's decision nodes and the method) and a point outside those windows is
refused. offset_held reads three settled transients per draw instead (worst 272.4 uV at tt, 238.7 uV at
ss_cold and 227.0 uV at ff_hot). The bias block alone converges by the ordinary method at every corner (row
bias_static_start). The model's loop gain reads 95.5, 94.6 and 93.1 dB at tt, ss_cold and ff_hot, and its THD
lies 0.44, 0.44 and 0.12 dB from the transistors' -99.8, -97.3 and -96.9 dB. The four planted faults were
caught: the trim path's switch on the wrong gate by the gain row (8.63 V/V at ss_cold), the CMFB reference
divider one unit short by the output swing row (1.76 V at ss_cold) and by the model's loop-gain row (32.1 dB
at ss_cold), and the search clearing the next bit by the logic bench (815 failures).

With the core extracted with its wiring resistance (`make core-rc`, `runs/core_rc`, not part of CI) the gain
reads 15.990 to 16.044 over 20 draws at each corner. On a 1 ms supply ramp (`make slow-ramp`,
`runs/slow_ramp`, schematic core) the search runs between 2.81 and 3.04 V and the offset reads 67.9, 69.9 and
68.2 uV once the supply has settled.

The run's CPU time by bench, read from its run folders with `cpu-table` (each run's log time less its deck's
time, with eight runs sharing eight cores):

| Bench | Runs | Median min a run | Longest min | Total min |
|---|---|---|---|---|
| burst | 31 | 1.9 | 2.1 | 57.9 |
| trim | 3 | 9.1 | 9.2 | 27.1 |
| offset_held | 30 | 0.7 | 0.9 | 22.3 |
| dc | 63 | 0.2 | 0.3 | 13.5 |
| comp | 60 | 0.2 | 0.2 | 10.2 |
| loops | 3 | 1.3 | 2.5 | 5.1 |
| model (three corners, six decks each) | 18 | 0.1 | 1.4 | 5.2 |
| faults (model loop gain, three corners) | 18 | 0.1 | 1.5 | 5.2 |
| thd | 3 | 1.3 | 1.3 | 4.0 |
| wake_codes | 3 | 0.8 | 2.3 | 3.9 |
| overload | 3 | 0.6 | 0.7 | 1.9 |
| ac | 3 | 0.5 | 0.9 | 1.8 |
| startup | 3 | 0.4 | 0.4 | 1.2 |
| faults (gain and output swing, dc) | 6 | 0.2 | 0.3 | 1.2 |
| current | 3 | 0.3 | 0.3 | 0.9 |
| noise | 1 | 0.4 | 0.4 | 0.4 |
| bias_op and the core's ratio bench | 6 | 0.0 | 0.0 | 0.0 |
| all | | | | 161.6 |

The logic bench and the flow have no run deck, so the table does not see them. The same benches cost 341.2
core-minutes in an earlier clean-clone run on another 8-core machine (burst 4.3 minutes a run against 1.9
here), so the figure follows the host by a factor of two. It is over the 150 core-minutes aimed at on both,
so the cost stays open in `signoff/pending` with the attempts to cut it in `doc/failures.rst`. On a 2-core
machine like this one the run would take about 81 minutes; on the slower one, about 170. The burst runs with
ngspice's usual time-step tolerance (trtol 7, which ngspice lowers to 1 when XSPICE devices are present), and
the current and start-up benches cap their step at 100 and 200 ns instead of the print step. The burst and the
512-code trim transient are still more than half of the run.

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
temperature and process ranges), `make slow-ramp` (the offset search on a 1 ms supply ramp at tt, ss_cold and
ff_hot), `make core-rc` (the whole amplifier's gain over 20 draws a corner with the core extracted with its
wiring resistance), `make dac-compare` (the DAC drawn one device a bit against unit cells), `make model-bursts` (5000 wake-ups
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
