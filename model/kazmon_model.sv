// Kazmon real-number model

`timescale 1ns/1ps

module kazmon_model (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] code,
  input  real        vdd,
  input  real        vref,
  output logic       brownout_n
);

  // Gate difference per volt on each plate group (fgr minus fgf, tt block runs)
  // The reference, code and hysteresis groups sit on fgf, so their coefficients are the
  // magnitudes that lower the difference. k_bias is signed and near zero, because both
  // gates carry 80 bias units.
  real k_rail = 0.34038;
  real k_reference = 0.42531;
  real k_code0 = 0.0042812;
  real k_code1 = 0.0085246;
  real k_code2 = 0.017044;
  real k_code3 = 0.034104;
  real k_hysteresis = 0.0085118;
  real k_bias = 0.00023;

  // Residual offset at the gates after auto-zero, samples and latch (V)
  real offset = 0.00075;

  // Preamplifier in compare, one pole: DC gain and time constant (ns)
  real gain = 34.6;
  real tau = 344.0;

  // Rail below which the bias replica drops ready (V)
  real v_ready = 1.238;

  // Read a corner's parameters
  initial begin
    void'($value$plusargs("k_rail=%f", k_rail));
    void'($value$plusargs("k_reference=%f", k_reference));
    void'($value$plusargs("k_code0=%f", k_code0));
    void'($value$plusargs("k_code1=%f", k_code1));
    void'($value$plusargs("k_code2=%f", k_code2));
    void'($value$plusargs("k_code3=%f", k_code3));
    void'($value$plusargs("k_hysteresis=%f", k_hysteresis));
    void'($value$plusargs("k_bias=%f", k_bias));
    void'($value$plusargs("offset=%f", offset));
    void'($value$plusargs("gain=%f", gain));
    void'($value$plusargs("tau=%f", tau));
    void'($value$plusargs("v_ready=%f", v_ready));
  end

  // Sequencer
  logic ready, dec, valid;
  logic phi_r, phi_c, phi_cb, phi_a, phi_b, phi_h, latch, clr, en_hys, phi_g;
  logic [3:0] en_c;
  logic start, k1, k2, k3, k4, k5;

  kazmon_seq u_seq (
    .clk       (clk),
    .rst_n     (rst_n),
    .code      (code),
    .ready     (ready),
    .dec       (dec),
    .valid     (valid),
    .phi_r     (phi_r),
    .phi_c     (phi_c),
    .phi_cb    (phi_cb),
    .phi_a     (phi_a),
    .phi_b     (phi_b),
    .phi_h     (phi_h),
    .latch     (latch),
    .clr       (clr),
    .en_c      (en_c),
    .en_hys    (en_hys),
    .brownout_n(brownout_n),
    .start     (start),
    .k1        (k1),
    .k2        (k2),
    .k3        (k3),
    .k4        (k4),
    .k5        (k5),
    .phi_g     (phi_g)
  );

  // Delay line
  // Each step of kazmon_delay carries t_no (ns) on both edges. The sequencer's cells switch in zero
  // time, which keeps the phases in the order and non-overlap that the steps set.
  real t_no = 6.5;

  initial void'($value$plusargs("t_no=%f", t_no));

  always @(start) k1 <= #(t_no) start;
  always @(k1) k2 <= #(t_no) k1;
  always @(k2) k3 <= #(t_no) k2;
  always @(k3) k4 <= #(t_no) k3;
  always @(k4) k5 <= #(t_no) k4;

  // Bias replica
  assign ready = vdd >= v_ready;

  // Plate levels
  // The input plates sit at vss in reset and the bias plates at the rail, so each gate moves by
  // its plates' levels less the levels they had when phi_r released it.
  real rail_at_release = 0.0;
  real rail_plate, reference_plate, hysteresis_plate, bias_plate;
  real code0_plate, code1_plate, code2_plate, code3_plate;

  assign rail_plate = phi_c ? vdd : 0.0;
  assign reference_plate = phi_c ? vref : 0.0;
  assign code0_plate = en_c[0] ? vref : 0.0;
  assign code1_plate = en_c[1] ? vref : 0.0;
  assign code2_plate = en_c[2] ? vref : 0.0;
  assign code3_plate = en_c[3] ? vref : 0.0;
  assign hysteresis_plate = en_hys ? vref : 0.0;
  assign bias_plate = phi_cb ? 0.0 : vdd;

  // Gate difference, fgr minus fgf
  real difference;

  assign difference = phi_r ? 0.0
                    : k_rail * rail_plate - k_reference * reference_plate
                      - k_code0 * code0_plate - k_code1 * code1_plate
                      - k_code2 * code2_plate - k_code3 * code3_plate
                      - k_hysteresis * hysteresis_plate
                      + k_bias * (bias_plate - rail_at_release) + offset;

  // Release the gates
  always @(negedge phi_r) rail_at_release = vdd;

  // Integrate in the preamplifier
  // The output moves from its held level only after phi_h falls. Between events the difference is
  // constant, so each interval is integrated exactly, and a sample taken between two events
  // extrapolates from the last one.
  real out = 0.0;
  real out_time = 0.0;
  real out_input = 0.0;
  logic open_loop = 1'b0;

  function automatic real output_now();
    real elapsed;
    elapsed = $realtime - out_time;
    if (!open_loop || elapsed <= 0.0) return out;
    return out + (gain * out_input - out) * (1.0 - $exp(-elapsed / tau));
  endfunction

  always @(difference, phi_h, phi_r) begin
    out = output_now();
    out_time = $realtime;
    out_input = difference;
    if (phi_r || phi_h) begin
      out = 0.0;
      open_loop = 1'b0;
    end else begin
      open_loop = 1'b1;
    end
  end

  // Take samples A and B
  real sample_a = 0.0;
  real sample_b = 0.0;

  always @(negedge phi_a) sample_a = output_now();
  always @(negedge phi_b) sample_b = output_now();

  // Decide on the latch's rising edge
  initial begin
    dec = 1'b0;
    valid = 1'b0;
  end

  always @(posedge latch) begin
    dec <= sample_b > sample_a;
    valid <= 1'b1;
  end

  always @(posedge clr) valid <= 1'b0;

endmodule
