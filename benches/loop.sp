TIA loop gain in place, I and Q, differential and common-mode loops broken at the outputs

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias dc 50u
xbias ibias vbn vcm vgb ibti ibtq vdd 0 bias_tree

* TIAS
xtiai ifip ifin outip outin vcm ibti vdd 0 tia
xtiaq ifqp ifqn outqp outqn vcm ibtq vdd 0 tia

* SWITCH CORE STAND-IN
* C_c across each input pair, R_mix with an AC coupling cap on every input
xcci ifip ifin cap_cmim w=44.7e-6 l=44.7e-6 m=1
xrmip ifip mip 0 rppd w=1e-6 l=4.1e-6 b=0 m=1
xcmip mip 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
xrmin ifin min 0 rppd w=1e-6 l=4.1e-6 b=0 m=1
xcmin min 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
xccq ifqp ifqn cap_cmim w=44.7e-6 l=44.7e-6 m=1
xrmqp ifqp mqp 0 rppd w=1e-6 l=4.1e-6 b=0 m=1
xcmqp mqp 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
xrmqn ifqn mqn 0 rppd w=1e-6 l=4.1e-6 b=0 m=1
xcmqn mqn 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1

* LOADS
cloip outip 0 2p
cloin outin 0 2p
cloqp outqp 0 2p
cloqn outqn 0 2p

* LOOP BREAK
* Tian probes between each amplifier output (inside the cell) and its pin. The cell's 40 ohm
* isolation resistors are opened by alter below, so the probe carries the whole output current.
vzip outip xtiai.aop dc 0 ac 0
vzin outin xtiai.aon dc 0 ac 0
vzqp outqp xtiaq.aop dc 0 ac 0
vzqn outqn xtiaq.aon dc 0 ac 0
izip 0 outip dc 0 ac 0
izin 0 outin dc 0 ac 0
izqp 0 outqp dc 0 ac 0
izqn 0 outqn dc 0 ac 0

.control
save v(outip) v(xtiai.aop) i(vzip) v(outqp) v(xtiaq.aop) i(vzqp)
alter @n.xtiai.xrop.nr1[l]=1
alter @n.xtiai.xron.nr1[l]=1
alter @n.xtiaq.xrop.nr1[l]=1
alter @n.xtiaq.xron.nr1[l]=1

foreach tia i q
  foreach sign -1 1
    if $sign < 0
      set mode = dm
    else
      set mode = cm
    end

    * voltage injection
    alter vz{$tia}p acmag=1
    alter vz{$tia}n acmag=$sign
    ac dec 40 1k 10g
    let tv = -v(xtia{$tia}.aop)/v(out{$tia}p)
    set vplot = $curplot
    alter vz{$tia}p acmag=0
    alter vz{$tia}n acmag=0

    * current injection
    alter iz{$tia}p acmag=1
    alter iz{$tia}n acmag=$sign
    ac dec 40 1k 10g
    alter iz{$tia}p acmag=0
    alter iz{$tia}n acmag=0
    let ia = i(vz{$tia}p)
    let ti = ia/(1 - ia)
    let tvv = {$vplot}.tv
    let t = (ti*tvv - 1)/(ti + tvv + 2)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    meas ac crossing_hz when tdb=0 fall=last
    meas ac crossing_deg find tph at=crossing_hz
    meas ac lf_gain_db find tdb at=1k
    let pm = 180 + crossing_deg
    let ugf_mhz = crossing_hz/1e6
    set pm_{$mode}_{$tia} = $&pm
    set ugf_{$mode}_{$tia} = $&ugf_mhz
    set gain_{$mode}_{$tia} = $&lf_gain_db
  end
end

* WORST OF I AND Q
set q_dm = 0
if $pm_dm_q < $pm_dm_i
  set q_dm = 1
end
set q_cm = 0
if $pm_cm_q < $pm_cm_i
  set q_cm = 1
end
if $q_dm > 0
  echo "dm_pm_deg = $pm_dm_q"
  echo "dm_ugf_mhz = $ugf_dm_q"
  echo "dm_gain_db = $gain_dm_q"
else
  echo "dm_pm_deg = $pm_dm_i"
  echo "dm_ugf_mhz = $ugf_dm_i"
  echo "dm_gain_db = $gain_dm_i"
end
if $q_cm > 0
  echo "cm_pm_deg = $pm_cm_q"
  echo "cm_ugf_mhz = $ugf_cm_q"
  echo "cm_gain_db = $gain_cm_q"
else
  echo "cm_pm_deg = $pm_cm_i"
  echo "cm_ugf_mhz = $ugf_cm_i"
  echo "cm_gain_db = $gain_cm_i"
end
.endc
.end
