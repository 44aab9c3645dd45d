`timescale 1ns / 1ps

// complex third-order leapfrog filter, I and Q, as real-number equations stepped at STEP_NS
//
// integrator n holds the differential output v and its slope w. With the inputs' conductances g = G'/C and
// lead capacitors c = C_lead/C, and an ota of dc gain a0 and one pole at gbw_eff in place,
//   dw/dt = gbw_eff ((sum g v + c w) - (1 + eps + 1/a0) w - (sum g / a0) v),  dv/dt = w,  eps = sum g / gbw_eff
// which is -(sum of (G' + s C_lead) V) / (s C) times 1/(1 + eps + s/gbw_eff) with the dc leak of a finite a0
module filter_model #(
  parameter real STEP_NS = 0.25
) (
  input  real        in_i,
  input  real        in_q,
  input  logic [4:0] code,
  input  real        a0,
  input  real        gbw_eff_hz,
  input  real        rc_zero_ns,
  input  real        rc_step_ns,
  output real        out_i,
  output real        out_q
);

  // prototype: chebyshev-i, 0.25 db, n = 3, ripple corner 1.3 mhz, shifted to 4.092 mhz
  localparam real PI = 3.141592653589793;
  localparam real G1 = 1.3034;
  localparam real G2 = 1.1463;
  localparam real WP = 2 * PI * 1.3e6;
  localparam real WC = 2 * PI * 4.092e6;

  // resistors as sized for c_nom = 2 pf at code 13 and a design gbw_eff of 190 mhz (stage1, stage3)
  localparam real CNOM = 2e-12;
  localparam real GBW_DESIGN = 2 * PI * 190e6;
  localparam real R1 = G1 / (WP * CNOM);
  localparam real R2 = G2 / (WP * CNOM);
  localparam real RX = 1 / (WC * CNOM);
  localparam real EPS1 = (4 / R1 + 1 / RX) / (CNOM * GBW_DESIGN);
  localparam real EPS3 = (2 / R1 + 1 / RX) / (CNOM * GBW_DESIGN);

  // drawn stage2: r' of ten and three rppd segments, cmim leads, 35 ff of array wiring on each bank
  localparam real R2_DRAWN = 10 * (25.355 * 256.9 + 72);
  localparam real RX2_DRAWN = 3 * (23.405 * 256.9 + 72);
  localparam real C2_LEAD = 17.3e-15;
  localparam real CX2_LEAD = 62.3e-15;
  localparam real C2_WIRING = 35e-15;

  // bank and replica: 48 fixed units plus the code, four banks on r_rep in the replica
  localparam real C_UNIT = 32.4e-15;
  localparam real R_REP = 4 * (119.05 * 256.9 + 72);

  // corner's rc scale: the replica's rc against its design value, which every filter resistor and bank
  // shares because both are rppd and cmim of the same kinds
  real scale;

  // coefficients: g = 1/(r' scale c) in 1/s, c = c_lead/c, for stage k's input (a), own damping or
  // feedback (d) and cross path (x)
  real g_in1, c_in1, g_d1, c_d1, g_x1, c_x1;
  real g_a2, c_a2, g_x2, c_x2;
  real g_a3, c_a3, g_x3, c_x3;
  real settle [1:3] = '{1.0, 1.0, 1.0};
  real leak [1:3];
  real decay [1:3];

  function automatic real conductance(input real r, input real c);
    return 1 / (r * scale * c);
  endfunction

  always @(code, a0, gbw_eff_hz, rc_zero_ns, rc_step_ns) begin : coefficients
    real c1, c2, total;

    if ($isunknown(code))
      disable coefficients;

    scale = (rc_zero_ns + rc_step_ns * code) * 1e-9 / (R_REP * 4 * C_UNIT * (48 + code));
    c1 = C_UNIT * (48 + code);
    c2 = c1 + C2_WIRING;

    g_in1 = conductance(R1 / 2 * (1 - EPS1), c1);
    c_in1 = 1 / (R1 / 2 * (1 - EPS1) * GBW_DESIGN) / c1;
    g_d1 = conductance(R1 * (1 - EPS1), c1);
    c_d1 = 1 / (R1 * (1 - EPS1) * GBW_DESIGN) / c1;
    g_x1 = conductance(RX * (1 - EPS1), c1);
    c_x1 = 1 / (RX * (1 - EPS1) * GBW_DESIGN) / c1;

    g_a2 = conductance(R2_DRAWN, c2);
    c_a2 = C2_LEAD / c2;
    g_x2 = conductance(RX2_DRAWN, c2);
    c_x2 = CX2_LEAD / c2;

    g_a3 = conductance(R1 * (1 - EPS3), c1);
    c_a3 = 1 / (R1 * (1 - EPS3) * GBW_DESIGN) / c1;
    g_x3 = conductance(RX * (1 - EPS3), c1);
    c_x3 = 1 / (RX * (1 - EPS3) * GBW_DESIGN) / c1;

    // eps and the dc leak from the total conductance at each virtual ground
    for (int k = 1; k <= 3; k++) begin
      total = k == 1 ? g_in1 + 2 * g_d1 + g_x1 : k == 2 ? 2 * g_a2 + g_x2 : 2 * g_a3 + g_x3;
      settle[k] = 1 + total / (2 * PI * gbw_eff_hz) + 1 / a0;
      leak[k] = total / a0;
      decay[k] = $exp(-2 * PI * gbw_eff_hz * settle[k] * STEP_NS * 1e-9);
    end
  end

  // states: outputs v and slopes w of the six integrators, and the sources
  real vi1 = 0, wi1 = 0, vq1 = 0, wq1 = 0;
  real vi2 = 0, wi2 = 0, vq2 = 0, wq2 = 0;
  real vi3 = 0, wi3 = 0, vq3 = 0, wq3 = 0;
  real xi = 0, xq = 0, dxi = 0, dxq = 0;

  // input currents of the six integrators from a set of states
  task automatic currents(input real vi1, wi1, vq1, wq1, vi2, wi2, vq2, wq2, vi3, wi3, vq3, wq3,
                          output real ii1, iq1, ii2, iq2, ii3, iq3);
    // stage1: 2 in - x1 - x2, and the cross path
    ii1 = g_in1 * xi + c_in1 * dxi - g_d1 * (vi1 + vi2) - c_d1 * (wi1 + wi2) - g_x1 * vq1 - c_x1 * wq1;
    iq1 = g_in1 * xq + c_in1 * dxq - g_d1 * (vq1 + vq2) - c_d1 * (wq1 + wq2) + g_x1 * vi1 + c_x1 * wi1;

    // stage2: x1 - x3
    ii2 = g_a2 * (vi1 - vi3) + c_a2 * (wi1 - wi3) - g_x2 * vq2 - c_x2 * wq2;
    iq2 = g_a2 * (vq1 - vq3) + c_a2 * (wq1 - wq3) + g_x2 * vi2 + c_x2 * wi2;

    // stage3: x2 - x3
    ii3 = g_a3 * (vi2 - vi3) + c_a3 * (wi2 - wi3) - g_x3 * vq3 - c_x3 * wq3;
    iq3 = g_a3 * (vq2 - vq3) + c_a3 * (wq2 - wq3) + g_x3 * vi3 + c_x3 * wi3;
  endtask

  // one step of an integrator for a held input current, the ota's pole stepped exactly
  task automatic advance(input real v, w, current, input int k, output real next_v, next_w);
    real target;
    target = (current - leak[k] * v) / settle[k];
    next_w = target + (w - target) * decay[k];
    next_v = v + STEP_NS * 1e-9 * (w + next_w) / 2;
  endtask

  // heun: the currents at both ends of the step, averaged, so the coupling carries no step of delay;
  // the states are held while the code is unknown, before the logic's reset
  always #(STEP_NS) begin : step
    real ii1, iq1, ii2, iq2, ii3, iq3;
    real ji1, jq1, ji2, jq2, ji3, jq3;
    real pi1, ui1, pq1, uq1, pi2, ui2, pq2, uq2, pi3, ui3, pq3, uq3;

    if ($isunknown(code))
      disable step;

    dxi = (in_i - xi) / (STEP_NS * 1e-9);
    dxq = (in_q - xq) / (STEP_NS * 1e-9);
    xi = in_i;
    xq = in_q;

    currents(vi1, wi1, vq1, wq1, vi2, wi2, vq2, wq2, vi3, wi3, vq3, wq3, ii1, iq1, ii2, iq2, ii3, iq3);
    advance(vi1, wi1, ii1, 1, pi1, ui1);
    advance(vq1, wq1, iq1, 1, pq1, uq1);
    advance(vi2, wi2, ii2, 2, pi2, ui2);
    advance(vq2, wq2, iq2, 2, pq2, uq2);
    advance(vi3, wi3, ii3, 3, pi3, ui3);
    advance(vq3, wq3, iq3, 3, pq3, uq3);

    currents(pi1, ui1, pq1, uq1, pi2, ui2, pq2, uq2, pi3, ui3, pq3, uq3, ji1, jq1, ji2, jq2, ji3, jq3);
    advance(vi1, wi1, (ii1 + ji1) / 2, 1, vi1, wi1);
    advance(vq1, wq1, (iq1 + jq1) / 2, 1, vq1, wq1);
    advance(vi2, wi2, (ii2 + ji2) / 2, 2, vi2, wi2);
    advance(vq2, wq2, (iq2 + jq2) / 2, 2, vq2, wq2);
    advance(vi3, wi3, (ii3 + ji3) / 2, 3, vi3, wi3);
    advance(vq3, wq3, (iq3 + jq3) / 2, 3, vq3, wq3);
    out_i = vi3;
    out_q = vq3;
  end

endmodule
