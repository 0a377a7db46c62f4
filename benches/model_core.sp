megrim-quad switch core and LO path for the behavioural model

* Each gate-bias pin can be moved from vgb by its own offset, and the lo90 input can be made
* late by skew90, for the known imbalances of make iip2-check.
.param tlo={1/2.432e9} edge=25p skew90=0
.param vgb=0.80 drop={0.21*vddlo}
.param offset0p=0 offset0n=0 offset90p=0 offset90n=0 offset180p=0 offset180n=0 offset270p=0 offset270n=0
.param channelstep=20m
.csparam testcurrent=1m

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vddlo vddlo 0 {vddlo}
iref vdd ibias 50u
xbias ibias vbn vcm vgbb ibti ibtq vdd 0 bias_tree
xloadi ibti ibti 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xloadq ibtq ibtq 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
ecm cm 0 vcm 0 1

* LO PATH
vlo0 src0 0 pulse(0 {vddlo} 0 {edge} {edge} {tlo/4 - edge} {tlo})
vlo90 src90 0 pulse(0 {vddlo} {tlo/4 + skew90} {edge} {edge} {tlo/4 - edge} {tlo})
vlo180 src180 0 pulse(0 {vddlo} {tlo/2} {edge} {edge} {tlo/4 - edge} {tlo})
vlo270 src270 0 pulse(0 {vddlo} {3*tlo/4} {edge} {edge} {tlo/4 - edge} {tlo})
rlo0 src0 lo0 100
rlo90 src90 lo90 100
rlo180 src180 lo180 100
rlo270 src270 lo270 100
xlod0 lo0 lob0 vddlo 0 lo_driver
xlod90 lo90 lob90 vddlo 0 lo_driver
xlod180 lo180 lob180 vddlo 0 lo_driver
xlod270 lo270 lob270 vddlo 0 lo_driver

* SWITCH CORE
xcore mixp mixn ifip ifin ifqp ifqn lob0 lob90 lob180 lob270
+ vg0p vg0n vg90p vg90n vg180p vg180n vg270p vg270n vddlo 0 switch_core
vg0p vg0p 0 {vgb + offset0p}
vg0n vg0n 0 {vgb + offset0n}
vg90p vg90p 0 {vgb + offset90p}
vg90n vg90n 0 {vgb + offset90n}
vg180p vg180p 0 {vgb + offset180p}
vg180n vg180n 0 {vgb + offset180n}
vg270p vg270p 0 {vgb + offset270p}
vg270n vg270n 0 {vgb + offset270n}

* TIA VIRTUAL GROUNDS
vifip ifip cm 0
vifin ifin cm 0
vifqp ifqp cm 0
vifqn ifqn cm 0

* RF SIDE
* A weak DC path and the test currents; vcore drives mixp against the 100 kohm path in the AC run.
rbiasp biasp cm 100k
rbiasn mixn cm 100k
vcore mixp biasp dc 0 ac 0
itestp 0 mixp 0
itestn 0 mixn 0

* SWITCH THRESHOLD
* A nominal unit (mm_ok=0) at the on-state bias with source and drain at vcm, as in the core bench.
xvth cm vthg cm 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1 mm_ok=0
vthg vthg 0 {vgb + 0.75*0.9*vddlo}

* Two more nominal units on the same gate, with source and drain channelstep above and below vcm,
* give the conductance's slope against the channel's own level (body effect included).
xchup chup vthg chup 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1 mm_ok=0
vchup chup cm {channelstep}
xchdown chdown vthg chdown 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1 mm_ok=0
vchdown cm chdown {channelstep}

* Each gate starts at its pin less its drop from mean to mid-low, so that R_g C_g (4 to 7 ns)
* needs no settling run.
.ic v(xcore.g0p)={vgb + offset0p - drop} v(xcore.g0n)={vgb + offset0n - drop}
.ic v(xcore.g90p)={vgb + offset90p - drop} v(xcore.g90n)={vgb + offset90n - drop}
.ic v(xcore.g180p)={vgb + offset180p - drop} v(xcore.g180n)={vgb + offset180n - drop}
.ic v(xcore.g270p)={vgb + offset270p - drop} v(xcore.g270n)={vgb + offset270n - drop}

.control
set num_threads=1
let period = 1/2.432e9
let start = 4*period
let stop = 6*period
let missing = 1e30
let von = vector(8)*0 + missing
let voff = vector(8)*0 + missing
let enter = vector(8)*0 + missing
let conduct = vector(8)*0 + missing
let ron = vector(8)*0 + missing
let rbranch = vector(8)*0 + missing
let even = vector(8)*0 + missing
let vgbias = missing
let vcmop = missing
let vth = missing
let threshold = missing
let upp = 0
let upn = 0
let degp = 0
let degn = 0
let current = 0
let level = 0
let phase = 0
let k = 0

* BIAS
op
let vgbias = v(vgbb)
let vcmop = v(vcm)
let vth = @n.xvth.nsg13_lv_nmos[vth]
alterparam vgb = $&vgbias
reset

* GATE WINDOWS
* A switch conducts while its gate is above the IF node by the threshold of a nominal unit.
save v(xcore.g0p) v(xcore.g0n) v(xcore.g90p) v(xcore.g90n)
+ v(xcore.g180p) v(xcore.g180n) v(xcore.g270p) v(xcore.g270n)
tran 1p $&stop 0 2p
let threshold = vcmop + vth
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
  let rise = missing
  let fall = missing
  meas tran rise when v(xcore.g{$s})=$&threshold rise=1 from=$&start > /dev/null
  meas tran fall when v(xcore.g{$s})=$&threshold fall=1 from=$&rise > /dev/null
  let enter[k] = rise - start
  let conduct[k] = fall - rise
  let k = k + 1
