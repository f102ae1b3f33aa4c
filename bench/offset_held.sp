* CFIA readout amplifier: offset trimmed at 27 C, code held, read at -40 C, 85 C and both supply ends
.include bench/amp_rig.sp

* A search by operating points costs a solve from zero for every code, because ngspice restarts
* each analysis from zero here and Newton cannot follow a level shifter's flip. Three transients
* from zero supply do the whole job instead: the search and the 27 C reading, then the held code
* at -40 C and at 85 C. The supply steps to 3.0 V and 3.6 V ride on the run at the corner's own
* temperature.

* supplies
* An 8 us ramp, since one draw's transient stopped at -40 C halfway up a 5 us ramp.
vramp ramp 0 pwl(0 0 8u 1)
vstepping stepping 0 dc 0
vsearch_steps search_steps 0 pwl(0 0 45u 0 46u {3.0 - vdd} 52u {3.0 - vdd} 53u {3.6 - vdd})
vheld_steps held_steps 0 pwl(0 0 21u 0 22u {3.0 - vdd} 28u {3.0 - vdd} 29u {3.6 - vdd})
bsupply vdd 0 v = v(ramp)*{vdd} + v(stepping)*((1 - v(mode))*v(search_steps) + v(mode)*v(held_steps))
blogic vdd_logic 0 v = v(ramp)*{vdd_logic}

* search or held code
vmode mode 0 dc 0

* logic pins through 500 ohm
vpd_source pd_source 0 0
rpd pd_source pd 500
vcal_phase cal_phase 0 pwl(0 1 39u 1 39.01u 0)
bcal cal_source 0 v = {vdd_logic}*(1 - v(mode))*v(cal_phase)
rcal cal_source cal 500
vsig sig 0 0

* successive approximation
* Trial k, for bit 8-k, runs from 11.9 + 3k to 14.9 + 3k us. The differential output is sampled
* onto a held node 0.2 us before the trial ends, and a negative sample keeps the bit, as the
* comparator would decide. Bit 8 is set from the start, as in the logic's first trial.
vedge1 edge1 0 pwl(0 0 14.895u 0 14.905u 1)
vedge2 edge2 0 pwl(0 0 17.895u 0 17.905u 1)
vedge3 edge3 0 pwl(0 0 20.895u 0 20.905u 1)
vedge4 edge4 0 pwl(0 0 23.895u 0 23.905u 1)
vedge5 edge5 0 pwl(0 0 26.895u 0 26.905u 1)
vedge6 edge6 0 pwl(0 0 29.895u 0 29.905u 1)
vedge7 edge7 0 pwl(0 0 32.895u 0 32.905u 1)
vedge8 edge8 0 pwl(0 0 35.895u 0 35.905u 1)
vedge9 edge9 0 pwl(0 0 38.895u 0 38.905u 1)

vwindow8 window8 0 pwl(0 0 14.58u 0 14.60u 1 14.80u 1 14.82u 0)
vwindow7 window7 0 pwl(0 0 17.58u 0 17.60u 1 17.80u 1 17.82u 0)
vwindow6 window6 0 pwl(0 0 20.58u 0 20.60u 1 20.80u 1 20.82u 0)
vwindow5 window5 0 pwl(0 0 23.58u 0 23.60u 1 23.80u 1 23.82u 0)
vwindow4 window4 0 pwl(0 0 26.58u 0 26.60u 1 26.80u 1 26.82u 0)
vwindow3 window3 0 pwl(0 0 29.58u 0 29.60u 1 29.80u 1 29.82u 0)
vwindow2 window2 0 pwl(0 0 32.58u 0 32.60u 1 32.80u 1 32.82u 0)
vwindow1 window1 0 pwl(0 0 35.58u 0 35.60u 1 35.80u 1 35.82u 0)
vwindow0 window0 0 pwl(0 0 38.58u 0 38.60u 1 38.80u 1 38.82u 0)

bsample8 0 hold8 i = v(window8)*1m*(v(outp) - v(outn) - v(hold8))
bsample7 0 hold7 i = v(window7)*1m*(v(outp) - v(outn) - v(hold7))
bsample6 0 hold6 i = v(window6)*1m*(v(outp) - v(outn) - v(hold6))
bsample5 0 hold5 i = v(window5)*1m*(v(outp) - v(outn) - v(hold5))
bsample4 0 hold4 i = v(window4)*1m*(v(outp) - v(outn) - v(hold4))
bsample3 0 hold3 i = v(window3)*1m*(v(outp) - v(outn) - v(hold3))
bsample2 0 hold2 i = v(window2)*1m*(v(outp) - v(outn) - v(hold2))
bsample1 0 hold1 i = v(window1)*1m*(v(outp) - v(outn) - v(hold1))
bsample0 0 hold0 i = v(window0)*1m*(v(outp) - v(outn) - v(hold0))
chold8 hold8 0 1p
chold7 hold7 0 1p
chold6 hold6 0 1p
chold5 hold5 0 1p
chold4 hold4 0 1p
chold3 hold3 0 1p
chold2 hold2 0 1p
chold1 hold1 0 1p
chold0 hold0 0 1p

* held code, set between runs
vheld8 held8 0 dc 0
vheld7 held7 0 dc 0
vheld6 held6 0 dc 0
vheld5 held5 0 dc 0
vheld4 held4 0 dc 0
vheld3 held3 0 dc 0
vheld2 held2 0 dc 0
vheld1 held1 0 dc 0
vheld0 held0 0 dc 0

