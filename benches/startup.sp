TIA and bias start-up, ibias applied well after vdd

* The first run starts from all nodes at 0 V with vdd ramping. The second starts with vdd
* already up and the first-stage outputs at vdd, the state that load leakage leaves while
* ibias is off. Only the second can latch a TIA without its start-up path.
.param preset=0

* SUPPLY AND BIAS
vdd vdd 0 pwl(0 {preset*vdd} 200n {vdd})
ibias vdd ibias pwl(0 0 600n 0 650n 50u)
xbias ibias vbn vcm vgb ibti ibtq vdd 0 bias_tree

* TIAS
xtiai ifip ifin outip outin vcm ibti vdd 0 tia
xtiaq ifqp ifqn outqp outqn vcm ibtq vdd 0 tia
.ic v(xtiai.d1p)={preset*vdd} v(xtiai.d1n)={preset*vdd} v(xtiai.mp)={preset*vdd} v(xtiai.mn)={preset*vdd}
.ic v(xtiaq.d1p)={preset*vdd} v(xtiaq.d1n)={preset*vdd} v(xtiaq.mp)={preset*vdd} v(xtiaq.mn)={preset*vdd}

* SWITCH CORE STAND-IN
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

.control
save v(outip) v(outin) v(outqp) v(outqn) v(vcm)
let cm_err_mv = 0
let dm_mv = 0

foreach state 0 1
  alterparam preset=$state
  reset
  tran 1n 2.5u uic

  * SETTLED LEVELS
  let cmi = (v(outip) + v(outin))/2
  let cmq = (v(outqp) + v(outqn))/2
  let dmi = v(outip) - v(outin)
  let dmq = v(outqp) - v(outqn)
  meas tran vcm_end avg v(vcm) from=2.4u to=2.5u
  meas tran cmi_end avg cmi from=2.4u to=2.5u
  meas tran cmq_end avg cmq from=2.4u to=2.5u
  meas tran dmi_end avg dmi from=2.4u to=2.5u
  meas tran dmq_end avg dmq from=2.4u to=2.5u
  let err_i = 1000*abs(cmi_end - vcm_end)
  let err_q = 1000*abs(cmq_end - vcm_end)
  let dm_i = 1000*abs(dmi_end)
  let dm_q = 1000*abs(dmq_end)
  let run_err = err_i
  if err_q > err_i
    let run_err = err_q
  end
  echo "cm_err_mv_preset$state = $&run_err"

  * WORST SO FAR
  if err_i > const.cm_err_mv
    let const.cm_err_mv = err_i
  end
  if err_q > const.cm_err_mv
    let const.cm_err_mv = err_q
  end
  if dm_i > const.dm_mv
    let const.dm_mv = dm_i
  end
  if dm_q > const.dm_mv
    let const.dm_mv = dm_q
  end
end

echo "cm_err_mv = $&const.cm_err_mv"
echo "dm_mv = $&const.dm_mv"
.endc
.end
