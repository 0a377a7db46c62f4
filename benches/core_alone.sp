megrim-quad switch core alone, gate levels and R_deg over R_on

.param vgb=0.80
.param tlo={1/2.432e9} edge=25p
.param gatepreset={vgb - 0.25*0.9*vddlo}

* SUPPLIES
vsupplylo vddlo 0 {vddlo}
vsupply vdd 0 {vdd}

* BIAS LEVELS
* The bias tree is not in this configuration, so its vgb and vcm chain is rebuilt here with the same
* kit devices and sizes (50 uA through R_gb, the TIA input replica and R_cm), and both levels follow
* the corner. A resize in bias_tree must be copied here.
iref vdd vgbias 50u
xrgb vgbias vcmbias 0 rppd w=1e-6 l=15.36e-6 m=1 b=0
xmrep vcmbias vcmbias vrs 0 sg13_lv_nmos w=20u l=0.3u ng=4 m=1
xrcm vrs 0 0 rppd w=1e-6 l=20.3e-6 m=1 b=0

* LO AT THE LAST INVERTERS
* Each lob pin is the inverse of its 25% LO phase and comes from a 100 ohm driver.
vlob0 src0 0 pulse({vddlo} 0 0 {edge} {edge} {tlo/4 - edge} {tlo})
vlob90 src90 0 pulse({vddlo} 0 {tlo/4} {edge} {edge} {tlo/4 - edge} {tlo})
vlob180 src180 0 pulse({vddlo} 0 {tlo/2} {edge} {edge} {tlo/4 - edge} {tlo})
vlob270 src270 0 pulse({vddlo} 0 {3*tlo/4} {edge} {edge} {tlo/4 - edge} {tlo})
rlob0 src0 lob0 100
rlob90 src90 lob90 100
rlob180 src180 lob180 100
rlob270 src270 lob270 100

xcore mixp mixn ifip ifin ifqp ifqn lob0 lob90 lob180 lob270
+ vg0p vg0n vg90p vg90n vg180p vg180n vg270p vg270n vddlo 0 switch_core

* GATE BIAS
vg0p vg0p 0 {vgb}
vg0n vg0n 0 {vgb}
vg90p vg90p 0 {vgb}
vg90n vg90n 0 {vgb}
vg180p vg180p 0 {vgb}
vg180n vg180n 0 {vgb}
vg270p vg270p 0 {vgb}
vg270n vg270n 0 {vgb}

* TIA VIRTUAL GROUNDS
ecm cm 0 vcmbias 0 1
vifip ifip cm 0
vifin ifin cm 0
vifqp ifqp cm 0
vifqn ifqn cm 0

* RF SIDE
* The transconductance stage couples in through C_ac, so mixp and mixn only get a weak DC path here.
rbiasp mixp cmp 100k
rbiasn mixn cmn 100k
vbiasp cmp cm 0
vbiasn cmn cm 0
cacp mixp 0 2p
cacn mixn 0 2p
itestp 0 mixp 0
itestn 0 mixn 0

* The gate nodes settle through R_g C_g in about 4 ns, so they start at their expected low level.
* What is left of the settling is taken out below, since in steady state each gate averages vgb.
.ic v(xcore.g0p)={gatepreset} v(xcore.g0n)={gatepreset}
.ic v(xcore.g90p)={gatepreset} v(xcore.g90n)={gatepreset}
.ic v(xcore.g180p)={gatepreset} v(xcore.g180n)={gatepreset}
.ic v(xcore.g270p)={gatepreset} v(xcore.g270n)={gatepreset}

.control
set num_threads=1
let period = 1/2.432e9
let start = 5*period
let stop = 7*period
let current = 20u
let missing = 1e30
let von = vector(8)*0 + missing
let voff = vector(8)*0 + missing
let ron = vector(8)*0 + missing
let rdeg = vector(8)*0 + missing
let supply = missing
let gatebias = missing
let commonmode = missing
let level = 0
let stale = 0
let phase = 0
let k = 0

* BIAS FROM THE REPLICA
op
let gatebias = v(vgbias)
let commonmode = v(vcmbias)
alterparam vgb = $&gatebias
reset
foreach s 0p 0n 90p 90n 180p 180n 270p 270n
  alter vg{$s} dc = $&gatebias
end

