megrim-quad switch core with four LO drivers, gate levels and on-resistance

.param vgb=0.80
.param tlo={1/2.432e9} edge=25p
.param gatepreset={vgb - 0.25*0.9*vddlo}
.param gatedroop={0.9*vddlo*0.25*0.75*tlo/4n}
.param shift0p=0 shift0n=0 shift90p=0 shift90n=0 shift180p=0 shift180n=0 shift270p=0 shift270n=0

* SUPPLIES AND BIAS
vsupplylo vddlo 0 {vddlo}
vsupply vdd 0 {vdd}
iref vdd ibias 50u
xbias ibias vbn vcmb vgbb ibti ibtq vdd 0 bias_tree
xloadi ibti ibti 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xloadq ibtq ibtq 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* LO SOURCES
vlo0 src0 0 pulse(0 {vddlo} 0 {edge} {edge} {tlo/4 - edge} {tlo})
vlo90 src90 0 pulse(0 {vddlo} {tlo/4} {edge} {edge} {tlo/4 - edge} {tlo})
vlo180 src180 0 pulse(0 {vddlo} {tlo/2} {edge} {edge} {tlo/4 - edge} {tlo})
vlo270 src270 0 pulse(0 {vddlo} {3*tlo/4} {edge} {edge} {tlo/4 - edge} {tlo})
rlo0 src0 lo0 100
rlo90 src90 lo90 100
rlo180 src180 lo180 100
rlo270 src270 lo270 100

* LO DRIVERS AND CORE
xlod0 lo0 lob0 vddlo 0 lo_driver
xlod90 lo90 lob90 vddlo 0 lo_driver
xlod180 lo180 lob180 vddlo 0 lo_driver
xlod270 lo270 lob270 vddlo 0 lo_driver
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

* SWITCH THRESHOLD
* A nominal copy of one switch unit (mm_ok=0, no mismatch draw) at the on-state bias, with its source
* and drain at vcm and its body at ground like the switches. Its vth is taken in place of the
* switches' own because their instance names do not survive extraction of the core, and so that one
* threshold serves all eight switches and the width spread reads the LO path alone.
xvth cm vthg cm 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1 mm_ok=0
vthg vthg 0 {vgb + 0.75*0.9*vddlo}

* TIA VIRTUAL GROUNDS
ecm cm 0 vcmb 0 1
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

* The gate nodes settle through R_g C_g in 4 to 7 ns, so they start at their expected low level.
* Between pulses a gate drifts up by gatedroop towards vgb, and t=0 falls at a different point of
* that ramp for each phase. Each phase is preset at its own point, because a common preset leaves
* the phases a few mV apart for the whole run and shows up as a spread of R_on. The shifts correct
* each preset from a first run (see GATE PRESETS).
.ic v(xcore.g0p)={gatepreset + gatedroop/2 + shift0p} v(xcore.g0n)={gatepreset + gatedroop/2 + shift0n}
.ic v(xcore.g90p)={gatepreset + gatedroop/6 + shift90p} v(xcore.g90n)={gatepreset + gatedroop/6 + shift90n}
.ic v(xcore.g180p)={gatepreset - gatedroop/6 + shift180p} v(xcore.g180n)={gatepreset - gatedroop/6 + shift180n}
.ic v(xcore.g270p)={gatepreset - gatedroop/2 + shift270p} v(xcore.g270n)={gatepreset - gatedroop/2 + shift270n}

.control
set num_threads=1
let period = 1/2.432e9
let start = 5*period
let stop = 7*period
let current = 20u
let missing = 1e30
let von = vector(8)*0 + missing
let voff = vector(8)*0 + missing
let width = vector(8)*0 + missing
let enter = vector(8)*0 + missing
let conduct = vector(8)*0 + missing
let gap = vector(8)*0 + missing
let ron = vector(8)*0 + missing
let rdeg = vector(8)*0 + missing
let offset = vector(8)*0 + missing
let drift = vector(8)*0 + missing
let supply = missing
let iddlo = missing
let vth = missing
let vcm = missing
let vgbias = missing
let level = 0
let stale = 0
let phase = 0
let k = 0

