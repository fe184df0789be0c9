// Self-checking bench of the wake-up sequencer rqm_seq, for the RTL and, with
// -DGATE, for a gate netlist on the kit's functional cell models (unit delays).
//
//   iverilog -g2012 -o tb.vvp tests/seq/tb_rqm_seq.sv rtl/rqm_seq.sv
//   iverilog -g2012 -DGATE -DFUNCTIONAL -DUNIT_DELAY=#1 -o tb.vvp
//            tests/seq/tb_rqm_seq.sv NETLIST.v <kit primitives.v> <kit sky130_fd_sc_hd.v>
//
// The reference, seq_model below, is the wake timeline written from the
// specification's side, not from the RTL: E1 is the first CLK rise after PD has
// been high (a runt between edges included) that finds PD low; the outputs
// follow the number e of CLK rises since, and a PD rise clears them at once.
// Each output is compared with the model at every CLK fall. A gate netlist's
// delays make a PD edge that lands within T_AMB of a CLK rise fall on either
// side of it, and a pulse narrower than a gate delay vanish; the bench runs a
// model for each reading (PD seen late, PD seen early, narrow pulses filtered)
// and a case passes when the outputs agree with one of them at every clock and
// in their number of moves. A runt PD pulse must so clear every flop or none:
// a partial clear leaves outputs that no model shows.
//
// Other checks: READY rises 57T..59T after the last PD fall; en_bias stays low
// 5T after any PD fall; PD high clears every output within T_CLR; READY is low
// within T_AND of any of en_bias, en_in, en_out falling; no output is X or Z at
// any CLK fall once PD has been high (the reset test), from a start with every
// flop unknown and PD unknown for three clocks.
//
// Ends with 'NAME: unknown outputs N' (outputs found X or Z at a check once PD
// had been high, 0..5) and 'NAME: N passed, N failed'; scripts/seq_bench.sh
// turns them into the bench's figures. A run that does not reach them (a bound
// of 20000 clocks stops it with $fatal) is a failed run, not a count.
`timescale 1ns / 1ps

// The wake timeline: e = CLK rises since E1 (0 in power-down and before E1).
// D_CLK and D_PD delay the clock or PD as the model sees them (transport);
// W_MIN > 0 drops PD pulses narrower than W_MIN (inertial), delaying PD by it.
module seq_model #(parameter real D_CLK = 0.0, D_PD = 0.0, W_MIN = 0.0) (
  input logic CLK,
  input logic PD
);
  logic clk_m = 1'b0, pd_f, pd_m;
  int   e = 0;
  bit   seen = 1'b1;  // PD high since the last rise of clk_m

  if (W_MIN > 0.0) begin : g_filter
    assign #(W_MIN) pd_f = PD;
  end else begin : g_plain
    assign pd_f = PD;
  end
  always @(pd_f) pd_m <= #(D_PD) pd_f;
  always @(CLK)  clk_m <= #(D_CLK) CLK;

  always @(posedge pd_m) begin
    e    = 0;
    seen = 1'b1;
  end
  always @(posedge clk_m)
    if (pd_m !== 1'b0) begin
      e    = 0;
      seen = 1'b1;
    end else if (seen) begin
      e    = 1;
      seen = 1'b0;
    end else if (e > 0 && e < 100000)
      e++;
endmodule

module tb_rqm_seq;

  localparam real T          = 31.25;  // 32 MHz
  localparam int  N_BIAS     = 4;
  localparam int  N_FAST_END = 12;
  localparam int  N_IN       = 18;
  localparam int  N_OUT      = 24;
  localparam int  N_READY    = 56;
`ifdef GATE
  localparam string NAME   = "seq_gates";
  localparam real   T_AMB  = 5.0;   // PD edge this near a CLK rise may fall either side
  localparam real   W_MIN  = 1.0;   // a unit delay: narrower pulses may vanish
  localparam real   T_CLR  = 12.0;  // PD rise to every output low
  localparam real   T_AND  = 4.0;   // an enable falling to READY low