* code bits
* Edges of 10 ns, as from the logic. Edges of 100 ns held a level shifter's input near its
* threshold long enough to stop the transient with a time step too small.
bcode8 l_code8 0 v = {vdd_logic}*((1 - v(mode))*(1*(1 - v(edge1)) + v(edge1)*0.5*(1 - tanh(0.1*v(hold8)/10n))) + v(mode)*v(held8))
bcode7 l_code7 0 v = {vdd_logic}*((1 - v(mode))*(v(edge1)*(1 - v(edge2)) + v(edge2)*0.5*(1 - tanh(0.1*v(hold7)/10n))) + v(mode)*v(held7))
bcode6 l_code6 0 v = {vdd_logic}*((1 - v(mode))*(v(edge2)*(1 - v(edge3)) + v(edge3)*0.5*(1 - tanh(0.1*v(hold6)/10n))) + v(mode)*v(held6))
bcode5 l_code5 0 v = {vdd_logic}*((1 - v(mode))*(v(edge3)*(1 - v(edge4)) + v(edge4)*0.5*(1 - tanh(0.1*v(hold5)/10n))) + v(mode)*v(held5))
bcode4 l_code4 0 v = {vdd_logic}*((1 - v(mode))*(v(edge4)*(1 - v(edge5)) + v(edge5)*0.5*(1 - tanh(0.1*v(hold4)/10n))) + v(mode)*v(held4))
bcode3 l_code3 0 v = {vdd_logic}*((1 - v(mode))*(v(edge5)*(1 - v(edge6)) + v(edge6)*0.5*(1 - tanh(0.1*v(hold3)/10n))) + v(mode)*v(held3))
bcode2 l_code2 0 v = {vdd_logic}*((1 - v(mode))*(v(edge6)*(1 - v(edge7)) + v(edge7)*0.5*(1 - tanh(0.1*v(hold2)/10n))) + v(mode)*v(held2))
bcode1 l_code1 0 v = {vdd_logic}*((1 - v(mode))*(v(edge7)*(1 - v(edge8)) + v(edge8)*0.5*(1 - tanh(0.1*v(hold1)/10n))) + v(mode)*v(held1))
bcode0 l_code0 0 v = {vdd_logic}*((1 - v(mode))*(v(edge8)*(1 - v(edge9)) + v(edge9)*0.5*(1 - tanh(0.1*v(hold0)/10n))) + v(mode)*v(held0))
rcode8 l_code8 code8 500
rcode7 l_code7 code7 500
rcode6 l_code6 code6 500
rcode5 l_code5 code5 500
rcode4 l_code4 code4 500
rcode3 l_code3 code3 500
rcode2 l_code2 code2 500
rcode1 l_code1 code1 500
rcode0 l_code0 code0 500

.control
set num_threads=1
set corner_temp = $temp
set refused = 0
let worst = 0
save outp outn ready vdd vdd_logic vammeter#branch hold8 hold7 hold6 hold5 hold4 hold3 hold2 hold1 hold0

* 27 C with the search, then -40 C and 85 C with the code held
foreach temperature 27 -40 85
  option temp=$temperature
  alter vstepping dc = 0
  if $temperature = 27
    set times = ( 44u )
    let stop_time = 45u
    if $corner_temp = $temperature
      set times = ( 44u 51u 58u )
      let stop_time = 59u
    end
  else
    alter vmode dc = 1
    set times = ( 20u )
    let stop_time = 21u
    if $corner_temp = $temperature
      set times = ( 20u 27u 34u )
      let stop_time = 35u
    end
  end
  if $corner_temp = $temperature
    alter vstepping dc = 1
  end
  tran 20n $&stop_time 0 0.1u uic

  * code found by the search
  if $temperature = 27
    let code = 0
    let undecided = 0
    foreach bit 8 7 6 5 4 3 2 1 0
      let sample = hold{$bit}[length(hold{$bit}) - 1]
      let kept = sample lt 0
      let code = code + kept*2^$bit
      let undecided = undecided + (abs(sample) lt 0.5u)
      alter vheld{$bit} dc = $&kept
    end
    echo "held_code = $&code"
    if undecided > 0
      echo "refused: a decision of the search sat within 0.5 uV of zero"
      set refused = 1
    end
  end

  * readings, each the last microsecond before its time
  * A reading that still moves over the 2 us before it is not a settled point, and the windows
  * reject the all-off state and a wrong latch state.
  let vout = v(outp) - v(outn)
  let common = (v(outp) + v(outn))/2
  foreach at $times
    let end_at = $at
    let start_at = end_at - 1u
    let early_end = end_at - 2u
    let early_start = end_at - 3u
    meas tran level avg vout from=$&start_at to=$&end_at
    meas tran early avg vout from=$&early_start to=$&early_end
    meas tran current avg i(vammeter) from=$&start_at to=$&end_at
    meas tran level_common avg common from=$&start_at to=$&end_at
    meas tran level_ready find v(ready) at=$&end_at
    meas tran logic find v(vdd_logic) at=$&end_at
    meas tran supply find v(vdd) at=$&end_at
    let offset = abs(level)/16*1e6
    let moved = abs(level - early)/16*1e6
    let current_ua = current*1e6
    echo "held offset at $temperature C and $&supply V: $&offset uV, moved $&moved uV over 2 us, $&current_ua uA, common mode $&level_common V, ready $&level_ready V, from a transient started at zero supply"
    if moved > 5
      set refused = 1
    end
    if current_ua < 200 or current_ua > 650
      set refused = 1
    end
    if level_common < 0.7 or level_common > 1.8
      set refused = 1
    end
    if level_ready < 0.9*logic
      set refused = 1
    end
    if offset > worst
      let worst = offset
    end
  end
end

* a reading off the running point gives no figure
if $refused = 0
  let offset_max_uv = worst
  print offset_max_uv
else
  echo "offset_held: refused, a reading was off the running point or not settled"
  quit 1
end
rusage all
.endc
.end
