// Self-checking Icarus bench of rtl/wz_sar.sv against a reference model of the search.
//
// Reference (doc/interfaces.rst): during CAL the loop sees Vos + (2n - 64) u at code n; the
// comparator gives CMP = 1 exactly when that is above zero; the final code is the largest n in
// 0..63 with Vos + (2n - 64) u <= 0, and 0 when there is none.
// The comparator model here strobes on CMPCLK rising and answers TDEC_NS later from the code it
// sees on S and K (decoded back: b5 = S, b_i = K_i XNOR S), so the K encoding is checked too; it
// raises RDY TRDY_NS after CMP (the latch has the decision) and drops it when CMPCLK falls, as
// cells/wz_comparator.sp does. Part 5 repeats searches with slow decisions (up to 80 ns) and
// with strobes that give no decision at all (no RDY): the search must wait, never take a
// stale decision.
// Checks: the final code, CAL and DONE, DONE within 9 periods of RST_N rising, no strobe after
// DONE, each decision taken from a strobe whose code had stood >= 9.9 us and applied < 100 ns
// after it (D7), at least one whole period at the reset code before the first decision (D3),
// the reset code within 5 ns of RST_N falling, strobes during reset.
// Prints "failures = N" (and one line per failure, up to a cap).
`timescale 1ns/1ps

module tb_wz_sar;
  localparam real TCLK    = 10000.0;   // 100 kHz
  localparam int  U       = 16;        // one DAC unit u in model units
  parameter  real TRDY_NS = 0.5;       // RDY after CMP (the comparator's AOI and down-shift)
  real tdec_ns = 6.0;                   // comparator decision after CMPCLK rises
  int  skip_every = 0;                  // > 0: every skip_every-th strobe gives no decision
  real timeout_periods = 9.0;           // DONE within 9 periods of the release (12 with skips)

  logic CLK = 0, RST_N = 1'bx, CMP = 0, RDY = 0;   // RST_N undriven until 1 ns, as at power-up
  wire  S, CAL, CMPCLK, DONE;
  wire [4:0] K;

  wz_sar dut (.CLK(CLK), .RST_N(RST_N), .CMP(CMP), .RDY(RDY), .S(S), .K(K), .CAL(CAL), .CMPCLK(CMPCLK),
              .DONE(DONE));

  always #(TCLK/2) CLK = ~CLK;

  int  failures = 0;
  int  vos = 0;                 // offset seen by the loop, in units of u/U
  real t_release = 0.0;         // last RST_N rising edge
  real t_change = 0.0;          // last change of the code on S/K
  real t_strobe = -1.0e9;       // last CMPCLK rising edge
  real stable_at_strobe = 0.0;  // how long the code had stood at that strobe
  int  decisions = 0;           // code changes and DONE since the release
  int  strobes_in_reset = 0;
  int  strobe_count = 0;

  function automatic int code_of(input logic s, input logic [4:0] k);
    logic [5:0] b;
    b[5] = s;
    b[4:0] = ~(k ^ {5{s}});
    return b;
  endfunction

  function automatic int ref_code(input int v);
    int best = 0;
    for (int n = 0; n < 64; n++) if (v + (2*n - 64)*U <= 0) best = n;
    return best;
  endfunction

  task automatic fail(input string what);
    failures++;
    if (failures <= 40) $display("FAIL t=%0.3f ns vos=%0d: %s", $realtime, vos, what);
  endtask

  // ---- comparator model ----
  always @(posedge CMPCLK) begin
    int n;
    if (((^{S, K}) === 1'bx)) fail("unknown code at a strobe");
    n = code_of(S, K);
    t_strobe = $realtime;
    stable_at_strobe = $realtime - t_change;
    if (!RST_N) strobes_in_reset++;
    strobe_count++;
    if (skip_every == 0 || strobe_count % skip_every != 0) begin
      CMP <= #(tdec_ns) (vos + (2*n - 64)*U > 0);
      RDY <= #(tdec_ns + TRDY_NS) 1'b1;
    end
  end
  always @(negedge CMPCLK) RDY <= #1.0 1'b0;

  // ---- decision timing checks ----
  always @(S or K) begin
    if (RST_N && t_release > 0.0 && $realtime != t_change) begin   // one decision an instant
      decisions++;
      if (stable_at_strobe < 9900.0) fail($sformatf("decision from a code that stood only %0.1f ns", stable_at_strobe));
      if ($realtime - t_strobe > 100.0) fail($sformatf("code applied %0.1f ns after its strobe", $realtime - t_strobe));
      if (decisions == 1 && t_strobe - t_release < TCLK) fail("first decision less than a period after release");
      if (decisions == 1 && skip_every == 0 && (t_strobe - t_release < 2.0*TCLK - 100.0 || t_strobe - t_release > 3.0*TCLK))
        fail($sformatf("first decision's strobe %0.1f ns after release, not the third strobe", t_strobe - t_release));
    end
    t_change = $realtime;
  end
  always @(posedge DONE) if (RST_N) begin
    decisions++;
    if (stable_at_strobe < 9900.0) fail("last decision from a code that stood < 9.9 us");
    if ($realtime - t_strobe > 100.0) fail("DONE late after its strobe");
  end

  task automatic check_reset_state(input string where);
    if (S !== 1'b1 || K !== 5'b00000) fail({"code is not 100000 in reset ", where});
    if (CAL !== 1'b1) fail({"CAL not 1 in reset ", where});
    if (DONE !== 1'b0) fail({"DONE not 0 in reset ", where});
  endtask

  // RST_N low now; check the reset state 5 ns later
  task automatic assert_reset();
    RST_N = 0;
    #5;
    check_reset_state("(5 ns after RST_N fell)");
  endtask

  // release RST_N now and run one whole search; check it
  task automatic release_and_check();
    int strobes_after_done = 0;
    real t_done;
    int exp_code;
    exp_code = ref_code(vos);
    decisions = 0;
    t_release = $realtime;
    RST_N = 1;
    fork
      begin : watch
        @(posedge DONE);
      end
      begin : timeout
        #(timeout_periods*TCLK);
        if (!DONE) fail($sformatf("DONE not high %0.0f periods after release", timeout_periods));
        disable watch;
      end
    join_any
    disable fork;
    if (!DONE) return;
    t_done = $realtime;
    if (t_done - t_release > timeout_periods*TCLK) fail($sformatf("DONE after %0.1f us", (t_done - t_release)/1000.0));
    if (decisions != 6) fail($sformatf("%0d decisions instead of 6", decisions));
    // hold for three periods: code, CAL, DONE steady, no strobe
    fork
      begin : hold
        #(3.0*TCLK);
      end
      begin : count
        forever @(posedge CMPCLK) strobes_after_done++;
      end
    join_any
    disable fork;
    if (strobes_after_done != 0) fail($sformatf("%0d strobes after DONE", strobes_after_done));
    if (CMPCLK !== 1'b0) fail("CMPCLK not held low after DONE");
    if (CAL !== 1'b0) fail("CAL not 0 after DONE");
    if (DONE !== 1'b1) fail("DONE fell without reset");
    if (code_of(S, K) != exp_code || ((^{S, K}) === 1'bx))
      fail($sformatf("final code %0d, reference %0d", code_of(S, K), exp_code));
  endtask

  // wait until a given phase (ns after a CLK rising edge)
  task automatic to_phase(input real ph);
    @(posedge CLK);
    #(ph);
  endtask

  int n_runs = 0;
  int seed;
  initial begin
    real ph;
    seed = 20261222;
    // power-up: reset held for two periods, CMP unknown at first
    CMP = 1'bx;
    #1.0 RST_N = 0;
    #(2.0*TCLK);
    check_reset_state("(power-up)");
    if (strobes_in_reset < 1) fail("no strobe during reset (D3)");

    // 1. offsets across and beyond the trim range, both signs, every threshold and midway
    for (int v = -70*U; v <= 70*U; v += U/2) begin
      vos = v;
      to_phase(3000.0);
      assert_reset();
      #(TCLK);
      release_and_check();
      n_runs++;
    end
    // 2. random offsets, random release phase
    for (int r = 0; r < 200; r++) begin
      vos = $dist_uniform(seed, -66*U, 66*U);
      ph = $dist_uniform(seed, 0, 9999);
      to_phase(ph);
      assert_reset();
      #(TCLK * 0.7);
      release_and_check();
      n_runs++;
    end
    // 3. reset in the middle of a search (after 0..8 periods), short and long reset pulses
    for (int r = 0; r < 60; r++) begin
      int k;
      vos = $dist_uniform(seed, -66*U, 66*U);
      k = r % 9;
      to_phase(2000.0);
      assert_reset();
      #(TCLK);
      RST_N = 1;
      t_release = $realtime;
      decisions = 0;
      #(k*TCLK + $dist_uniform(seed, 0, 9999));
      vos = $dist_uniform(seed, -66*U, 66*U);
      t_release = 0.0;                       // the next code change is the reset, not a decision
      assert_reset();
      #($dist_uniform(seed, 1, 25000));
      release_and_check();
      n_runs++;
    end
    // 4. RST_N release swept across one clock period (D3): coarse over the period, fine near
    //    the delayed edge that the synchroniser samples on (a few ns after CLK rises)
    for (int p = 0; p < 100; p++) begin
      vos = ((p * 37) % 130 - 65) * U + 5;
      to_phase(2000.0);
      assert_reset();
      to_phase(p * 100.0);
      release_and_check();
      n_runs++;
    end
    for (int p = 0; p <= 400; p++) begin
      vos = ((p * 53) % 130 - 65) * U - 3;
      to_phase(2000.0);
      assert_reset();
      to_phase(p * 0.1);
      release_and_check();
      n_runs++;
    end
    // 5. slow decisions (metastable comparator) and strobes without a decision (no RDY)
    for (int r = 0; r < 40; r++) begin
      vos = $dist_uniform(seed, -66*U, 66*U);
      tdec_ns = (r % 2) ? 80.0 : $dist_uniform(seed, 1, 60);
      skip_every = (r < 20) ? 0 : 3 + r % 3;
      timeout_periods = (skip_every > 0) ? 12.0 : 9.0;
      to_phase($dist_uniform(seed, 0, 9999));
      assert_reset();
      #(TCLK * 1.3);
      release_and_check();
      n_runs++;
    end
    tdec_ns = 6.0;
    skip_every = 0;
    timeout_periods = 9.0;
    $display("runs = %0d", n_runs);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
