// Mode decode and production self-test sequencer of unapa28.
`timescale 1ns / 1ps

module unapa28_seq #(
    // Cycles from a phase's enable to its sample. The trip path settles to 0.3 % in 55 ns
    // at worst (stage bias and comparator, all four corners); twice that at 90 MHz is
    // 10 cycles, the synchroniser adds 2 and a spare 1, and 16 leaves room for bias changes.
    parameter int SETTLE = 16,
    parameter int COUNT_BITS = $clog2(SETTLE + 1)
) (
    input  logic       clk,
    input  logic       tx_en,
    input  logic       rx_en,
    input  logic       test_en,
    input  logic       st_start,
    input  logic       cmp_lo,
    input  logic       cmp_hi,
    output logic       en_drv,
    output logic       en_out,
    output logic       sw_on,
    output logic [6:0] st_word
);

  typedef enum logic [2:0] {
    IDLE,
    BOTH_OFF,
    DRIVER,
    OUTPUT,
    DONE
  } phase_t;

  // RESET SYNCHRONISER
  // test_en clears the sequencer at once and releases it two clock edges later.
  logic [1:0] test_sync;
  logic       rst_n;

  always_ff @(posedge clk or negedge test_en)
    if (!test_en) test_sync <= 2'b00;
    else test_sync <= {test_sync[0], 1'b1};

  assign rst_n = test_sync[1];

  // INPUT SYNCHRONISERS
  logic [1:0] start_sync, lo_sync, hi_sync;
  logic       start_seen;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      start_sync <= 2'b00;
      lo_sync    <= 2'b00;
      hi_sync    <= 2'b00;
      start_seen <= 1'b0;
    end else begin
      start_sync <= {start_sync[0], st_start};
      lo_sync    <= {lo_sync[0], cmp_lo};
      hi_sync    <= {hi_sync[0], cmp_hi};
      start_seen <= start_sync[1];
    end

  wire start_rise = start_sync[1] & ~start_seen;
  wire lo = lo_sync[1];
  wire hi = hi_sync[1];

  // SEQUENCE
  phase_t                phase;
  logic [COUNT_BITS-1:0] count;
  logic                  off_ok, drv_lo_ok, drv_hi_ok, out_lo_ok, out_hi_ok, done;
  logic                  drv_on, out_on;
  wire                   sample = (count == COUNT_BITS'(SETTLE - 1));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase  <= IDLE;
      count  <= '0;
      {off_ok, drv_lo_ok, drv_hi_ok, out_lo_ok, out_hi_ok, done} <= '0;
      drv_on <= 1'b0;
      out_on <= 1'b0;
    end else begin
      count <= sample ? '0 : count + 1'b1;
      case (phase)
        IDLE, DONE:
        if (start_rise) begin
          phase <= BOTH_OFF;
          count <= '0;
          {off_ok, drv_lo_ok, drv_hi_ok, out_lo_ok, out_hi_ok, done} <= '0;
        end else count <= '0;
        BOTH_OFF:
        if (sample) begin
          off_ok <= ~lo;
          drv_on <= 1'b1;
          phase  <= DRIVER;
        end
        DRIVER:
        if (sample) begin
          drv_lo_ok <= lo;
          drv_hi_ok <= ~hi;
          drv_on    <= 1'b0;
          out_on    <= 1'b1;
          phase     <= OUTPUT;
        end
        OUTPUT:
        if (sample) begin
          out_lo_ok <= lo;
          out_hi_ok <= ~hi;
          done      <= 1'b1;
          out_on    <= 1'b0;
          phase     <= DONE;
        end
        default: begin
          phase  <= IDLE;
          drv_on <= 1'b0;
          out_on <= 1'b0;
        end
      endcase
    end

  wire pass = done & off_ok & drv_lo_ok & drv_hi_ok & out_lo_ok & out_hi_ok;

  // MODE DECODE
  // Outside test no clock runs, so the mode pins reach the enables through gates only.
  wire tx_mode = tx_en & ~rx_en;
  wire rx_mode = rx_en & ~tx_en;

  assign en_drv  = test_en ? drv_on : tx_mode;
  assign en_out  = test_en ? out_on : tx_mode;
  assign sw_on   = test_en | ~rx_mode;
  assign st_word = test_en ? {done, pass, off_ok, out_hi_ok, out_lo_ok, drv_hi_ok, drv_lo_ok} : 7'b0;

endmodule

// One input vector and one output vector, as the d_cosim bridge of the SPICE wrapper wants.
module unapa28_seq_cosim (
    input  logic [6:0] pins,   // {clk, tx_en, rx_en, test_en, st_start, cmp_lo, cmp_hi}
    output logic [9:0] drives  // {en_drv, en_out, sw_on, st_word[6:0]}
);

  unapa28_seq sequencer (
      .clk(pins[6]),
      .tx_en(pins[5]),
      .rx_en(pins[4]),
      .test_en(pins[3]),
      .st_start(pins[2]),
      .cmp_lo(pins[1]),
      .cmp_hi(pins[0]),
      .en_drv(drives[9]),
      .en_out(drives[8]),
      .sw_on(drives[7]),
      .st_word(drives[6:0])
  );

endmodule
