// ----------------------------------------------------------------------------
// gibres.va
// Tuned fully differential MFB biquad, behavioural model
// ----------------------------------------------------------------------------
`include "disciplines.vams"
`include "constants.vams"

// R_T of the PTAT in LSB: 22 fixed diffusion units, then poly units
`define FIXED_UNITS 22.0
`define BIT3_UNITS  8.0

module gibres_filter(inp, inn, outp, outn);
  inout inp, inn, outp, outn;
  electrical inp, inn, outp, outn;
  electrical xp, xn, vip, vin, od;
  electrical g1p, g2p, g3p, g1n, g2n, g3n;

  // ---- trim code ---------------------------------------------------------------
  (* type = "instance" *) parameter integer code = 8 from [0:15];

  // ---- tuning law, polynomials in T - tref -----------------------------------
  parameter real tref         = 27      from [-273.15:inf);
  parameter real imaster      = 17.5e-9 from (0:inf);
  parameter real imaster_tc1  = 0;
  parameter real imaster_tc2  = 0;
  parameter real rho          = 1       from (0:inf);
  parameter real rho_tc1      = 0;
  parameter real rho_tc2      = 0;
  parameter real vab          = 31e-3   from (0:inf);
  parameter real vab_tc1      = 0;
  parameter real vab_tc2      = 0;
  parameter real vab_bias     = 0;
  parameter real vab_bias_tc1 = 0;
  parameter real vab_bias_tc2 = 0;
  parameter real ssf          = 1.05    from (0:inf);
  parameter real ssf_tc1      = 0;
  parameter real ssf_tc2      = 0;

  // ---- channel shape at tmeas, scaled with absolute temperature --------------
  parameter real tmeas        = 27      from [-273.15:inf);
  parameter real kcm          = 30      from [0:inf);
  parameter real kg           = 25      from [0:inf);
  parameter real vsig         = 0.035   from (0:inf);

  // ---- gate bootstrap, each slave resistor -----------------------------------
  parameter real cga          = 1.04e-12  from [0:inf);
  parameter real cgb          = 1.04e-12  from [0:inf);
  parameter real cgg          = 0.19e-12  from [0:inf);
  parameter real rgate        = 1e9       from (0:inf);

  // ---- capacitors ------------------------------------------------------------
  parameter real cfp          = 7.5e-12   from (0:inf);
  parameter real cfn          = 7.5e-12   from (0:inf);
  parameter real cx           = 16.9e-12  from (0:inf);
  parameter real cpx          = 0         from [0:inf);
  parameter real cpv          = 0         from [0:inf);

  // ---- amplifier -------------------------------------------------------------
  parameter real a0           = 1e4       from (1:inf);
  parameter real fu           = 1e6       from (0:inf);

  (* desc = "slave resistance at the code and temperature", units = "Ohm" *) real rslave;
  (* desc = "master current", units = "A" *) real imaster_t;
  (* desc = "V_os1 + V_os2 across the master", units = "V" *) real vab_t;

  real dt, ratio, low, poly_units, rt_units, rho_t, i_zero, v_zero, exponent, small_signal;
  real kcm_t, kg_t, vsig_t, vicm, wp;

  analog function real poly;
    input value, tc1, tc2, dt;
    real value, tc1, tc2, dt;
    begin
      poly = value*(1 + tc1*dt + tc2*dt*dt);
    end
  endfunction

  // Subthreshold channel between a and b with the well held: the conductance
  // is 1/r with the ends' mean at vref and the gate at rest, and the current
  // grows as sinh of the voltage across.
  analog function real channel;
    input va, vb, vg, vref, r, k, kgate, vs;
    real va, vb, vg, vref, r, k, kgate, vs;
    begin
      channel = 2*vs/r*exp(k*((va + vb)/2 - vref) - kgate*vg)*sinh((va - vb)/(2*vs));
    end
  endfunction

  analog begin
    // ---- tuning law --------------------------------------------------------------
    // imaster and vab hold at code 0. I_master falls as 1/R_T, and V_AB
    // follows the tuning op-amps' bias current, which scales with it.
    dt  = $temperature - `P_CELSIUS0 - tref;

    low        = code % 8;
    poly_units = low + (code >= 8 ? `BIT3_UNITS + low*`BIT3_UNITS/`FIXED_UNITS : 0);
    rho_t      = poly(rho, rho_tc1, rho_tc2, dt);
    rt_units   = `FIXED_UNITS + rho_t*poly_units;

    i_zero    = poly(imaster, imaster_tc1, imaster_tc2, dt);
    imaster_t = i_zero*`FIXED_UNITS/rt_units;

    v_zero   = poly(vab, vab_tc1, vab_tc2, dt);
    exponent = vab_bias + vab_bias_tc1*dt + vab_bias_tc2*dt*dt;
    vab_t    = v_zero*pow(imaster_t/i_zero, exponent);

    small_signal = poly(ssf, ssf_tc1, ssf_tc2, dt);
    rslave       = 4*vab_t/imaster_t*small_signal;

    // ---- channel shape -------------------------------------------------------
    ratio  = (tmeas + `P_CELSIUS0)/$temperature;
    kcm_t  = kcm*ratio;
    kg_t   = kg*ratio;
    vsig_t = vsig/ratio;

    vicm = (V(inp) + V(inn))/2;
    wp   = `M_TWO_PI*fu/a0;

    // ---- resistors, one side each ------------------------------------------
    I(inp, xp)  <+ channel(V(inp), V(xp),   V(g1p), vicm, rslave, kcm_t, kg_t, vsig_t);
    I(xp, outn) <+ channel(V(xp),  V(outn), V(g2p), vicm, rslave, kcm_t, kg_t, vsig_t);
    I(xp, vip)  <+ channel(V(xp),  V(vip),  V(g3p), vicm, rslave, kcm_t, kg_t, vsig_t);
    I(inn, xn)  <+ channel(V(inn), V(xn),   V(g1n), vicm, rslave, kcm_t, kg_t, vsig_t);
    I(xn, outp) <+ channel(V(xn),  V(outp), V(g2n), vicm, rslave, kcm_t, kg_t, vsig_t);
    I(xn, vin)  <+ channel(V(xn),  V(vin),  V(g3n), vicm, rslave, kcm_t, kg_t, vsig_t);

    // ---- gates -----------------------------------------------------------------
    // Each gate node is the gate's departure from its rest level vg, so it
    // sits at 0 V at DC.
    I(g1p, inp)  <+ cga*ddt(V(g1p, inp));
    I(g1p, xp)   <+ cgb*ddt(V(g1p, xp));
    I(g2p, xp)   <+ cga*ddt(V(g2p, xp));
    I(g2p, outn) <+ cgb*ddt(V(g2p, outn));
    I(g3p, xp)   <+ cga*ddt(V(g3p, xp));
    I(g3p, vip)  <+ cgb*ddt(V(g3p, vip));
    I(g1n, inn)  <+ cga*ddt(V(g1n, inn));
    I(g1n, xn)   <+ cgb*ddt(V(g1n, xn));
    I(g2n, xn)   <+ cga*ddt(V(g2n, xn));
    I(g2n, outp) <+ cgb*ddt(V(g2n, outp));
    I(g3n, xn)   <+ cga*ddt(V(g3n, xn));
    I(g3n, vin)  <+ cgb*ddt(V(g3n, vin));

    I(g1p) <+ cgg*ddt(V(g1p)) + V(g1p)/rgate;
    I(g2p) <+ cgg*ddt(V(g2p)) + V(g2p)/rgate;
    I(g3p) <+ cgg*ddt(V(g3p)) + V(g3p)/rgate;
    I(g1n) <+ cgg*ddt(V(g1n)) + V(g1n)/rgate;
    I(g2n) <+ cgg*ddt(V(g2n)) + V(g2n)/rgate;
    I(g3n) <+ cgg*ddt(V(g3n)) + V(g3n)/rgate;

    // ---- capacitors ----------------------------------------------------------
    I(vip, outn) <+ cfp*ddt(V(vip, outn));
    I(vin, outp) <+ cfn*ddt(V(vin, outp));
    I(xp, xn)    <+ cx*ddt(V(xp, xn));
    I(xp)        <+ cpx*ddt(V(xp));
    I(xn)        <+ cpx*ddt(V(xn));
    I(vip)       <+ cpv*ddt(V(vip));
    I(vin)       <+ cpv*ddt(V(vin));

    // ---- amplifier: dominant pole, output common mode at the input's -------
    I(od) <+ V(od) - a0*V(vip, vin) + ddt(V(od))/wp;
    V(outp) <+ vicm + V(od)/2;
    V(outn) <+ vicm - V(od)/2;
  end
endmodule
