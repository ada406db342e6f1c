// Behavioural model of the differential shunt-feedback TIA (ports as in build/netlist/tia.spice).
// Each half is the transistor TIA's own loop: a transconductance gm into rout and cout at the
// output, the input capacitance cin, and rf in parallel with cf from the output back to the
// input. With a photodiode on the input the loop gives the two poles and the peaking of the
// block. Each half has a white noise current at its input and one at its output; the loop
// refers the output one to the input through the input node's capacitance, so the
// input-referred noise current is white plus a term rising with f squared.

`include "constants.vams"
`include "disciplines.vams"

module tia_va(inp, inn, outp, outn, vdd, vss);
    inout inp, inn, outp, outn, vdd, vss;
    electrical inp, inn, outp, outn, vdd, vss;

    // fitted parameters: written by python3 -m tia.vamodel fit, do not edit by hand
    // begin fitted
    parameter real gm = 6.100984e-03 from (0:inf);
    parameter real rout = 2.139117e+03 from (0:inf);
    parameter real cout = 1.168001e-13 from [0:inf);
    parameter real cin = 4.349547e-14 from [0:inf);
    parameter real rf = 4.332015e+03 from (0:inf);
    parameter real cf = 2.118577e-14 from [0:inf);
    parameter real vocm = 6.629080e-01 from (0:inf);
    parameter real idd = 1.770365e-03 from [0:inf);
    parameter real noise_input = 4.444475e-24 from [0:inf);
    parameter real noise_output = 2.276969e-22 from [0:inf);
    // end fitted

    analog begin
        // supply
        I(vdd, vss) <+ idd;

        // half P
        I(inp, vss) <+ cin * ddt(V(inp, vss));
        I(outp, vss) <+ gm * (V(inp, vss) - vocm) + (V(outp, vss) - vocm) / rout
                        + cout * ddt(V(outp, vss));
        I(inp, outp) <+ V(inp, outp) / rf + cf * ddt(V(inp, outp));
        I(inp, vss) <+ white_noise(noise_input, "input");
        I(outp, vss) <+ white_noise(noise_output, "output");

        // half N
        I(inn, vss) <+ cin * ddt(V(inn, vss));
        I(outn, vss) <+ gm * (V(inn, vss) - vocm) + (V(outn, vss) - vocm) / rout
                        + cout * ddt(V(outn, vss));
        I(inn, outn) <+ V(inn, outn) / rf + cf * ddt(V(inn, outn));
        I(inn, vss) <+ white_noise(noise_input, "input");
        I(outn, vss) <+ white_noise(noise_output, "output");
    end
endmodule
