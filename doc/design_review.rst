Design review
=============

The plan was reviewed before design by readers who had no part in it and who had only the specification and the
plan. They worked concrete cases by hand and reported the faults below (R1 to R9). A second reading of the plan
added S1 to S3. The first cut was then read as at a design review, netlists, benches and runs, which added T1
to T9. A reading of the drawn core, the model and the logic gave U1 to U7. All but U6 (the cost of the whole
run) are closed, and U6 stays open in ``signoff/pending``. Each row gives the failing case, its severity, the fix and the test or run that covers it. The
last column says where that test stands in the current build; rows of the specification that are not met yet
are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run, and its state
   * - R1
     - Trimmed offset over budget: a 2 mV sigma comparator (375 uV input-referred at 3 sigma), a sign-only search
       that truncates by up to one step, and uncounted DNL and strobe noise add to about 745 uV against 500.
     - blocks offset_trimmed
     - Comparator sized for 1.0 mV sigma (input devices of 128 um² each). A half-step DAC cell on one side during
       the search and dumped after it, so the held code's residual is centred. DNL and noise in the budget.
     - comp bench, comparator_offset over 20 draws a corner (0.61 mV sigma at tt, 0.70 mV at ff_hot); burst
       offset_trimmed over 10 draws a corner (worst 118.2 uV, ss_cold, run of b8b9246). ``make offset-search`` (``runs/offset_search``, model from 20 simulated draws at tt,
       extracted core): 1000 drawn amplifiers, worst 160.2 uV, none over 500 uV.
   * - R2
     - The search can run before vdd is usable: on a slow harvested ramp it ends near 1.5 V and keeps a random
       code until the next reset.
     - blocks function in the field
     - A ready flag from the bias block (bias running, vdd above about 2.7 V), synchronised in the logic. The
       search starts after 16 clocks of ready and restarts if ready falls before done.
     - The logic bench drops ready in the cal phase and after 1, 5 and 8 strobes, and checks that the search
       restarts from the middle (logic_bench, 0 failures in the clean-clone run of b8b9246). ``make slow-ramp``
       (1 ms ramp, rst_n at 1.3 V, schematic core, ``runs/slow_ramp``): ready at 2.745, 2.719 and 2.818 V at
       tt, ss_cold and ff_hot, the first strobe after ready at each, 67.9, 69.9 and 68.2 uV after trim.
   * - R3
     - The trim step follows the constant-gm bias and spans 75 to 220 uV over corners, so a code found at 27 C
       misses by 0.6 to 0.9 mV at -40 or 85 C.
     - blocks offset_trimmed in use
     - DAC reference from a PTAT share and a Vgs/R current through an rppd unit, so the step is flat: 108 to
       114 uV over the three corners in the DAC's block bench.
     - trim bench at each corner (trim_step, trim_range), and offset_held, which holds a 27 C code at -40 and
       85 C (C1).
   * - R4
     - Bursts of 20 to 30 us abort a 60 us search every time, so done never rises and cal shorts the input during
       every burst.
     - blocks function in the field
     - The first search after reset runs to the end with the analog on, whatever pd_request does. pd follows
       pd_request only after done.
     - Written into the RTL and run in the burst bench. The logic bench runs bursts of 20 and 30 us during the
       first search and after done, and checks that the search ends and the code holds (logic_bench, 0
       failures in the clean-clone run of b8b9246).
   * - R5
     - Level shifters were to be tested at 1.2 V while ss_cold sets vdd_logic to 1.08 V.
     - function and wake-up may pass in CI and fail on silicon
     - Every bench drives logic at the corner's vdd_logic. The shifters switch from 0.9 V at ss, -40 C and
       3.6 V (block bench: 11.2 ns fall).
     - burst at ss_cold with 1.08 V logic; the level-shifter block bench at the crossings, ``make crossings``
       (``runs/crossings``).
   * - R6
     - The top stack at ss_cold needs 3.05 V at outp = 1.6 V, and the plan gave the folding node two voltages.
     - costs output_swing and THD margin at ss_cold
     - One folding-node voltage, input devices at gm/ID about 20, VOCM = vdd/3.
     - dc bench (gain, swing_vpp, and the Vsd of M3, the folding source and Gm2's input device at +-0.6 V a
       side, T9).
   * - R7
     - The loop crossover is 1/(pi R2 Cc), twice the plan's, and the third harmonic at 30 kHz sees less loop
       gain than budgeted, so THD reaches -59.2 dB at ss_cold.
     - blocks thd at ss_cold
     - Cc of about 1.9 pF for a crossover near 1 MHz, output pole above 6 fc.
     - loops bench at the three corners prints pm_main_deg, the crossover and the loop gain at 30 kHz, on the
       operating point of U2. thd at every corner.
   * - R8
     - The CPU count left out the THD and model runs, the faults, the core's DRC, LVS and extraction, and the
       flow.
     - costs the 30-minute CI aim
     - THD over 1.2 periods of settling and 2 measured periods, faults aimed at short benches. The trim stays a
       512-code transient, since a DC sweep cannot follow the level shifters (U2).
     - One timed ``signoff run``, whose CPU table by bench is in the README (U6).
   * - R9
     - The resistor ratio was budgeted from the process specification; the kit's mismatch model gives 0.42% at
       3 sigma for a 2 um wide unit.
     - costs gain margin
     - rppd unit drawn 4 um wide; R1 and R2 from that one unit.
     - gain_mismatch over 20 draws a corner. ``make ratio``: 0.060% sigma, 0.18% at three sigma over 200 draws
       (tt, schematic, ``runs/ratio``).
   * - S1
     - The binding rows run on the schematic core, while the specification holds them on the extracted one:
       60 ohm of wiring in series with R1 alone would lower the gain by 0.6%.
     - binding rows unproven after layout
     - Every top-level bench includes the core as a listed cell, so once the core has a layout its extracted
       netlist replaces the schematic in every run.
     - Every bench of ``signoff/cfia.toml`` runs on the drawn core's extracted netlist, capacitance only. The
       wiring resistance is inside the core's own ratio row and the ``make core-rc`` record (U1).
   * - S2
     - At ss_cold a large input, or a wake-up from outputs parked high, can starve Gm2's input device and latch
       the loop at the rail.
     - blocks function after an overload
     - Outputs are parked low in power-down, never high. The transconductor's input-device drains were lowered
       to about 0.45 V so that Gm2's low side keeps saturation, which also gives 3.2 to 3.8 Vpp of linear swing
       (dc bench over the three corners, schematic, in the whole run of c2bca3d).
       No clamp was needed on the schematic.
     - burst (supply-up with pd low, then wake-up) at every corner. The signal path's block bench recovers from a
       +-150 mV overload, from a bias restart with pd low and from outputs forced to the rail, at tt, ss_cold and
       ff_hot. The whole amplifier's overload bench is the row overload_recovery (C2).
   * - S3
     - The offset drifts after the single trim: a 0.3% mismatch in the folding sources gives 0.8 mV of offset
       that moves about 180 uV between 27 C and the ends of the range, which the budget does not hold.
     - blocks offset_trimmed in use
     - The trim is held from 27 C and measured at -40 and 85 C and at both supply ends over the mismatch
       draws, as the project row offset_held (C1).
     - offset_held at the three corners over 10 draws each (C1).
   * - T1
     - The bias start-up was edge-triggered, so the all-off state was a DC solution of the whole amplifier. The
       ac bench fell back to a transient operating point and read a dead amplifier (0.12 kHz, -215 dB), and a
       core that fell dead on a steady supply would not restart.
     - blocks bandwidth and the four stability rows
     - A static start-up: a PMOS copy of the core and a device between the two cascode lines make a dead-core
       flag, which drives the kick through an inverter with its threshold near vdd, and draws no current once
       the core runs. ac, noise and loops solve an operating point first and stop at a failed or all-off one.
     - startup at the three corners (start_us), and the project row bias_static_start: the bias block alone
       reaches its running point by the ordinary method (Newton, gmin or source stepping, no transient start)
       at every corner. That replaces the demand that the whole amplifier converge with no transient start,
       since what is left there is the latches' hysteresis under gmin and source stepping (five attempts in
       ``doc/failures.rst``). The whole amplifier's operating points now come from the transient start (U2),
       and trim still runs as a 512 us transient.
   * - T2
     - The spec check cost about 12 core-hours, near CI's limit on 8 cores and far past it on 2.
     - blocks every landing on a small machine
     - Each DAC bit as one device of its whole area. The comparator offset by a bisection of strobes. The dc
       bench as a 75 us ramp from zero supply. Only the needed nodes saved. KLU in the burst. Benches that need an operating point stop at once when it fails.
     - ``make dac-compare`` (20 draws at tt, one device a bit against unit cells, ``runs/dac_compare``). The CPU
       table by bench of one whole run is in the README.
   * - T3
     - Runs stopped with a time step too small: thd and one dc draw at ss_cold just after the supply ramp, trim
       at ss_cold, two comparator draws at ff_hot.
     - blocks thd, trim, gain_mismatch and comparator_offset
     - Transients start by uic from zero supply, so the supply no longer jumps from its dc value to zero at
       t = 0. The comparator's SR latch sits behind inverters, so it never sees set and reset together.
     - thd at the three corners, comp over 20 draws at each corner, dc over 20 draws at each corner. A start-up
       straight into a -150 mV overload still stops at ss_cold, and the dc input rests at zero during the ramp.
       The trim stops on code edges and the two ff_hot dc draws that stopped in the supply ramp came from the
       DAC's weight drains, which had only junction capacitance; each now has a 5 fF wire load, and trim runs
       at all three corners and dc over every draw (the whole signoff run of 08ceae0). The two ss_cold dc
       draws with a gain step were a second state with the outputs at ground, removed by giving the
       common-mode loop the whole summing-node sink (``doc/failures.rst``).
   * - T4
     - The retention figure read the logic's own registers, and no offset was measured after a wake-up.
     - wake_trim_retained and offset_trimmed could pass with the held code lost
     - code_lost reads the level-shifted bits at the DAC, held against both wake-ups, and counts a bit between
       the rails too. The burst has two power-downs, the first with the bridge balanced, and offset_uv is the
       worse of the trimmed offset and the offset after that wake.
     - burst over 10 draws at each corner (offset_trim_uv, offset_wake_uv, code_lost).
   * - T5
     - The DAC step's flatness was shown with an ideal PTAT bias only.
     - blocks offset_trimmed in use
     - The DAC's block bench runs on the real bias and the core's rppd. 18 PTAT fingers against a doubled Vgs/R
       share keep the step within +1.7% of 27 C at both temperature ends, at the three processes.
     - DAC block bench at the crossings (``make crossings``), and the project row offset_held over 10 draws at
       each corner (C1).
   * - T6
     - The DAC's reference woke late, so codes near 0 or 511 could miss the wake limit, and the burst took its
       final value 15 us after release.
     - blocks wake at the code extremes
     - Twice the reference current through a shorter reference device. The burst runs 30 us past its last
       release, its measurement needs 10 us of hold, and the last 10 us must be flat to a quarter of the band.
     - The project row wake_code_extremes (codes forced to 0 and 511) at the three corners. wake over 10 draws
       at each corner.
   * - T7
     - The loops bench copied the top's wiring and broke the common-mode loop at a 20 kohm node.
     - stability rows could pass on a circuit that is not the product
     - The top's blocks sit in cfia_amp with the return nets as ports, which cfia ties and the loops bench
       breaks. The common-mode loop is read with Middlebrook's voltage and current injections.
     - loops at the three corners (U7).
   * - T8
     - Two instances named xready_up in cfia_bias.
     - blocks LVS of the bias when drawn
     - One name per instance; every circuit file was read for repeats inside one subcircuit and none is left.
     - Every run, and the core's LVS.
   * - T9
     - The dc bench did not print the headroom at +-0.6 V a side or the output common mode, and the trim bench
       printed stale figures after a transient that stopped early.
     - hides swing margin; a figure that does not come from its run
     - dc prints ocm_error_mv, m3_vsd_min, fold_vsd_min and input_vsd_min. The trim bench gives no figure
       when its transient stops before its end.
     - dc at the three corners. At ss_cold ocm_error_mv reads 17.6 mV and the folding source keeps 0.25 V
       at 0.6 V a side (dc bench at ss_cold, extracted core, the clean-clone run of b8b9246).
   * - C1
     - A code found at 27 C drifts at the temperature ends with the code held (carried from S3 and T5).
     - blocks offset_trimmed in use
     - offset_held, a row of the project's own: a successive-approximation search at 27 C, then the held code at
       -40 C, 85 C, 3.0 V and 3.6 V, at most 500 uV over 10 draws at each corner. The bench runs three
       transients from zero supply, since a search by operating points costs a transient start per code (U2).
     - offset_held at the three corners over 10 draws each, every reading settled within 5 uV over 2 us and
       inside the windows of U2.
   * - C2
     - Recovery of the whole amplifier from overload and from outputs forced high (carried from S2).
     - blocks function after an overload
     - overload_recovery, a row of the project's own: +-150 mV and outputs pulled to vdd, each released onto
       +60 mV, settled to 0.1% within 10 us.
     - overload bench at the three corners.
   * - U1
     - The wiring between each transconductor's source node and its degeneration resistor is in series with the
       resistor (about 230 um of 0.28 um Metal3 between Gm1's devices and R1's array), which capacitance-only
       extraction cannot see, and the core's ratio row probes at the resistor heads.
     - blocks gain and gain_mismatch with the core drawn
     - A Kelvin connection at each resistor head (M1's source on its own strap, M3's drain current on
       another), or the array beside the input devices with wide straps, for R1 and R2.
     - Closed. Each feedback device's drain reaches its resistor head on a track of its own and the input
       device's source strap lands beside it, so 1.36 ohm of wiring is shared with the signal current, against
       68 to 102 ohm before. ``signoff/core.toml`` extracts the core with its resistance, and its ratio row
       reads four-wire from the feedback drains to the input sources: 16.011, 16.010 and 15.996 at tt, ss_cold
       and ff_hot (b8b9246). ``make core-rc`` (``runs/core_rc``, whole amplifier, core extracted with its
       resistance, 20 draws a corner): gain 15.991, 15.990 and 15.993 at worst at tt, ss_cold and ff_hot, at
       most 16.044.
   * - U2
     - The whole amplifier's operating point fails by Newton, gmin and source stepping at tt and ss_cold, so
       bandwidth, the four stability rows, noise and offset_held had no value there. At ff_hot source stepping
       converges, but with the comparator's SR latch balanced and 852 uA drawn, which no window caught.
     - blocks bandwidth, the stability rows and offset_held
     - The operating-point benches take pure DC supplies and run ngspice's ordinary method first, then the
       transient start (``optran 1 1 1 30n 30u 10u``, 40 ns at the hot corner, its time an odd multiple of its ramp, see
       ``doc/failures.rst``). Every analysis solves its own point, and each prints its supply current, output
       common mode, ready, the distance between the comparator's decision nodes and whether a DC method or the
       transient start found it (a marker node held by 1 s of RC), read inside the ac by probes that multiply
       each quantity by a pilot source, and after a noise analysis from the stored voltage of small diodes.
       A point outside the windows is solved again by the transient start alone after a ``reset``, and a
       second miss refuses the run. offset_held reads settled transients instead (C1).
     - ac and loops at the three corners, noise at tt, offset_held over 10 draws at each corner, with the
       method in each run's log; bias_static_start at the three corners. The ordinary method fails at tt and
       ss_cold and fails at ff_hot, so every figure comes from the transient start (clean-clone run of
       b8b9246: 970, 806 and 1185 kHz at tt, ss_cold and ff_hot, noise 217 nV/rtHz at tt, offset_held worst
       272.4 uV at tt).
   * - U3
     - The planted fault that must move the model (the CMFB reference one unit short) is caught by the
       transistors' output swing row, so a model that ignored the CMFB would let it pass.
     - hides whether the model sees the circuit
     - model_loop_gain, a row of the project's own: the model's DC loop gain at least 66 dB, the loop's 0.05%
       share of the gain window. A second fault entry plants the same slip against it.
     - model bench at the three corners: 95.5, 94.6 and 93.1 dB (b8b9246). Under the fault the model reads
       51.4 dB at tt and 32.1 dB at ss_cold (fault check of b8b9246), and 92.7 dB at ff_hot, where the slip
       shows in THD alone (-72.3 dB).
   * - U4
     - On a slow supply ramp the search can run below the 3.0 V floor (ready trips at 2.65 to 2.83 V).
     - none found; the record should cover it
     - Keep the search. Record a 1 ms supply ramp at the three corners.
     - ``make slow-ramp`` (``runs/slow_ramp``, 1 ms ramp, schematic core): ready rose at 2.745 V (tt), 2.719 V
       (ss_cold) and 2.818 V (ff_hot); the search ran from 2.838 to 2.947 V, 2.806 to 2.905 V and 2.920 to
       3.039 V and found codes 255, 255 and 256; the offset read 67.9, 69.9 and 68.2 uV with the supply
       settled.
   * - U5
     - This table and ``doc/failures.rst`` contradicted the files: the 1000-draw search, the logic bench's
       ready drops and the dc bench's headroom prints were said to be missing, S1 said the core was not drawn,
       and figures named "the run behind the README table" after the README moved to another run.
     - hides the state of coverage
     - Rewrite the state column and the notes from the runs that made their figures.
     - Reading. The state column was reread row by row against the files and a clean-clone run of the same
       circuits and benches on another machine. The run of b8b9246, behind the README and the datasheet, gave
       the same table figure for figure (its spec table compared line by line with the README's), and the
       rows now name it; only its times differ. R4, R6, R7 and R8 said that built parts were
       missing and now say what runs. The failure notes keep the figures of the runs they name, and their
       statements of the present state give that run's figures.
   * - U6
     - The whole run costs far more than 150 core-minutes, so CI on a 2-core machine would pass its
       120-minute limit.
     - blocks landing on a 2-core machine
     - Cut the run to 150 core-minutes with every row, draw and corner kept.
     - Open (cpu_budget in ``signoff/pending``): 161.6 core-minutes by ``cpu-table`` in the clean-clone run
       of b8b9246, 23 min 34 s on 8 cores. The same benches took 341.2 core-minutes on another 8-core machine,
       against 384.6 there before trtol 7 in the burst and the step caps (burst 131.8 against 178.1). The
       attempts are in ``doc/failures.rst`` under Simulation cost.
   * - U7
     - The loops bench read each local loop by Blackman's formula with a 1 F capacitor switched onto M3's
       gate between two ac runs. A transient start begins that capacitor at zero, so the held run could sit at
       another point than the free one (63.7 and 48.4 degrees against 93.4 and 84.0 at tt).
     - stability_gm_input and stability_gm_feedback could read a point that is not the amplifier's
     - The loops bench is a command that copies the core's netlist and moves the gates of M3 (the four fingers
       in the positive half of each transconductor) onto a new net, joined by a zero-volt source and fed by a
       zero-amp source. Middlebrook's voltage and current runs give each local loop with the circuit the same
       in every ac run, as for the common-mode loop. Each run's point is checked as in U2.
     - loops at the three corners: the seven points of each corner agree, and the local loops read 91.5 to
       92.4 degrees (Gm1) and 84.9 to 86.0 degrees (Gm2), crossing at 17.6 to 32.4 MHz (clean-clone run of
       b8b9246).
