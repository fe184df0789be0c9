// Self-checking bench of the wake-up sequencer rqm_seq, for the RTL and, with
// -DGATE, for the synthesised netlist on the kit's functional cell models.
//
//   iverilog -g2012 -o tb.vvp tests/seq/tb_rqm_seq.sv rtl/rqm_seq.sv
//   iverilog -g2012 -DGATE -DFUNCTIONAL -DUNIT_DELAY=#1 -o tb.vvp
//            tests/seq/tb_rqm_seq.sv build/seq/rqm_seq.v <kit primitives.v> <kit sky130_fd_sc_hd.v>
//
// Prints 'failures = N', 'unknown_outputs = N' and 'NAME: N passed, N failed';
// exits 1 if any check failed. Edge numbering: E1 is the first CLK rise after
// PD falls; an output with count N must move on E(N+2).
`timescale 1ns / 1ps

module tb_rqm_seq;

  localparam real T          = 31.25;  // 32 MHz
  localparam int  N_BIAS     = 4;
  localparam int  N_FAST_END = 12;
  localparam int  N_IN       = 18;
  localparam int  N_OUT      = 24;
  localparam int  N_READY    = 56;
`ifdef GATE
  localparam string NAME   = "seq_gates";
  localparam real   T_REC  = 2.0;  // a PD fall this close before E1 may miss it
  localparam real   T_CLR  = 3.0;  // PD rise to all outputs low, unit delays
