Design failures
===============

Each entry is a failure met while designing or integrating a block, with its cause and the fix that went in.
Unless an entry says otherwise, the runs were schematic simulations at tt.

Transconductors and summing stage
---------------------------------

Ideal stand-in pulled the folding nodes below ground
  A block bench stood in for the offset pair with an ideal 7.5 uA sink on each folding node. In power-down the
  sinks kept pulling and drove the folding nodes to -8 V. The stand-in became an NMOS mirror fed from a stepped
  bias, which stops with its bias.

Guard device against the rail latch made a new latch
  A device from each transconductor source node to vss, gated by M3's gate, was tried as a guard against the
  amplifier latching at the rail. At ss_cold it made a common-mode latch with both outputs at 3.0 V and broke every
  transient at tt, so it was removed. Moved between the two source nodes, so that it carries no common-mode
  current, it gave a 1.4 MHz limit cycle with the common mode stuck near 1.9 V, and was removed too.

Summing nodes parked at vdd stayed there
  Parking the summing nodes at vdd in power-down left them stuck after release, because the folding current
  through the cascode in triode outran the sinks. The outputs are parked low instead.

Incremental gain climbed above 1 V of output
  The common-gate bias of the transconductor stacked two NMOS diodes, so the input devices' drains sat one Vgs
  (0.75 V) above ground. With the output common mode low, Gm2's input device on the low output left saturation
  near 0.3 V, its Vsg rose and the closed-loop gain climbed: the whole amplifier gave 2.1 Vpp within 1% at tt
  (dc bench), and 16.4 to 16.6 V/V in some mismatch draws whose offset moved the sweep into the bend. A triode
  device at the bottom of the bias stack lowers the drains to about 0.45 V, and sinks of L 4 um hold their
  current at that drain voltage.

Common-mode loop at 21 degrees
  The output loads (400 um, ten units) shared their gate line with the folding sources. Their drain-gate
  capacitance coupled the output common mode into that line, and the folding sources repeated it tenfold, about
  1.3 pF in effect. This positive common-mode feedback cancelled the Miller capacitors for the common mode only and
  left a double pole at 21 degrees of margin (loops bench, tt). Smaller loads on a gate line of their own give 65 to
  75 degrees in the signal path's block bench.

Output common mode 50 mV high, then 0.4 V low
  Each uA of imbalance between the folding current and the sinks moves the output common mode by about 80 mV,
  through the 12.5 uS of the common-mode amplifier. The folding budget first assumed a 7.5 uA draw of the offset
  pair and the NMOS mirrors lost 3 to 5% at 0.3 to 0.45 V of drain, which left the common mode 50 mV high (signal path block bench). The
  budget was then set to 10 uA, but the offset pair drew 5.7 uA (its 8.75 uA tails less the DAC's mid-code
  share), so the common mode fell to 0.70 V at tt and the whole amplifier's swing dropped to 2.07 Vpp at ff_hot (dc bench).
  The offset pair's tails are now 12.5 uA, for a draw of about 10 uA a side.

Offset trim
-----------

Slow DAC wake-up
  The first DAC's reference diode had 128 units at the unit length and woke in about 23 us in the DAC's block bench, because its 16 pF gate
  line slewed down from vdd at 1.4 uA. A full-scale reference at half the unit length cut this to 7.5 us in the
  block bench.

Offset pair cut off at -40 C
  With tails of 1.5 times ibn_off, the pair ran out of tail current at -40 C with a PTAT bias: at code 511 the
  5.6 uA full scale exceeded the 5.8 uA tail and the fn device cut off. The tails were raised to 1.75 times.

Trim step fell with temperature
  With 1.56 uA of PTAT current in the reference, the step fell 6% from -40 to 85 C, because the Vgs/R loop's
  Vgs moves about -0.2%/K. Raising the PTAT share to 2.19 uA and lengthening the resistor flattened it to 0.8% (DAC block bench, operating points at -40, 27 and 85 C).

Half-step cell did not centre the search
  The first DAC had its half-step cell always on. A constant cell only moves the map from code to offset, so a
  search on the comparator's sign still left a residual of 0 to 1 step. The cell now goes to outn while cal is
  high, so code 256 is zero during the search, and is dumped afterwards, which moves the held code by half a step
  and centres the residual.

