megrim-quad TIA transimpedance for the behavioural model

* The mixer is a current source with R_mix across the TIA inputs, noiseless because the model
* counts the mixer's own noise elsewhere. The core sits at the inputs with every switch off, so
* that C_c and the switches' IF side load them as in the receiver.
.param rmix=2250 voff=0.6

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

* MIXER AT THE INPUTS
voff voff 0 {voff}
xcore mixp mixn inp inn qp qn vddlo vddlo vddlo vddlo voff voff voff voff voff voff voff voff vddlo 0 switch_core
rmp mixp vcm 1meg
rmn mixn vcm 1meg
rqp qp vcm 1meg
rqn qn vcm 1meg
rmix inp inn {rmix} noisy=0
iin inn inp dc 0 ac 1
.nodeset v(inp)=0.65 v(inn)=0.65 v(outp)=0.65 v(outn)=0.65 v(xtia.ocm)=0.65

.control
set num_threads=1
ac dec 40 1e6 1e8
let zt = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata model_tia.txt real(zt) imag(zt)
noise v(outp,outn) iin dec 40 1e6 1e8
setplot noise1
wrdata model_tia_noise.txt onoise_spectrum
quit 0
.endc

.end
