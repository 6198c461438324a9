// -----------------------------------------------------------------------------
// seq.sv  self-test sequencer of the macro
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module seq #(
  parameter int SETTLE = 10
) (
  input  logic       tck,
  input  logic       trst_n,
  input  logic       test,
  input  logic       pd,
  input  logic       inlo,
  input  logic       inhi,
  output logic [5:0] en,
  output logic       den,
  output logic [6:0] sel,
  output logic       cen,
  output logic [6:0] flag,
  output logic       done
);

  // SETTLE counts the 8 cycles the sensed rail needs plus the 2 of the
  // synchroniser, so the latched comparator result is at least 8 cycles old.

  typedef enum logic [1:0] {
    NORMAL   = 2'd0,
    RUN      = 2'd1,
    FINISHED = 2'd2
  } state_t;

  state_t     state;
  logic [2:0] step;
  logic [3:0] count;
  logic [1:0] test_sync;
  logic [1:0] pd_sync;
  logic [1:0] lo_sync;
  logic [1:0] hi_sync;
  logic       test_last;

  // input synchronisers
  always_ff @(posedge tck or negedge trst_n) begin
    if (!trst_n) begin
      test_sync <= 2'b00;
      pd_sync   <= 2'b00;
      lo_sync   <= 2'b00;
      hi_sync   <= 2'b00;
      test_last <= 1'b0;
    end else begin
      test_sync <= {test_sync[0], test};
      pd_sync   <= {pd_sync[0], pd};
      lo_sync   <= {lo_sync[0], inlo};
      hi_sync   <= {hi_sync[0], inhi};
      test_last <= test_sync[1];
    end
  end

  wire start = test_sync[1] & ~test_last;
  wire abort = ~test_sync[1] | pd_sync[1];
  wire pass  = lo_sync[1] & hi_sync[1];

  // step control
  always_ff @(posedge tck or negedge trst_n) begin
    if (!trst_n) begin
      state <= NORMAL;
      step  <= 3'd0;
      count <= 4'd0;
      flag  <= 7'd0;
      done  <= 1'b0;
    end else if (state == RUN) begin
      if (abort) begin
        state <= NORMAL;
        flag  <= 7'd0;
        done  <= 1'b0;
      end else if (count == 4'(SETTLE - 1)) begin
        flag[step] <= pass;
        count      <= 4'd0;
        if (step == 3'd6) begin
          state <= FINISHED;
          done  <= 1'b1;
        end else begin
          step <= step + 3'd1;
        end
      end else begin
        count <= count + 4'd1;
      end
    end else if (start) begin
      state <= RUN;
      step  <= 3'd0;
      count <= 4'd0;
      flag  <= 7'd0;
      done  <= 1'b0;
    end
  end

  // block controls
  always_comb begin
    if (state == RUN) begin
      en  = (step < 3'd6) ? 6'(1 << step) : 6'd0;
      den = (step == 3'd6);
      sel = 7'(1 << step);
      cen = 1'b1;
    end else begin
      en  = 6'h3f;
      den = 1'b1;
      sel = 7'd0;
      cen = 1'b0;
    end
  end

endmodule