Unit-cell DAC dominated every run
  The DAC held 545 of the top's roughly 820 MOS devices as 0.5 um unit cells, and one 512-code sweep of it took
  354 s of CPU a draw. Each bit is now one device of its whole area with one finger a unit (w = N x 0.5 um,
  ng = N), so the narrow-width effect stays equal across the bits. Over 20 draws at tt the mid-code DNL is
  0.20 LSB sigma against 0.26 with unit cells (``make dac-compare``, schematic, ``runs/dac_compare``).

Step drift hidden by an ideal bias
  The DAC's block bench fed it ideal PTAT currents and an ideal 10 kohm R1, which hid the beta multiplier's own
  temperature law and the rppd drift. With the real bias and the core's rppd the step rose 2.6 to 3.4% from 27
  to -40 C. With 18 PTAT fingers against a doubled Vgs/R share the step is within +1.7% of its 27 C value at
  both ends of the range at the three processes (DAC block bench, schematic). The rest is curvature that a
  linear mix cannot take out.

Late wake at the ends of the code
  The DAC gate line (about 30 pF) slews about 1 V at wake-up, and at codes near 0 or 511 the whole DAC current
  lands in the output. Forced to code 0 and 511 the amplifier woke in 9.12 us at ss_cold (wake_codes bench,
  schematic). Twice the reference current through a reference of l = 8 um gives 4.59 us there, for 14 uA more
  supply current.

Time step too small in the DAC block bench
  With the doubled reference the DAC's block bench stopped at 1.67 us at tt and -40 C while the bias started,
  with ngspice naming pd. A 10 ns step limit in that bench clears it. The cause was not found, and the limit is
  a bench setting, not a circuit fix.

Slow-ramp record with the clock held until reset
  To save time steps over the 1 ms supply ramp, the slow-ramp deck first held the clock low until the reset
  release. The search never ended and the code read 0, because rst_n is low from time zero and never falls,
  so Icarus applies the reset only at a clock edge and the registers stayed unknown. The deck refused, as it
  must when done never rises. The clock now starts 5 us before the release.

Bias, level shifter and comparator
----------------------------------

Comparator offset of 3.3 mV sigma
  A short, wide tail switch ran the input pair in strong inversion with little gain before the latch, so mismatch
  in the small latch devices dominated. A long tail device, larger input and latch devices and 2 um latch lengths
  brought it to 0.77 mV sigma over 20 draws (comparator block bench).

Comparator's first decision was spurious
  The SR latch started metastable from the operating point, so the first strobe produced a false flip. The
  benches ignore the first 2 us.

ready high with vdd near zero
  The vdd_logic output inverter read its missing vdd-domain input as low. A NOR with a vdd-missing flag still left
  a window near vdd = 0.65 V at ss_cold where ready rose to 0.74 V (bias block bench). An NMOS follower from vdd_logic, gated by the
  sense node itself, holds ready low until vdd is there.

Bias current 25% low
  The first beta-multiplier resistor came from a square-law estimate and gave 3.8 uA. It was set to 16.5 kohm for
  5.04 uA at tt (bias block bench).

Comparator stopped as the latch fired at ff_hot
  The NOR SR latch sat directly on the StrongARM's latch nodes. During the common-mode part of regeneration both
  nodes rise to about 0.6 to 0.7 V, above the NMOS threshold at ff_hot, so the latch saw set and reset at once,
  and in two of twenty draws its output rose and fell back and ngspice stopped with a time step too small. Each
  latch node now drives an inverter that switches near vdd/2, and the inverters drive a NAND SR latch. Wire
  loads alone on the old latch moved the stops to other draws, and input wells on vdd made 11 of 20 stop, so
  both were dropped. All 60 draws now run (comp bench, 20 draws at each corner, schematic).

Static kick stayed off
  The first static start-up gated its kick from vdd_logic against the core's cascode line. A core dead at pA
  levels already holds that line at 0.66 V at tt, so the kick turned off before the current left the leakage
  range. The kick is now driven by a full-swing dead-core flag.

No restart after power-down at ss_cold
  A dead core leaves the flag's input at 1.17 V at ss_cold, where a balanced inverter gave 2.0 V, below the
  kick's threshold. The inverter's threshold is now near vdd (PMOS 4/0.45, NMOS 0.5/4).

ready rose early on the supply ramp
  Without the edge-charged start capacitor, ready rose at 2.04 V on the ramp at tt, where the core is still
  short of headroom. The capacitor stays, holding ready low only, and ready rises at 2.76 V again (bias block
  bench).

ready trip too close to 3.0 V at ff_hot
  The first sense resistor put the trip at 2.94 V at ff_hot, 60 mV under the lowest supply. A 10% smaller
  resistor gives 2.65 V at ss_cold, 2.76 V at tt and 2.83 V at ff_hot (bias block bench).

