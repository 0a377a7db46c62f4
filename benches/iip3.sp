megrim-quad out-of-band IIP3, one run of four
.include $ROOT/circuit/mixer_top.spice

* The command megrim.iip3 runs this deck four times at once, each in a folder of its own, with
* the tone amplitudes of that run on the .param line for aref and atwo:
* - reference: one tone at 2.44 GHz, -50 dBm, for the gain to 8 MHz (model_gain runs this case
*   alone as its transistor transient);
* - two and two_low: tones at 2.52 and 2.60 GHz, whose IM3 lands at 2.44 GHz and so at 8 MHz,
*   at -24 and at -30 dBm each;
* - floor: no tone, for the floor at 8 MHz.
* Tones, LO and IF are multiples of 8 MHz, so one IF period of 125 ns is a whole window for every
* product: after 50 ns of settling for the reference, and after 125 ns for the two-tone and no-tone
* runs, whose start transient decays with the TIA's feedback time constant. make iip2-check runs the same deck with its own tones (ftwo,
* fthree), a longer run (tstop, tsave) and one known imbalance: switch 0p's gate-bias pin moved
* from vgb (offset0p), the lo90 input late (skew90), or the RF drive unequal between its two
* sides in amplitude (balance, p over n) and phase (tilt, degrees, p ahead of n).
* The blocker bench moves the reference tone (fref) and puts its wanted tones or its blockers on
* ftwo and fthree. Every run also writes the IF nodes to iip3_if.txt, which that bench reads.
.param flo=2.432e9 tlo={1/flo} edge=25p
.param aref=0 atwo=0
.param fref=2.44e9 ftwo=2.52e9 fthree=2.60e9 tstop=175e-9 tsave=49e-9 offset0p=0
.param skew90=0 balance=1 tilt=0 tmax=4e-12

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vddlo vddlo 0 {vddlo}
iref vdd ibias 50u

* RF PORT, 50 OHM PER SIDE WITH DC BLOCK
vp1 sp1 0 sin(0 {aref} {fref})
vp2 sp2 sp1 sin(0 {atwo*sqrt(balance)} {ftwo} 0 0 {tilt/2})
vp3 sp3 sp2 sin(0 {atwo*sqrt(balance)} {fthree} 0 0 {tilt/2})
vn1 sn1 0 sin(0 {-aref} {fref})
vn2 sn2 sn1 sin(0 {-atwo/sqrt(balance)} {ftwo} 0 0 {-tilt/2})
vn3 sn3 sn2 sin(0 {-atwo/sqrt(balance)} {fthree} 0 0 {-tilt/2})
rsp sp3 bp 50
rsn sn3 bn 50
cbp bp rfp 100p
cbn bn rfn 100p

* LO PHASES THROUGH 100 OHM
vlo0 l0 0 pulse(0 {vddlo} 0 {edge} {edge} {tlo/4-edge} {tlo})
vlo90 l90 0 pulse(0 {vddlo} {tlo/4 + skew90} {edge} {edge} {tlo/4-edge} {tlo})
vlo180 l180 0 pulse(0 {vddlo} {tlo/2} {edge} {edge} {tlo/4-edge} {tlo})
vlo270 l270 0 pulse(0 {vddlo} {3*tlo/4} {edge} {edge} {tlo/4-edge} {tlo})
rlo0 l0 lo0 100
rlo90 l90 lo90 100
rlo180 l180 lo180 100
rlo270 l270 lo270 100

* DEVICE UNDER TEST
xdut rfp rfn lo0 lo90 lo180 lo270 ibias vcm vgb
+ pin0p vgb vgb vgb vgb vgb vgb vgb
+ outip outin outqp outqn vdd vddlo 0 mixer_top
cip outip 0 2p
cin outin 0 2p
cqp outqp 0 2p
cqn outqn 0 2p
voffset pin0p vgb {offset0p}

* SLOW NODE PRESETS
* The eight C_g gate nodes return to vgb through R_g, and vgb and vcm share one bias chain with
* a time constant near 50 ns. Each gate therefore starts at its own switching level, taken from
* a short run below, and vgb and vcm start at their operating point.
.param vgbset=0.8 vcmset=0.65 drop={0.26*vddlo}
.param drop0p={drop} drop0n={drop} drop90p={drop} drop90n={drop}
.param drop180p={drop} drop180n={drop} drop270p={drop} drop270n={drop}
.ic v(vgb)={vgbset} v(vcm)={vcmset}
.ic v(xdut.xcore.g0p)={vgbset + offset0p - drop0p} v(xdut.xcore.g0n)={vgbset - drop0n}
.ic v(xdut.xcore.g90p)={vgbset - drop90p} v(xdut.xcore.g90n)={vgbset - drop90n}
.ic v(xdut.xcore.g180p)={vgbset - drop180p} v(xdut.xcore.g180n)={vgbset - drop180n}
.ic v(xdut.xcore.g270p)={vgbset - drop270p} v(xdut.xcore.g270n)={vgbset - drop270n}

* The TIAs' outputs and common-mode nodes and the reference diode start near their operating
* point. Without it, runs of make iip2-draws on four mismatch draws at tt fell back to source
* stepping and warned of a singular matrix at a TIA output, which voids the run; the TIA also has
* a latched state with its outputs at ground. A start on the IF nodes as well made ff_cold warn at
* mixn, so they have none.
.nodeset v(ibias)=0.6 v(outip)={vcmset} v(outin)={vcmset} v(outqp)={vcmset} v(outqn)={vcmset}
.nodeset v(xdut.xtiai.ocm)={vcmset} v(xdut.xtiaq.ocm)={vcmset}

.tran 4p {tstop} {tsave} {tmax}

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
  echo "iip3: a gate level measurement failed, no run made"
  quit 1
end

* RUN
set wr_singlescale
set wr_vecnames
option numdgt=12
reset
save v(sp3) v(sn3) v(rfp) v(rfn) v(outip) v(outin) v(outqp) v(outqn)
save v(xdut.ifip) v(xdut.ifin) v(xdut.ifqp) v(xdut.ifqn)
run
wrdata iip3.txt v(sp3) v(sn3) v(rfp) v(rfn) v(outip) v(outin) v(outqp) v(outqn)
wrdata iip3_if.txt v(xdut.ifip) v(xdut.ifin) v(xdut.ifqp) v(xdut.ifqn)
.endc
.end
