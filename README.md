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
| Drawn core | `circuit/cfia_core.sp` | Gm1 and Gm2 with R1 = 2 and R2 = 32 rppd units (w = 4 um) |
| Input switch | `circuit/cfia_cal_switch.sp` | in trim, both Gm1 gates see inp |
| Summing stage | `circuit/cfia_summing.sp` | folded cascode, NMOS class-A outputs, Miller capacitors with nulling resistors, outputs parked low in power-down |
| Common-mode feedback | `circuit/cfia_cmfb.sp` | rppd sense, PMOS pair against VOCM = vdd/3 |
| Current DAC | `circuit/cfia_idac.sp` | 9-bit offset-binary steering DAC, reference from PTAT and Vgs/R currents |
| Offset pair | `circuit/cfia_offset_gm.sp` | carries the DAC current into the folding nodes |
| Bias | `circuit/cfia_bias.sp` | constant-gm beta multiplier, start-up, power-down, ready flag |
| Level shifter | `circuit/cfia_level_shifter.sp` | 1.2 V to vdd, twelve instances |
| Comparator | `circuit/cfia_comparator.sp` | PMOS-input StrongARM with SR latch, output on vdd_logic |
| Top | `circuit/cfia.sp` | the amplifier as the benches use it |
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

RESULTS_TABLE

## Running it

The project needs the tools of the `chip` machine image: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`,
Icarus Verilog (with ngspice's `ivlng` co-simulation library), Yosys with `read_slang`, Python 3.11 with NumPy,
and `signoff`, the sign-off command installed on the machine. `signoff` runs the benches at each corner and
holds every figure to the specification. Only its last line `SIGNOFF PASS` is a sign-off; `SIGNOFF OPEN` means
every failing item is on the pending list.

Two commands do all the set-up on a fresh machine:

```
make          # builds the gm/ID tables and the logic, then runs the burst bench at tt and prints its figures
make test     # what CI runs: build, pytest, then `signoff run signoff/cfia.toml` whole
```

`bash .ci/run` installs the Python packages and runs `make test`. While designing, one bench at one corner is
`signoff sim signoff/cfia.toml BENCH --corner tt --samples 0`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuit/` | one subcircuit a file |
| `bench/` | ngspice decks of the sign-off benches, `bench/blocks/` the block benches |
| `logic/` | offset-search RTL |
| `cfia/` | gm/ID tables, THD and settling measurements |
| `signoff/` | configuration, locked limits and the pending list |
| `doc/` | design review table, design failures |
| `tests/` | pytest cases of the measurement code, inputs in `tests/cases/` |