Whole amplifier
---------------

Operating point in the zero-current state
  The bias start-up was edge-triggered: a capacitor-held node charged by the supply edge or during power-down.
  Transients started, but the DC operating point of the whole amplifier landed at zero current (the ac bench read
  -221 dB of gain) or failed to converge. A chip whose bias fell to zero with vdd steady would not restart either.

Supply current read 9.8 mA
  The first current bench measured the supply that also excites the 350 ohm bridge. The amplifier's own current
  is now read through a 0 V source in its supply pin: 352 uA active and 52 nA in power-down at tt then, and
  366.05 uA and 33.6 nA in the clean-clone run of b8b9246.

DC sweeps stalled under mismatch and at ss_cold
  The dc and trim benches first swept the input and the code as DC analyses. At ss_cold and in most mismatch
  draws each point fell back to a transient operating point, some runs stopped with a time step too small, and
  one 301-point sweep took over ten minutes. Both benches are now transients that start from the supply ramp: the
  input ramps at 1 mV/us, which moves the output by a constant lag and leaves gain and incremental gain alone, and
  the code counts up one step every 1.5 us. A first staircase made of arithmetic sources jumped without edges and
  stopped the transient at its first step, so the bits are now pulse sources with 2 ns edges.

Comparator runs stopped with rshunt
  A global rshunt of 1e12 ohm, added to help the amplifier's operating point, made the comparator's transient
  stop with a time step too small in one draw of twenty with gear, and four with trap (comp bench, 20 draws at tt). Without it every draw of that run ran.

Operating point found at vdd = 0
  When gmin and source stepping fail, ngspice's last resort is a transient operating point. With the supplies
  given a dc value and a ramp from zero it read the ramp at time zero, and the ac bench reported -221 dB of gain
  at tt instead of a failed operating point. Transients now start with uic from zero supply, and ac, noise
  and loops solve an operating point first and stop when it is the all-off state.

Whole-amplifier operating point does not converge
  With the static start-up the bias alone converges at every corner and lands running, and the whole amplifier
  converges at ff_hot by source stepping. At tt and ss_cold it does not, with or without these attempts, each
  run on copies of the ac bench's deck: (1) blocks taken out one at a time (comparator, DAC and offset pair,
  code and strobe shifters, kick, ready section, R2 as two long units) all still failed; (2) a continuous
  start-up, a weak long PMOS against an NMOS copy of the core current in place of the inverter, failed at tt
  and ss_cold too; (3) purely numerical options (itl1 to 1000, gminsteps and srcsteps to 200, pivtol, KLU,
  gshunt, rshunt) gave no converged point. Following source stepping by hand, with a .dc sweep of the
  supply, showed three separate stops: near zero supply the OSDI models add no gmin, so nodes reached only
  through off devices float; near 1 V of supply the pd level shifter's latch is free while the logic supply is
  below a threshold, which folds the path; and the real bias stops near 0.65 V. With ideal bias currents and
  logic levels the signal path converges at tt but still fails at ss_cold, although the point that the
  transient fallback finds there is regular (as nodesets it converges in 0.8 s). The rppd model's vmax
  warnings and the bridge node named in the errors are symptoms of a Newton step that already diverged. This
  is open: trim falls back to a 512 us transient, and offset_held, ac, noise and loops have no figure at tt and
  ss_cold.
  A fourth attempt followed gmin stepping by hand at tt: a conductance to ground on each of the 321 circuit
  nodes, swept from 1e-2 to 1e-12 S in steps of 0.05 decade as a .dc continuation. It reached the operating
  point of the transient (365.7 uA, outputs at 1.027 V), but only through jumps of up to 3.3 V in one step:
  the strobe and pd level shifters flipping near 1e-5 S, the outputs leaving a state held at ground near
  1.4e-7 S, and ready near 1e-7 S; twice it needed ngspice's own stepping. While the shunts load it, the
  dead-core flag reads dead and the kick runs, which moves the bias ratios. Each jump is a turning point that
  gmin stepping cannot follow. Subsets showed the same: the bias with the level shifters and the DAC
  converges alone; with ideal bias the whole amplifier converges by source stepping at tt but not at
  ss_cold, where taking out the comparator makes it converge. Removing the output state at ground (the
  summing sinks, above) did not make the tt point converge. The operating-point benches now switch off
  ngspice's transient fallback, so a failed .op aborts within seconds instead of landing at zero supply.
  A fifth attempt traced ngspice's own stepping at tt on copies of the ac deck (extracted core), with its
  debug output and with sweeps by hand. Dynamic gmin stepping stops at a turning point near 6.33e-8 S. There
  the dead-core flag still reads dead, because the alive node is pulled up by a 0.2 uA copy of the core, no
  more than the stepping conductance draws from it, and the outputs are just leaving the state near ground.
  Source stepping stops at 2.35% of the supplies, where the OSDI devices leave nodes with almost no
  conductance. With a fixed shunt of 1e-10 to 1e-8 S on every node (gshunt) it gets to 49% (vdd 1.6 V, logic
  0.59 V) and stops there. A .dc sweep of every supply together showed why: near vdd = 1.12 V a point failed
  to follow, and ngspice's fresh solve put all twelve level shifters in the state opposite to their inputs.
  They flip back only when the logic supply reaches about 0.59 V, which is a turning point. A level shifter
  alone follows the same sweep to the right state with no jump. A 20 Mohm pull on one side of the
  comparator's SR latch, and the comparator taken out, changed none of this, so the first stop lies in the
  bias and signal path near 1.1 V. A second .op in the same run converged at tt (366 uA, from the state of
  the failed first one) but not at ss_cold, and is not used. What this leaves is a redesign: each hold element
  (the twelve cross-coupled level shifters, the comparator's SR latch, the dead-core flag and the output stage
  near ground) needs a DC state that its input sets at every supply, and the path near 1.1 V has to be found.
  It is not started. The benches that need an operating point now take it from ngspice's transient
  start instead (the entries below), and the bias block alone shows the static start-up by the ordinary
  method at every corner (bias_op bench: 5.04, 3.86 and 6.60 uA of unit current at tt, ss_cold and ff_hot).

