megrim-quad IF load of the switch core for the behavioural model

* The core's switching branches see the TIA with its 2 pF loads and the core's own IF side (C_c
* and every switch held off). There is no R_mix stand-in, since the model adds the switched core
* itself. Test currents go into both inputs, in antiphase and then in phase.
.param voff=0.6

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

* TEST CURRENTS
iinp 0 inp dc 0 ac 1
iinn 0 inn dc 0 ac 1 180
.nodeset v(inp)=0.65 v(inn)=0.65 v(outp)=0.65 v(outn)=0.65 v(xtia.ocm)=0.65
* The reference diode and vcm get a start too. Without it 8 of 200 draws at tt fell back to gmin
* and source stepping, and one of them warned of a singular matrix at outp, which voids the run.
.nodeset v(ibias)=0.6 v(vcm)=0.65

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
* The sweep reaches past 4 f_LO + 48 MHz, the highest frequency that the model's harmonics use.
ac dec 40 1e6 1.2e10
wrdata model_load_dm.txt real(v(inp)) imag(v(inp)) real(v(inn)) imag(v(inn))
+ real(v(outp) - v(outn)) imag(v(outp) - v(outn))
alter @iinn[acphase] = 0
ac dec 40 1e6 1.2e10
wrdata model_load_cm.txt real(v(inp)) imag(v(inp)) real(v(inn)) imag(v(inn))
+ real(v(outp) - v(outn)) imag(v(outp) - v(outn))
quit 0
.endc

.end
