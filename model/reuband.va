// Behavioural model of the reuband LNA for one band code, fitted to the extracted core.
`include "disciplines.vams"

module reuband(in, out, gnd);
  inout in, out, gnd;
  electrical in, out, gnd;

  // compressed input and the states of the second-order sections
  electrical drive;
  electrical y11_1a, y11_1b, y11_2a, y11_2b, y11_3a, y11_3b, y11_4a, y11_4b;
  electrical y21_1a, y21_1b, y21_2a, y21_2b, y21_3a, y21_3b, y21_4a, y21_4b;
  electrical y22_1a, y22_1b, y22_2a, y22_2b, y22_3a, y22_3b, y22_4a, y22_4b;

  // FREQUENCY SCALE
  // Every section is written in s / w0, so its coefficients stay near one.
  parameter real w0 = 2.513274123e10 from (0:inf);
  parameter real gs = 1e-3 from (0:inf);  // scale of the state equations, A/V

  // INPUT ADMITTANCE Y11 (S)
  parameter real y11_d = 0;
  parameter real y11_1a0 = 1, y11_1a1 = 1, y11_1b0 = 0, y11_1b1 = 0;
  parameter real y11_2a0 = 1, y11_2a1 = 1, y11_2b0 = 0, y11_2b1 = 0;
  parameter real y11_3a0 = 1, y11_3a1 = 1, y11_3b0 = 0, y11_3b1 = 0;
  parameter real y11_4a0 = 1, y11_4a1 = 1, y11_4b0 = 0, y11_4b1 = 0;

  // TRANSFER ADMITTANCE Y21 (S)
  parameter real y21_d = 0;
  parameter real y21_1a0 = 1, y21_1a1 = 1, y21_1b0 = 0, y21_1b1 = 0;
  parameter real y21_2a0 = 1, y21_2a1 = 1, y21_2b0 = 0, y21_2b1 = 0;
  parameter real y21_3a0 = 1, y21_3a1 = 1, y21_3b0 = 0, y21_3b1 = 0;
  parameter real y21_4a0 = 1, y21_4a1 = 1, y21_4b0 = 0, y21_4b1 = 0;

  // OUTPUT ADMITTANCE Y22 (S)
  parameter real y22_d = 0;
  parameter real y22_1a0 = 1, y22_1a1 = 1, y22_1b0 = 0, y22_1b1 = 0;
  parameter real y22_2a0 = 1, y22_2a1 = 1, y22_2b0 = 0, y22_2b1 = 0;
  parameter real y22_3a0 = 1, y22_3a1 = 1, y22_3b0 = 0, y22_3b1 = 0;
  parameter real y22_4a0 = 1, y22_4a1 = 1, y22_4b0 = 0, y22_4b1 = 0;

  // STAGES
  // Drain current about the bias point, i = sum c_ij x^i y^j (A, x and y in V), and the
  // gate (alpha) and drain (beta) excursions per volt at the input port, in phase with it
  // (alpha is negative where the gate swings against the port).
  parameter real m2_alpha = 0, m2_beta = 0;
  parameter real m2_c10 = 1, m2_c01 = 0, m2_c20 = 0, m2_c11 = 0, m2_c02 = 0;
  parameter real m2_c30 = 0, m2_c21 = 0, m2_c12 = 0, m2_c03 = 0;
  parameter real m1_alpha = 0, m1_beta = 0;
  parameter real m1_c10 = 1, m1_c01 = 0, m1_c20 = 0, m1_c11 = 0, m1_c02 = 0;
  parameter real m1_c30 = 0, m1_c21 = 0, m1_c12 = 0, m1_c03 = 0;
  parameter real m5_alpha = 0, m5_beta = 0;
  parameter real m5_c10 = 1, m5_c01 = 0, m5_c20 = 0, m5_c11 = 0, m5_c02 = 0;
  parameter real m5_c30 = 0, m5_c21 = 0, m5_c12 = 0, m5_c03 = 0;

  analog function real current;
    input x, y, c10, c01, c20, c11, c02, c30, c21, c12, c03;
    real x, y, c10, c01, c20, c11, c02, c30, c21, c12, c03;
    begin
      current = c10*x + c01*y + c20*x*x + c11*x*y + c02*y*y
              + c30*x*x*x + c21*x*x*y + c12*x*y*y + c03*y*y*y;
    end
  endfunction

  // A stage passes on the odd part of its current along its operating line, scaled back to
  // an input-referred voltage. The band-pass networks between stages stop the even products
  // (DC, the difference tone and the second harmonic) before they reach the next gate.
  analog function real stage;
    input u, alpha, beta, c10, c01, c20, c11, c02, c30, c21, c12, c03;
    real u, alpha, beta, c10, c01, c20, c11, c02, c30, c21, c12, c03;
    real slope;
    begin
      slope = c10*alpha + c01*beta;
      if (slope == 0)
        stage = u;
      else
        stage = 0.5*(current(alpha*u, beta*u, c10, c01, c20, c11, c02, c30, c21, c12, c03)
                   - current(-alpha*u, -beta*u, c10, c01, c20, c11, c02, c30, c21, c12, c03))
              / slope;
    end
  endfunction

  real vin, vout, u2, u1, u5;
  real i11, i21, i22, excess;

  analog begin
    vin = V(in, gnd);
    vout = V(out, gnd);

    // STAGE CHAIN
    // The boost stage M2 drives the gate of the common-gate device M1, whose drain current
    // reaches the buffer M5 through the tank.
    u2 = stage(vin, m2_alpha, m2_beta, m2_c10, m2_c01, m2_c20, m2_c11, m2_c02,
               m2_c30, m2_c21, m2_c12, m2_c03);
    u1 = stage(u2, m1_alpha, m1_beta, m1_c10, m1_c01, m1_c20, m1_c11, m1_c02,
               m1_c30, m1_c21, m1_c12, m1_c03);
    u5 = stage(u1, m5_alpha, m5_beta, m5_c10, m5_c01, m5_c20, m5_c11, m5_c02,
               m5_c30, m5_c21, m5_c12, m5_c03);
    I(drive) <+ gs*(V(drive) - u5);

    // INPUT CURRENT OF THE COMMON-GATE STAGE
    // M1's source is the input, so the part of its current that departs from the linear one
    // flows in the input port as well. Y11 already holds the linear part.
    excess = 0.5*(current(m1_alpha*u2, m1_beta*u2, m1_c10, m1_c01, m1_c20, m1_c11, m1_c02,
                          m1_c30, m1_c21, m1_c12, m1_c03)
                - current(-m1_alpha*u2, -m1_beta*u2, m1_c10, m1_c01, m1_c20, m1_c11, m1_c02,
                          m1_c30, m1_c21, m1_c12, m1_c03))
           - (m1_c10*m1_alpha + m1_c01*m1_beta)*u2;

    // SECOND-ORDER SECTIONS
    // Each section is x1' = x2, x2' = u - a0 x1 - a1 x2, and gives b0 x1 + b1 x2.
    I(y11_1a) <+ gs*(ddt(V(y11_1a))/w0 - V(y11_1b));
    I(y11_1b) <+ gs*(ddt(V(y11_1b))/w0 + y11_1a0*V(y11_1a) + y11_1a1*V(y11_1b) - vin);
    I(y11_2a) <+ gs*(ddt(V(y11_2a))/w0 - V(y11_2b));
    I(y11_2b) <+ gs*(ddt(V(y11_2b))/w0 + y11_2a0*V(y11_2a) + y11_2a1*V(y11_2b) - vin);
    I(y11_3a) <+ gs*(ddt(V(y11_3a))/w0 - V(y11_3b));
    I(y11_3b) <+ gs*(ddt(V(y11_3b))/w0 + y11_3a0*V(y11_3a) + y11_3a1*V(y11_3b) - vin);
    I(y11_4a) <+ gs*(ddt(V(y11_4a))/w0 - V(y11_4b));
    I(y11_4b) <+ gs*(ddt(V(y11_4b))/w0 + y11_4a0*V(y11_4a) + y11_4a1*V(y11_4b) - vin);

    I(y21_1a) <+ gs*(ddt(V(y21_1a))/w0 - V(y21_1b));
    I(y21_1b) <+ gs*(ddt(V(y21_1b))/w0 + y21_1a0*V(y21_1a) + y21_1a1*V(y21_1b) - V(drive));
    I(y21_2a) <+ gs*(ddt(V(y21_2a))/w0 - V(y21_2b));
    I(y21_2b) <+ gs*(ddt(V(y21_2b))/w0 + y21_2a0*V(y21_2a) + y21_2a1*V(y21_2b) - V(drive));
    I(y21_3a) <+ gs*(ddt(V(y21_3a))/w0 - V(y21_3b));
    I(y21_3b) <+ gs*(ddt(V(y21_3b))/w0 + y21_3a0*V(y21_3a) + y21_3a1*V(y21_3b) - V(drive));
    I(y21_4a) <+ gs*(ddt(V(y21_4a))/w0 - V(y21_4b));
    I(y21_4b) <+ gs*(ddt(V(y21_4b))/w0 + y21_4a0*V(y21_4a) + y21_4a1*V(y21_4b) - V(drive));

    I(y22_1a) <+ gs*(ddt(V(y22_1a))/w0 - V(y22_1b));
    I(y22_1b) <+ gs*(ddt(V(y22_1b))/w0 + y22_1a0*V(y22_1a) + y22_1a1*V(y22_1b) - vout);
    I(y22_2a) <+ gs*(ddt(V(y22_2a))/w0 - V(y22_2b));
    I(y22_2b) <+ gs*(ddt(V(y22_2b))/w0 + y22_2a0*V(y22_2a) + y22_2a1*V(y22_2b) - vout);
    I(y22_3a) <+ gs*(ddt(V(y22_3a))/w0 - V(y22_3b));
    I(y22_3b) <+ gs*(ddt(V(y22_3b))/w0 + y22_3a0*V(y22_3a) + y22_3a1*V(y22_3b) - vout);
    I(y22_4a) <+ gs*(ddt(V(y22_4a))/w0 - V(y22_4b));
    I(y22_4b) <+ gs*(ddt(V(y22_4b))/w0 + y22_4a0*V(y22_4a) + y22_4a1*V(y22_4b) - vout);

    // PORT CURRENTS
    // The reverse transfer Y12 is left out: S12 of the macro lies near -59 dB.
    i11 = y11_d*vin
        + y11_1b0*V(y11_1a) + y11_1b1*V(y11_1b)
        + y11_2b0*V(y11_2a) + y11_2b1*V(y11_2b)
        + y11_3b0*V(y11_3a) + y11_3b1*V(y11_3b)
        + y11_4b0*V(y11_4a) + y11_4b1*V(y11_4b);
    i21 = y21_d*V(drive)
        + y21_1b0*V(y21_1a) + y21_1b1*V(y21_1b)
        + y21_2b0*V(y21_2a) + y21_2b1*V(y21_2b)
        + y21_3b0*V(y21_3a) + y21_3b1*V(y21_3b)
        + y21_4b0*V(y21_4a) + y21_4b1*V(y21_4b);
    i22 = y22_d*vout
        + y22_1b0*V(y22_1a) + y22_1b1*V(y22_1b)
        + y22_2b0*V(y22_2a) + y22_2b1*V(y22_2b)
        + y22_3b0*V(y22_3a) + y22_3b1*V(y22_3b)
        + y22_4b0*V(y22_4a) + y22_4b1*V(y22_4b);

    I(in, gnd) <+ i11 - excess;
    I(out, gnd) <+ i21 + i22;
  end
endmodule