Transient start stuck after failed stepping
  With a supply ramp of zero, ngspice's transient start begins from the last iterate of the failed gmin or
  source stepping instead of from zero. The ac deck with pure DC supplies and ``optran 1 1 1 20n 40u 0`` had
  not finished after 12 minutes at tt (copies of the ac deck, extracted core, nominal draw), where ``optran 0 0 0 20n 40u 0`` (no stepping first) found the running
  point in 50 s. A ramp longer than zero clears the node voltages and states first, so every deck now ramps.

Supplies left scaled after the transient start
  After a ramped transient start, ngspice leaves its source factor at 0.5(1 - cos(pi T/R)) for the time T and
  ramp R, so every later solve in the deck sees its sources scaled by that factor. With 40 us over a 10 us
  ramp the ac that followed an op sat at the all-zero point and read 114 kHz (a copy of the ac deck at tt,
  extracted core); neither ``option ramptime=0``
  nor a new ``optran`` reset it. A two-element RC deck showed the same (0.375 of the source after 1 us over
  0.3 us, 1.0 after 1 us over 0.2 us). The time of every transient start is now an odd multiple of its ramp.

Ordinary operating point with the comparator's latch balanced
  At ff_hot, source stepping converges to a point where the comparator's NAND SR latch sits balanced with both
  outputs at 1.405 V and both gates conducting, and the amplifier draws 852 uA against 478 uA at the running
  point. The analog nodes agree with the running point to a few millivolts, so the loops bench's earlier
  figures at ff_hot (86.1, 56.8, 93.3 and 85.4 degrees) hardly moved (86.3, 56.8, 93.2 and 84.8 in the clean-clone run of a0c323f, extracted core), but
  the point was not the chip's. Every operating-point bench now checks that the decision nodes are at least
  half the supply apart, and solves again by the transient start alone when the ordinary point fails a
  window, after a ``reset``, since a retry that kept the refused solve's device states stopped at ff_hot.

