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

* drain transconductance per side, 2 A gm
let gm_drain_ms = 2 * a * @n.xgm.xm1.nsg13_lv_nmos[gm] * 1e3
print gm_drain_ms
.endc

.end
