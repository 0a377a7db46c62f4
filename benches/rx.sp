megrim-quad whole receiver, four small tones
.include $ROOT/circuit/mixer_top.spice

* LO 2.432 GHz, tones at 2.40, 2.44, 2.448 and 2.48 GHz (IF 32, 8, 16 and 48 MHz), all multiples of
* 8 MHz, so one 125 ns period from 75 ns is a whole window. The start leaves 75 ns for the TIA's
* 12 ns feedback time constant.
.param flo=2.432e9 tlo={1/flo} edge=25p
.param arf=4.472m

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vddlo vddlo 0 {vddlo}
iref vdd ibias 50u

* RF PORT, 50 OHM PER SIDE WITH DC BLOCK
vp1 sp1 0 sin(0 {arf} 2.40g)
vp2 sp2 sp1 sin(0 {arf} 2.44g)
vp3 sp3 sp2 sin(0 {arf} 2.448g)
vp4 sp4 sp3 sin(0 {arf} 2.48g)
vn1 sn1 0 sin(0 {-arf} 2.40g)
vn2 sn2 sn1 sin(0 {-arf} 2.44g)
vn3 sn3 sn2 sin(0 {-arf} 2.448g)
vn4 sn4 sn3 sin(0 {-arf} 2.48g)
rsp sp4 bp 50
rsn sn4 bn 50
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

* SLOW NODE PRESETS
* The eight C_g gate nodes return to vgb through R_g, and vgb and vcm share one bias chain with
* a time constant near 50 ns. Each gate therefore starts at its own switching level, taken from
* a short run below, and vgb and vcm start at their operating point.
.param vgbset=0.8 vcmset=0.65 drop={0.21*vddlo}
.param drop0p={drop} drop0n={drop} drop90p={drop} drop90n={drop}
.param drop180p={drop} drop180n={drop} drop270p={drop} drop270n={drop}
.ic v(vgb)={vgbset} v(vcm)={vcmset}
.ic v(xdut.xcore.g0p)={vgbset - drop0p} v(xdut.xcore.g0n)={vgbset - drop0n}
.ic v(xdut.xcore.g90p)={vgbset - drop90p} v(xdut.xcore.g90n)={vgbset - drop90n}
.ic v(xdut.xcore.g180p)={vgbset - drop180p} v(xdut.xcore.g180n)={vgbset - drop180n}
.ic v(xdut.xcore.g270p)={vgbset - drop270p} v(xdut.xcore.g270n)={vgbset - drop270n}

.tran 4p 200n 74n 4p

.control
let period = 1/2.432e9
let start = 5*period
let stop = 7*period
let missing = 1e30
let failed = 0

* BIAS FROM THE TREE
op
let vgbop = v(vgb)
let vcmop = v(vcm)
alterparam vgbset = $&vgbop
alterparam vcmset = $&vcmop
reset

* GATE PRESETS
* A gate's mean is vgb in steady state. Every LO input starts low, so each gate starts at vgb
* less its own drop from mean to mid-low, read here over two periods of a short run.
save v(xdut.xcore.g0p) v(xdut.xcore.g0n) v(xdut.xcore.g90p) v(xdut.xcore.g90n)
+ v(xdut.xcore.g180p) v(xdut.xcore.g180n) v(xdut.xcore.g270p) v(xdut.xcore.g270n)
tran 2p $&stop 0 2p
foreach s 0p 0n 90p 90n 180p 180n 270p 270n
  let top = missing
  let bottom = missing
  let average = missing
  let rise = missing
  let fall = missing
  let low = missing
  meas tran top max v(xdut.xcore.g{$s}) from=$&start to=$&stop > /dev/null
  meas tran bottom min v(xdut.xcore.g{$s}) from=$&start to=$&stop > /dev/null
  meas tran average avg v(xdut.xcore.g{$s}) from=$&start to=$&stop > /dev/null
  let mid = (top + bottom)/2
  meas tran rise when v(xdut.xcore.g{$s})=$&mid rise=1 from=$&start > /dev/null
  meas tran fall when v(xdut.xcore.g{$s})=$&mid fall=1 from=$&rise > /dev/null
  let center = (rise + fall)/2 + period/2
  meas tran low find v(xdut.xcore.g{$s}) at=$&center > /dev/null
  let drop = average - low
  let failed = failed + (average gt 1e29) + (low gt 1e29) + (drop le 0)
  alterparam drop{$s} = $&drop
end
if failed gt 0
  echo "rx: a gate level measurement failed, no run made"
  quit 1
end

* RUN
save v(rfp) v(rfn) i(vmp) i(vmn) v(outip) v(outin) v(outqp) v(outqn) v(vcm) i(vdd) i(vddlo) v(vddlo)
+ v(xdut.xcore.g0p) v(xdut.xcore.g0n) v(xdut.xcore.g90p) v(xdut.xcore.g90n)
+ v(xdut.xcore.g180p) v(xdut.xcore.g180n) v(xdut.xcore.g270p) v(xdut.xcore.g270n)
+ v(xdut.xcore.deg0p) v(xdut.xcore.deg0n) v(xdut.xcore.deg90p) v(xdut.xcore.deg90n)
+ v(xdut.xcore.deg180p) v(xdut.xcore.deg180n) v(xdut.xcore.deg270p) v(xdut.xcore.deg270n)
+ v(xdut.ifip) v(xdut.ifin) v(xdut.ifqp) v(xdut.ifqn)
+ v(xdut.lob0) v(xdut.lob90) v(xdut.lob180) v(xdut.lob270)
+ v(xdut.xcore.lo0) v(xdut.xcore.lo90) v(xdut.xcore.lo180) v(xdut.xcore.lo270)
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata rx.txt v(rfp) v(rfn) i(vmp) i(vmn) v(outip) v(outin) v(outqp) v(outqn) v(vcm) i(vdd) i(vddlo) v(vddlo)
+ v(xdut.xcore.g0p) v(xdut.xcore.g0n) v(xdut.xcore.g90p) v(xdut.xcore.g90n)
+ v(xdut.xcore.g180p) v(xdut.xcore.g180n) v(xdut.xcore.g270p) v(xdut.xcore.g270n)
+ v(xdut.xcore.deg0p) v(xdut.xcore.deg0n) v(xdut.xcore.deg90p) v(xdut.xcore.deg90n)
+ v(xdut.xcore.deg180p) v(xdut.xcore.deg180n) v(xdut.xcore.deg270p) v(xdut.xcore.deg270n)
+ v(xdut.ifip) v(xdut.ifin) v(xdut.ifqp) v(xdut.ifqn)
+ v(xdut.lob0) v(xdut.lob90) v(xdut.lob180) v(xdut.lob270)
+ v(xdut.xcore.lo0) v(xdut.xcore.lo90) v(xdut.xcore.lo180) v(xdut.xcore.lo270)
.endc
.end