Transient start blows up to nan
  The transient start stopped with a time step too small, every node at nan within its first steps, in
  some corners and draws, and which ones changed with the step: 20 ns failed at ff_hot in all three draws
  tried, 50 ns at tt in two of three, and 40, 70 and 100 ns each failed somewhere. A 30 ns step over 30 us
  with a 10 us ramp landed at tt, ss_cold and ff_hot in the nominal draw and two mismatch draws each (ac
  deck, extracted core). A resistor or a switch holding the comparator's floating tail during reset changed
  nothing, and an ordinary transient on the same ramp runs to its end, so the fault lies in the transient
  start's numerics and not in the circuit. Seeding the ac from an ordinary transient did not work either:
  Newton and gmin stepping from its end point met a singular matrix, and a short transient start from an op
  solution landed 35 uA away. After the core's redraw with Kelvin straps, which changed only its wiring
  capacitance on this extraction, the 30 ns start stopped at ff_hot in the ac and loops benches of the whole
  clean-clone run that followed it. A scan of the ac deck (nominal draw, 30 us start, 10 us ramp) found no step that lands at
  all three corners. 30 ns landed at tt and ss_cold, 33 ns at tt and ff_hot, 35 ns at tt alone, 40 ns at tt
  and ff_hot, 45 ns at tt and ss_cold and 60 ns at ss_cold alone, and 20, 25 and 50 ns stopped at ff_hot,
  the only corner where they were tried. A 50 us start or a 6 us ramp at 30 ns stopped at ff_hot too. The
  ac, noise and loops benches now start at 30 ns, and at 40 ns at the hot corner. That choice holds only for
  this netlist and must be checked again at every corner whenever the netlist changes.

Local loops read by a switched capacitor
  The loops bench read each local loop by Blackman's formula, with a 1 F capacitor switched onto M3's gate
  between two ac runs. Every ac solves its own point, and a transient start begins that capacitor at zero, so
  the held run sat at another point than the free one: 63.7 and 48.4 degrees at tt against 93.4 and 84.0 when
  the later points came from the first. The local loops are now broken at M3's gates in a copy of the core's
  netlist and read by Middlebrook's voltage and current injections, with the circuit the same in every run.

Held-offset search by operating points
  Each ``op``, ``dc`` or ``ac`` restarts from zero here, even after an ``op`` with nothing changed, and inside
  one DC sweep Newton cannot follow a level shifter's flip, so every trial code cost a full transient start
  (about 35 s at tt) and one draw about 8 CPU minutes (offset_held at tt, sample 1, extracted core). The bench now runs three transients from zero supply:
  a search by behavioural successive approximation with the held code read at 27 C, then the held code at
  -40 C and at 85 C. On one draw at tt it found the same code (245) and the same offsets to 0.2 uV as the
  search by operating points. Code edges of 100 ns held a level shifter's input near its threshold and
  stopped the transient, where 10 ns edges run, and one draw at -40 C stopped halfway up a 5 us supply ramp,
  where an 8 us ramp runs.

Start-up into a full overload stopped at ss_cold
  The dc bench first held its input at -150 mV while the supply ramped. At ss_cold the transient stopped with a
  time step too small 0.96 us after the ramp, with ngspice naming the bridge node, as the outputs ran to the
  rail, while the thd bench, whose input starts at zero, ran. A snapshot of every node just before the stop
  showed nothing out of range. The input now rests at zero during the ramp and then moves to -150 mV before
  the sweep. The cause of the stop is not found. After the DAC drain loads and the summing sinks changed
  (below), a copy of the dc deck started straight into -150 mV ran to its end at ss_cold (nominal draw,
  extracted core); the mismatch draws were not rerun that way.

Trim transient stopped at a code edge
  The 512-code trim transient stopped with a time step too small on code edges: at ss_cold at 25 us (code0
  rising with code2 high), at tt at 109 us, and at 47 us with 20 ns code edges in place of 2 ns. ngspice named
  the bridge node every time, which did not lead anywhere. With the code level shifters replaced by ideal
  sources the same deck ran past 25 us, and so it did with the shifters kept and 5 fF on each DAC weight
  drain: a weight drain's only capacitance was the junctions of its devices, and it swings whenever a code
  edge turns its two steering switches over. Each weight drain now carries a 5 fF wire load for its run to
  the two switches, and the trim transient runs to its end at tt (34.7 mV of range, 136 uV steps) and at
  ss_cold (35.7 mV, 142 uV) (trim bench, extracted core, single runs at each corner). The same load ended
  the two ff_hot dc draws that stopped at 3.3 us in the supply ramp (the decks of that whole run, rerun with
  and without it).

