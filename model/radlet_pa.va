// Radlet behavioural model: the transistor-level blocks of the Class-E PA as three
// continuous-time devices (OpenVAF, loaded into ngspice as OSDI).
//
//   radlet_sw_va    the cascode switch: two gate-controlled on-conductances (halves a and b, with
//                   the common-gate device lumped in) and the nonlinear drain capacitance at d;
//                   each range takes its own parameters, fitted at its own cascode gate bias (in
//                   the low range, half a is the segment alone and isat the common-gate device's
//                   limit at the low range's vcg)
//   radlet_drv_va   the input buffer, driver chain and cascode-bias pump: a memoryless limiter
//                   from the input sine to the switch gates, an input admittance, and a supply
//                   current that carries the chain's C V^2 f0 power
//   radlet_bank_va  the switched range bank at rfout: MIM in series with a switch (on-conductance
//                   in the high range, off C always)
//
// Range pin: l = 0.5 (1 + tanh((V(lo) - V(vdd)/2) / 50 mV)), 0 in the high range (lo = 0),
// 1 in the low range (lo = vdd).
//
// Only continuous-time operators are used (no event or delay operators): every device is a smooth
// function of its node voltages and their time derivatives.

`include "constants.vams"
`include "disciplines.vams"

// Width of the range pin's tanh, V: lo is static and rail to rail, so any width well under
// vdd/2 serves; 50 mV keeps the blend smooth for the solver.
`define LO_WIDTH 0.05

// ln(1 + exp(u)) without overflow
`define SOFTPLUS(u) (max((u), 0.0) + ln(1.0 + exp(-abs(u))))

