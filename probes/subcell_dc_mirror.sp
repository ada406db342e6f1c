* tia_load_mirror, diode fed IDIODE, loads held at 0.65 V, mos_CORNER at TEMP C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_CORNER
.include NETLIST
.temp TEMP
.option reltol=1e-7 abstol=1e-15 vntol=1e-10

x1 pb outp outn vdd tia_load_mirror
vdd vdd 0 dc VSUPPLY
ib pb 0 dc IDIODE
vop outp 0 dc 0.65
von outn 0 dc 0.65

.control
op
let ip = i(vop)
let in = i(von)
* diode current from the supply, so any gate or bulk leakage is not counted as load
let idiode = -i(vdd) - ip - in
let ip_ma = ip * 1e3
let in_ma = in * 1e3
let idiode_ma = idiode * 1e3
let ratio_p = ip / idiode
let ratio_n = in / idiode
let delta_na = (ip - in) * 1e9
let delta_pct = 200 * (ip - in) / (ip + in)
let vsg = v(vdd) - v(pb)
echo "diode_vsg_v $&vsg"
echo "diode_ma $&idiode_ma"
echo "load_ma $&ip_ma $&in_ma"
echo "ratio $&ratio_p $&ratio_n"
echo "delta_na $&delta_na"
echo "delta_pct $&delta_pct"
.endc
.end
