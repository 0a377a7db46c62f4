megrim-quad gm_cccg two-tone bench

* SUPPLY
vdd vdd 0 {vdd}

* REPLICA STAND-IN FOR VBN
* Three of the 42 fingers of one side at 50 uA, with 14 R_S under the source.
ibias 0 vbn 50u
xreplica vbn vbn replica_source 0 sg13_lv_nmos w=6u l=0.13u ng=3 m=1
xreplica_rs replica_source 0 0 rppd w=1e-6 l=16e-6 m=1 b=0

* RF SOURCE
* Each tone is -30 dBm of available power from 100 ohm differential (14.14 mV peak per side).
vlowp rf_midp 0 sin(0 14.14m 2.52G)
vhighp rf_sourcep rf_midp sin(0 14.14m 2.60G)
vlown rf_midn 0 sin(0 -14.14m 2.52G)
vhighn rf_sourcen rf_midn sin(0 -14.14m 2.60G)
rrfp rf_sourcep rf_blockp 50
rrfn rf_sourcen rf_blockn 50
cblockp rf_blockp rfp 100n
cblockn rf_blockn rfn 100n

* DEVICE UNDER TEST
xgm rfp rfn mixp mixn vbn vdd 0 gm_cccg

* SWITCH CORE STAND-IN
xloadp mixp tiap 0 rppd w=2e-6 l=2.82e-6 m=1 b=0
xloadn mixn tian 0 rppd w=2e-6 l=2.82e-6 m=1 b=0
vtiap tiap 0 0.65
vtian tian 0 0.65

.control
save i(vtiap) i(vtian)

* TRANSIENT
* The 50 ns window holds whole periods of 40 MHz, so 2.44, 2.52 and 2.60 GHz all fall on DFT bins.
tran 2p 75n 25n 2p
linearize i(vtiap) i(vtian)
let points = length(time) - 1
let window = time[0, points - 1]
let current = i(vtiap)[0, points - 1] - i(vtian)[0, points - 1]

* TONE AMPLITUDES
let phase = 2 * pi * (window - window[0])
let im3 = 2 * sqrt(mean(current * cos(phase * 2.44e9))^2 + mean(current * sin(phase * 2.44e9))^2)
let low = 2 * sqrt(mean(current * cos(phase * 2.52e9))^2 + mean(current * sin(phase * 2.52e9))^2)
let high = 2 * sqrt(mean(current * cos(phase * 2.60e9))^2 + mean(current * sin(phase * 2.60e9))^2)
let fund_ua = 1e6 * low
let im3_dbc = db(im3 / low)
let iip3_dbm = -30 - im3_dbc / 2
print fund_ua im3_dbc iip3_dbm
.endc

.end