`else
  localparam string NAME   = "seq_rtl";
  localparam real   T_AMB  = 0.0;
  localparam real   W_MIN  = 0.0;
  localparam real   T_CLR  = 0.01;
  localparam real   T_AND  = 0.01;
`endif
  localparam int NV = 4;             // models: exact, PD late, PD early, narrow filtered

  logic CLK = 1'b0;
  logic PD;                          // X until the bench raises it: power-up
  logic READY, en_bias, en_fast, en_in, en_out;

  rqm_seq dut (.CLK, .PD, .READY, .en_bias, .en_fast, .en_in, .en_out);

  always #(T / 2) CLK = ~CLK;        // rising edges at T/2 + k*T

  seq_model #(.D_CLK(0.0),   .D_PD(0.0))   m0 (.CLK, .PD);
  seq_model #(.D_CLK(0.0),   .D_PD(T_AMB)) mlate (.CLK, .PD);
  seq_model #(.D_CLK(T_AMB), .D_PD(0.0))   mearly (.CLK, .PD);
  seq_model #(.D_CLK(0.0),   .D_PD(0.0), .W_MIN(W_MIN > 0.0 ? W_MIN : 0.001)) mnarrow (.CLK, .PD);

  wire [4:0] outs = {READY, en_out, en_in, en_fast, en_bias};
  string oname[5] = '{"en_bias", "en_fast", "en_in", "en_out", "READY"};

  // Expected {READY, en_out, en_in, en_fast, en_bias} e clock rises after E1.
  function automatic logic [4:0] expect_outs(input int e);
    logic b, f, i, o, r;
    b = e >= N_BIAS + 2;
    f = b && e < N_FAST_END + 2;
    i = e >= N_IN + 2;
    o = e >= N_OUT + 2;
    r = e >= N_READY + 2;
    return {r, o, i, f, b};
  endfunction

  int passed = 0, failed = 0;
  bit unk_seen[5];

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %0.3f ns: %s", $realtime, what);
    end
  endtask

  // ---- Per-case records: mismatches against each model, moves of each output
  int mm[NV], nclk;
  int rises_obs[5], falls_obs[5], rises_mod[NV][5], falls_mod[NV][5];
  logic [4:0] prev_mod[NV];
  string first_bad[NV];
  bit armed = 0;

  function automatic int model_e(input int v);
    case (v)
      0: return m0.e;
      1: return mlate.e;
      2: return mearly.e;
      default: return mnarrow.e;
    endcase
  endfunction

  task automatic start_case();
    nclk = 0;
    for (int v = 0; v < NV; v++) begin
      mm[v] = 0;
      first_bad[v] = "";
      prev_mod[v] = expect_outs(model_e(v));
      for (int i = 0; i < 5; i++) begin
        rises_mod[v][i] = 0;
        falls_mod[v][i] = 0;
      end
    end
    for (int i = 0; i < 5; i++) begin
      rises_obs[i] = 0;
      falls_obs[i] = 0;
    end
  endtask

  for (genvar i = 0; i < 5; i++) begin : g_mon
    always @(posedge outs[i]) if (armed) rises_obs[i]++;
    always @(negedge outs[i]) if (armed) falls_obs[i]++;
  end

  // Every CLK fall: each output against each model; unknown outputs.
  always @(negedge CLK) if (armed) begin
    nclk++;
    for (int i = 0; i < 5; i++)
      if ($isunknown(outs[i])) unk_seen[i] = 1'b1;
    for (int v = 0; v < NV; v++) begin
      logic [4:0] x;
      x = expect_outs(model_e(v));
      if (outs !== x) begin
        if (mm[v] == 0)
          first_bad[v] = $sformatf("at %0.2f ns outputs %b, model %b (e %0d)",
                                   $realtime, outs, x, model_e(v));
        mm[v]++;
      end
      for (int i = 0; i < 5; i++) begin
        if (!prev_mod[v][i] && x[i]) rises_mod[v][i]++;
        if (prev_mod[v][i] && !x[i]) falls_mod[v][i]++;
      end
      prev_mod[v] = x;
    end
  end

  // A case passes when one model matches at every clock and in every move.
  task automatic end_case(input string why);
    bit ok = 1'b0;
    string s = "", which = "";
    string vname[NV] = '{"exact", "PD seen late", "PD seen early", "narrow pulses filtered"};
    for (int v = 0; v < NV; v++) begin
      bit moves = 1'b1;
      for (int i = 0; i < 5; i++)
        if (rises_obs[i] != rises_mod[v][i] || falls_obs[i] != falls_mod[v][i])
          moves = 1'b0;
      if (mm[v] == 0 && moves) begin
        if (!ok) which = vname[v];
        ok = 1'b1;
      end
      s = {s, $sformatf(" [model %0d: %0d of %0d clocks differ", v, mm[v], nclk)};
      if (!moves) begin
        s = {s, ", moves (rises/falls, seen : model)"};
        for (int i = 0; i < 5; i++)
          s = {s, $sformatf(" %s %0d/%0d : %0d/%0d", oname[i], rises_obs[i], falls_obs[i],
                            rises_mod[v][i], falls_mod[v][i])};
      end
      if (mm[v] != 0) s = {s, "; first ", first_bad[v]};
      s = {s, "]"};
    end
    check(ok, {why, ": no model matches the outputs:", s});
    if (ok) $display("%s: %s: outputs as the model (%s), %0d clocks", NAME, why, which, nclk);
  endtask

  // ---- Checks on events ---------------------------------------------------
  real t_fall = -1.0e9;
  real t_ready_min = 1.0e9, t_ready_max = 0.0;
  int  n_ready = 0;

  always @(negedge PD) t_fall = $realtime;

  bit missed_clear = 1'b0;  // case 7 holds some flops against the clear

  always @(posedge PD) if (armed && !missed_clear) begin
    #(T_CLR);
    if (PD === 1'b1)
      check(outs === 5'b0, $sformatf("outputs %b not cleared %0.2f ns after PD rose",
                                     outs, T_CLR));
  end

  always @(posedge READY) if (armed && PD === 1'b0) begin
    real dt;
    dt = $realtime - t_fall;
    check(dt >= 57 * T && dt <= 59 * T,
          $sformatf("READY %0.3f ns after PD fell, outside 57T..59T", dt));
    t_ready_min = dt < t_ready_min ? dt : t_ready_min;
    t_ready_max = dt > t_ready_max ? dt : t_ready_max;
    n_ready++;
  end

  always @(posedge en_bias) if (armed)
    check($realtime - t_fall >= 5 * T,
          $sformatf("en_bias on %0.3f ns after PD fell, under 5T", $realtime - t_fall));

  always @(negedge en_bias or negedge en_in or negedge en_out) if (armed) begin
    #(T_AND);
    check(READY !== 1'b1, $sformatf("READY high %0.2f ns after an enable fell", T_AND));
  end

  // ---- Stimulus -----------------------------------------------------------
  // Wait for a CLK rise, then d ns.
  task automatic at_phase(input real d);
    @(posedge CLK);
    #(d);
  endtask

  // Lower PD d ns after a CLK rise; raise it likewise.
  task automatic pd_low(input real d);
    at_phase(d);
    PD = 1'b0;
  endtask
  task automatic pd_high(input real d);
    at_phase(d);
    PD = 1'b1;
  endtask

  // A pulse of w ns, d ns after a CLK rise.
  task automatic pd_pulse(input real d, input real w);
    at_phase(d);
    PD = 1'b1;
    #(w);
    PD = 1'b0;
  endtask

  task automatic clocks(input int n);
    repeat (n) @(posedge CLK);
  endtask

  // PD-fall phases after a CLK rise (ns). PD rises come early in a clock or
  // after its fall, so that the outputs have cleared by the next CLK fall.
  real phases[8] = '{0.3, 3.0, 7.8, 15.625, 22.0, 28.0, 30.5, 31.0};
  real widths[5] = '{0.5, 2.0, 5.0, 12.0, 25.0};
  real starts[3] = '{1.0, 18.5, 24.0};

  initial begin
    // Reset test: flops unknown, PD unknown for three clocks, then PD high.
    clocks(3);
    #(2.0);
    PD = 1'b1;
    #(T_CLR);
    for (int i = 0; i < 5; i++)
      if ($isunknown(outs[i])) unk_seen[i] = 1'b1;
    check(outs === 5'b0, $sformatf("outputs %b at power-up, %0.2f ns after PD rose",
                                   outs, T_CLR));
    armed = 1'b1;
    start_case();
    clocks(3);

    // 1. A wake from every phase of PD against CLK, then 60 clocks of hold.
    foreach (phases[k]) begin
      start_case();
      pd_low(phases[k]);
      clocks(N_READY + 64);
      pd_high(T / 2 + 2.0 + k);
      clocks(3);
      end_case($sformatf("wake, PD fell %0.3f ns after a CLK rise", phases[k]));
    end

    // 2. Runt PD pulses while awake: widths, and starts after a CLK rise.
    pd_low(9.0);
    clocks(N_READY + 4);
    foreach (widths[w]) foreach (starts[s]) begin
      if (starts[s] + widths[w] < T - 1.0) begin
        start_case();
        pd_pulse(starts[s], widths[w]);
        clocks(N_READY + 6);
        end_case($sformatf("runt PD %0.1f ns, %0.1f ns after a CLK rise, awake",
                           widths[w], starts[s]));
      end
    end

    // 3. Runt PD pulses mid-wake: in the synchroniser, with en_fast high, with
    //    en_in high, and just before READY.
    foreach (starts[s]) begin
      static int at[4] = '{1, 8, 20, N_READY};
      foreach (at[j]) begin
        start_case();
        pd_pulse(20.0, 2.0);
        clocks(at[j]);
        pd_pulse(starts[s], 3.0);
        clocks(N_READY + 6);
        end_case($sformatf("runt PD 3 ns, %0.1f ns after a CLK rise, %0d clocks into a wake",
                           starts[s], at[j]));
      end
    end

    // 4. A 50 ns PD pulse after settling (the wake bench's third case).
    start_case();
    pd_pulse(20.0, 50.0);
    clocks(N_READY + 6);
    end_case("50 ns PD pulse while awake");

    // 5. PD held high for three clocks mid-wake, en_fast high, then en_in high.
    foreach (phases[k]) if (k == 2 || k == 5) begin
      static int at[2] = '{9, 21};
      foreach (at[j]) begin
        start_case();
        pd_high(19.0);
        clocks(2);
        pd_low(phases[k]);
        clocks(at[j]);
        pd_high(21.0);
        clocks(3);
        pd_low(20.0);
        clocks(N_READY + 6);
        end_case($sformatf("PD high 3 clocks at clock %0d of a wake", at[j]));
      end
    end

    // 6. PD high with the clock running, 100 clocks: nothing moves.
    start_case();
    pd_high(23.0);
    clocks(100);
    end_case("PD held high 100 clocks");

`ifndef GATE
    // 7. RTL only: a pdq pulse whose clear misses some flops (held by force
    //    until 1 ns before E1, then left as they were): READY must fall with
    //    en_bias, and E1's synchronous clear must leave every flop 0.
    pd_low(9.0);
    clocks(N_READY + 4);
    start_case();
    at_phase(20.0);
    missed_clear = 1'b1;
    force dut.run = 1'b1;
    force dut.cnt = 6'd56;
    force dut.en_out = 1'b1;
    force dut.ready_q = 1'b1;
    PD = 1'b1;
    #(2.0);
    PD = 1'b0;
    #(T - 20.0 - 2.0 - 1.0);
    release dut.run;
    release dut.cnt;
    release dut.en_out;
    release dut.ready_q;
    missed_clear = 1'b0;
    clocks(N_READY + 6);
    end_case("a PD runt whose clear missed run, the counter, en_out and READY's flop");
`endif

    check(n_ready > 0, "READY never rose");
    $display("%s: READY %0.3f .. %0.3f ns after PD fell over %0d wakes (57T..59T = %0.2f..%0.2f)",
             NAME, t_ready_min, t_ready_max, n_ready, 57 * T, 59 * T);
    begin
      static int unknown = 0;
      for (int i = 0; i < 5; i++) if (unk_seen[i]) begin
        unknown++;
        $display("%s: %s was X or Z after PD first rose", NAME, oname[i]);
      end
      $display("%s: unknown outputs %0d", NAME, unknown);
      $display("%s: %0d passed, %0d failed", NAME, passed, failed);
    end
    $finish;
  end

  // A bound on the run, by clock count.
  initial begin
    repeat (20000) @(posedge CLK);
    $fatal(1, "%s: bench did not finish within 20000 clocks", NAME);
  end

endmodule
