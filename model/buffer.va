//------------------------------------------------------------------------------
// buffer.va  behavioural model of the bulk-driven buffer
//------------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module buffer_model(vdda, vssa, inp, inn, out, iref, en, init);

inout vdda, vssa, inp, inn, out, iref, en, init;
electrical vdda, vssa, inp, inn, out, iref, en, init;
electrical vd, x, zc, gq;

//------------------------------------------------------------------------------
// Parameters
//------------------------------------------------------------------------------
// The defaults are not the fit of any corner. A deck includes the card that the
// model bench fits at its corner, which sets every parameter below.
//             name          default     range           unit  meaning
parameter real gm1         = 1.17e-7   from (0:inf);  // S    first-stage transconductance
parameter real r1          = 2.88e9    from (0:inf);  // Ohm  first-stage output resistance at x
parameter real slew_rate   = 1.48e4    from (0:inf);  // V/s  saturated first-stage current over cc
parameter real fp1         = 2.36e4    from (0:inf);  // Hz   equivalent pole of the first-stage Gm
parameter real vos         = -1.1e-4;                 // V    input offset, added to inp - inn
parameter real cin         = 1.33e-12  from [0:inf);  // F    capacitance of each input, wells included
parameter real cc          = 2.25e-12  from (0:inf);  // F    Miller capacitor from x to zc
parameter real rz          = 1.5e6     from (0:inf);  // Ohm  nulling resistor from zc to out
parameter real c1          = 3.7e-14   from [0:inf);  // F    further capacitance of x
parameter real vx0         = 0.276     from (0:inf);  // V    quiescent level of x above vssa
parameter real gmn         = 5.64e-7   from (0:inf);  // S    output-stage gm at DC (NMOS)
parameter real gmp         = 1.12e-6   from [0:inf);  // S    gm added by the coupled PMOS gate
parameter real fq          = 180.0     from (0:inf);  // Hz   corner of the PMOS gate coupling
parameter real r2          = 8.6e7     from (0:inf);  // Ohm  output resistance
parameter real vo_hi_drop  = 2.4e-5    from [0:inf);  // V    upper output limit below vdda
parameter real vo_lo_drop  = 0.0127    from [0:inf);  // V    lower output limit above vssa
parameter real vlim_w      = 0.005     from (0:inf);  // V    knee width of the limits
parameter real glim        = 1.0e-4    from (0:inf);  // S    slope beyond the limits
parameter real iq          = 1.01e-7   from [0:inf);  // A    quiescent current, reference apart
parameter real iref_nom    = 5.09e-9   from (0:inf);  // A    reference current at vref
parameter real vref        = 0.293     from (0:inf);  // V    reference pin below vdda at iref_nom
parameter real nref        = 1.3       from (0:inf);  // 1    slope factor of the reference diode
parameter real ven_th      = 0.6       from (0:inf);  // V    enable threshold, 1.2 V logic
parameter real vinit_th    = 0.6       from (0:inf);  // V    init threshold, 1.2 V logic
parameter real vlogic_w    = 0.05      from (0:inf);  // V    width of the logic transitions
parameter real ghold       = 2.5e-6    from (0:inf);  // S    hold of x at vx0, off or in init
parameter real ginit       = 1.0e-5    from (0:inf);  // S    hold of out at mid-rail in init
parameter real goff        = 1.0e-12   from (0:inf);  // S    leakage of out when off
parameter real gunit       = 1.0e-6    from (0:inf);  // S    scale of the internal filter nodes

real enable, hold, drive, mid, imax1, v_hi, v_lo, i1, i2;

// smooth ramp, ln(1 + exp(z)) without overflow
analog function real softplus;
    input z;
    real z;
    begin
        if (z > 30.0)
            softplus = z;
        else
            softplus = ln(1.0 + exp(z));
    end
endfunction

analog begin
    // logic levels
    enable = 0.5 * (1.0 + tanh((V(en, vssa) - ven_th) / vlogic_w));
    hold   = 0.5 * (1.0 + tanh((V(init, vssa) - vinit_th) / vlogic_w));
    drive  = enable * (1.0 - hold);
    mid    = 0.5 * V(vdda, vssa);

    // input capacitance of the wells
    I(inp, vssa) <+ cin * ddt(V(inp, vssa));
    I(inn, vssa) <+ cin * ddt(V(inn, vssa));

    // input difference through the first-stage pole
    I(vd, vssa) <+ gunit * (V(vd, vssa) - V(inp, inn) - vos);
    I(vd, vssa) <+ gunit / (`M_TWO_PI * fp1) * ddt(V(vd, vssa));

    // first stage, inverting into x, limited to the current that slews cc
    imax1 = slew_rate * cc;
    i1 = drive * imax1 * tanh(gm1 * V(vd, vssa) / imax1);
    I(x, vssa) <+ i1;

    // output resistance and capacitance of x
    I(x, vssa) <+ (V(x, vssa) - vx0) / r1;
    I(x, vssa) <+ c1 * ddt(V(x, vssa));

    // x held at its quiescent level while off or in init
    I(x, vssa) <+ (1.0 - drive) * ghold * (V(x, vssa) - vx0);

    // x kept within the rails
    I(x, vssa) <+ glim * vlim_w * (softplus(V(x, vdda) / vlim_w) - softplus(-V(x, vssa) / vlim_w));

    // Miller capacitor and its nulling resistor
    I(x, zc) <+ cc * ddt(V(x, zc));
    I(zc, out) <+ V(zc, out) / rz;

    // PMOS gate, a high-pass copy of x
    I(gq, vssa) <+ gunit * V(gq, vssa);
    I(gq, vssa) <+ gunit / (`M_TWO_PI * fq) * ddt(V(gq, vssa) - V(x, vssa));

    // The gate is reset while off or in init through a thousand times the unit
    // conductance, which clears it within a few microseconds.
    I(gq, vssa) <+ 1.0e3 * gunit * (1.0 - drive) * V(gq, vssa);

    // output stage, inverting from x
    i2 = enable * (gmn * (V(x, vssa) - vx0) + gmp * V(gq, vssa));
    I(out, vssa) <+ i2;
    I(out, vssa) <+ enable * (V(out, vssa) - mid) / r2;
    I(out, vssa) <+ goff * V(out, vssa);

    // mid-rail hold in init
    I(out, vssa) <+ hold * ginit * (V(out, vssa) - mid);

    // output limits near the rails
    v_hi = V(vdda, vssa) - vo_hi_drop;
    v_lo = vo_lo_drop;
    I(out, vssa) <+ glim * vlim_w * (softplus((V(out, vssa) - v_hi) / vlim_w)
                                   - softplus((v_lo - V(out, vssa)) / vlim_w));

    // quiescent current
    I(vdda, vssa) <+ enable * iq;

    // reference input, a diode-connected PMOS in weak inversion
    I(vdda, iref) <+ enable * iref_nom * limexp((V(vdda, iref) - vref) / (nref * $vt));
end

endmodule
