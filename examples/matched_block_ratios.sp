* matched_block: the ratios that each part is drawn for, on the extracted netlist
xdut ra_p ra_n rb_p rb_n ga da gb db mg mout ca_top ca_bottom cb_top cb_bottom vdd 0 matched_block
Vdd vdd 0 {vdd}

* resistor chains, 0.2 V across each
Vra ra_p 0 0.2
Vran ra_n 0 0
Vrb rb_p 0 0.2
Vrbn rb_n 0 0

* nmos pair at one gate and drain voltage
Vga ga 0 0.7
Vgb gb 0 0.7
Vda da 0 0.6
Vdb db 0 0.6

* mirror: 10 uA out of the diode, the output held at the diode's voltage through a 0 V sense
Iref mg 0 10u
Eout mset 0 mg 0 1
Vout mset mout 0

* capacitors: 1 V ac on each top plate, the bottom plates' currents sensed at 0 V
Vca ca_top 0 0 ac 1
Vcab ca_bottom 0 0
Vcb cb_top 0 0 ac 1
Vcbb cb_bottom 0 0

.control
op
let res_ratio = i(vra) / i(vrb)
let pair_ratio = i(vda) / i(vdb)
let mirror_ratio = -i(vout) / 10e-6
print res_ratio
print pair_ratio
print mirror_ratio
ac lin 1 1meg 1meg
let cap_ratio = mag(i(vcbb)) / mag(i(vcab))
print cap_ratio
.endc
.end