* BIAS FROM THE TREE
* The gate nodes are preset from vgb, so the transients wait for the tree's own value.
op
let vgbias = v(vgbb)
let vth = @n.xvth.nsg13_lv_nmos[vth]
alterparam vgb = $&vgbias
reset
foreach s 0p 0n 90p 90n 180p 180n 270p 270n
  alter vg{$s} dc = $&vgbias
end

* GATE PRESETS
* A gate has settled when its mean over a period equals vgb. A first run measures each gate's
* offset in its fourth and seventh periods. Their ratio gives R_g C_g at this corner (4 to 7 ns),
* and the presets are moved by the offsets carried back to t=0. Left alone, the offsets at ss_cold
* were 10 to 25 mV and read as 6% on R_on and a spread between phases.
save v(xcore.g0p) v(xcore.g0n) v(xcore.g90p) v(xcore.g90n)
+ v(xcore.g180p) v(xcore.g180n) v(xcore.g270p) v(xcore.g270n)
tran 1p $&stop 0 2p
let first = 3*period
let firstend = 4*period
let last = stop - period
let k = 0
foreach s 0p 0n 90p 90n 180p 180n 270p 270n
  let before = missing
  let after = missing
  meas tran before avg v(xcore.g{$s}) from=$&first to=$&firstend > /dev/null
  meas tran after avg v(xcore.g{$s}) from=$&last to=$&stop > /dev/null
  let drift[k] = before - vgbias
  let offset[k] = after - vgbias
  let k = k + 1
end
let decay = mean(abs(drift))/mean(abs(offset))
let settle = 4n
if decay gt 1.1
  let settle = (last - first)/ln(decay)
end
let settle = settle + (2n - settle)*(settle lt 2n) + (20n - settle)*(settle gt 20n)
let k = 0
foreach s 0p 0n 90p 90n 180p 180n 270p 270n
  let shift = -offset[k]*exp((stop - period/2)/settle)
  alterparam shift{$s} = $&shift
  let k = k + 1
end
reset
foreach s 0p 0n 90p 90n 180p 180n 270p 270n
  alter vg{$s} dc = $&vgbias
end

* GATE LEVELS
save v(vddlo) i(vsupplylo) v(mixp) v(mixn) v(cm) i(vbiasp) i(vbiasn)
+ v(vg0p) v(vg0n) v(vg90p) v(vg90n) v(vg180p) v(vg180n) v(vg270p) v(vg270n)
+ v(xcore.g0p) v(xcore.g0n) v(xcore.g90p) v(xcore.g90n)
+ v(xcore.g180p) v(xcore.g180n) v(xcore.g270p) v(xcore.g270n)
+ v(xcore.deg0p) v(xcore.deg0n) v(xcore.deg90p) v(xcore.deg90n)
+ v(xcore.deg180p) v(xcore.deg180n) v(xcore.deg270p) v(xcore.deg270n)
tran 1p $&stop 0 2p
meas tran vsupply avg v(vddlo) from=$&start to=$&stop > /dev/null
meas tran isupply avg i(vsupplylo) from=$&start to=$&stop > /dev/null
meas tran vcmavg avg v(cm) from=$&start to=$&stop > /dev/null
let supply = vsupply
let iddlo = isupply
let vcm = vcmavg
let threshold = vcm + vth
let k = 0
foreach s 0p 0n 90p 90n 180p 180n 270p 270n
  let top = missing
  let bottom = missing
  let rise = missing
  let fall = missing
  let high = missing
  let low = missing
  meas tran top max v(xcore.g{$s}) from=$&start to=$&stop > /dev/null
  meas tran bottom min v(xcore.g{$s}) from=$&start to=$&stop > /dev/null
  let mid = (top + bottom)/2
  meas tran rise when v(xcore.g{$s})=$&mid rise=1 from=$&start > /dev/null
  meas tran fall when v(xcore.g{$s})=$&mid fall=1 from=$&rise > /dev/null
  let center = (rise + fall)/2
  meas tran high find v(xcore.g{$s}) at=$&center > /dev/null
  let center = center + period/2
  meas tran low find v(xcore.g{$s}) at=$&center > /dev/null
  let von[k] = high
  let voff[k] = low
  let width[k] = fall - rise
  let rise = missing
  let fall = missing
  meas tran rise when v(xcore.g{$s})=$&threshold rise=1 from=$&start > /dev/null
  meas tran fall when v(xcore.g{$s})=$&threshold fall=1 from=$&rise > /dev/null
  let enter[k] = rise
  let conduct[k] = fall - rise
  let k = k + 1