* GATE LEVELS
save v(vddlo) v(mixp) v(mixn) v(cm) i(vbiasp) i(vbiasn)
+ v(vg0p) v(vg0n) v(vg90p) v(vg90n) v(vg180p) v(vg180n) v(vg270p) v(vg270n)
+ v(xcore.g0p) v(xcore.g0n) v(xcore.g90p) v(xcore.g90n)
+ v(xcore.g180p) v(xcore.g180n) v(xcore.g270p) v(xcore.g270n)
+ v(xcore.deg0p) v(xcore.deg0n) v(xcore.deg90p) v(xcore.deg90n)
+ v(xcore.deg180p) v(xcore.deg180n) v(xcore.deg270p) v(xcore.deg270n)
tran 1p $&stop 0 2p
meas tran vsupply avg v(vddlo) from=$&start to=$&stop > /dev/null
let supply = vsupply
foreach s 0p 0n 90p 90n 180p 180n 270p 270n
  let top = missing
  let bottom = missing
  let rise = missing
  let fall = missing
  let high = missing
  let low = missing
  let mean = missing
  meas tran top max v(xcore.g{$s}) from=$&start to=$&stop > /dev/null
  meas tran bottom min v(xcore.g{$s}) from=$&start to=$&stop > /dev/null
  let mid = (top + bottom)/2
  meas tran rise when v(xcore.g{$s})=$&mid rise=1 from=$&start > /dev/null
  meas tran fall when v(xcore.g{$s})=$&mid fall=1 from=$&rise > /dev/null
  let center = (rise + fall)/2
  meas tran high find v(xcore.g{$s}) at=$&center > /dev/null
  let center = center + period/2
  meas tran low find v(xcore.g{$s}) at=$&center > /dev/null
  meas tran mean avg v(xcore.g{$s}) from=$&start to=$&stop > /dev/null
  let offset = mean - gatebias
  let stale = stale + (abs(offset) gt 0.1) + (high le low)
  let von[k] = high - offset
  let voff[k] = low - offset
  let k = k + 1
end

* ON-RESISTANCE
* Each phase in turn is held on at its own measured levels, the others off, and a test current
* goes into mixp and mixn. Every IF node sits at vcm, so each drop is taken against v(cm).
alter itestp dc = $&current
alter itestn dc = $&current
foreach ph 0 90 180 270
  let k = 0
  foreach s 0p 0n 90p 90n 180p 180n 270p 270n
    let level = voff[k]
    if floor(k/2) = phase
      let level = von[k]
    end
    alter vg{$s} dc = $&level
    let k = k + 1
  end
  op
  let stale = stale + (abs(v(vg{$ph}p) - von[2*phase]) gt 1m) + (abs(v(vg{$ph}n) - von[2*phase + 1]) gt 1m)
  let branchp = current - i(vbiasp)
  let branchn = current - i(vbiasn)
  let k = 2*phase
  let ron[k] = (v(xcore.deg{$ph}p) - v(cm))/branchp
  let rdeg[k] = (v(mixp) - v(xcore.deg{$ph}p))/branchp
  let ron[k+1] = (v(xcore.deg{$ph}n) - v(cm))/branchn
  let rdeg[k+1] = (v(mixn) - v(xcore.deg{$ph}n))/branchn
  let phase = phase + 1
end

* RESULTS
* A failed measurement leaves its sentinel and a failed op leaves the previous plot current, which
* the gate pin check catches. A failed average reads 0 here rather than its sentinel, which the
* check on each gate's settling offset catches. Either way no figure is printed.
let failed = stale + (supply gt 1e29) + (gatebias gt 1e29) + (commonmode gt 1e29)
let failed = failed + (vecmax(abs(von)) gt 1e29) + (vecmax(abs(voff)) gt 1e29)
let failed = failed + (vecmax(ron) gt 1e29) + (vecmax(rdeg) gt 1e29) + (vecmin(ron) le 0)
if failed gt 0
  echo "core_alone: a measurement failed, no figures printed"
  quit 1
end
let ratio = rdeg/ron
let swing = (von - voff)/supply
let ratiomin = vecmin(ratio)
let ronmax = vecmax(ron)
let ronmin = vecmin(ron)
let rdegmin = vecmin(rdeg)
let adiv = vecmin(swing)
let vonmin = vecmin(von)
let voffmax = vecmax(voff)
echo "rdeg_over_ron = $&ratiomin"
echo "ron_max_ohm = $&ronmax"
echo "ron_min_ohm = $&ronmin"
echo "rdeg_ohm = $&rdegmin"
echo "a_div = $&adiv"
echo "von_v = $&vonmin"
echo "voff_v = $&voffmax"
let k = 0
foreach s 0p 0n 90p 90n 180p 180n 270p 270n
  let value = ron[k]
  echo "ron_{$s}_ohm = $&value"
  let k = k + 1
end
echo "vcm_v = $&commonmode"
echo "vgb_v = $&gatebias"
quit 0
.endc

.end