Outputs held at ground in two ss_cold draws
  In the dc ramp at ss_cold two of twenty draws misread the gain (samples 16 and 20, extracted core, the
  whole run of 6c5e2f7). Their output common mode at zero input was 61 mV and 6 mV.
  Device currents at that point of sample 20, against sample 1, showed a second stable state: both output
  drivers in triode with their gates near the folding nodes, and the common-mode amplifier at its end, all
  of both tails in its diode. The summing nodes' sinks were a fixed unit plus a one-unit copy of that diode,
  which left the loop about 3.6 uA of reach above balance, while the inflow to the summing nodes spread by
  about 2 uA sigma over the draws (88 mV of output common mode over the loop's 25 uS). Of the 3.7 uA between
  the sinks of two draws compared (samples 6 and 20), 3.3 uA came from the ten-unit folding sources, which
  are mirrored from one L 1u unit. The sinks are now 2.5 units of the diode alone, which puts balance at the
  inflow and gives the loop about 9 uA of reach; the degeneration goes from 40 to 160 kohm to keep that loop's
  gain; and the folding mirror moves to L 2u at the same W/L. The dc run over 20 draws at ss_cold then read
  15.971 to 16.030 with the output common mode 0.86 to 1.09 V, against 0.75 to 0.99 V and the two stuck draws
  before, and the common-mode loop's phase margin at ff_hot read 56.8 degrees, against 61.8 (dc and loops
  benches, extracted core, single runs). The same stuck state appears on the way of gmin stepping (below).

Extracted core tripled the burst's cost at ss_cold
  The extracted core has 118 MOS fingers and about 500 coupling capacitors, and the burst at ss_cold took 636 s,
  406 s of it factoring the matrix (with the schematic core 271 s). KLU factors it in 15 s, for 199 s in all
  and the same figures. KLU made the dc bench at ss_cold crawl (over 5 minutes against 45 s) and has no noise
  analysis, so only the burst uses it.

Time step too small just after the supply ramp at ss_cold
  At ss_cold the THD run and one of twenty mismatch draws of the dc run stopped at 5.8 us, 0.8 us after the
  5 us supply ramp ended, with ngspice naming the bridge node. The supply had a dc value and a ramp from zero,
  so ngspice solved the initial point at full supply and then stepped the supply to zero at t = 0. With every
  transient now started by uic from zero supply the THD run at ss_cold runs to its end (-93.6 dB in the whole
  run of 6c5e2f7, -97.3 dB in the clean-clone run of b8b9246, extracted core). The dc run's stop came back only with a start-up straight
  into overload, described above.

Drawn core
----------

Well taps too close to the thick-oxide edge
  The n-taps of the drawn core sat inside the thick-gate-oxide layer with 0.24 to 0.32 um of n-well around
  them, where the kit's DRC deck asks 0.62 um (NW.e1). The n-well now reaches 0.62 um around every tap.

Latch-up distance on the input fingers
  The 20 um fingers of the input devices left p+ diffusion more than 20 um from the tap above them (LU.a).
  Each device's tap is now L-shaped and runs down its left side too.

R2 serpentine joined on the wrong heads
  After R2 was rewired to bring both ends to the array's centre, the serpentine's joins sat on the wrong heads
  and LVS found seven rppd groups against two. Restoring the parity of the far joins made it match.

Unpowered core bench needed a shunt at ss_cold
  The core's own ratio bench holds every port at ground. At ss_cold its operating point converged only through
  ngspice's transient fallback, because the inner gates and drains reach ground only through junctions. The
  bench sets a 1e12 ohm shunt on every node, which draws femtoamps.

Degeneration wiring in series with R1 and R2
  R1's array sits at the far right of the core and Gm1's devices at the left, and each source node reached
  its resistor head over about 230 um of 0.28 um Metal3 that also carried the feedback device's signal
  current (81 to 102 ohm a side for R1, 68 to 73 ohm for R2, from the resistance extraction). With the core
  extracted with resistance the whole amplifier's gain read 15.760 at tt, under the 15.84 limit, against
  15.998 with capacitance only. Each feedback device's drain now reaches its resistor head on a Metal3 track
  of its own, and the input device's source strap, which carries only its constant 15 uA, lands on the same
  head 1.2 um away, so the wiring shared with the signal current is 1.36 ohm. The gain on the resistance
  extraction reads 15.990 to 16.044 over 20 draws at each corner (``make core-rc``).

Piece names of the resistance extraction
  With resistance extracted, the piece of a labelled net that keeps the bare name sits at the label. With no
  label it sat wherever Magic put the net's node, in the old layout an arbitrary input source. Each source
  net now has its label on an input device's source strap, so the ratio bench reads the voltage there, and
  it drives the test voltage on a piece that Magic numbers (``__label12xt0`` and so on). The bench refuses
  when a test source finds no resistor chain, which a renumbered piece would cause; it did so on a
  capacitance-only extraction.

Model
-----

