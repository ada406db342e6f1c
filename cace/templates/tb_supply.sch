v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {TIA supply testbench} -760 -200 0 0 0.5 0.5 {}
C {tia.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -120 -20 0 0 {name=l1 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -120 20 0 0 {name=l2 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 120 -20 0 1 {name=l3 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 120 20 0 1 {name=l4 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 0 -80 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 0 80 0 0 {name=l6 lab=0}
C {devices/vsource.sym} -760 250 0 0 {name=Vdd value="dc CACE\{vdd\} ac 1 pwl(0 0 1u CACE\{vdd\})"}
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
C {devices/code_shown.sym} 200 360 0 0 {name=hold only_toplevel=true value="* the bias's node nb is inside the cell and can't be wired, so the start-up hold is raw SPICE
vhold hold 0 dc 0 pwl(0 1 1u 1 1.001u 0)
shold CACE\{held_node\} 0 hold 0 swhold
.model swhold sw vt=0.5 vh=0.1 ron=10 roff=1e12"}
C {devices/code_shown.sym} -760 360 0 0 {name=control only_toplevel=true value=".control
op
let ifinal = i(vdd)
print ifinal
ac lin 1 100e6 100e6
let vod_mag = abs(v(outp) - v(outn))
let psrr_db = -db(vod_mag + 1e-9)
print psrr_db
tran 1n 4u
let err = abs(i(vdd) - op1.ifinal) / abs(op1.ifinal)
let flag = ((err gt 0.05) or (time lt 1u)) and (time lt 3.99u)
meas tran settled when flag=0.5 fall=last
let startup_ns = (settled - 1u) * 1e9
if startup_ns < 0
  let startup_ns = 0
end
print startup_ns
.endc"}
C {devices/code_shown.sym} 800 360 0 0 {name=cace_setup only_toplevel=true value="* CACE's own: the kit's models at the run's corner, the netlist of the TIA and the temperature
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/ngspice/models/cornerMOSlv.lib mos_CACE\{corner\}
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/ngspice/models/cornerRES.lib res_CACE\{res_corner\}
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/ngspice/models/cornerCAP.lib cap_CACE\{cap_corner\}
.include CACE\{DUT_path\}
.temp CACE\{temperature\}"}
C {devices/code_shown.sym} 800 600 0 0 {name=cace_output only_toplevel=true value=".control
* CACE's own: the figures in SI units on one line of the file that CACE reads
let cace_startup = startup_ns * 1e-9
let cace_psrr = ac1.psrr_db
echo $&cace_startup $&cace_psrr > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc"}