end
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata model_gates.txt v(xcore.g0p) v(xcore.g0n) v(xcore.g90p) v(xcore.g90n)
+ v(xcore.g180p) v(xcore.g180n) v(xcore.g270p) v(xcore.g270n)

* CHANNEL CONDUCTANCE AGAINST GATE LEVEL
* The nominal unit, source and drain at vcm, gives the shape of a switch's conductance over its
* gate swing; the model scales it to each switch's own R_on at its on level.
save @n.xvth.nsg13_lv_nmos[gds] @n.xchup.nsg13_lv_nmos[gds] @n.xchdown.nsg13_lv_nmos[gds]
+ v(chup) v(chdown)
dc vthg 0.9 2.0 0.02
let channel = @n.xvth.nsg13_lv_nmos[gds]
let slope = (@n.xchup.nsg13_lv_nmos[gds] - @n.xchdown.nsg13_lv_nmos[gds])/(v(chup) - v(chdown))
wrdata model_channel.txt channel slope

* BRANCH RESISTANCE AND ITS EVEN-ORDER TERM
* Each phase in turn is held on at its own gate levels, and the test current goes into mixp and
* mixn in both directions. The branch drop is R I + c I^2, so c is the mean of the two drops over
* I^2. That term is about 1% of the drop, so the DC solutions are held much tighter than the
* transient needs.
option reltol=1e-6 vntol=1e-9 abstol=1e-13
save v(mixp) v(mixn) v(cm) v(xcore.deg0p) v(xcore.deg0n) v(xcore.deg90p) v(xcore.deg90n)
+ v(xcore.deg180p) v(xcore.deg180n) v(xcore.deg270p) v(xcore.deg270n) i(vcore)
let phase = 0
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
  let k = 2*phase
  let current = testcurrent
  alter itestp dc = $&current
  alter itestn dc = $&current
  op
  let upp = v(mixp) - v(cm)
  let upn = v(mixn) - v(cm)
  let degp = v(xcore.deg{$ph}p) - v(cm)
  let degn = v(xcore.deg{$ph}n) - v(cm)
  let current = -testcurrent
  alter itestp dc = $&current
  alter itestn dc = $&current
  op
  let downp = v(mixp) - v(cm)
  let downn = v(mixn) - v(cm)
  let degp = degp - (v(xcore.deg{$ph}p) - v(cm))
  let degn = degn - (v(xcore.deg{$ph}n) - v(cm))
  let branchp = testcurrent - upp/100k
  let branchn = testcurrent - upn/100k
  let rbranch[k] = (upp - downp)/(2*branchp)
  let rbranch[k+1] = (upn - downn)/(2*branchn)
  let even[k] = (upp + downp)/(2*branchp^2)
  let even[k+1] = (upn + downn)/(2*branchn^2)
  let ron[k] = degp/(2*branchp)
  let ron[k+1] = degn/(2*branchn)
  let phase = phase + 1
end
alter itestp dc = 0
alter itestn dc = 0

* RESULTS
let failed = (vecmax(von) gt 1e29) + (vecmax(voff) gt 1e29) + (vecmax(enter) gt 1e29)
let failed = failed + (vecmax(conduct) gt 1e29) + (vecmin(conduct) le 0) + (vth gt 1e29)
let failed = failed + (vecmax(abs(rbranch)) gt 1e29) + (vecmin(ron) le 0) + (vecmax(abs(even)) gt 1e29)
if failed gt 0
  echo "model_core: a measurement failed"
  quit 1
end
echo "period_s = $&period" > model_core.txt
let k = 0
foreach s 0p 0n 90p 90n 180p 180n 270p 270n
  let value = enter[k]
  echo "enter_$s = $&value" >> model_core.txt
  let value = conduct[k]
  echo "conduct_$s = $&value" >> model_core.txt
  let value = rbranch[k]
  echo "rbranch_$s = $&value" >> model_core.txt
  let value = ron[k]
  echo "ron_$s = $&value" >> model_core.txt
  let value = even[k]
  echo "even_$s = $&value" >> model_core.txt
  let value = von[k]
  echo "von_$s = $&value" >> model_core.txt
  let k = k + 1
end
let offmean = mean(voff)
echo "voff_v = $&offmean" >> model_core.txt
echo "threshold_v = $&threshold" >> model_core.txt
echo "start_s = $&start" >> model_core.txt

* CORE CAPACITANCE
* Every switch off at its low level and AC into mixp: C_x and the four deg nodes behind their
* R_deg. vcore drives mixp against the 100 kohm path, so the admittance is the current over the
* voltage that reaches mixp.
foreach s 0p 0n 90p 90n 180p 180n 270p 270n
  alter vg{$s} dc = $&offmean
end
alter vcore ac = 1
ac lin 1 2.432e9 2.432e9
let ycore = -i(vcore)/v(mixp)
let ycorer = real(ycore)
let ycorei = imag(ycore)
echo "ycore_re = $&ycorer" >> model_core.txt
echo "ycore_im = $&ycorei" >> model_core.txt
quit 0
.endc

.end
