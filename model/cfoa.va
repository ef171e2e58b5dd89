// Behavioural model of one Turmic current-feedback amplifier.
//
// The closed-loop current-feedback expression (Tammam, Hayatleh, Barker and
// Terzopoulos, "Theoretical Study of the Circuit Architecture of the Basic CFOA
// and Testing Techniques", Sections 4 and 5):
//
//   vout / vin = G / (1 + (Rf + ro) (1/Rz + s Cz) (1 + (ri + s Li) (1/Rg + 1/Rf)))
//
// follows from three elements, written here as they are in the circuit:
//   input buffer   vx = vp + kcm (vp - vcm0), behind ri in series with Li,
//                  into the inverting input vn
//   Z node         Cz dvz/dt + (vz - vp)/Rz = in, where in is the current that
//                  leaves vn; Rz returns to vp because the diamond floats on
//                  rails that follow vp, and Cz returns to vss as drawn
//   output         a follower of vz behind ro
// kcm is the share of a common-mode input that reaches one amplifier's buffer
// output; two amplifiers of opposite kcm give the channel its common-mode-to-
// differential gain, 2 G kcm. Continuous time only: OpenVAF compiles no events.

`include "disciplines.vams"

module turmic_cfoa(vp, vn, out, vss);
    inout vp, vn, out, vss;
    electrical vp, vn, out, vss;
    electrical x, z;
    branch (x, vn) bin;

    (* type="instance" *) parameter real rz = 1e9 from (0:inf);      // transimpedance, Ohm
    (* type="instance" *) parameter real cz = 21e-12 from (0:inf);   // transcapacitance, F
    (* type="instance" *) parameter real ri = 30e3 from [0:inf);     // inverting-input resistance, Ohm
    (* type="instance" *) parameter real li = 0 from (-inf:inf);     // inverting-input inductance, H
    (* type="instance" *) parameter real ro = 20e3 from (0:inf);     // open-loop output resistance, Ohm
    (* type="instance" *) parameter real kcm = 0 from (-1:1);        // common-mode share at the buffer output
    (* type="instance" *) parameter real vcm0 = 1.5;                 // common mode at which kcm adds nothing, V

    analog begin
        // input buffer and the inverting-input impedance
        V(x, vss) <+ V(vp, vss) + kcm * (V(vp, vss) - vcm0);
        V(bin) <+ ri * I(bin) + li * ddt(I(bin));

        // Z node: the inverting-input current into Rz parallel Cz
        I(z, vp) <+ V(z, vp) / rz;
        I(z, vss) <+ cz * ddt(V(z, vss));
        I(z, vss) <+ -I(bin);

        // output follower behind ro
        I(out, vss) <+ (V(out, vss) - V(z, vss)) / ro;
    end
endmodule