`else
  localparam string NAME   = "seq_rtl";
  localparam real   T_REC  = 0.0;
  localparam real   T_CLR  = 0.0;
`endif

  logic CLK = 1'b0;
  logic PD;                       // X until the bench raises it: power-up
  logic READY, en_bias, en_fast, en_in, en_out;

  rqm_seq dut (.CLK, .PD, .READY, .en_bias, .en_fast, .en_in, .en_out);

  always #(T / 2) CLK = ~CLK;     // rising edges at T/2 + k*T

  int passed = 0, failed = 0, unknown = 0;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %0.3f ns: %s", $realtime, what);
    end
  endtask

  // ---- Monitors: edges since PD fell, and every output move -------------
  int  edges;
  real t_fall;
  int  rise_edge[5], nrise[5], fall_edge, nfall;
  real rise_t[5];
  wire [4:0] outs = {READY, en_out, en_in, en_fast, en_bias};
  string oname[5] = '{"en_bias", "en_fast", "en_in", "en_out", "READY"};
  int    ocount[5] = '{N_BIAS, N_BIAS, N_IN, N_OUT, N_READY};

  always @(posedge CLK) edges++;

  for (genvar i = 0; i < 5; i++) begin : g_mon
    always @(posedge outs[i]) begin
      rise_edge[i] = edges;
      rise_t[i]    = $realtime;
      nrise[i]++;
    end
  end
  always @(negedge en_fast) if (PD === 1'b0) begin
    fall_edge = edges;
    nfall++;
  end

  // Chaining and known values after PD first went high, on every clock.
  bit armed = 0;
  always @(negedge CLK) if (armed) begin
    for (int i = 0; i < 5; i++)
      if ($isunknown(outs[i])) unknown++;
    check(!$isunknown(outs), "an output is X after PD has been high");
    check(!en_fast || en_bias, "en_fast high without en_bias");
    check(!en_in   || en_bias, "en_in high without en_bias");
    check(!en_out  || en_in,   "en_out high without en_in");
    check(!READY   || en_out,  "READY high without en_out");
    if (PD) check(outs === 5'b0, "an output high while PD is high");
  end

  // ---- Stimulus ------------------------------------------------------------
  // Lower PD now, note its phase against CLK, clear the records.
  real t_rise, d_fall;
  always @(posedge CLK) t_rise = $realtime;

  task automatic lower_pd();
    PD     = 1'b0;
    t_fall = $realtime;
    d_fall = t_fall - t_rise;     // PD fell d_fall after a CLK rise
    edges  = 0;
    nfall  = 0;
    for (int i = 0; i < 5; i++) nrise[i] = 0;
  endtask

  // Lower PD d ns after a CLK rise.
  task automatic release_pd(input real d);
    @(posedge CLK);
    #(d);
    lower_pd();
  endtask

  // Raise PD at time now and check everything is low T_CLR later.
  task automatic assert_pd(input string why);
    PD = 1'b1;
    #(T_CLR + 0.01);
    check(outs === 5'b0, {"outputs not cleared at once by PD (", why, ")"});
  endtask

  real t_ready_min = 1.0e9, t_ready_max = 0.0;

  // A whole wake from lower_pd: exact edges, READY window, one move each.
  task automatic check_wake(input string why);
    real phi;
    int  slip;
    string s;
    phi = T - d_fall;                         // PD fall to E1
    repeat (N_READY + 4) @(posedge CLK);
    #1;
    s = $sformatf("%s, PD %0.2f ns after a CLK rise", why, d_fall);
    slip = rise_edge[0] - (N_BIAS + 2);
    check(slip == 0 || (slip == 1 && phi < T_REC),
          $sformatf("en_bias rose on E%0d, not E%0d (%s)", rise_edge[0], N_BIAS + 2, s));
    for (int i = 0; i < 5; i++) begin
      check(nrise[i] == 1, $sformatf("%s rose %0d times (%s)", oname[i], nrise[i], s));
      check(rise_edge[i] == ocount[i] + 2 + slip,
            $sformatf("%s rose on E%0d, count %0d wants E%0d (%s)", oname[i],
                      rise_edge[i], ocount[i], ocount[i] + 2 + slip, s));
    end
    check(nfall == 1 && fall_edge == N_FAST_END + 2 + slip,
          $sformatf("en_fast fell %0d times, on E%0d, wants E%0d (%s)", nfall,
                    fall_edge, N_FAST_END + 2 + slip, s));
    check(rise_t[4] - t_fall >= 57 * T && rise_t[4] - t_fall <= 59 * T,
          $sformatf("READY %0.2f ns after PD fell, outside 57T..59T (%s)",
                    rise_t[4] - t_fall, s));
    check(outs === 5'b11101, $sformatf("end state %b, wants 11101 (%s)", outs, s));
    $display("%s: READY %8.3f ns after PD fell, on E%0d (%s)", NAME,
             rise_t[4] - t_fall, rise_edge[4], s);
    t_ready_min = rise_t[4] - t_fall < t_ready_min ? rise_t[4] - t_fall : t_ready_min;
    t_ready_max = rise_t[4] - t_fall > t_ready_max ? rise_t[4] - t_fall : t_ready_max;
  endtask

  real phases[8] = '{0.3, 3.0, 7.8, 15.625, 22.0, 28.0, 30.5, 31.0};

  initial begin
    // Power-up with PD high and no clock edge yet: asynchronous clear.
    #1 PD = 1'b1;
    #4;
    for (int i = 0; i < 5; i++)
      if ($isunknown(outs[i])) unknown++;
    check(outs === 5'b0, "outputs not low at power-up with PD high, before any clock");
    armed = 1;
    repeat (3) @(posedge CLK);

    // 1. Every phase of PD against CLK.
    foreach (phases[k]) begin
      release_pd(phases[k]);
      check_wake("phase sweep");
      // 2. The counter holds: 200 more clocks, nothing moves.
      if (k == 0) begin
        repeat (200) begin
          @(negedge CLK);
          check(outs === 5'b11101, "outputs moved after READY");
        end
        check(nrise[4] == 1 && nfall == 1, "an output moved again after READY");
      end
      @(negedge CLK);
      #(k * 1.7);
      assert_pd("after a wake");
      repeat (2) @(posedge CLK);
    end

    // 3. A 50 ns PD pulse while awake clears everything at once, and the
    //    bias stays off for the synchroniser and 4 counts after it.
    release_pd(10.0);
    check_wake("before the short pulse");
    @(posedge CLK);
    #7.0;
    assert_pd("50 ns pulse");
    #(50.0 - T_CLR - 0.01);
    lower_pd();
    repeat (N_BIAS + 1) @(posedge CLK);
    #(T / 2);
    check(en_bias === 1'b0, "en_bias on before the synchroniser and 4 counts after a 50 ns pulse");
    check(nrise[0] == 0, "en_bias rose early after the 50 ns pulse");
    check_wake("after the 50 ns pulse");

    // 4. PD high mid-wake: with en_fast high, then with en_in high; held for
    //    three clocks, each followed by a full wake.
    foreach (ocount[j]) if (j == 1 || j == 2) begin
      assert_pd("before mid-wake");
      repeat (2) @(posedge CLK);
      release_pd(12.0);
      repeat (ocount[j] + 4) @(posedge CLK);
      #5.0;
      check(j == 1 ? outs === 5'b00011 : outs === 5'b00101,
            $sformatf("state %b before the mid-wake PD", outs));
      assert_pd($sformatf("mid-wake, %s high", oname[j]));
      repeat (3) @(posedge CLK);
      check(outs === 5'b0, "outputs not low while PD held high mid-wake");
      release_pd(20.0);
      check_wake($sformatf("after PD mid-wake with %s high", oname[j]));
    end

    $display("%s: PD fall to READY %0.3f .. %0.3f ns over all wakes (57T..59T = %0.2f..%0.2f)",
             NAME, t_ready_min, t_ready_max, 57 * T, 59 * T);
    $display("failures = %0d", failed);
    $display("unknown_outputs = %0d", unknown);
    $display("%s: %0d passed, %0d failed", NAME, passed, failed);
    if (failed != 0) $fatal(1, "%s: %0d checks failed", NAME, failed);
    $finish;
  end

  // A bound on the run, by clock count.
  initial begin
    repeat (3000) @(posedge CLK);
    $fatal(1, "%s: bench did not finish within 3000 clocks", NAME);
  end

endmodule
