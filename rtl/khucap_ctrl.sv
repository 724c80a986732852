// ------------------------------------------------------------------------------
// khucap_ctrl.sv             self-test sequencer
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

module khucap_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       st_start,
  input  logic       cmp_hi,
  input  logic       cmp_lo,
  output logic       st_en,
  output logic       st_up,
  output logic       st_dn,
  output logic       st_done,
  output logic       st_pass,
  output logic [5:0] st_result
);

  typedef enum logic [1:0] {
    IDLE      = 2'd0,
    STEP_DOWN = 2'd1,
    STEP_ZERO = 2'd2,
    STEP_UP   = 2'd3
  } state_t;

  localparam logic [5:0] EXPECTED = 6'b00_01_11;

  // reset synchroniser
  logic [1:0] rst_sync;
  logic       rst_local_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  end

  assign rst_local_n = rst_sync[1];

  // sequence
  state_t state;
  logic   start_q;

  always_ff @(posedge clk or negedge rst_local_n) begin
    if (!rst_local_n) begin
      state     <= IDLE;
      start_q   <= 1'b0;
      st_en     <= 1'b0;
      st_up     <= 1'b0;
      st_dn     <= 1'b0;
      st_done   <= 1'b0;
      st_pass   <= 1'b0;
      st_result <= 6'b0;
    end else begin
      start_q <= st_start;

      // A request is a rising edge of st_start while idle, so a request held
      // high runs one sequence and leaves its result standing.
      case (state)
        IDLE: begin
          if (st_start && !start_q) begin
            state     <= STEP_DOWN;
            st_en     <= 1'b1;
            st_up     <= 1'b0;
            st_dn     <= 1'b1;
            st_done   <= 1'b0;
            st_pass   <= 1'b0;
            st_result <= 6'b0;
          end
        end

        STEP_DOWN: begin
          state          <= STEP_ZERO;
          st_result[5:4] <= {cmp_hi, cmp_lo};
          st_up          <= 1'b1;
          st_dn          <= 1'b1;
        end

        STEP_ZERO: begin
          state          <= STEP_UP;
          st_result[3:2] <= {cmp_hi, cmp_lo};
          st_up          <= 1'b1;
          st_dn          <= 1'b0;
        end

        STEP_UP: begin
          state          <= IDLE;
          st_result[1:0] <= {cmp_hi, cmp_lo};
          st_en          <= 1'b0;
          st_up          <= 1'b0;
          st_dn          <= 1'b0;
          st_done        <= 1'b1;
          st_pass        <= ({st_result[5:2], cmp_hi, cmp_lo} == EXPECTED);
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
