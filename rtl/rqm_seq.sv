// rqm_seq: wake-up sequencer of the romquadmult multiplier.
//
// PD = 1 is power-down: asynchronous, active high, and the contract at power-up
// (there is no power-on reset). PD high clears every flop at once; PD falling is
// synchronised by a two-flop release synchroniser, after which a 6-bit counter
// counts clocks and holds at N_READY. Each output is the Q of its own flop,
// set on the clock edge at which the counter reaches its count, and chained:
// en_fast and en_in set only with en_bias, en_out only with en_in, READY only
// with en_out. Only PD clears them.
//
// Timing at CLK = 32 MHz, T = 31.25 ns. E1 is the first CLK rise after PD
// falls (that meets the flops' recovery time), phi = E1 - (PD fall), 0 < phi <= T.
//   E1: sync1 <= 1.   E2: run <= 1 (reset released).   E3: cnt = 1.
//   Count n is reached at edge E(n+2), so an output with count N rises
//     t = phi + (N+1)*T after PD falls, in ((N+1)*T, (N+2)*T] for any phase.
//
//   output          count   edge   n*T      t after PD falls
//   en_bias  rise     4      E6    0.125 us  0.156 .. 0.188 us
//   en_fast  rise     4      E6    0.125 us  0.156 .. 0.188 us
//   en_fast  fall    12      E14   0.375 us  0.406 .. 0.438 us (8 T high)
//   en_in    rise    18      E20   0.563 us  0.594 .. 0.625 us
//   en_out   rise    24      E26   0.750 us  0.781 .. 0.813 us
//   READY    rise    56      E58   1.750 us  1.781 .. 1.813 us
//
// READY at phi + 57*T lies in (57T, 58T] = (1.781, 1.813] us, inside the
// required 57T .. 59T for any phase; a PD fall that misses E1's recovery
// window adds at most one T, to 58T + clock-to-Q, still under 59T.
// Minimum bias off time: after any PD pulse en_bias stays low through the two
// synchroniser clocks and 4 counts, at least 5*T = 156 ns after PD falls.

module rqm_seq (
  input  logic CLK,
  input  logic PD,
  output logic READY,
  output logic en_bias,
  output logic en_fast,
  output logic en_in,
  output logic en_out
);

  localparam int unsigned W          = 6;   // counter width; N_READY < 2**W
  localparam int unsigned N_BIAS     = 4;   // bias on; also en_fast on
  localparam int unsigned N_FAST_END = 12;  // bias start legs off
  localparam int unsigned N_IN       = 18;  // input clamps released
  localparam int unsigned N_OUT      = 24;  // output unclamped
  localparam int unsigned N_READY    = 56;  // READY; the counter holds here

  // Release synchroniser: cleared by PD asynchronously, released on E2.
  logic sync1, run;

  always_ff @(posedge CLK or posedge PD)
    if (PD) begin
      sync1 <= 1'b0;
      run   <= 1'b0;
    end else begin
      sync1 <= 1'b1;
      run   <= sync1;
    end

  logic [W-1:0] cnt;

  // Counter: 0 until E2, n after E(n+2), then holds at N_READY (never wraps).
  // PD clears it at once; while run is low it is cleared on each clock edge
  // (a synchronous clear), so no reset is released by this block's own clock:
  // PD's own release comes while run is still low and every D input is 0.
  always_ff @(posedge CLK or posedge PD)
    if (PD)
      cnt <= '0;
    else if (!run)
      cnt <= '0;
    else if (cnt != W'(N_READY))
      cnt <= cnt + 1'b1;

  logic at_bias, at_fast_end, at_in, at_out, at_ready;

  assign at_bias     = (cnt == W'(N_BIAS - 1));
  assign at_fast_end = (cnt == W'(N_FAST_END - 1));
  assign at_in       = (cnt == W'(N_IN - 1));
  assign at_out      = (cnt == W'(N_OUT - 1));
  assign at_ready    = (cnt == W'(N_READY - 1));

  // Outputs, each straight from its flop; set and hold, chained; cleared at once
  // by PD and synchronously while run is low, like the counter.
  always_ff @(posedge CLK or posedge PD)
    if (PD) begin
      en_bias <= 1'b0;
      en_fast <= 1'b0;
      en_in   <= 1'b0;
      en_out  <= 1'b0;
      READY   <= 1'b0;
    end else if (!run) begin
      en_bias <= 1'b0;
      en_fast <= 1'b0;
      en_in   <= 1'b0;
      en_out  <= 1'b0;
      READY   <= 1'b0;
    end else begin
      en_bias <= en_bias | at_bias;
      en_fast <= (en_fast | at_bias) & ~at_fast_end & (en_bias | at_bias);
      en_in   <= en_in   | (en_bias & at_in);
      en_out  <= en_out  | (en_in   & at_out);
      READY   <= READY   | (en_out  & at_ready);
    end

endmodule
