* megrim-quad mixer top level
.subckt mixer_top rfp rfn lo0 lo90 lo180 lo270 ibias vcm vgb
+ vg0p vg0n vg90p vg90n vg180p vg180n vg270p vg270n
+ outip outin outqp outqn vdd vddlo vss

* BIAS
xbias ibias vbn vcm vgb ibti ibtq vdd vss bias_tree

* TRANSCONDUCTANCE
xgm rfp rfn mixp mixn vbn vdd vss gm_cccg

* LO PATH
xlod0 lo0 lob0 vddlo vss lo_driver
xlod90 lo90 lob90 vddlo vss lo_driver
xlod180 lo180 lob180 vddlo vss lo_driver
xlod270 lo270 lob270 vddlo vss lo_driver

* SWITCH CORE
xcore mixp mixn ifip ifin ifqp ifqn lob0 lob90 lob180 lob270
+ vg0p vg0n vg90p vg90n vg180p vg180n vg270p vg270n vddlo vss switch_core

* TIAS
xtiai ifip ifin outip outin vcm ibti vdd vss tia
xtiaq ifqp ifqn outqp outqn vcm ibtq vdd vss tia
.ends mixer_top
