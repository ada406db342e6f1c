* Vod of two TIA halves when one half's NMOS source returns to vss through 3 ohm more
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.temp 125
.param wn=16u wp=32u lnm=0.13u lpm=0.3u rfl=16u rfw=1u ib=0.8m
.param rret=0
vdd vdd 0 1.32

* shared mirror diode, ideal reference
xpb pb pb vdd vdd sg13_lv_pmos w={wp} l={lpm} ng=8
ib pb 0 {ib}

* half P
xnp outp inp 0 0 sg13_lv_nmos w={wn} l={lnm} ng=8
xpp outp pb vdd vdd sg13_lv_pmos w={wp} l={lpm} ng=8
xrfp inp outp 0 rppd w={rfw} l={rfl} b=0

* half N
* The extra return sits between the source and vss, and the bulk stays on vss
* as it would through the pair's guard ring, so body effect is included.
xnn outn inn srcn 0 sg13_lv_nmos w={wn} l={lnm} ng=8
rret srcn 0 {rret}
xpn outn pb vdd vdd sg13_lv_pmos w={wp} l={lpm} ng=8
xrfn inn outn 0 rppd w={rfw} l={rfl} b=0

.control
op
let vod_mv = (v(outp) - v(outn)) * 1e3
let half_ma = -i(vdd) * 1e3
echo "vod_mv rret=0 $&vod_mv supply_ma $&half_ma"

alterparam rret=3
reset
op
let vod_mv = (v(outp) - v(outn)) * 1e3
let vsrc_mv = v(srcn) * 1e3
echo "vod_mv rret=3 $&vod_mv source_mv $&vsrc_mv"
.endc
.end
