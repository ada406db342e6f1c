v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {TIA step testbench} -760 -200 0 0 0.5 0.5 {}
C {tia.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -120 -20 0 0 {name=l1 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -120 20 0 0 {name=l2 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 120 -20 0 1 {name=l3 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 120 20 0 1 {name=l4 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 0 -80 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 0 80 0 0 {name=l6 lab=0}
C {devices/vsource.sym} -760 250 0 0 {name=Vdd value=CACE\{vdd\}}
C {devices/lab_pin.sym} -760 220 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -760 280 0 0 {name=l8 lab=0}
C {devices/capa.sym} -200 250 0 0 {name=cpdp m=1 value=200f}
C {devices/lab_pin.sym} -200 220 0 0 {name=l9 sig_type=std_logic lab=inp}
C {devices/gnd.sym} -200 280 0 0 {name=l10 lab=0}
C {devices/capa.sym} -80 250 0 0 {name=cpdn m=1 value=200f}
C {devices/lab_pin.sym} -80 220 0 0 {name=l11 sig_type=std_logic lab=inn}
C {devices/gnd.sym} -80 280 0 0 {name=l12 lab=0}
C {devices/capa.sym} 200 250 0 0 {name=cloadp m=1 value=50f}
C {devices/lab_pin.sym} 200 220 0 0 {name=l13 sig_type=std_logic lab=outp}
C {devices/gnd.sym} 200 280 0 0 {name=l14 lab=0}
C {devices/capa.sym} 320 250 0 0 {name=cloadn m=1 value=50f}
C {devices/lab_pin.sym} 320 220 0 0 {name=l15 sig_type=std_logic lab=outn}
C {devices/gnd.sym} 320 280 0 0 {name=l16 lab=0}
C {devices/code_shown.sym} -760 360 0 0 {name=drive only_toplevel=true value="* 10 uA differential step: +5 uA into inp, -5 uA into inn"}
C {devices/isource.sym} -600 250 2 1 {name=istepp value="pwl(0 0 1n 0 1.01n 5u)"}
C {devices/lab_pin.sym} -600 220 0 0 {name=l17 sig_type=std_logic lab=inp}
C {devices/gnd.sym} -600 280 0 0 {name=l18 lab=0}
C {devices/isource.sym} -400 250 0 0 {name=istepn value="pwl(0 0 1n 0 1.01n 5u)"}
C {devices/lab_pin.sym} -400 220 0 0 {name=l19 sig_type=std_logic lab=inn}
C {devices/gnd.sym} -400 280 0 0 {name=l20 lab=0}
C {devices/code_shown.sym} -760 440 0 0 {name=control only_toplevel=true value=".control
tran 1p 8n
let vod = v(outp) - v(outn)
meas tran vod_start find vod at=1n
meas tran vod_end find vod at=8n
let settle = (vod - vod_start) / (vod_end - vod_start)
meas tran settle_max max settle from=1n to=8n
let overshoot_pct = (settle_max - 1) * 100
if overshoot_pct < 0
  let overshoot_pct = 0
end
meas tran t10 when settle=0.1 rise=1
meas tran t90 when settle=0.9 rise=1
let rise_ps = (t90 - t10) * 1e12
let step_mv = (vod_end - vod_start) * 1e3
print overshoot_pct
print rise_ps
print step_mv
.endc"}
C {devices/code_shown.sym} 800 360 0 0 {name=cace_setup only_toplevel=true value="* CACE's own: the kit's models at the run's corner, the netlist of the TIA and the temperature
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/ngspice/models/cornerMOSlv.lib mos_CACE\{corner\}
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/ngspice/models/cornerRES.lib res_CACE\{res_corner\}
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/ngspice/models/cornerCAP.lib cap_CACE\{cap_corner\}
.include CACE\{DUT_path\}
.temp CACE\{temperature\}"}
C {devices/code_shown.sym} 800 600 0 0 {name=cace_output only_toplevel=true value=".control
* CACE's own: the figures in SI units on one line of the file that CACE reads
let cace_overshoot = overshoot_pct / 100
echo $&cace_overshoot > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
wrdata CACE\{simpath\}/step_curve.txt vod
.endc"}
