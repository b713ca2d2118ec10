* bench supplies and references: each through a source impedance, references decoupled
vsup vsup_s 0 {vdd}
rsup vsup_s vdda 0.5
vddd vddd 0 {vddd}
vrefp vrefp_s 0 1.0
rrefp vrefp_s vrefp 10
crefp vrefp 0 200p
vrefn vrefn_s 0 0.2
rrefn vrefn_s vrefn 10
crefn vrefn 0 200p
vcm vcm_s 0 0.9
rcm vcm_s vcm 10
ccm vcm 0 200p
* 10 uA into the bias pin from a source of 10 Mohm output resistance
iib vdda ibias 10u
rib vdda ibias 10meg
