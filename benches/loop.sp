TIA loop gain in place, four frozen LO phases, differential and common-mode loops broken at the outputs
.include $ROOT/circuit/mixer_top.spice

.param vgbias=0.80 vcmset=0.65 ibiasset=0.6
.param tlo={1/2.432e9} edge=25p
.param gatepreset={vgbias - 0.26*vddlo}

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vddlo vddlo 0 {vddlo}
iref vdd ibias 50u

* RF PORT AT REST, 50 OHM PER SIDE WITH DC BLOCK
rsp sp bp 50
rsn sn bn 50
vsp sp 0 0
vsn sn 0 0
cbp bp rfp 100p
cbn bn rfn 100p

* LO PHASES THROUGH 100 OHM
* Every source is at 0 V at DC, so in the frozen runs each gate follows its pin alone.
vlo0 l0 0 pulse(0 {vddlo} 0 {edge} {edge} {tlo/4 - edge} {tlo})
vlo90 l90 0 pulse(0 {vddlo} {tlo/4} {edge} {edge} {tlo/4 - edge} {tlo})
vlo180 l180 0 pulse(0 {vddlo} {tlo/2} {edge} {edge} {tlo/4 - edge} {tlo})
vlo270 l270 0 pulse(0 {vddlo} {3*tlo/4} {edge} {edge} {tlo/4 - edge} {tlo})
rlo0 l0 lo0 100
rlo90 l90 lo90 100
rlo180 l180 lo180 100
rlo270 l270 lo270 100

* GATE PINS
vg0p vg0p 0 {vgbias}
vg0n vg0n 0 {vgbias}
vg90p vg90p 0 {vgbias}
vg90n vg90n 0 {vgbias}
vg180p vg180p 0 {vgbias}
vg180n vg180n 0 {vgbias}
vg270p vg270p 0 {vgbias}
vg270n vg270n 0 {vgbias}

* DEVICE UNDER TEST
xdut rfp rfn lo0 lo90 lo180 lo270 ibias vcm vgb
+ vg0p vg0n vg90p vg90n vg180p vg180n vg270p vg270n
+ outip outin outqp outqn vdd vddlo 0 mixer_top
cloip outip 0 2p
cloin outin 0 2p
cloqp outqp 0 2p
cloqn outqn 0 2p

* LOOP BREAK
* Tian probes between each amplifier output (inside the cell) and its pin. The cell's output
* resistors are opened by alter below, and a copy of each stands in series with its probe on the
* amplifier side, so that the pole it makes with the pin's capacitance stays inside both loops.
* The copies must match the cell's Rop and Ron, which the control section checks.
xrbip xdut.xtiai.aop bip 0 rppd w=40e-6 l=0.5e-6 b=0
xrbin xdut.xtiai.aon bin 0 rppd w=40e-6 l=0.5e-6 b=0
xrbqp xdut.xtiaq.aop bqp 0 rppd w=40e-6 l=0.5e-6 b=0
xrbqn xdut.xtiaq.aon bqn 0 rppd w=40e-6 l=0.5e-6 b=0
vzip outip bip dc 0 ac 0
vzin outin bin dc 0 ac 0
vzqp outqp bqp dc 0 ac 0
vzqn outqn bqn dc 0 ac 0
izip 0 outip dc 0 ac 0
izin 0 outin dc 0 ac 0
izqp 0 outqp dc 0 ac 0
izqn 0 outqn dc 0 ac 0

* Each AC run makes its own operating point, and without a start at the reference diode, the
* TIA outputs and the probe nodes, plus 1 Tohm from every node to ground, most of them fell back to
* gmin or source stepping, which took most of the bench's time. The shunt adds under 1 pA at any node.
.nodeset v(ibias)={ibiasset} v(vcm)={vcmset}
.nodeset v(outip)={vcmset} v(outin)={vcmset} v(outqp)={vcmset} v(outqn)={vcmset}
.nodeset v(bip)={vcmset} v(bin)={vcmset} v(bqp)={vcmset} v(bqn)={vcmset}
.option rshunt=1e12

