v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {TIA noise testbench} -760 -200 0 0 0.5 0.5 {}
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
C {devices/code_shown.sym} -760 360 0 0 {name=drive only_toplevel=true value="* one floating source: 1 A into inp and 1 A out of inn, so Iinp - Iinn = 2"}
C {devices/isource.sym} -600 250 0 0 {name=inoise value="dc 0 ac 1"}
C {devices/lab_pin.sym} -600 220 0 0 {name=l17 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -600 280 0 0 {name=l18 sig_type=std_logic lab=inp}
C {devices/code_shown.sym} -760 440 0 0 {name=control only_toplevel=true value=".control
noise v(outp, outn) inoise dec 50 1e4 7e8
setplot noise1
print frequency[100]
let onoise_1meg_nv = onoise_spectrum[100] * 1e9
let in_1meg_pa = 2 * inoise_spectrum[100] * 1e12
print onoise_1meg_nv
print in_1meg_pa
setplot noise2
let in_rms_na = 2 * inoise_total * 1e9
print in_rms_na
.endc"}
C {devices/code_shown.sym} 800 360 0 0 {name=cace_setup only_toplevel=true value="* CACE's own: the kit's models at the run's corner, the netlist of the TIA and the temperature
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/ngspice/models/cornerMOSlv.lib mos_CACE\{corner\}
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/ngspice/models/cornerRES.lib res_CACE\{res_corner\}
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/ngspice/models/cornerCAP.lib cap_CACE\{cap_corner\}
.include CACE\{DUT_path\}
.temp CACE\{temperature\}"}
C {devices/code_shown.sym} 800 600 0 0 {name=cace_output only_toplevel=true value=".control
* CACE's own: the figures in SI units on one line of the file that CACE reads
let cace_in_rms = in_rms_na * 1e-9
echo $&cace_in_rms > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
setplot noise1
let in_density = 2 * inoise_spectrum
wrdata CACE\{simpath\}/noise_curve.txt in_density
.endc"}
