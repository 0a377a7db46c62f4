megrim-quad whole receiver, three small tones
.include $ROOT/circuit/mixer_top.spice

* LO 2.432 GHz, tones at 2.40, 2.44 and 2.48 GHz, all multiples of 4 MHz
.param flo=2.432e9 tlo={1/flo} edge=25p
.param arf=4.472m

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vddlo vddlo 0 {vddlo}
iref vdd ibias 50u

* RF PORT, 50 OHM PER SIDE WITH DC BLOCK
vp1 sp1 0 sin(0 {arf} 2.40g)
vp2 sp2 sp1 sin(0 {arf} 2.44g)
vp3 sp3 sp2 sin(0 {arf} 2.48g)
vn1 sn1 0 sin(0 {-arf} 2.40g)
vn2 sn2 sn1 sin(0 {-arf} 2.44g)
vn3 sn3 sn2 sin(0 {-arf} 2.48g)
rsp sp3 bp 50
rsn sn3 bn 50
cbp bp ap 100p
cbn bn an 100p
vmp ap rfp 0
vmn an rfn 0

* LO PHASES THROUGH 100 OHM
vlo0 l0 0 pulse(0 {vddlo} 0 {edge} {edge} {tlo/4-edge} {tlo})
vlo90 l90 0 pulse(0 {vddlo} {tlo/4} {edge} {edge} {tlo/4-edge} {tlo})
vlo180 l180 0 pulse(0 {vddlo} {tlo/2} {edge} {edge} {tlo/4-edge} {tlo})
vlo270 l270 0 pulse(0 {vddlo} {3*tlo/4} {edge} {edge} {tlo/4-edge} {tlo})
rlo0 l0 lo0 100
rlo90 l90 lo90 100
rlo180 l180 lo180 100
rlo270 l270 lo270 100

* DEVICE UNDER TEST, GATE PINS TIED TO VGB
xdut rfp rfn lo0 lo90 lo180 lo270 ibias vcm vgb
+ vgb vgb vgb vgb vgb vgb vgb vgb
+ outip outin outqp outqn vdd vddlo 0 mixer_top
cip outip 0 2p
cin outin 0 2p
cqp outqp 0 2p
cqn outqn 0 2p

.tran 4p 350n 99n 4p

.control
save v(rfp) v(rfn) i(vmp) i(vmn) v(outip) v(outin) v(outqp) v(outqn) v(vcm) i(vdd) i(vddlo) v(xdut.xcore.g0p) v(xdut.xcore.g180n)
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata rx.txt v(rfp) v(rfn) i(vmp) i(vmn) v(outip) v(outin) v(outqp) v(outqn) v(vcm) i(vdd) i(vddlo) v(xdut.xcore.g0p) v(xdut.xcore.g180n)
.endc
.end