* The gate nodes settle through R_g C_g in about 4 ns, so they start near their low level.
.ic v(xdut.xcore.g0p)={gatepreset} v(xdut.xcore.g0n)={gatepreset}
.ic v(xdut.xcore.g90p)={gatepreset} v(xdut.xcore.g90n)={gatepreset}
.ic v(xdut.xcore.g180p)={gatepreset} v(xdut.xcore.g180n)={gatepreset}
.ic v(xdut.xcore.g270p)={gatepreset} v(xdut.xcore.g270n)={gatepreset}

.control
let period = 1/2.432e9
let start = 5*period
let stop = 7*period
let missing = 1e30
let von = vector(8)*0 + missing
let voff = vector(8)*0 + missing
let pm = vector(16)*0 + missing
let ugf = vector(16)*0 + missing
let lfgain = vector(16)*0 + missing
let failed = 0
let level = 0
let k = 0
let case = 0
let onphase = 0

* BIAS FROM THE TREE
op
let vgbop = v(vgb)
let vcmop = v(vcm)
let ibiasop = v(ibias)
alterparam vgbias = $&vgbop
alterparam vcmset = $&vcmop
alterparam ibiasset = $&ibiasop
reset

* GATE LEVELS
* A short switching run of the whole circuit, read at mid-pulse as the core bench does
save v(xdut.xcore.g0p) v(xdut.xcore.g0n) v(xdut.xcore.g90p) v(xdut.xcore.g90n)
+ v(xdut.xcore.g180p) v(xdut.xcore.g180n) v(xdut.xcore.g270p) v(xdut.xcore.g270n)
tran 1p $&stop 0 2p
foreach s 0p 0n 90p 90n 180p 180n 270p 270n
  let top = missing
  let bottom = missing
  let rise = missing
  let fall = missing
  let high = missing
  let low = missing
  meas tran top max v(xdut.xcore.g{$s}) from=$&start to=$&stop > /dev/null
  meas tran bottom min v(xdut.xcore.g{$s}) from=$&start to=$&stop > /dev/null
  let mid = (top + bottom)/2
  meas tran rise when v(xdut.xcore.g{$s})=$&mid rise=1 from=$&start > /dev/null
  meas tran fall when v(xdut.xcore.g{$s})=$&mid fall=1 from=$&rise > /dev/null
  let center = (rise + fall)/2
  meas tran high find v(xdut.xcore.g{$s}) at=$&center > /dev/null
  let center = center + period/2
  meas tran low find v(xdut.xcore.g{$s}) at=$&center > /dev/null
  let von[k] = high
  let voff[k] = low
  let k = k + 1
end
let failed = failed + (vecmax(von) gt 1e29) + (vecmax(voff) gt 1e29)

* OPEN THE OUTPUT RESISTORS
* Each copy in the bench must have the length and width of the resistor that it replaces.
foreach tia i q
  foreach side p n
    let copy_l = @n.xrb{$tia}{$side}.nr1[l]
    let copy_w = @n.xrb{$tia}{$side}.nr1[w]
    let cell_l = @n.xdut.xtia{$tia}.xro{$side}.nr1[l]
    let cell_w = @n.xdut.xtia{$tia}.xro{$side}.nr1[w]
    let failed = failed + (abs(copy_l - cell_l) gt 1e-12) + (abs(copy_w - cell_w) gt 1e-12)
  end
end
alter @n.xdut.xtiai.xrop.nr1[l]=1
alter @n.xdut.xtiai.xron.nr1[l]=1
alter @n.xdut.xtiaq.xrop.nr1[l]=1
alter @n.xdut.xtiaq.xron.nr1[l]=1

