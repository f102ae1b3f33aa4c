* Amplifier between a 350 ohm bridge and 10 pF loads, logic held static, without its supplies
* The deck defines vsig, the differential input, from node sig to ground.
.include circuit/cfia.sp

* bridge excited from the analog supply
rbridge_tp vdd bp 350
rbridge_bp bp 0 350
rbridge_tn vdd bn 350
rbridge_bn bn 0 350

* differential signal split evenly into the two arms
esp inp bp sig 0 0.5
esn inn bn sig 0 -0.5

* The deck drives pd, cal and the code bits; bench/code_middle.sp holds the middle code.
vstrobe strobe 0 0

* the amplifier's own supply current, without the bridge's
vammeter vdd vdd_amp 0
xdut vdd_amp 0 vdd_logic inp inn outp outn pd cal strobe
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 comp ready cfia

cloadp outp 0 10p
cloadn outn 0 10p
* next logic gate on each 1.2 V output
ccomp comp 0 5f
cready ready 0 5f
