megrim-quad transconductance stage for the behavioural model

.csparam portcurrent=1m
.csparam noiseorders=0 flo=2.432e9

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
iref vdd ibias 50u
xbias ibias vbn vcm vgb ibti ibtq vdd 0 bias_tree
xloadi ibti ibti 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xloadq ibtq ibtq 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* RF PORT
* 50 ohm per side through a DC block; isp and isn step the sources for the second-order drain
* current.
vrp rsp 0 dc 0 ac 1
vrn rsn 0 dc 0 ac 1 180
rrp rsp rbp 50
rrn rsn rbn 50
vsp rbp bp 0
vsn rbn bn 0
cbp bp rfp 100n
cbn bn rfn 100n
isp 0 rfp dc 0
isn 0 rfn dc 0

* DEVICE UNDER TEST
* The core side is held at a fixed level through rholdp and rholdn, which open it for the
* open-circuit run; C_ac keeps that level from the stage's bias.
xgm rfp rfn mixp mixn vbn vdd 0 gm_cccg
vmixp holdp 0 dc 0.65 ac 0
vmixn holdn 0 dc 0.65 ac 0
rholdp mixp holdp 1 noisy=0
rholdn mixn holdn 1 noisy=0

* NOISE READ-OUT
* H sources add no noise. sense carries the half difference of the currents into the held core
* nodes and sensecm their half sum, at 1 V/A.
hsensep sensep 0 vmixp 0.5
hsense sense sensep vmixn -0.5
hsensecmp sensecmp 0 vmixp 0.5
hsensecm sensecm sensecmp vmixn 0.5

.control
set num_threads=1
let missing = 1e30
let idp0 = missing
let idn0 = missing
let vsp0 = missing
let vsn0 = missing
let idpu = missing
let idnu = missing
let dvpu = missing
let dvnu = missing
let idpd = missing
let idnd = missing
let dvpd = missing
let dvnd = missing
let step = 0
let value = 0
echo "stage_hz = 2.44e9" > model_gm.txt

* PORT AND CORE SIDE, SHORTED AND OPEN
* The stage is a two-port between the source EMFs and the core nodes, driven first
* differentially (1 V per side in antiphase) and then in common mode (1 V per side in phase).
* Shorted, each drive gives the short-circuit currents, the port voltages and the gate voltages;
* open, the port voltages again and the open-circuit voltages, so the port voltages under any
* core load follow by superposition.
let phase = 180
foreach mode dm cm
  alter @vrn[acphase] = $&phase
  ac lin 1 2.44e9 2.44e9
  let value = real(i(vmixp))
  echo "short_re_p_$mode = $&value" >> model_gm.txt
  let value = imag(i(vmixp))
  echo "short_im_p_$mode = $&value" >> model_gm.txt
  let value = real(i(vmixn))
  echo "short_re_n_$mode = $&value" >> model_gm.txt
  let value = imag(i(vmixn))
  echo "short_im_n_$mode = $&value" >> model_gm.txt
  let value = real(v(rfp))
  echo "port_re_p_$mode = $&value" >> model_gm.txt
  let value = imag(v(rfp))
  echo "port_im_p_$mode = $&value" >> model_gm.txt
  let value = real(v(rfn))
  echo "port_re_n_$mode = $&value" >> model_gm.txt
  let value = imag(v(rfn))
  echo "port_im_n_$mode = $&value" >> model_gm.txt
  let value = real(v(xgm.gp))
  echo "gate_re_p_$mode = $&value" >> model_gm.txt
  let value = imag(v(xgm.gp))
  echo "gate_im_p_$mode = $&value" >> model_gm.txt
  let value = real(v(xgm.gn))
  echo "gate_re_n_$mode = $&value" >> model_gm.txt
  let value = imag(v(xgm.gn))
  echo "gate_im_n_$mode = $&value" >> model_gm.txt
  alter rholdp = 1e9
  alter rholdn = 1e9
  ac lin 1 2.44e9 2.44e9
  let value = real(v(rfp))
  echo "portopen_re_p_$mode = $&value" >> model_gm.txt
  let value = imag(v(rfp))
  echo "portopen_im_p_$mode = $&value" >> model_gm.txt
  let value = real(v(rfn))
  echo "portopen_re_n_$mode = $&value" >> model_gm.txt
  let value = imag(v(rfn))
  echo "portopen_im_n_$mode = $&value" >> model_gm.txt
  let value = real(v(mixp))
  echo "open_re_p_$mode = $&value" >> model_gm.txt
  let value = imag(v(mixp))
  echo "open_im_p_$mode = $&value" >> model_gm.txt
  let value = real(v(mixn))
  echo "open_re_n_$mode = $&value" >> model_gm.txt
  let value = imag(v(mixn))
  echo "open_im_n_$mode = $&value" >> model_gm.txt
  alter rholdp = 1
  alter rholdn = 1
  let phase = 0
