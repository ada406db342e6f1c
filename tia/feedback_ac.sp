* tia_feedback: Rf at DC and the capacitances of each input at 1 GHz
* tia.bench.run supplies the models, the corner and the netlist
x1 inp inn outp outn 0 tia_feedback
* the inputs swing in opposite phase, as the TIA drives them
vip inp 0 dc 1 ac 1
vin inn 0 dc 1 ac 1 180
vop outp 0 dc 0
von outn 0 dc 0
.control
op
let rfp = 1 / i(vop)
let rfn = 1 / i(von)
print rfp rfn
ac lin 1 1e9 1e9
* in to out, and all that loads each input; inn is at -1, so its figures change sign
let cfp_ff = 1e15 * imag(i(vop)) / (2 * pi * 1e9)
let cfn_ff = -1e15 * imag(i(von)) / (2 * pi * 1e9)
let cinp_ff = -1e15 * imag(i(vip)) / (2 * pi * 1e9)
let cinn_ff = 1e15 * imag(i(vin)) / (2 * pi * 1e9)
print cfp_ff cfn_ff cinp_ff cinn_ff
.endc
.end
