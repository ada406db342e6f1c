* tia_input_pair, both halves at one gate voltage, mos_CORNER at TEMP C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_CORNER
.include NETLIST
.temp TEMP
* Tight tolerances because the P/N difference sits near 1e-4 of the drain current.
.option reltol=1e-7 abstol=1e-15 vntol=1e-10

x1 inp inn outp outn 0 tia_input_pair
vip inp 0 dc 0.66
* inn rides on inp, so sweeping vip moves both gates and vin sets the difference
vin inn inp dc 0
vop outp 0 dc 0.65
von outn 0 dc 0.65

.control
* gate voltage for 0.78 mA a half
dc vip 0.4 0.9 2m
let imean = -(i(vop) + i(von)) / 2
meas dc vg_target when imean=0.78m
echo "target_gate_v $&vg_target"

* Values are carried between plots as variables, because vectors stay in the plot they were made in.
let vgate = VGATE
set gate = "$&vgate"
let vlow = vgate - 0.5m
let vhigh = vgate + 0.5m
set low = "$&vlow"
set high = "$&vhigh"

* both gates at one voltage
alter vip dc = $gate
op
let ip = -i(vop)
let in = -i(von)
let ip_ma = ip * 1e3
let in_ma = in * 1e3
let delta_na = (ip - in) * 1e9
let delta_pct = 200 * (ip - in) / (ip + in)
set delta = "$&delta_na"
echo "gate_v $gate"
echo "id_ma $&ip_ma $&in_ma"
echo "delta_na $&delta_na"
echo "delta_pct $&delta_pct"

* gm of a half from a 1 mV common gate step
dc vip $low $high 0.5m
let imean = -(i(vop) + i(von)) / 2
let last = length(imean) - 1
let gm = (imean[last] - imean[0]) / (v(inp)[last] - v(inp)[0])
let gm_ms = gm * 1e3
let hand_uv = 1e-3 * $delta / gm
echo "gm_ms $&gm_ms"
echo "hand_uv $&hand_uv"

* offset, v(inn) - v(inp) that balances the drain currents
alter vip dc = $gate
dc vin -5m 5m 10u
let balance = i(von) - i(vop)
meas dc vos when balance=0
let vos_uv = vos * 1e6
echo "offset_uv $&vos_uv"
.endc
.end
