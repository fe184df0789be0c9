// rqm_seq: wake-up sequencer of the romquadmult multiplier.
//
// PD = 1 is power-down: asynchronous, active high, and the contract at power-up
// (there is no power-on reset). PD reaches one flop only, pdq, which it sets at
// once; pdq clears every other flop at once, and is itself cleared by the first
// CLK rise that finds PD low. So PD's effect on the state is one flop's: a PD
// pulse of any width, a runt between two edges included, either sets pdq and
// then clears every flop, or leaves every flop as it was (review R21).
//
// No reset is released by this block's own clock into a live D input: pdq
// releases the others tclk-q after E1, and at E1 each of their D inputs is
// already 0 (they are cleared synchronously while pdq is high or run is low).
// The same synchronous clear finishes the job if a short pdq pulse reaches only
// some of the flops' asynchronous clears: every flop is 0 after E1 however the
// pulse was cut.
//
// pdq is also the first stage of the release synchroniser, run the second; then
// a 6-bit counter counts clocks and holds at N_READY (it never wraps, even from
// a count past N_READY). Each enable is the Q of its own flop, set and cleared
// on a range of the count (not on single counts: a count that skips a value
// still sets and clears them in order), and chained: en_fast and en_in only with
// en_bias, en_out only with en_in, READY's flop only with en_out. READY is that
// flop ANDed with en_bias, en_in and en_out, so READY is low whenever one of
// those enables is low, however the state got there. The AND does not glitch:
// READY's flop rises only after the three enables have been high for 32 clocks,
// and every input of the AND falls together, cleared at once by pdq. (en_fast is
// the bias start legs' enable, low by design when READY rises.)
//
// Timing at CLK = 32 MHz, T = 31.25 ns. E1 is the first CLK rise after PD
// falls (that meets pdq's recovery time), phi = E1 - (PD fall), 0 < phi <= T.
//   E1: pdq <= 0.   E2: run <= 1.   E3: cnt = 1.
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
//
// Clock gate. Once READY's flop is set and nothing clears (clr low), the state is
// a fixed point: the counter holds at N_READY and every enable decodes to what it
// is. Every flop, pdq included, is clocked through one latch-and-AND gate whose
// enable is ~ready_q | clr, so after READY the flops stop toggling (the clock
// tree's power, and the transistor benches' time) and nothing else changes. PD
// reopens the gate at once: it sets pdq, which raises clr and so the enable, at
// any phase of CLK. The latch is transparent while CLK is low, so an enable that
// rises while CLK is low or high gives whole pulses from the next rise; one that
// meets CLK's rise inside the latch's setup and hold window can give gclk a runt
// (a late or narrow pulse, which the clock tree may pass to some flops and not
// to others). The runt is harmless, because the enable rises only after pdq is
// 1 (with the clock stopped ready_q falls only through pdq's clear), so:
//  - every other flop's D at the runt is its own value or 0 (clr acts on D), and
//    its asynchronous clear follows pdq (in the routed netlist through a hold
//    buffer, an inverter and a buffer, net1, a few hundred ps behind) and stays
//    on until pdq falls, which is after the runt; whatever the runt clocks in,
//    the clear leaves 0, as it would with no runt;
//  - pdq has D = 0 and PD as its set: while PD is high the runt does nothing to
//    it; after a PD pulse shorter than the gate's opening, the runt is E1, or E1
//    is the next edge, and a metastable pdq is the synchroniser's first stage,
//    which run samples one T later: the case of PD falling at a CLK edge.
// Transistor-level runs of the routed netlist at tt (30 scratch runs, not a
// bench): PD pulses of 0.18 and 0.63 ns, stepped across CLK's rise down to 1 ps,
// gave gclk a whole pulse, one up to 0.19 ns late, or none; net1's pulse was
// 0.7 ns at the shortest; every run restarted (en_bias again at E6, READY low).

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

  // The gated clock (see the header): open while READY's flop is low or clr is high.
  logic ready_q, gate_en, gate_q, gclk;
  logic pdq, run, clr;

  assign gate_en = ~ready_q | clr;

`ifdef SYNTHESIS
  // In the flow: the kit's integrated clock gate (the flow's OPENROAD_CLKGATE, mapped to
  // sky130_fd_sc_hd__dlclkp_1 when OPENROAD_CLKGATE is defined, flow/config.mk), a latch and
  // an AND in one cell that clock tree synthesis builds through.
  OPENROAD_CLKGATE u_cg (.CK(CLK), .E(gate_en), .GCK(gclk));
`else
  // In simulation of the RTL: the same latch and AND.
  always_latch
    if (!CLK) gate_q = gate_en;

  assign gclk = CLK & gate_q;
`endif

  // pdq: set by PD at once, cleared by the first CLK rise with PD low (E1).
  always_ff @(posedge gclk or posedge PD)
    if (PD) pdq <= 1'b1;
    else    pdq <= 1'b0;

  // The synchronous clear of every other flop: while pdq is high (a short pdq
  // pulse that missed a flop's asynchronous clear) or run is low.
  assign clr = pdq | ~run;

  // run: the synchroniser's second stage, high from E2. Its D is ~pdq, 0 at E1,
  // so pdq's own release after E1 cannot race it.
  always_ff @(posedge gclk or posedge pdq)
    if (pdq) run <= 1'b0;
    else     run <= ~pdq;

  logic [W-1:0] cnt;

  // Counter: 0 until E2, n after E(n+2), then holds at N_READY (or above it).
  always_ff @(posedge gclk or posedge pdq)
    if (pdq)
      cnt <= '0;
    else if (clr)
      cnt <= '0;
    else if (cnt < W'(N_READY))
      cnt <= cnt + 1'b1;

  // Ranges of the count before the edge: an output with count N is set on the
  // edge that takes cnt from N-1 to N.
  logic from_bias, before_fast_end, from_in, from_out, from_ready;

  assign from_bias       = (cnt >= W'(N_BIAS - 1));
  assign before_fast_end = (cnt <  W'(N_FAST_END - 1));
  assign from_in         = (cnt >= W'(N_IN - 1));
  assign from_out        = (cnt >= W'(N_OUT - 1));
  assign from_ready      = (cnt >= W'(N_READY - 1));

  // Enables, each straight from its flop, chained; cleared at once by pdq and
  // synchronously with clr, like the counter.
  always_ff @(posedge gclk or posedge pdq)
    if (pdq) begin
      en_bias <= 1'b0;
      en_fast <= 1'b0;
      en_in   <= 1'b0;
      en_out  <= 1'b0;
      ready_q <= 1'b0;
    end else if (clr) begin
      en_bias <= 1'b0;
      en_fast <= 1'b0;
      en_in   <= 1'b0;
      en_out  <= 1'b0;
      ready_q <= 1'b0;
    end else begin
      en_bias <= from_bias;
      en_fast <= from_bias & before_fast_end;
      en_in   <= en_bias & from_in;
      en_out  <= en_in   & from_out;
      ready_q <= en_out  & from_ready;
    end

  assign READY = ready_q & en_bias & en_in & en_out;

endmodule