* FROZEN PHASES
* Each phase is held on at its measured levels, the others off. Both TIAs are read in every
* phase, since one of them sees its switches on and the other sees them all off.
save v(outip) v(outqp) v(bip) v(bqp) i(vzip) i(vzqp)
foreach ph 0 90 180 270
  let k = 0
  foreach s 0p 0n 90p 90n 180p 180n 270p 270n
    let level = voff[k]
    if floor(k/2) = onphase
      let level = von[k]
    end
    alter vg{$s} dc = $&level
    let k = k + 1
  end

  foreach tia i q
    foreach sign -1 1
      * voltage injection
      set before = $curplot
      alter vz{$tia}p acmag=1
      alter vz{$tia}n acmag=$sign
      ac dec 20 1k 10g
      alter vz{$tia}p acmag=0
      alter vz{$tia}n acmag=0
      strcmp same $before $curplot
      if $same = 0
        let failed = failed + 1
      end
      let tv = -v(b{$tia}p)/v(out{$tia}p)
      set vplot = $curplot

      * current injection
      set before = $curplot
      alter iz{$tia}p acmag=1
      alter iz{$tia}n acmag=$sign
      ac dec 20 1k 10g
      alter iz{$tia}p acmag=0
      alter iz{$tia}n acmag=0
      strcmp same $before $curplot
      if $same = 0
        let failed = failed + 1
      end
      let ia = i(vz{$tia}p)
      let ti = ia/(1 - ia)
      let tvv = {$vplot}.tv
      let t = (ti*tvv - 1)/(ti + tvv + 2)
      let tdb = db(t)
      let tph = 180/pi*cph(t)
      let crossing_hz = missing
      let crossing_deg = missing
      let lf_gain_db = missing
      meas ac crossing_hz when tdb=0 fall=last > /dev/null
      meas ac crossing_deg find tph at=crossing_hz > /dev/null
      meas ac lf_gain_db find tdb at=1k > /dev/null
      let pm[case] = 180 + crossing_deg
      let ugf[case] = crossing_hz/1e6
      let lfgain[case] = lf_gain_db
      let failed = failed + (crossing_hz gt 1e29) + (crossing_deg gt 1e29) + (lf_gain_db gt 1e29)
      let case = case + 1
    end
  end
  let onphase = onphase + 1
end

* WORST OVER PHASES, I AND Q
* Cases run phase by phase, then I before Q, then the differential loop before the common-mode
* loop. A TIA is on in a case when its own switches conduct (I in 0 and 180, Q in 90 and 270).
setplot const
if failed gt 0
  echo "loop: a measurement failed, no figures printed"
  quit 1
end
let worst = vector(2)*0 + missing
let worstcase = vector(2)*0
let onworst = vector(2)*0 + missing
let offworst = vector(2)*0 + missing
let k = 0
while k lt 16
  let mode = k - 2*floor(k/2)
  let idle = (floor(k/4) + floor(k/2)) - 2*floor((floor(k/4) + floor(k/2))/2)
  if pm[k] lt worst[mode]
    let worst[mode] = pm[k]
    let worstcase[mode] = k
  end
  if idle = 0
    if pm[k] lt onworst[mode]
      let onworst[mode] = pm[k]
    end
  else
    if pm[k] lt offworst[mode]
      let offworst[mode] = pm[k]
    end
  end
  let k = k + 1
end
let dmpm = worst[0]
let dmugf = ugf[worstcase[0]]
let dmgain = lfgain[worstcase[0]]
let dmon = onworst[0]
let dmoff = offworst[0]
let cmpm = worst[1]
let cmugf = ugf[worstcase[1]]
let cmgain = lfgain[worstcase[1]]
let cmon = onworst[1]
let cmoff = offworst[1]
let gateon = vecmin(von)
let gateoff = vecmax(voff)
echo "dm_pm_deg = $&dmpm"
echo "dm_ugf_mhz = $&dmugf"
echo "dm_gain_db = $&dmgain"
echo "dm_pm_on_deg = $&dmon"
echo "dm_pm_off_deg = $&dmoff"
echo "cm_pm_deg = $&cmpm"
echo "cm_ugf_mhz = $&cmugf"
echo "cm_gain_db = $&cmgain"
echo "cm_pm_on_deg = $&cmon"
echo "cm_pm_off_deg = $&cmoff"
echo "gate_on_v = $&gateon"
echo "gate_off_v = $&gateoff"
quit 0
.endc
.end
