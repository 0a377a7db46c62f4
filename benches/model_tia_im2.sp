megrim-quad TIA second-order product for the behavioural model

* Current tones at 40 and 48 MHz go into the TIA inputs, each tone split into a differential and
* a common-mode part, with the TIA, its 2 pF loads and the core held off as in the IF load deck.
* Each case drives one part at each tone, so that its 8 MHz product is one coefficient of the fit.
.param voff=0.6
.csparam amplitude=20u tmax=400p tstop=252n tsave=120n allcases=1

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vddlo vddlo 0 {vddlo}
iref vdd ibias 50u
xbias ibias vbn vcm vgb ibti ibtq vdd 0 bias_tree
xloadq ibtq ibtq 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* TIA WITH ITS LOADS
xtia inp inn outp outn vcm ibti vdd 0 tia
cp outp 0 2p
cn outn 0 2p

* CORE IF SIDE, EVERY SWITCH OFF
voff voff 0 {voff}
xcore mixp mixn inp inn qp qn vddlo vddlo vddlo vddlo voff voff voff voff voff voff voff voff vddlo 0 switch_core
rmp mixp vcm 1meg
rmn mixn vcm 1meg
rqp qp vcm 1meg
rqn qn vcm 1meg

* TONES
* Unit sines at each tone, turned into currents by the four transconductances, which the
* control block sets per case (A per volt). The sines start at zero, so the operating point
* carries no tone current.
vlow low 0 dc 0 sin(0 1 40e6)
vhigh high 0 dc 0 sin(0 1 48e6)
gplow 0 inp low 0 0
gnlow 0 inn low 0 0
gphigh 0 inp high 0 0
gnhigh 0 inn high 0 0
.nodeset v(inp)=0.65 v(inn)=0.65 v(outp)=0.65 v(outn)=0.65 v(xtia.ocm)=0.65
.nodeset v(ibias)=0.6 v(vcm)=0.65

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
let plus = amplitude
let minus = -amplitude
* CASES
* Each case names its part at 40 MHz, then at 48 MHz (d differential, c common-mode). Every case
* runs again with all four currents negated, and the two are averaged: the second-order product
* stays and the start-up transient of the tones, which is linear in them, cancels. Alone, that
* transient of the slow common-mode loop reads up to 15 dB above the common-mode products.
alter @gplow[gain] = plus
alter @gphigh[gain] = plus
alter @gnlow[gain] = minus
alter @gnhigh[gain] = minus
tran $&tmax $&tstop $&tsave $&tmax
wrdata model_tia_im2_dd_plus.txt v(inp) v(inn) v(outp) v(outn)
alter @gplow[gain] = minus
alter @gphigh[gain] = minus
alter @gnlow[gain] = plus
alter @gnhigh[gain] = plus
tran $&tmax $&tstop $&tsave $&tmax
wrdata model_tia_im2_dd_minus.txt v(inp) v(inn) v(outp) v(outn)
* A mismatch draw needs dd alone, since the other products move little with mismatch.
if allcases > 0
  alter @gplow[gain] = plus
  alter @gphigh[gain] = plus
  alter @gnlow[gain] = minus
  alter @gnhigh[gain] = plus
  tran $&tmax $&tstop $&tsave $&tmax
  wrdata model_tia_im2_dc_plus.txt v(inp) v(inn) v(outp) v(outn)
  alter @gnlow[gain] = plus
  alter @gnhigh[gain] = minus
  tran $&tmax $&tstop $&tsave $&tmax
  wrdata model_tia_im2_cd_plus.txt v(inp) v(inn) v(outp) v(outn)
  alter @gnlow[gain] = plus
  alter @gnhigh[gain] = plus
  tran $&tmax $&tstop $&tsave $&tmax
  wrdata model_tia_im2_cc_plus.txt v(inp) v(inn) v(outp) v(outn)
  alter @gplow[gain] = minus
  alter @gphigh[gain] = minus
  alter @gnlow[gain] = plus
  alter @gnhigh[gain] = minus
  tran $&tmax $&tstop $&tsave $&tmax
  wrdata model_tia_im2_dc_minus.txt v(inp) v(inn) v(outp) v(outn)
  alter @gnlow[gain] = minus
  alter @gnhigh[gain] = plus
  tran $&tmax $&tstop $&tsave $&tmax
  wrdata model_tia_im2_cd_minus.txt v(inp) v(inn) v(outp) v(outn)
  alter @gnlow[gain] = minus
  alter @gnhigh[gain] = minus
  tran $&tmax $&tstop $&tsave $&tmax
  wrdata model_tia_im2_cc_minus.txt v(inp) v(inn) v(outp) v(outn)
end
quit 0
.endc

.end
