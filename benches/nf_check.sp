megrim-quad noise estimate checked by transient, seeded pseudo-noise in series with one source
.include header.spice
.include cells.spice
.include $ROOT/circuit/mixer_top.spice

* The run folder's inject.spice holds the PWL noise and the gate presets. Its
* vinjrf sits in series with rsp, and cells.spice carries vinjdeg in series with the R_deg of
* switch 0p. The source that is not checked in a run is held at 0 V.
.include inject.spice
.param flo=2.432e9 tlo={1/flo} edge=25p

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vddlo vddlo 0 {vddlo}
iref vdd ibias 50u

* RF PORT, 50 OHM PER SIDE WITH DC BLOCK
vn sn 0 0
rsp sp bp 50
rsn sn bn 50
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

* DEVICE UNDER TEST, GATE PINS TIED TO VGB
xdut rfp rfn lo0 lo90 lo180 lo270 ibias vcm vgb
+ vgb vgb vgb vgb vgb vgb vgb vgb
+ outip outin outqp outqn vdd vddlo 0 mixer_top
cip outip 0 2p
cin outin 0 2p
cqp outqp 0 2p
cqn outqn 0 2p

* SLOW NODE PRESETS
* As in the rx bench, each gate starts at vgb less its own drop from mean to mid-low, here
* taken from the nf bench's switching run, and vgb and vcm start at their operating point.
.param vgbset=0.8 vcmset=0.65
.ic v(vgb)={vgbset} v(vcm)={vcmset}
.ic v(xdut.xcore.g0p)={vgbset - drop0p} v(xdut.xcore.g0n)={vgbset - drop0n}
.ic v(xdut.xcore.g90p)={vgbset - drop90p} v(xdut.xcore.g90n)={vgbset - drop90n}
.ic v(xdut.xcore.g180p)={vgbset - drop180p} v(xdut.xcore.g180n)={vgbset - drop180n}
.ic v(xdut.xcore.g270p)={vgbset - drop270p} v(xdut.xcore.g270n)={vgbset - drop270n}

.tran 4p $STOP $START 4p

.control
op
let vgbop = v(vgb)
let vcmop = v(vcm)
alterparam vgbset = $&vgbop
alterparam vcmset = $&vcmop
reset
save v(outip) v(outin) v(sp) v(xdut.mixp) v(xdut.xcore.mixinj)
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata nf_check.txt v(outip) v(outin) v(sp) v(xdut.mixp) v(xdut.xcore.mixinj)
.endc
.end
