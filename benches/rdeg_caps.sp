megrim-quad device capacitance at the core's RF side, for the mixer resistance of the R_deg sweep

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vddlo vddlo 0 {vddlo}
iref vdd ibias 50u
xbias ibias vbn vcm vgb ibti ibtq vdd 0 bias_tree
xloadi ibti ibti 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xloadq ibtq ibtq 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* TRANSCONDUCTANCE STAGE, RF PINS GROUNDED THROUGH THE SOURCE
rsp rfp 0 50
rsn rfn 0 50
xgm rfp rfn mixp mixn vbn vdd 0 gm_cccg

* LO IDLE, EVERY SWITCH OFF AT ITS BIAS
xlod0 0 lob0 vddlo 0 lo_driver
xlod90 0 lob90 vddlo 0 lo_driver
xlod180 0 lob180 vddlo 0 lo_driver
xlod270 0 lob270 vddlo 0 lo_driver
xcore mixp mixn ifip ifin ifqp ifqn lob0 lob90 lob180 lob270
+ vgb vgb vgb vgb vgb vgb vgb vgb vddlo 0 switch_core

* IF NODES AT VCM
ehold hold 0 vcm 0 1
vifip ifip hold 0
vifin ifin hold 0
vifqp ifqp hold 0
vifqn ifqn hold 0

.control
op

* Drain of the common-gate device: junction, overlap and intrinsic drain capacitance.
let cp1 = @n.xgm.xm1.nsg13_lv_nmos[cjd] + @n.xgm.xm1.nsg13_lv_nmos[cgdol] + @n.xgm.xm1.nsg13_lv_nmos[cdd]
let cp2 = 0
foreach unit 1 2 3 4 5 6 7
  let cp2 = cp2 + @n.xcore.xms0p{$unit}.nsg13_lv_nmos[cjd] + @n.xcore.xms0p{$unit}.nsg13_lv_nmos[cgdol]
  let cp2 = cp2 + @n.xcore.xms0p{$unit}.nsg13_lv_nmos[cdd]
end
let cp1_dev_ff = cp1*1e15
let cp2_dev_ff = cp2*1e15
let rl = (v(vdd) - v(xgm.dp))/@n.xgm.xm1.nsg13_lv_nmos[ids]
echo "cp1_dev_ff = $&cp1_dev_ff"
echo "cp2_dev_ff = $&cp2_dev_ff"
echo "rl_ohm = $&rl"
.endc
.end