Model THD 3 dB better than the transistors
  The first model solved the DC curves of Gm1 and Gm2 against each other, with the summing stage's DC need, and
  read -102.7 dB at tt against -99.7 dB from the transistors (model bench, extracted core). Its third harmonic
  lay 4 degrees from the fundamental's phase, the transistors' 44 degrees. A sine record of the core alone,
  both pairs driven as the loop drives them, gave a third harmonic 1 dB larger than the DC curves and turned by
  about 30 degrees: the local loops' finite bandwidth. A sine record of the summing stage in a linear feedback
  loop gave a third harmonic about a third of the core's, in a phase that adds. Both records now give the
  harmonics, and the model reads -100.2 dB at tt (0.44 dB from the transistors), -97.7 dB at ss_cold (0.44 dB)
  and -97.0 dB at ff_hot (0.12 dB), model bench at each corner in the clean-clone run of b8b9246.

Model held Gm2 at a guessed output common mode
  A first sweep held Gm2's gates at 1.0 V. The third harmonic moved by 8.7 dB between 0.9 and 1.1 V, because the
  input devices of Gm2 near the low output lose headroom, while 0.2 V on the folding nodes moved it by 0.2 dB
  (the model's core deck at tt, run by hand, extracted core).
  The model bench now solves the signal path's operating point in closed loop first (1.21 V at tt) and holds the
  core's nodes there.

Summing stage sweep ran off its curve
  Once Gm2's transconductance was read from its own curve (11.4 uS, not the 5.7 uS first assumed), the summing
  stage's test current of 4.5 uA moved its output by only 0.79 V (model bench at tt), so a 1.2 V output would
  have used the fit outside its data. The sweep now scales with the feedback, and the solver refuses any output outside a swept
  curve.

Sine records took minutes
  The core's sine record at a 20 ns step cost 4 to 10 CPU minutes at reltol 1e-7 and 1e-6. At a 200 ns step and
  reltol 1e-6 it took 5 s and gave the same harmonics to three digits (tt, extracted core). The summing stage's record at a
  200 ns step matched a 20 ns step in its third harmonic (3.34 against 3.32 uV) but not in its fifth, which is
  15 dB under the third and stays in the model as read.

Simulation cost
---------------

Burst on a digital clock voided by the logic
  A burst with the 1 MHz clock as a digital source, straight into the logic, cost 16% less at tt and 4% less at
  ss_cold with the same figures (burst bench, nominal draws, extracted core), but ngspice reported a time reversal in the logic at the first clock edge, on
  the supply ramp: a digital edge reaches the logic before the analog step is accepted, and a rejected step
  leaves the logic ahead. An ngspice error voids a sign-off run, so the clock stays analog. A larger maximum
  step stopped the transient in the search, and the logic's own step tolerance set back to its default moved
  the wake-up by 1.4%. Neither went in then. The step tolerance went in later (below).

XSPICE devices tighten the whole burst's time step
  ngspice sets trtol to 1 in any circuit that holds XSPICE devices, against the 7 that every other transient
  of the project runs with, so the burst took about one and a half times the steps it takes at 7. With
  ``set xtrtol=7`` the burst at tt took 10135 steps and 301 s against 14796 steps and 376 s (nominal draw,
  extracted core, both run beside other jobs). The offsets read the same within 0.001 uV and the error within
  0.0001%, and the wake-up read 2.386 us against 2.406 us, and 2.410 us with trtol 1 and reltol 1e-5, so the
  settling time carries about 1% of time-step error, against a limit four times the figure. The clock was
  also tried as a 1 MHz sine into the logic's bridge, which sets no breakpoints where a pulse's edges hold the
  step small twice a microsecond. That took 250 s at tt, but in the clean-clone run with that clock draw 8 at ff_hot
  stopped with a time step too small at 40.3 us. The same draw runs to its end with the pulse clock and
  trtol 7 (74.69 uV), so the clock stays a pulse.

Triangle clock into the logic
  The clock feeds only the logic's threshold bridge, so a triangle that crosses the threshold at the square
  clock's instants was tried: two breakpoints a period instead of four, each followed by about a dozen small
  steps. At tt, nominal draw, the burst took 132 s against 155 s (8761 time points against 12232, 49778
  Newton iterations against 57799), with the offsets within 0.001 uV and the wake-up at 1.858 against 1.862
  us. The burst's time splits as 12 s for the supply ramp and start-up (0 to 10 us), 9 s for the wait on
  ready and the trim position (10 to 35 us), 50 s for the nine trials of the search (35 to 80 us), 22 s for
  the first power-down and wake and 38 s for the second; each trial spends about 140 time points on its code
  change and 170 on its strobe, within 0.1 us each. All 20 draws at ss_cold and at ff_hot ran with the same
  figures as the pulse clock, but at tt draw 6 stopped with a time step too small at 36.57 us, in the first
  strobe, while the comparator's SR latch was flipping (decision at 0.18 V, decision_b 4.7 mV above the
  supply). The same draw runs to its end with the pulse clock, so the clock stays a pulse.

