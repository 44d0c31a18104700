// Nahlo regulator model

`include "constants.vams"
`include "disciplines.vams"

module nahlo_ldo(vin, vout, vss);
  inout vin, vout, vss;
  electrical vin, vout, vss;
  electrical pg, hold, drive, adapt, trip, sense;

  // Rest point at 50 uA, and the VPUMP that bounds PG
  parameter real vout_rest = 1.8;
  parameter real pg_rest = 2.8;
  parameter real vpump = 5.0;

  // Pass device, EKV law with a body factor
  parameter real is_pass = 1e-3 from (0:inf);
  parameter real vt0 = 0.9;
  parameter real body = 1.2 from (0:inf);
  parameter real slope = 1.5 from (0:inf);
  parameter real dibl = 0 from [0:inf);
  parameter real vds_fit = 1.5;

  // Capacitances
  parameter real c_pg = 20e-12 from (0:inf);
  parameter real c_gs = 2e-12 from [0:inf);
  parameter real c_gd = 0.5e-12 from [0:inf);
  parameter real c_out = 5e-12 from [0:inf);
  parameter real c_couple = 4e-12 from (0:inf);
  parameter real c_sense = 1e-12 from (0:inf);

  // Error stage: output resistance at PG, and the share of VOUT that the gate hold
  // capacitors pass to VGN and VGP above their corner
  parameter real r_pg = 1e6 from (0:inf);
  parameter real k_hold = 0.25 from [0:1);
  parameter real f_hold = 250e3 from (0:inf);

  // Mirror pole at rest (at both adaptive levels) and at two currents of each sign, flat beyond
  parameter real f_mirror = 5e6 from (0:inf);
  parameter real f_mirror_high = 10e6 from (0:inf);
  parameter real i_fall1 = 50e-6 from (0:inf), f_fall1 = 30e6 from (0:inf);
  parameter real i_fall2 = 2e-3 from (0:inf), f_fall2 = 100e6 from (0:inf);
  parameter real i_rise1 = 10e-6 from (0:inf), f_rise1 = 30e6 from (0:inf);
  parameter real i_rise2 = 100e-6 from (0:inf), f_rise2 = 100e6 from (0:inf);

  // Adaptive bias: pass current at the two tabulated levels (50 uA and 5 mA loads), and the
  // pole through which the adaptive bias follows it at each level
  parameter real ipass_rest = 100e-6 from (0:inf);
  parameter real ipass_high = 5e-3 from (0:inf);
  parameter real pg_high = 3.0;
  parameter real f_adapt = 1e6 from (0:inf);
  parameter real f_adapt_high = 1e6 from (0:inf);

  // Tables on a uniform grid, 17 points each
  parameter real dv_first = -0.3;
  parameter real dv_step = 0.0375 from (0:inf);
  parameter real ds_first = -0.3;
  parameter real ds_step = 0.02 from (0:inf);

  // Interpolation scales of the tables
  parameter real gd_scale = 1e-6 from (0:inf), ox_scale = 1e-6 from (0:inf);
  parameter real ga_scale = 1e-6 from (0:inf), oa_scale = 1e-6 from (0:inf);
  parameter real dt_scale = 1e-6 from (0:inf);

  // Current into PG against VOUT minus its rest value
  parameter real gd0 = 0, gd1 = 0, gd2 = 0, gd3 = 0, gd4 = 0, gd5 = 0, gd6 = 0, gd7 = 0, gd8 = 0,
                 gd9 = 0, gd10 = 0, gd11 = 0, gd12 = 0, gd13 = 0, gd14 = 0, gd15 = 0, gd16 = 0;

  // Current into VOUT from the error stage, its output sink and the bleed
  parameter real ox0 = 0, ox1 = 0, ox2 = 0, ox3 = 0, ox4 = 0, ox5 = 0, ox6 = 0, ox7 = 0, ox8 = 0,
                 ox9 = 0, ox10 = 0, ox11 = 0, ox12 = 0, ox13 = 0, ox14 = 0, ox15 = 0, ox16 = 0;

  // Both again with the adaptive bias and the PG (pg_high) of ipass_high
  parameter real ga0 = 0, ga1 = 0, ga2 = 0, ga3 = 0, ga4 = 0, ga5 = 0, ga6 = 0, ga7 = 0, ga8 = 0,
                 ga9 = 0, ga10 = 0, ga11 = 0, ga12 = 0, ga13 = 0, ga14 = 0, ga15 = 0, ga16 = 0;
  parameter real oa0 = 0, oa1 = 0, oa2 = 0, oa3 = 0, oa4 = 0, oa5 = 0, oa6 = 0, oa7 = 0, oa8 = 0,
                 oa9 = 0, oa10 = 0, oa11 = 0, oa12 = 0, oa13 = 0, oa14 = 0, oa15 = 0, oa16 = 0;

  // Detector current into SENSE against SENSE minus its rest value
  parameter real dt0 = 0, dt1 = 0, dt2 = 0, dt3 = 0, dt4 = 0, dt5 = 0, dt6 = 0, dt7 = 0, dt8 = 0,
                 dt9 = 0, dt10 = 0, dt11 = 0, dt12 = 0, dt13 = 0, dt14 = 0, dt15 = 0, dt16 = 0;

  // Droop boost: detector current at the trip point, MBST over MTD, trip-node charge and swing
  parameter real i_trip = 4e-6 from (0:inf);
  parameter real boost_ratio = 40 from [0:inf);
  parameter real q_trip = 100e-15 from (0:inf);
  parameter real x_swing = 0.07 from (0:inf);

  // Interpolate a table in asinh(i / scale), which is linear near zero and logarithmic beyond,
  // so an exponential between two points is not overstated. The scale is the table's slope at
  // rest times half a grid step, which keeps the zero crossing where the block puts it. Past either end the table holds its
  // end value plus 1 nA a grid step, because a flat end leaves VOUT with no conductance at the
  // first iterations of the operating point.
  analog function real lookup;
    input u, scale, y0, y1, y2, y3, y4, y5, y6, y7, y8, y9, y10, y11, y12, y13, y14, y15, y16;
    real u, scale, y0, y1, y2, y3, y4, y5, y6, y7, y8, y9, y10, y11, y12, y13, y14, y15, y16;
    real k, ya, yb, beyond;
    begin
      beyond = 0;
      if (u < 0) beyond = 1e-9 * u * (y1 > y0 ? 1 : -1);
      if (u > 16) beyond = 1e-9 * (u - 16) * (y16 > y15 ? 1 : -1);
      k = floor(min(max(u, 0), 15.999));
      if (k < 1) begin ya = y0; yb = y1; end
      else if (k < 2) begin ya = y1; yb = y2; end
      else if (k < 3) begin ya = y2; yb = y3; end
      else if (k < 4) begin ya = y3; yb = y4; end
      else if (k < 5) begin ya = y4; yb = y5; end
      else if (k < 6) begin ya = y5; yb = y6; end
      else if (k < 7) begin ya = y6; yb = y7; end
      else if (k < 8) begin ya = y7; yb = y8; end
      else if (k < 9) begin ya = y8; yb = y9; end
      else if (k < 10) begin ya = y9; yb = y10; end
      else if (k < 11) begin ya = y10; yb = y11; end
      else if (k < 12) begin ya = y11; yb = y12; end
      else if (k < 13) begin ya = y12; yb = y13; end
      else if (k < 14) begin ya = y13; yb = y14; end
      else if (k < 15) begin ya = y14; yb = y15; end
      else begin ya = y15; yb = y16; end
      ya = asinh(ya / scale);
      yb = asinh(yb / scale);
      lookup = scale * sinh(ya + (yb - ya) * (min(max(u, 0), 16) - k)) + beyond;
    end
  endfunction

  // Mirror pole against the mirrored current, through two measured points and flat beyond
  analog function real pole;
    input current, f0, i1, f1, i2, f2;
    real current, f0, i1, f1, i2, f2;
    begin
      if (current < i1)
        pole = f0 + (f1 - f0) * current / i1;
      else if (current < i2)
        pole = f1 + (f2 - f1) * (current - i1) / (i2 - i1);
      else
        pole = f2;
    end
  endfunction

  // EKV interpolation function
  analog function real ekv;
    input x;
    real x;
    begin
      if (x > 60)
        ekv = x * x / 4;
      else
        ekv = pow(ln(1 + exp(x / 2)), 2);
    end
  endfunction

  real ut, error, vsense, u, share, room_up, room_down, f_rest, i_pass, i_rest, i_high, i_drive, i_out, i_detect, travel, i_feed, i_diode, f_pole;

  analog begin
    ut = $vt;
    vsense = V(sense, vss);

    // Keep PG between VSS and VPUMP, as the fold mirrors and the boost cannot drive it past them
    room_up = 1 / (1 + limexp((V(pg, vss) - vpump + 0.15) / 0.03));
    room_down = 1 / (1 + limexp((0.15 - V(pg, vss)) / 0.03));

    // Pass device, forward less reverse
    i_pass = is_pass * (ekv((V(pg, vss) - vt0 - body * V(vout, vss)) / (slope * ut))
                        - ekv((V(pg, vss) - vt0 - body * V(vin, vss)) / (slope * ut)))
             * (1 + dibl * (V(vin, vout) - vds_fit));
    I(vin, vout) <+ i_pass;
    I(pg, vout) <+ ddt(c_gs * V(pg, vout));
    I(pg, vss) <+ ddt(c_pg * V(pg, vss));
    I(pg, vin) <+ ddt(c_gd * V(pg, vin));
    I(vout, vss) <+ ddt(c_out * V(vout, vss));

    // Adaptive bias, the pass current through its pole; ADAPT holds the current in mA
    share = max((1e-3 * V(adapt) - ipass_rest) / (ipass_high - ipass_rest), 0);
    I(adapt) <+ 1e-12 * `M_TWO_PI * (f_adapt + min(share, 1) * (f_adapt_high - f_adapt))
                 * (V(adapt) - 1e3 * i_pass);
    I(adapt) <+ ddt(1e-12 * V(adapt));

    // Gate hold: VGN and VGP follow VOUT by k_hold above f_hold, which MNC and MPC then do not see
    I(hold) <+ ddt(1e-12 * (V(hold) - k_hold * V(vout, vss)));
    I(hold) <+ 1e-12 * `M_TWO_PI * f_hold * V(hold);
    error = V(vout, vss) - vout_rest - V(hold);

    // Error stage currents from the block tables, between the two adaptive levels
    u = (error - dv_first) / dv_step;
    i_rest = lookup(u, gd_scale, gd0, gd1, gd2, gd3, gd4, gd5, gd6, gd7, gd8,
                    gd9, gd10, gd11, gd12, gd13, gd14, gd15, gd16);
    i_high = lookup(u, ga_scale, ga0, ga1, ga2, ga3, ga4, ga5, ga6, ga7, ga8,
                    ga9, ga10, ga11, ga12, ga13, ga14, ga15, ga16);
    i_drive = i_rest + share * (i_high - i_rest);
    i_rest = lookup(u, ox_scale, ox0, ox1, ox2, ox3, ox4, ox5, ox6, ox7, ox8,
                    ox9, ox10, ox11, ox12, ox13, ox14, ox15, ox16);
    i_high = lookup(u, oa_scale, oa0, oa1, oa2, oa3, oa4, oa5, oa6, oa7, oa8,
                    oa9, oa10, oa11, oa12, oa13, oa14, oa15, oa16);
    i_out = i_rest + share * (i_high - i_rest);
    I(vss, vout) <+ i_out;

    // Mirror lag, its pole rising with the mirrored current; DRIVE holds the current in mA
    // A positive current comes through the PMOS mirror, a negative one through the NMOS mirror.
    // The adaptive bias raises the pole at rest, and the measured points scale with it.
    f_rest = f_mirror + min(share, 1) * (f_mirror_high - f_mirror);
    if (V(drive) > 0)
      f_pole = f_rest / f_mirror * pole(1e-3 * V(drive), f_mirror, i_fall1, f_fall1, i_fall2, f_fall2);
    else
      f_pole = f_rest / f_mirror * pole(-1e-3 * V(drive), f_mirror, i_rise1, f_rise1, i_rise2, f_rise2);
    I(drive) <+ 1e-12 * `M_TWO_PI * f_pole * (V(drive) - 1e3 * i_drive);
    I(drive) <+ ddt(1e-12 * V(drive));
    I(vss, pg) <+ 1e-3 * (V(drive) > 0 ? room_up : room_down) * V(drive)
                 - (V(pg, vss) - pg_rest - min(share, 1) * (pg_high - pg_rest)) / r_pg;

    // Droop boost, SENSE held at its rest value as 0 V
    I(vout, sense) <+ ddt(c_couple * V(vout, sense));
    I(sense, vss) <+ ddt(c_sense * V(sense, vss));
    i_detect = lookup((vsense - ds_first) / ds_step, dt_scale, dt0, dt1, dt2, dt3, dt4, dt5, dt6, dt7, dt8,
                     dt9, dt10, dt11, dt12, dt13, dt14, dt15, dt16);
    I(vss, sense) <+ i_detect;

    // Trip node, as the share of its travel from the parked level to where MTD turns on
    // The feed holds it with up to i_trip, MTD takes what the detector draws beyond that,
    // and MBST copies MTD into PG. MTD's current at the parked level is taken off, so the
    // boost is off at rest.
    travel = V(trip, vss);
    i_feed = i_trip * travel / pow(1 + pow(abs(travel), 8), 0.125);
    i_diode = i_trip * (limexp((travel - 1) / x_swing) - exp(-1 / x_swing));
    I(trip, vss) <+ i_feed + i_diode - i_detect;
    I(trip, vss) <+ ddt(q_trip * V(trip, vss));
    I(vss, pg) <+ room_up * boost_ratio * i_diode;
  end
endmodule
