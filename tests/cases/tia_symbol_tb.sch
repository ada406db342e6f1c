v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {tia.sym port order testbench} -200 -200 0 0 0.4 0.4 {}
T {xschem exits non-zero on an undriven input net, so inp and inn carry idle current sources} -200 320 0 0 0.2 0.2 {}
C {tia.sym} 0 0 0 0 {name=xdut}
N -160 -20 -120 -20 {lab=inp}
N -160 20 -120 20 {lab=inn}
N 120 -20 160 -20 {lab=outp}
N 120 20 160 20 {lab=outn}
N 0 -120 0 -80 {lab=vdd}
N 0 80 0 120 {lab=vss}
C {devices/lab_pin.sym} -160 -20 0 0 {name=l1 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -160 20 0 0 {name=l2 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 160 -20 0 1 {name=l3 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 160 20 0 1 {name=l4 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 0 -120 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 120 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/isource.sym} -200 250 2 1 {name=iinp value=0}
C {devices/lab_pin.sym} -200 220 0 0 {name=l7 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -200 280 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/isource.sym} -80 250 2 1 {name=iinn value=0}
C {devices/lab_pin.sym} -80 220 0 0 {name=l9 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -80 280 0 0 {name=l10 sig_type=std_logic lab=vss}
