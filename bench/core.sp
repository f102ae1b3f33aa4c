* Core alone: degeneration ratio R2/R1, read four-wire between the input devices' sources

* Every port is grounded, so the core carries no bias current. Each chain is held at +-5 mV
* about ground, which keeps every junction on its nodes within 5 mV of zero bias.
xdut 0 0 0 0 0 0 0 0 0 0 0 0 cfia_core

* The core is extracted with its wiring resistance. The test voltage drives each chain from a
* feedback device's drain (piece t0 of the source node; t1 is the other feedback half and t2 the
* resistor head), where the loop's signal current enters. The voltage is read at the bare node,
* which the layout's label places on an input device's source strap and which carries no current
* here. So each resistance holds the chain and any wiring that the drain and source straps share,
* which is what the local loop sees, and leaves out both straps themselves.
vr1_top xdut.s1p__label12xt0 0 dc 5m
vr1_bottom xdut.s1n__label13xt0 0 dc -5m
vr2_top xdut.s2p__label14xt0 0 dc 5m
vr2_bottom xdut.s2n__label15xt0 0 dc -5m

* The unpowered core's inner gates and drains reach ground only through junctions, too little
* for an operating point at -40 C. A 1 Tohm shunt on every node fixes them and draws only fA.
.option rshunt=1e12

.control
set num_threads=1
op

* A piece name that the extracted core lacks would leave its test source on a loose node.
if abs(i(vr1_top)) < 1e-7 | abs(i(vr1_bottom)) < 1e-7 | abs(i(vr2_top)) < 1e-8 | abs(i(vr2_bottom)) < 1e-8
  echo "refused: a test source drives no resistor chain, so a piece name is missing from the extraction"
  quit 1
end

let r1_ohm = (v(xdut.s1p) - v(xdut.s1n)) / (-i(vr1_top))
let r2_ohm = (v(xdut.s2p) - v(xdut.s2n)) / (-i(vr2_top))
let ratio = r2_ohm / r1_ohm
let r1_feed_ohm = (v(xdut.s1p__label12xt0) - v(xdut.s1n__label13xt0)) / (-i(vr1_top)) - r1_ohm
let r2_feed_ohm = (v(xdut.s2p__label14xt0) - v(xdut.s2n__label15xt0)) / (-i(vr2_top)) - r2_ohm
print r1_ohm r2_ohm ratio r1_feed_ohm r2_feed_ohm
.endc
.end