end

* PHASE GAPS
* Each switch is paired with the next phase's switch on the same RF node (0 to 90, ..., 270 to 0).
* The next phase's entry is folded into the period after this one's, so the pairs need no ordering.
let k = 0
repeat 8
  let next = k + 2 - 8*(k gt 5)
  let lead = enter[next] - enter[k]
  let lead = lead - period*floor(lead/period)
  let gap[k] = lead - conduct[k]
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
* A failed measurement or script line leaves its sentinel, and a failed op leaves the previous
* plot current, which the gate pin check catches. Either way no figure is printed.
let failed = stale + (supply gt 1e29) + (iddlo gt 1e29) + (vth gt 1e29) + (vcm gt 1e29)
let failed = failed + (vecmax(abs(offset)) gt 1e29) + (vecmax(abs(drift)) gt 1e29) + (vgbias gt 1e29)
let failed = failed + (vecmax(enter) gt 1e29) + (vecmax(conduct) gt 1e29) + (vecmin(conduct) le 0)
let failed = failed + (vecmax(abs(gap)) gt 1e29)
let failed = failed + (vecmax(von) gt 1e29) + (vecmax(voff) gt 1e29) + (vecmax(width) gt 1e29)
let failed = failed + (vecmax(ron) gt 1e29) + (vecmax(rdeg) gt 1e29) + (vecmin(ron) le 0)
if failed gt 0
  echo "core: a measurement failed, no figures printed"
  quit 1
end
let ratio = rdeg/ron
let swing = (von - voff)/supply
let ratiomin = vecmin(ratio)
let ronmax = vecmax(ron)
let rdegmin = vecmin(rdeg)
let adiv = vecmin(swing)
let vonmin = vecmin(von)
let voffmax = vecmax(voff)
let pulse = vecmin(width)*1e12
let idd = -iddlo*1e3
let phasegap = vecmin(gap)*1e12

* each phase's width is the mean of its two switches
let phasewidth = vector(4)
let phasewidth[0] = (conduct[0] + conduct[1])/2*1e12
let phasewidth[1] = (conduct[2] + conduct[3])/2*1e12
let phasewidth[2] = (conduct[4] + conduct[5])/2*1e12
let phasewidth[3] = (conduct[6] + conduct[7])/2*1e12
let spread = vecmax(phasewidth) - vecmin(phasewidth)
let width0 = phasewidth[0]
let width90 = phasewidth[1]
let width180 = phasewidth[2]
let width270 = phasewidth[3]
* sample standard deviation over the eight switches
let ronmean = mean(ron)
let ronsigma = sqrt(mean((ron - ronmean)^2)*8/7)/ronmean
echo "rdeg_over_ron = $&ratiomin"
echo "ron_max_ohm = $&ronmax"
echo "rdeg_ohm = $&rdegmin"
echo "a_div = $&adiv"
echo "von_v = $&vonmin"
echo "voff_v = $&voffmax"
echo "pulse_ps = $&pulse"
echo "phase_gap_ps = $&phasegap"
echo "pulse_0_ps = $&width0"
echo "pulse_90_ps = $&width90"
echo "pulse_180_ps = $&width180"
echo "pulse_270_ps = $&width270"
echo "pulse_spread_ps = $&spread"
echo "vth_switch_v = $&vth"
echo "ron_sigma_rel = $&ronsigma"
let k = 0
foreach s 0p 0n 90p 90n 180p 180n 270p 270n
  let value = ron[k]
  echo "ron_{$s}_ohm = $&value"
  let k = k + 1
end
echo "idd_lo_ma = $&idd"
quit 0
.endc

.end
