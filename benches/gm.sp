megrim-quad gm_cccg block bench

* SUPPLY
vdd vdd 0 {vdd}

* REPLICA STAND-IN FOR VBN
* Three of the 42 fingers of one side at 50 uA, with 14 R_S under the source.
ibias 0 vbn 50u
xreplica vbn vbn replica_source 0 sg13_lv_nmos w=6u l=0.13u ng=3 m=1
xreplica_rs replica_source 0 0 rppd w=1e-6 l=16e-6 m=1 b=0

* RF SOURCE
vrfp rf_sourcep 0 dc 0 ac 0.5
vrfn rf_sourcen 0 dc 0 ac 0.5 180
rrfp rf_sourcep rf_sensep 50
rrfn rf_sourcen rf_sensen 50
vsensep rf_sensep rf_blockp 0
vsensen rf_sensen rf_blockn 0
cblockp rf_blockp rfp 100n
cblockn rf_blockn rfn 100n

* DEVICE UNDER TEST
xgm rfp rfn mixp mixn vbn vdd 0 gm_cccg

* SWITCH CORE STAND-IN
* About R_deg plus R_on per side into the TIA virtual ground.
xloadp mixp tiap 0 rppd w=2e-6 l=2.82e-6 m=1 b=0
xloadn mixn tian 0 rppd w=2e-6 l=2.82e-6 m=1 b=0
vtiap tiap 0 0.65
vtian tian 0 0.65

* SECOND COPY INTO THE SWITCHED CORE, FOR K
* A 2.44 GHz tone against the 2.432 GHz LO, IF nodes held at vcm; 125 ns is coherent at 8 MHz.
.param tlo={1/2.432e9} edge=25p
vddlo vddlo 0 {vddlo}
iref vdd ibiask 50u
xbiask ibiask vbnk vcmk vgbk ibtki ibtkq vdd 0 bias_tree
xloadki ibtki ibtki 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xloadkq ibtkq ibtkq 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
vkp ksp 0 sin(0 4.472m 2.44g)
vkn ksn 0 sin(0 -4.472m 2.44g)
rkp ksp kbp 50
rkn ksn kbn 50
ckp kbp rfkp 100p
ckn kbn rfkn 100p
xgmk rfkp rfkn mixkp mixkn vbnk vdd 0 gm_cccg
vlo0 kl0 0 pulse(0 {vddlo} 0 {edge} {edge} {tlo/4-edge} {tlo})
vlo90 kl90 0 pulse(0 {vddlo} {tlo/4} {edge} {edge} {tlo/4-edge} {tlo})
vlo180 kl180 0 pulse(0 {vddlo} {tlo/2} {edge} {edge} {tlo/4-edge} {tlo})
vlo270 kl270 0 pulse(0 {vddlo} {3*tlo/4} {edge} {edge} {tlo/4-edge} {tlo})
rlo0 kl0 klo0 100
rlo90 kl90 klo90 100
rlo180 kl180 klo180 100
rlo270 kl270 klo270 100
xlod0 klo0 klob0 vddlo 0 lo_driver
xlod90 klo90 klob90 vddlo 0 lo_driver
xlod180 klo180 klob180 vddlo 0 lo_driver
xlod270 klo270 klob270 vddlo 0 lo_driver
xcorek mixkp mixkn kifip kifin kifqp kifqn klob0 klob90 klob180 klob270
+ vgbk vgbk vgbk vgbk vgbk vgbk vgbk vgbk vddlo 0 switch_core
ekhold khold 0 vcmk 0 1
vkifip kifip khold 0
vkifin kifin khold 0
vkifqp kifqp khold 0
vkifqn kifqn khold 0

.control
save v(rfp) v(rfn) v(xgm.gp) v(xgm.dp) i(vsensep) i(vtiap)

* OPERATING POINT
op
let ids = @n.xgm.xm1.nsg13_lv_nmos[ids]
let id_ma = ids * 1e3
let vds_v = v(xgm.dp) - v(rfp)
let vdsat_margin_v = vds_v - @n.xgm.xm1.nsg13_lv_nmos[vdss]
let gm_over_id = @n.xgm.xm1.nsg13_lv_nmos[gm] / ids
print id_ma vds_v vdsat_margin_v gm_over_id

* SMALL SIGNAL
ac lin 3 2.40G 2.48G
let gm_per_side = 1e3 * abs(i(vtiap)) / abs(v(rfp))
let gate_ratio = abs(v(xgm.gp) - v(rfp)) / (2 * abs(v(rfp)))
let rin_side = 1 / real(i(vsensep) / v(rfp))
let s11_diff = db(2 * (v(rfp) - v(rfn)) - 1)
meas ac gm_ms find gm_per_side at=2.44e9
meas ac a find gate_ratio at=2.44e9
meas ac rin_ohm find rin_side at=2.44e9
meas ac s11_db max s11_diff

* drain transconductance per side for k, 2 A gm
let gm_drain = 2 * a * @n.xgm.xm1.nsg13_lv_nmos[gm]
echo "$&gm_drain" > gm_drain.txt

* SWITCHING RUN
save v(rfkp) v(rfkn) i(vkifip) i(vkifin)
tran 4p 140n 14n 4p
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata gm_k.txt v(rfkp) v(rfkn) i(vkifip) i(vkifin)
.endc

.end
