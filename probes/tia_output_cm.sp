* Output common mode of one TIA half at its operating point, input width 16 um and 24 um
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param wn=16u wp=32u lnm=0.13u lpm=0.3u rfl=16u rfw=1u ib=0.8m
vdd vdd 0 1.2

* mirror diode, ideal reference
xpb pb pb vdd vdd sg13_lv_pmos w={wp} l={lpm} ng=8
ib pb 0 {ib}

* one half
xn out in 0 0 sg13_lv_nmos w={wn} l={lnm} ng=8
vload vdd load 0
xp out pb load vdd sg13_lv_pmos w={wp} l={lpm} ng=8
xrf in out 0 rppd w={rfw} l={rfl} b=0
cpd in 0 200f
cl out 0 50f

.control
op
let half_ma = i(vload) * 1e3
echo "vout wn=16u $&v(out) half_ma $&half_ma"

alterparam wn=24u
reset
op
let half_ma = i(vload) * 1e3
echo "vout wn=24u $&v(out) half_ma $&half_ma"
.endc
.end
