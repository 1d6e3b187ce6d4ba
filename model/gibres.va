// ----------------------------------------------------------------------------
// gibres.va
// Tuned fully differential MFB biquad, behavioural model
// ----------------------------------------------------------------------------
`include "disciplines.vams"
`include "constants.vams"

module gibres_filter(inp, inn, outp, outn);
  inout inp, inn, outp, outn;
  electrical inp, inn, outp, outn;
  electrical xp, xn, vip, vin, od;

  // ---- tuned resistors -------------------------------------------------------
  parameter real r1    = 10e6  from (0:inf);
  parameter real r2    = 10e6  from (0:inf);
  parameter real r3    = 10e6  from (0:inf);
  parameter real kcm   = 30    from [0:inf);
  parameter real vsig  = 0.05  from (0:inf);

  // ---- capacitors ------------------------------------------------------------
  parameter real cfp   = 7.5e-12   from (0:inf);
  parameter real cfn   = 7.5e-12   from (0:inf);
  parameter real cx    = 16.9e-12  from (0:inf);
  parameter real cpx   = 0         from [0:inf);
  parameter real cpv   = 0         from [0:inf);

  // ---- amplifier ---------------------------------------------------------------
  parameter real a0    = 1e4   from (1:inf);
  parameter real fu    = 1e6   from (0:inf);

  real vicm, wp;

  // Subthreshold channel between a and b with the well and gate held: the
  // conductance is 1/r at a mean level of vref and rises as exp(kcm*dV), and
  // the current grows as sinh of the voltage across.
  analog function real channel;
    input va, vb, vref, r, k, vs;
    real va, vb, vref, r, k, vs;
    begin
      channel = 2*vs/r*exp(k*((va + vb)/2 - vref))*sinh((va - vb)/(2*vs));
    end
  endfunction

  analog begin
    vicm = (V(inp) + V(inn))/2;
    wp   = `M_TWO_PI*fu/a0;

    // ---- resistors, one side each ------------------------------------------
    I(inp, xp)  <+ channel(V(inp), V(xp),   vicm, r1, kcm, vsig);
    I(xp, outn) <+ channel(V(xp),  V(outn), vicm, r2, kcm, vsig);
    I(xp, vip)  <+ channel(V(xp),  V(vip),  vicm, r3, kcm, vsig);
    I(inn, xn)  <+ channel(V(inn), V(xn),   vicm, r1, kcm, vsig);
    I(xn, outp) <+ channel(V(xn),  V(outp), vicm, r2, kcm, vsig);
    I(xn, vin)  <+ channel(V(xn),  V(vin),  vicm, r3, kcm, vsig);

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