// 20-80% of 0.5 (1 + tanh(u)) spans 2 atanh(0.6) = ln 4 = 1.3863 of u.
`define TANH_2080 1.3863

// ---------------------------------------------------------------------------------------------
// Cascode switch: I(d) = I_lin / sqrt(1 + (I_lin / I_sat)^2) + dQ(V(d))/dt
//   I_lin = V(d) G / (1 + ron_cg G),  G = sa/ron_a + sb/ron_b  (the CS halves in parallel behind
//           the common-gate device's ron_cg, which both share)
//   I_sat = isat (sa^alpha + sb^alpha)  (each half's saturated current: the switch current is
//           limited by it as the gate falls, so the drain rises before the gate is low)
//   gate state  sa = sp((V(ga) - vth)/vgw) / sp((vgon - vth)/vgw), sb alike from gb, with
//               sp(u) = ln(1 + exp(u)): the conductance rises linearly with the overdrive above
//               vth and falls off exponentially below it; 1 at vgon, where ron_a, ron_b were taken
//   drain C     C(V) = cfix + cj0 / (1 + V/vj)^mj + cstep/2 (1 - tanh((V - vstep)/vsw))
//               for V >= 0;  C(V) = C(0) below 0. The step is mid's C seen through the
//               common-gate device while it conducts (d below about vcg - V_GS).
//   charge      Q(V) = cfix V + cj0 vj ((1 + V/vj)^(1-mj) - 1) / (1 - mj)
//                      + cstep/2 (V - vsw (lncosh((V - vstep)/vsw) - lncosh(-vstep/vsw)))
//               for V >= 0, with lncosh(u) = |u| + ln(1 + exp(-2|u|)) - ln 2 (no overflow);
//               Q(V) = C(0) V for V < 0
// ---------------------------------------------------------------------------------------------
module radlet_sw_va(d, ga, gb, vss);
    inout d, ga, gb, vss;
    electrical d, ga, gb, vss;

    parameter real ron_a = 1.6 from (0:inf);     // ohm, on-resistance of CS half a
    parameter real ron_b = 1.6 from (0:inf);     // ohm, on-resistance of CS half b
    parameter real ron_cg = 0.3 from [0:inf);    // ohm, on-resistance of the common-gate device
    parameter real vth = 0.6;                    // V, gate threshold of the state function
    parameter real vgw = 0.05 from (0:inf);      // V, softness of the turn-on (sp argument 1)
    parameter real vgon = 1.8;                   // V, gate level at which ron_a, ron_b hold
    parameter real isat = 1.0 from (0:inf);      // A, one half's saturated current at vgon
    parameter real alpha = 1.3 from (0:inf);     // 1, exponent of the saturated current in the state
    parameter real cfix = 2.1e-12 from [0:inf);  // F, bias-independent part of the drain C
    parameter real cj0 = 2.5e-12 from [0:inf);   // F, junction part of the drain C at 0 V
    parameter real vj = 0.8 from (0:inf);        // V, junction built-in potential
    parameter real mj = 0.5 from [0:1);          // 1, junction grading coefficient
    parameter real cstep = 0.0 from [0:inf);     // F, mid's C seen at d while the CG conducts
    parameter real vstep = 1.3;                  // V, drain voltage at the middle of that step
    parameter real vsw = 0.2 from (0:inf);       // V, width of the step (tanh argument 1)

    real vds, sa, sb, g, ilin, isw, q, u, u0, lc, lc0, c0;

    analog begin
        vds = V(d, vss);
        sa = `SOFTPLUS((V(ga, vss) - vth) / vgw) / `SOFTPLUS((vgon - vth) / vgw);
        sb = `SOFTPLUS((V(gb, vss) - vth) / vgw) / `SOFTPLUS((vgon - vth) / vgw);
        u0 = -vstep / vsw;
        lc0 = abs(u0) + ln(1.0 + exp(-2.0 * abs(u0))) - ln(2.0);
        if (vds >= 0.0) begin
            u = (vds - vstep) / vsw;
            lc = abs(u) + ln(1.0 + exp(-2.0 * abs(u))) - ln(2.0);
            q = cfix * vds + cj0 * vj * (pow(1.0 + vds / vj, 1.0 - mj) - 1.0) / (1.0 - mj)
                + 0.5 * cstep * (vds - vsw * (lc - lc0));
        end else begin
            c0 = cfix + cj0 + 0.5 * cstep * (1.0 - tanh(u0));
            q = c0 * vds;
        end
        g = sa / ron_a + sb / ron_b;
        ilin = vds * g / (1.0 + ron_cg * g);
        isw = isat * (pow(sa, alpha) + pow(sb, alpha));
        // ilin isw / sqrt(isw^2 + ilin^2): ilin while small against isw, isw beyond; the 1e-30 A^2
        // keeps the ratio defined with both gates fully off
        I(d, vss) <+ ilin * isw / sqrt(isw * isw + ilin * ilin + 1e-30) + ddt(q);
    end
endmodule

// ---------------------------------------------------------------------------------------------
// Driver chain as a memoryless limiter.
//   x     = V(gin) / vin_pk                     input, normalised to the expected sine's peak
//   d     = (1 - l) duty_hi + l duty_lo         on-duty of the gates in the present range
//   x_th  = cos(pi d)                           a unit sine is above x_th for the fraction d
//   x_w   = 2 pi f0 edge sqrt(1 - x_th^2) / 1.3863   slope of the sine at x_th times the 20-80% edge
//   V(ga) = kswing V(vdd) 0.5 (1 + tanh((x - x_th) / x_w))
//   V(gb) = V(ga) (1 - l)                       half b held low in the low range
//   I(gin) = V(gin)/rin + cin dV(gin)/dt        input admittance (buffer's self-bias R and C)
//   I(vdd) = ((1 - l) cdrv_hi + l cdrv_lo) f0 V(vdd)    supply power C V^2 f0 of the chain
// ---------------------------------------------------------------------------------------------
module radlet_drv_va(gin, lo, vdd, ga, gb, vss);
    inout gin, lo, vdd, ga, gb, vss;
    electrical gin, lo, vdd, ga, gb, vss;

    parameter real f0 = 2.4e9 from (0:inf);        // Hz, carrier
    parameter real vin_pk = 0.7 from (0:inf);      // V, peak of the sine expected at gin
    parameter real duty_hi = 0.53 from (0:1);      // 1, gates' on-duty in the high range
    parameter real duty_lo = 0.53 from (0:1);      // 1, gates' on-duty in the low range
    // `edge` is a Verilog-AMS keyword, so the parameter is an escaped identifier. OpenVAF names an
    // escaped identifier by its text less the first and last character: `\edge\ ` is `edge` to
    // ngspice (the standard spelling `\edge ` would come out as `edg`).
    parameter real \edge\ = 45e-12 from (0:inf);     // s, gates' 20-80% edge
    parameter real kswing = 1.0 from (0:inf);      // 1, gate swing as a share of vdd
    parameter real rin = 1e3 from (0:inf);         // ohm, input resistance at gin
    parameter real cin = 0.5e-12 from [0:inf);     // F, input capacitance at gin
    parameter real cdrv_hi = 5.4e-12 from [0:inf); // F, switched C of the chain, high range
    parameter real cdrv_lo = 3.3e-12 from [0:inf); // F, switched C of the chain, low range

    real vsup, l, duty, x, x_th, x_w, vga;

    analog begin
        vsup = V(vdd, vss);
        l = 0.5 * (1.0 + tanh((V(lo, vss) - vsup / 2.0) / `LO_WIDTH));
        duty = (1.0 - l) * duty_hi + l * duty_lo;
        x = V(gin, vss) / vin_pk;
        x_th = cos(`M_PI * duty);
        x_w = 2.0 * `M_PI * f0 * \edge\ * sqrt(1.0 - x_th * x_th) / `TANH_2080;
        vga = kswing * vsup * 0.5 * (1.0 + tanh((x - x_th) / x_w));
        V(ga, vss) <+ vga;
        V(gb, vss) <+ vga * (1.0 - l);
        I(gin, vss) <+ V(gin, vss) / rin + cin * ddt(V(gin, vss));
        I(vdd, vss) <+ ((1.0 - l) * cdrv_hi + l * cdrv_lo) * f0 * vsup;
    end
endmodule

// ---------------------------------------------------------------------------------------------
// Range bank: cmim from out to the switch node x; from x to vss the switch, an on-conductance
// (1 - l)/ron and its off C cswoff (always there).
//   I(out, x) = cmim dV(out, x)/dt
//   I(x, vss) = V(x) (1 - l)/ron + cswoff dV(x)/dt + G_HOLD V(x)
// G_HOLD (1 nS) only gives x a DC solution while the switch is off (the drawn bank holds its
// switch nodes at vdd through hold resistors); at 2.4 GHz it is 1e-7 of cswoff's admittance.
// ---------------------------------------------------------------------------------------------
`define G_HOLD 1e-9

module radlet_bank_va(out, lo, vdd, vss);
    inout out, lo, vdd, vss;
    electrical out, lo, vdd, vss;
    electrical x;

    parameter real cmim = 2.1e-12 from [0:inf);    // F, bank MIM (all of it)
    parameter real ron = 0.53 from (0:inf);        // ohm, bank switch on-resistance (high range)
    parameter real cswoff = 3.0e-12 from [0:inf);  // F, bank switch off C at x

    real l;

    analog begin
        l = 0.5 * (1.0 + tanh((V(lo, vss) - V(vdd, vss) / 2.0) / `LO_WIDTH));
        I(out, x) <+ cmim * ddt(V(out, x));
        I(x, vss) <+ V(x, vss) * ((1.0 - l) / ron + `G_HOLD) + cswoff * ddt(V(x, vss));
    end
endmodule
