CORBI sc_ratio: damping ratio K6 of sc_network from its capacitor currents into x2 in each phase

vdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
vdrive drive 0 dc {vcm} ac 1

* held in p1: cb and k6 both carry charge from vout to x2
xp1 vcm vcm x1p1 vcm x2p1 drive vdd 0 vdd 0 vdd 0 vdd 0 sc_network
vx1p1 x1p1 vcm 0
vx2p1 x2p1 vcm 0

* held in p2: cb alone
xp2 vcm vcm x1p2 vcm x2p2 drive 0 vdd 0 vdd 0 vdd vdd 0 sc_network
vx1p2 x1p2 vcm 0
vx2p2 x2p2 vcm 0

.control
ac lin 1 100k 100k
let both = mag(i(vx2p1))
let alone = mag(i(vx2p2))
let k6_ratio = both/alone - 1
let cb_ff = alone/(2*pi*100e3)/1f
echo "k6_ratio = $&k6_ratio"
echo "cb_ff = $&cb_ff"
.endc
.end
