// rqm: behavioural model of the romquadmult macro's analog signal path, four-quadrant
// current-mode multiplier. Compiled by OpenVAF (`make model`, build/model/rqm.osdi) and loaded
// in ngspice as an OSDI device. Continuous-time only.
//
// Ports: IX, IY (current inputs), IOUT (current output), VSSA (the reference of every pin
// voltage). The macro's IBIAS is not a port: Ib is the parameter ib, the 10 uA reference.
//
// Equations (every parameter fitted per corner by measure/fit.py from the transistor runs of
// the model bench; defaults are the ideal macro):
//
//   pins      V(IX) = vx0 + rx1*Ix + rx2*Ix^2          (the receiver diode's large-signal law)
//             V(IY) = vy0 + ry1*Iy + ry2*Iy^2          Ix, Iy: the currents into the pins
//             cx, cy from each pin to VSSA             (the receivers' gates and wiring)
//   product   Ip = g*Ix*Iy/(2 ib)                      (the design equation, gain g)
//               + ioff                                 (offset)
//               + fx*Ix + fy*Iy                        (feedthrough)
//               + (exx*Ix^2 + eyy*Iy^2)/(2 ib)         (quadratic error: squarers' mismatch)
//               + (exxy*Ix^2*Iy + exyy*Ix*Iy^2)/(2 ib*ifs)     (cubic error: the loops'
//               + ecu*Ix*Iy*(Ix^2 + Iy^2)/(2 ib*ifs^2)          bend off the square law)
//   output    Iout = Ip * 1/(1 + s/(wo*qo) + s^2/wo^2) * (1 - s*ta)/(1 + s*ta),  wo = 2 pi fo
//                                                      (the output's pole pair and the
//                                                      chain's excess delay), out of IOUT
//
// The input poles are the pins' own: each pin's small-signal resistance rx1 + 2*rx2*Ix
// against its capacitance cx plus whatever the driver adds. Ix and Iy are read after that
// pole (the current in the receiver's branch), so the product sees both input poles and the
// output's, as the transistors do. The chain between (folds, loops, the output's two paths)
// is lumped into the pole pair and a first-order all-pass: its delay at low frequency is
// 2*ta + 1/(2 pi fo qo).

`include "constants.vams"
`include "disciplines.vams"

module rqm(IX, IY, IOUT, VSSA);
    inout IX, IY, IOUT, VSSA;
    electrical IX, IY, IOUT, VSSA;
    // internal states, each in volts per unit named beside it
    electrical sx, sy;   // Ix, Iy: 1 V per uA
    electrical po, pv;   // the pole pair's output and its rate (over wo): 1 V per uA
    electrical pa;       // the all-pass's low-pass state: 1 V per uA

    parameter real ib   = 10e-6 from (0:inf);    // A, the scale current Ib
    parameter real ifs  = 10e-6 from (0:inf);    // A, full-scale input (cubic terms' unit)
    parameter real g    = 1.0;                   // product gain
    parameter real ioff = 0.0;                   // A, output offset
    parameter real fx   = 0.0;                   // x feedthrough (A/A)
    parameter real fy   = 0.0;                   // y feedthrough (A/A)
    parameter real exx  = 0.0;                   // x^2 error, as a share of Ix^2/(2 Ib)
    parameter real eyy  = 0.0;                   // y^2 error, as a share of Iy^2/(2 Ib)
    parameter real exxy = 0.0;                   // x^2*y error, share of Ix^2*Iy/(2 Ib Ifs)
    parameter real exyy = 0.0;                   // x*y^2 error, share of Ix*Iy^2/(2 Ib Ifs)
    parameter real ecu  = 0.0;                   // curvature, share of IxIy(Ix^2+Iy^2)/(2 Ib Ifs^2)
    parameter real vx0  = 0.74;                  // V, IX pin at zero input
    parameter real rx1  = 5e3;                   // Ohm, IX pin slope
    parameter real rx2  = 0.0;                   // Ohm/A, IX pin curvature
    parameter real vy0  = 0.74;                  // V, IY pin at zero input
    parameter real ry1  = 5e3;                   // Ohm
    parameter real ry2  = 0.0;                   // Ohm/A
    parameter real cx   = 0.5e-12 from [0:inf);  // F, IX pin capacitance
    parameter real cy   = 0.5e-12 from [0:inf);  // F, IY pin capacitance
    parameter real fo   = 30e6 from (0:inf);     // Hz, the output pole pair's frequency
    parameter real qo   = 0.5 from (0:inf);      // the pair's quality factor
    parameter real ta   = 0.0 from [0:inf);      // s, the all-pass's time constant

    localparam real U = 1e-6;                    // A per volt of the state nodes

    real ix, iy, ip, wo;

    analog begin
        ix = V(sx) * U;
        iy = V(sy) * U;

        // pins: the receiver's current ix flows into IX; the state node sx solves
        // V(IX) = vx0 + rx1*ix + rx2*ix^2 (KCL at sx, in volts).
        I(IX, VSSA) <+ ix + cx * ddt(V(IX, VSSA));
        I(sx) <+ vx0 + rx1 * ix + rx2 * ix * ix - V(IX, VSSA);
        I(IY, VSSA) <+ iy + cy * ddt(V(IY, VSSA));
        I(sy) <+ vy0 + ry1 * iy + ry2 * iy * iy - V(IY, VSSA);

        // the product and its errors
        ip = g * ix * iy / (2 * ib)
             + ioff
             + fx * ix + fy * iy
             + (exx * ix * ix + eyy * iy * iy) / (2 * ib)
             + (exxy * ix * ix * iy + exyy * ix * iy * iy) / (2 * ib * ifs)
             + ecu * ix * iy * (ix * ix + iy * iy) / (2 * ib * ifs * ifs);

        // the output's pole pair: ddt(po) = wo*pv, ddt(pv) = wo*(ip/U - po - pv/qo)
        wo = 2 * `M_PI * fo;
        I(po) <+ ddt(V(po)) / wo - V(pv);
        I(pv) <+ ddt(V(pv)) / wo + V(pv) / qo + V(po) - ip / U;
        // the all-pass: pa = po/(1 + s*ta); out = 2*pa - po = po*(1 - s*ta)/(1 + s*ta)
        I(pa) <+ V(pa) - V(po) + ta * ddt(V(pa));

        // out of IOUT into the load
        I(IOUT, VSSA) <+ -(2 * V(pa) - V(po)) * U;
    end
endmodule
