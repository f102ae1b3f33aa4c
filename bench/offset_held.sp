* CFIA readout amplifier: offset trimmed at 27 C, code held, read at -40 C, 85 C and both supply ends
.include bench/amp_static.sp

* logic pins through 500 ohm
vpd_source pd_source 0 0
vcal_source cal_source 0 {vdd_logic}
rpd pd_source pd 500
rcal cal_source cal 500
vsig sig 0 0

* code bits from one level that the search alters
vcode code 0 256
bcode0 l_code0 0 v = {vdd_logic}*(floor((v(code) + 0.25)/1) - 2*floor((v(code) + 0.25)/2))
bcode1 l_code1 0 v = {vdd_logic}*(floor((v(code) + 0.25)/2) - 2*floor((v(code) + 0.25)/4))
bcode2 l_code2 0 v = {vdd_logic}*(floor((v(code) + 0.25)/4) - 2*floor((v(code) + 0.25)/8))
bcode3 l_code3 0 v = {vdd_logic}*(floor((v(code) + 0.25)/8) - 2*floor((v(code) + 0.25)/16))
bcode4 l_code4 0 v = {vdd_logic}*(floor((v(code) + 0.25)/16) - 2*floor((v(code) + 0.25)/32))
bcode5 l_code5 0 v = {vdd_logic}*(floor((v(code) + 0.25)/32) - 2*floor((v(code) + 0.25)/64))
bcode6 l_code6 0 v = {vdd_logic}*(floor((v(code) + 0.25)/64) - 2*floor((v(code) + 0.25)/128))
bcode7 l_code7 0 v = {vdd_logic}*(floor((v(code) + 0.25)/128) - 2*floor((v(code) + 0.25)/256))
bcode8 l_code8 0 v = {vdd_logic}*(floor((v(code) + 0.25)/256) - 2*floor((v(code) + 0.25)/512))
rcode0 l_code0 code0 500
rcode1 l_code1 code1 500
rcode2 l_code2 code2 500
rcode3 l_code3 code3 500
rcode4 l_code4 code4 500
rcode5 l_code5 code5 500
rcode6 l_code6 code6 500
rcode7 l_code7 code7 500
rcode8 l_code8 code8 500

* the corner's own temperature, read back by the first operating point
btemperature temperature 0 v = temper

.control
* ngspice falls back to a transient operating point when gmin and source stepping fail; with zero
* step and time that fallback is off, so a failed .op aborts and the run refuses.
optran 1 1 1 0 0 0
* Results pass between operating points in shell variables, because each op starts a new plot.
set refused = 0
set worst = 0

* corner temperature
* A failed operating point leaves no current vector, so the guard reads zero and the rest is skipped.
op
let corner = v(temperature)
set corner_temp = "$&corner"
let current = 0
let current = i(vammeter)
if current < 100u
  set refused = 1
end
if $refused = 0

* search at 27 C with the input switch in the trim position, bit 8 first
* A positive output means the trial code is too high, as the comparator would decide.
option temp=27
set code = 0
foreach weight 256 128 64 32 16 8 4 2 1
  let trial = $code + $weight
  set trial_code = "$&trial"
  alter vcode dc = $trial_code
  op
  let current = 0
  let current = i(vammeter)
  if current < 100u
    set refused = 1
  end
  let vout = v(outp) - v(outn)
  if vout < 0
    set code = $trial_code
  end
end
alter vcode dc = $code
echo "held_code = $code"

* held code, bridge balanced, input switch back to the bridge
alter vcal_source dc = 0
foreach temperature 27 -40 85
  option temp=$temperature
  op
  let current = 0
  let current = i(vammeter)
  if current < 100u
    set refused = 1
  end
  let offset = abs(v(outp) - v(outn))/16*1e6
  echo "held offset at $temperature C: $&offset uV"
  let larger = ($worst + offset + abs($worst - offset))/2
  set worst = "$&larger"
end

* both ends of the supply at the corner's temperature, which ends the deck
option temp=$corner_temp
foreach supply 3.0 3.6
  alter vsupply dc = $supply
  op
  let current = 0
  let current = i(vammeter)
  if current < 100u
    set refused = 1
  end
  let offset = abs(v(outp) - v(outn))/16*1e6
  echo "held offset at $supply V and $corner_temp C: $&offset uV"
  let larger = ($worst + offset + abs($worst - offset))/2
  set worst = "$&larger"
end

end

* a point at which the core draws almost nothing is the all-off state, and gives no figure
if $refused = 0
  echo "offset_max_uv = $worst"
else
  echo "offset_held: refused, the amplifier was not running at every point"
end
rusage all
.endc
.end
