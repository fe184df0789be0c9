// rqm: behavioural model of the romquadmult macro's analog signal path, four-quadrant
// current-mode multiplier. Compiled by OpenVAF (`make model`, build/model/rqm.osdi) and loaded
// in ngspice as an OSDI device. Continuous-time only.
//
// Ports: IX, IY (current inputs), IOUT (current output), VSSA (the reference of every pin
// voltage). The macro's IBIAS is not a port: Ib is the parameter ib, the 10 uA reference.
//
// Equations (every parameter fitted per corner by measure/fit.py from transistor runs that
// are not the 21 x 21 grid the model is judged on: a 6 x 6 grid at +-1.9, +-5.7, +-9.5 uA and
// six ac runs; defaults are the ideal macro):
//
//   pins      V(IX) = vx0 + 2 rx px (sqrt(1 + Ix/px) - 1)     (the receiver diode's square
//             V(IY) = vy0 + 2 ry py (sqrt(1 + Iy/py) - 1)      law: px is its current at
//                                                              Ix = 0, rx its slope there)
//             continued on the tangent where 1 + I/p < UMIN, so each pin rises with its
//             current at any current: a resistive driver or 4 x full scale has one solution
//             cx, cy from each pin to VSSA             (the receivers' gates and wiring)
//   product   Ip = S1 - S2 + R, the two squarers' excess currents and the rest:
//             S1 = g (Ix+Iy)^2/(8 ib) + ecu (Ix+Iy)^4/(16 ib ifs^2)     (squarer 1)
//             S2 = g (Ix-Iy)^2/(8 ib) + ecu (Ix-Iy)^4/(16 ib ifs^2)     (squarer 2)
//             S1 - S2 = g Ix Iy/(2 ib) + ecu Ix Iy (Ix^2 + Iy^2)/(2 ib ifs^2)
//             R  = ioff + fx Ix + fy Iy + (exx Ix^2 + eyy Iy^2)/(2 ib)
//                  + (exxy Ix^2 Iy + exyy Ix Iy^2)/(2 ib ifs)
//   output    Iout = P(s) [A1(s) S1 - A2(s) S2 + A0(s) R],   out of IOUT
//             P = 1/(1 + s/(wo qo) + s^2/wo^2), wo = 2 pi fo: the pole pair both paths share
//             Ai = (1 - s tai)/(1 + s tai): each squarer's own path to IOUT (squarer 1's
//             through the output's NMOS mirror, squarer 2's straight), ta0 = (ta1 + ta2)/2
//
// Ix and Iy are read after each pin's pole (the current in the receiver's branch), and the
// product splits into the two squarers' paths. So the delay moves with the operating point
// as the transistors' does: at Ix = +10, Iy = 10 uA all the small signal runs through
// squarer 1 (A1), at Ix = -10 uA through squarer 2 (A2), at Ix = 0 half through each; and
// with ta1 != ta2 the squarers' Ix^2 terms stop cancelling as the frequency rises, which is
// the macro's second harmonic at 1 MHz. The low-frequency delay of path i is
// 2 tai + 1/(2 pi fo qo), plus the pin's.

`include "constants.vams"
`include "disciplines.vams"

module rqm(IX, IY, IOUT, VSSA);
    inout IX, IY, IOUT, VSSA;
    electrical IX, IY, IOUT, VSSA;
    // internal states, each in volts per unit named beside it
    electrical sx, sy;        // Ix, Iy: 1 V per uA
    electrical q1, q2, q0;    // the three all-passes' low-pass states (S1, S2, R): 1 V per uA
    electrical po, pv;        // the pole pair's output and its rate (over wo): 1 V per uA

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
    parameter real rx   = 5e3 from (0:inf);      // Ohm, IX pin slope at zero input
    parameter real px   = 20e-6 from (0:inf);    // A, IX receiver's current at zero input
    parameter real vy0  = 0.74;                  // V, IY pin at zero input
    parameter real ry   = 5e3 from (0:inf);      // Ohm
    parameter real py   = 20e-6 from (0:inf);    // A
    parameter real cx   = 0.5e-12 from [0:inf);  // F, IX pin capacitance
    parameter real cy   = 0.5e-12 from [0:inf);  // F, IY pin capacitance
    parameter real fo   = 30e6 from (0:inf);     // Hz, the shared pole pair's frequency
    parameter real qo   = 0.5 from (0:inf);      // the pair's quality factor
    parameter real ta1  = 0.0 from [0:inf);      // s, squarer 1's path all-pass
    parameter real ta2  = 0.0 from [0:inf);      // s, squarer 2's path all-pass

    localparam real U = 1e-6;                    // A per volt of the state nodes
    localparam real UMIN = 0.1;                  // the pin law's tangent below 1 + I/p = UMIN
                                                 // (I = -0.9 p, -18 uA: beyond full scale)

    real ix, iy, sp, sm, s1, s2, r, wo, ta0, u;

    // a pin's voltage over its zero-input level: the square law, on its tangent below UMIN
    analog function real pinlaw;
        input i, rr, pp;
        real i, rr, pp, uu;
        begin
            uu = 1 + i / pp;
            if (uu >= UMIN)
                pinlaw = 2 * rr * pp * (sqrt(uu) - 1);
            else
                pinlaw = 2 * rr * pp * (sqrt(UMIN) - 1) + rr / sqrt(UMIN) * (i + pp * (1 - UMIN));
        end
    endfunction

    analog begin
        ix = V(sx) * U;
        iy = V(sy) * U;

        // pins: the receiver's current ix flows into IX; the state node sx solves
        // V(IX) = vx0 + pinlaw(ix) (KCL at sx, in volts)
        I(IX, VSSA) <+ ix + cx * ddt(V(IX, VSSA));
        I(sx) <+ vx0 + pinlaw(ix, rx, px) - V(IX, VSSA);
        I(IY, VSSA) <+ iy + cy * ddt(V(IY, VSSA));
        I(sy) <+ vy0 + pinlaw(iy, ry, py) - V(IY, VSSA);

        // the two squarers' excess currents and the rest, in uA (state units)
        sp = ix + iy;
        sm = ix - iy;
        s1 = (g * sp * sp / (8 * ib) + ecu * sp * sp * sp * sp / (16 * ib * ifs * ifs)) / U;
        s2 = (g * sm * sm / (8 * ib) + ecu * sm * sm * sm * sm / (16 * ib * ifs * ifs)) / U;
        r = (ioff + fx * ix + fy * iy + (exx * ix * ix + eyy * iy * iy) / (2 * ib)
             + (exxy * ix * ix * iy + exyy * ix * iy * iy) / (2 * ib * ifs)) / U;

        // each path's all-pass: q = x/(1 + s ta); A x = 2 q - x
        ta0 = (ta1 + ta2) / 2;
        I(q1) <+ V(q1) - s1 + ta1 * ddt(V(q1));
        I(q2) <+ V(q2) - s2 + ta2 * ddt(V(q2));
        I(q0) <+ V(q0) - r + ta0 * ddt(V(q0));
        u = (2 * V(q1) - s1) - (2 * V(q2) - s2) + (2 * V(q0) - r);

        // the shared pole pair: ddt(po) = wo*pv, ddt(pv) = wo*(u - po - pv/qo)
        wo = 2 * `M_PI * fo;
        I(po) <+ ddt(V(po)) / wo - V(pv);
        I(pv) <+ ddt(V(pv)) / wo + V(pv) / qo + V(po) - u;

        // out of IOUT into the load
        I(IOUT, VSSA) <+ -V(po) * U;
    end
endmodule