end

* SOURCE IMPEDANCE SEEN FROM THE CORE
alter vrp ac = 0
alter vrn ac = 0
alter vmixp ac = 1
foreach f 8e6 2.432e9 7.296e9
  ac lin 1 $f $f
  let z = -v(mixp)/i(vmixp)
  let zr = real(z)
  let zi = imag(z)
  echo "zsource_re_$f = $&zr" >> model_gm.txt
  echo "zsource_im_$f = $&zi" >> model_gm.txt
end
alter vmixp ac = 0

* NOISE AT THE CORE NODES
* With noiseorders above zero, the short-circuit noise at f + k f_LO for k from -noiseorders to
* noiseorders, at the model's IF points of 2 and 8 MHz: one sweep for k >= 0 and one for k < 0.
if noiseorders > 0
  set filetype=ascii
  alter vrp ac = 1
  foreach fif 2e6 8e6
    foreach output sense sensecm
      let count = noiseorders + 1
      let top = $fif + noiseorders*flo
      noise v($output) vrp lin $&count $fif $&top 1
      setplot previous
      write model_gm_{$output}_up_{$fif}.raw all
      let bottom = flo - $fif
      let top = noiseorders*flo - $fif
      noise v($output) vrp lin $&noiseorders $&bottom $&top 1
      setplot previous
      write model_gm_{$output}_down_{$fif}.raw all
    end
  end
  alter vrp ac = 0
end

* SECOND-ORDER DRAIN CURRENT
* Currents into rfp and rfn step the common-gate sources at DC, where C_cp is open and each gate
* stays at vbn. The even part of the drain current over the step squared is the coefficient.
option reltol=1e-6 vntol=1e-9 abstol=1e-13
op
let idp0 = @n.xgm.xm1.nsg13_lv_nmos[ids]
let idn0 = @n.xgm.xm2.nsg13_lv_nmos[ids]
let vsp0 = v(rfp)
let vsn0 = v(rfn)
let step = portcurrent
alter isp dc = $&step
alter isn dc = $&step
op
let idpu = @n.xgm.xm1.nsg13_lv_nmos[ids]
let idnu = @n.xgm.xm2.nsg13_lv_nmos[ids]
let dvpu = v(rfp) - vsp0
let dvnu = v(rfn) - vsn0
let step = -portcurrent
alter isp dc = $&step
alter isn dc = $&step
op
let idpd = @n.xgm.xm1.nsg13_lv_nmos[ids]
let idnd = @n.xgm.xm2.nsg13_lv_nmos[ids]
let dvpd = v(rfp) - vsp0
let dvnd = v(rfn) - vsn0
let secondp = (idpu + idpd - 2*idp0)/(dvpu^2 + dvpd^2)
let secondn = (idnu + idnd - 2*idn0)/(dvnu^2 + dvnd^2)
echo "second_p = $&secondp" >> model_gm.txt
echo "second_n = $&secondn" >> model_gm.txt
quit 0
.endc

.end