Print step capping the time step
  ngspice caps the time step at the print step when a transient gives no maximum step. The comparator's
  strobes ran at 5 ns steps throughout, and the current and start-up benches at 20 ns and 50 ns. With a cap of
  50 ns the comparator bench took half the time and every decision stayed (two draws at ss_cold and at
  ff_hot), but in the clean-clone run with that cap draw 10 at ff_hot stopped with a time step too small at its second
  strobe, so the comparator keeps 5 ns. The current bench at 100 ns took 38 s against 98 s and read 366.050 uA and 33.637 nA against
  366.050 uA and 33.647 nA, and the start-up bench at 200 ns took 54 s against 82 s and read 1.2040 us against
  1.2043 us (tt, nominal). The wake-up and overload benches at 100 ns moved their settling times by 1.8% and
  0.5% and keep their 20 ns.

Trim codes in Gray order
  Stepping the trim code in Gray order toggles one bit a step, against two on average in binary order. At tt
  the transient took 1067 s against 1245 s, but the steps read 66.9 to 204.9 uV against 135.8 to 136.1 uV
  (range 34.674 mV in both). A Gray step can jump 256 codes, and 0.9 us of settling leaves about 0.4% of such a
  jump on the reading. The trim stays in binary order, where every step moves the output by one code.

Charge tolerance raised for the static benches
  The truncation-error test holds the step small through the fast edges of nodes with a few femtofarads, whose
  charge sits under ngspice's charge tolerance (chgtol, 1e-14 C). At 1e-13 C the dc bench took 17 s against
  28 s with the gain unchanged (15.9987) and the swing 0.2 mV lower, and the first 40 us of the trim took 1459
  steps against 2722 (tt). But the burst's wake-up read 1.977 us against 2.371 us, because the bias start-up
  charges small nodes with small currents. The whole trim at tt took 567 s against 1245 s with the same range
  and steps, but at ss_cold and ff_hot it stopped with a time step too small on the bridge node within the
  first 2 us, and offset_held's transient at -40 C stopped at 2.6 us. The tolerance stays at its default.

Trim's steps are set by truncation error
  About a quarter of the trim's time steps are rejected. Raising the Newton limit per step (itl4) from 10 to 40
  changed no count over the first 60 us (23500 iterations, 4767 steps, 1754 rejected, tt), so the rejections
  come from the truncation-error test, not from Newton failing. KLU took more than twice as long as the default
  solver on the same 60 us and was stopped.

Input switch PMOS with no current
  A profile of the burst at ss_cold put three quarters of its time in the device models, and about a quarter of
  its Newton iterations in stretches where nothing moves. There one PMOS of the input switch, in series with a
  gate and carrying no current, sat at a few nV between drain and source, and each change of sign moved an
  internal node of its model by 26 uV, above the node tolerance (burst bench, extracted core). Signal paths of
  NMOS alone were tried: the burst kept its figures at tt and ss_cold and went from about 2.4 to 2.3 CPU
  minutes at tt, but the trim transient at tt took 11.5 minutes against about 9, run beside four other
  benches. The switch was left as it is.

ngspice stopped on a .nodeset
  The model's summing stage deck ended in a segmentation fault as soon as it held any .nodeset. It converges
  without one, and none is used.

Sampled model runs do not share the transistors' draw
  Over 20 mismatch draws at tt the model and the transistors differed by 0.07 to 5.6 dB in THD (make
  offset-search). Each deck of the model bench draws the mismatch of its own devices in its own order, so
  the core of the model's sweeps is not the core of the transistors' THD run, nor of its other decks. The
  model's row is judged at each corner without mismatch, where every deck has the same devices; the sampled
  runs serve only as spreads of each block.

Bit weights drawn one by one
  The first offset search over 1000 drawn amplifiers drew each bit's weight as a normal variable from the
  20 simulated draws. Those sigmas hold the reference current's spread, which all bits share, so drawing the
  bits apart is not what the circuit does, and 16 amplifiers ended above 500 uV, the worst at 1.69 mV (the
  cause inside the search was not traced). Each drawn
  amplifier now takes the whole weight set of one simulated draw, and none ends above 500 uV (worst 160 uV,
  runs/offset_search).

