megrim-quad out-of-band IIP3, reference tone then two tones
.include $ROOT/circuit/mixer_top.spice

* First run: one small tone at 2.44 GHz gives the gain to 8 MHz. Second run:
* tones at 2.52 and 2.60 GHz, whose IM3 lands at 2.44 GHz and so at 8 MHz.
.param flo=2.432e9 tlo={1/flo} edge=25p
.param aref=1.414m atwo=0

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vddlo vddlo 0 {vddlo}
iref vdd ibias 50u

* RF PORT, 50 OHM PER SIDE WITH DC BLOCK
vp1 sp1 0 sin(0 {aref} 2.44g)
vp2 sp2 sp1 sin(0 {atwo} 2.52g)
vp3 sp3 sp2 sin(0 {atwo} 2.60g)
vn1 sn1 0 sin(0 {-aref} 2.44g)
vn2 sn2 sn1 sin(0 {-atwo} 2.52g)
vn3 sn3 sn2 sin(0 {-atwo} 2.60g)
rsp sp3 bp 50
rsn sn3 bn 50
cbp bp rfp 100p
cbn bn rfn 100p

* LO PHASES THROUGH 100 OHM
vlo0 l0 0 pulse(0 {vddlo} 0 {edge} {edge} {tlo/4-edge} {tlo})
vlo90 l90 0 pulse(0 {vddlo} {tlo/4} {edge} {edge} {tlo/4-edge} {tlo})
vlo180 l180 0 pulse(0 {vddlo} {tlo/2} {edge} {edge} {tlo/4-edge} {tlo})
vlo270 l270 0 pulse(0 {vddlo} {3*tlo/4} {edge} {edge} {tlo/4-edge} {tlo})
rlo0 l0 lo0 100
rlo90 l90 lo90 100
rlo180 l180 lo180 100
rlo270 l270 lo270 100

* DEVICE UNDER TEST
xdut rfp rfn lo0 lo90 lo180 lo270 ibias vcm vgb
+ vgb vgb vgb vgb vgb vgb vgb vgb
+ outip outin outqp outqn vdd vddlo 0 mixer_top
cip outip 0 2p
cin outin 0 2p
cqp outqp 0 2p
cqn outqn 0 2p

.tran 4p 350n 99n 4p

.control
save v(sp3) v(sn3) v(outip) v(outin) v(outqp) v(outqn)
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata iip3_ref.txt v(sp3) v(sn3) v(outip) v(outin) v(outqp) v(outqn)

* -30 dBm available per tone from the 100 ohm differential source
alterparam aref=0
alterparam atwo=14.14m
reset
run
wrdata iip3_two.txt v(sp3) v(sn3) v(outip) v(outin) v(outqp) v(outqn)
.endc
.end
