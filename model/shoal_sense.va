// ---- shoal_sense.va : behavioural model of the microphone preamplifier ----

`include "constants.vams"
`include "disciplines.vams"

module shoal_sense(MIC, OUT, VDD, VSS, BOOST);
  inout MIC, OUT, VDD, VSS, BOOST;
  electrical MIC, OUT, VDD, VSS, BOOST;

  // sense amplifier's input, its first pole, M1's gate (VG), reference, boost share
  electrical inp, pole, gate, ref, boosted;

  // feedback and sense amplifier
  parameter real rf       = 80e3    from (0:inf);    // feedback resistance, ohm
  parameter real a0       = 1e4     from (1:inf);    // open-loop gain
  parameter real f_pole   = 20      from (0:inf);    // dominant pole, Hz
  parameter real c_in     = 0.3e-12 from [0:inf);    // input capacitance, F
  parameter real v_ref    = 0.9;                     // drain reference, V
  parameter real out_low  = 0.1;                     // lowest output, V
  parameter real out_top  = 0.3;                     // highest output below VDD, V
  parameter real r_out    = 10      from (0:inf);    // output resistance, ohm

  // microphone source and servo
  parameter real i_source = 20e-6   from (0:inf);    // M1's current at vsg_source, A
  parameter real vsg_source = 0.8;                   // M1's source-gate voltage there, V
  parameter real gm_source = 120e-6 from (0:inf);    // M1's transconductance, S
  parameter real gm_servo = 1e-9    from (0:inf);    // servo transconductance, S
  parameter real i_servo  = 50e-12  from (0:inf);    // servo tail current, A
  parameter real c_int    = 90e-12  from (0:inf);    // integrator capacitance, F
  parameter real gm_boost = 1e-6    from (0:inf);    // servo transconductance, boosted, S
  parameter real i_boost  = 100e-9  from (0:inf);    // servo tail current, boosted, A
  parameter real tau_release = 30e-6 from (0:inf);   // boost current's decay at release, s
  parameter real v_logic  = 1.8     from (0:inf);    // BOOST's high level (the supply), V

  // noise: white density and flicker corner of each block
  parameter real en_white  = 0      from [0:inf);    // sense amplifier input, V/sqrt(Hz)
  parameter real en_corner = 0      from [0:inf);    // Hz
  parameter real in_white  = 0      from [0:inf);    // microphone source, A/sqrt(Hz)
  parameter real in_corner = 0      from [0:inf);
  parameter real is_white  = 0      from [0:inf);    // servo output, A/sqrt(Hz)
  parameter real is_corner = 0      from [0:inf);
  parameter real er_white  = 0      from [0:inf);    // drain reference, V/sqrt(Hz)
  parameter real er_corner = 0      from [0:inf);

  real out_high, out_mid, out_half, v_open, gm_now, i_now;

  analog begin
    // drain reference with its noise
    V(ref, VSS) <+ v_ref;
    V(ref, VSS) <+ white_noise(er_white*er_white, "reference")
                   + flicker_noise(er_white*er_white*er_corner, 1, "reference_flicker");

    // sense amplifier: input noise, one pole, soft output limits
    V(inp, MIC) <+ white_noise(en_white*en_white, "sense")
                   + flicker_noise(en_white*en_white*en_corner, 1, "sense_flicker");
    I(MIC, VSS) <+ c_in*ddt(V(MIC, VSS));
    I(pole, VSS) <+ V(pole, VSS) - a0*V(ref, inp)
                    + ddt(V(pole, VSS))/(`M_TWO_PI*f_pole);
    out_high = V(VDD, VSS) - out_top;
    out_mid  = 0.5*(out_high + out_low);
    out_half = 0.5*(out_high - out_low);
    v_open   = out_mid + out_half*tanh((V(pole, VSS) - out_mid)/out_half);
    I(OUT, VSS) <+ (V(OUT, VSS) - v_open)/r_out;

    // feedback resistor
    I(OUT, MIC) <+ V(OUT, MIC)/rf + white_noise(4*`P_K*$temperature/rf, "feedback");

    // boost share: BOOST over its logic high level, decaying with the bias generator's release
    I(boosted, VSS) <+ V(boosted, VSS) - V(BOOST, VSS)/v_logic
                       + tau_release*ddt(V(boosted, VSS));

    // servo: pulls VG down while OUT is above VREFQ, limited by its tail current
    gm_now = gm_servo + (gm_boost - gm_servo)*V(boosted, VSS);
    i_now  = i_servo + (i_boost - i_servo)*V(boosted, VSS);
    I(VDD, gate) <+ -i_now*tanh(gm_now*V(OUT, ref)/i_now);
    I(gate, VDD) <+ c_int*ddt(V(gate, VDD));
    I(VDD, gate) <+ white_noise(is_white*is_white, "servo")
                   + flicker_noise(is_white*is_white*is_corner, 1, "servo_flicker");

    // microphone source M1, linear about its operating point
    I(VDD, MIC) <+ i_source + gm_source*(V(VDD, gate) - vsg_source);
    I(VDD, MIC) <+ white_noise(in_white*in_white, "source")
                   + flicker_noise(in_white*in_white*in_corner, 1, "source_flicker");
  end
endmodule
