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
  is now read through a 0 V source in its supply pin: 352 uA active and 52 nA in power-down at tt.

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
  When gmin and source stepping fail, ngspice's last resort is a transient operating point, which reads the
  supply's pwl at time zero, 0 V. The ac bench then reported -221 dB of gain at tt and -369 dB at ss_cold
  instead of a failed operating point. Source stepping itself breaks at about 20 mV of supply with the real
  bias, and without rshunt the nodes inside the R1 and R2 chains and the CMFB sense node have no DC path while
  the devices around them are off. This is open: the ac, noise and loops benches have no figure yet.

Static start-up in the bias block
  A weak pull-up, a 1:200 copy of the supply-sense diode, holds the start node high while the core is dead, and
  the running core's clear device pulls it low, leaving 30 to 50 nA. In the bias block's own bench the operating
  point then lands in the running state at every corner with no nodeset, and a dead core restarts in 10 to 26 us
  with a steady supply. Without the 0.2 pF start capacitor the kick ended too early and ready rose at about 1 V
  on the supply ramp, so the capacitor stays. The whole amplifier's operating point still failed with it, so it
  is not in this build yet.

Time step too small just after the supply ramp at ss_cold
  At ss_cold the THD run and one of twenty mismatch draws of the dc run stop at 5.8 us, 0.8 us after the 5 us
  supply ramp ends, and the trim run stops at 33 us, each with ngspice naming the bridge node. The cause is not
  found yet, and the rows stay open.
