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
  input  logic       pd,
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

  // power-down synchroniser
  // rst_n sets it too, so the controls have a single asynchronous source and
  // an unknown pd is of no consequence while rst_n is low. Both synchronisers
  // release at the same edge.
  logic       pd_set;
  logic [1:0] pd_sync;
  logic       pd_local;

  assign pd_set = pd || !rst_n;

  always_ff @(posedge clk or posedge pd_set) begin
    if (pd_set) pd_sync <= 2'b11;
    else        pd_sync <= {pd_sync[0], 1'b0};
  end

  assign pd_local = pd_sync[1];

  // sequence
  state_t state;
  logic   start_q;
  logic   request;

  // A request is a rising edge of st_start while idle, so a request held
  // high runs one sequence and leaves its result standing.
  assign request = st_start && !start_q;

  always_ff @(posedge clk or posedge pd_local) begin
    if (pd_local) begin
      state <= IDLE;
      st_en <= 1'b0;
      st_up <= 1'b0;
      st_dn <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          if (request) begin
            state <= STEP_DOWN;
            st_en <= 1'b1;
            st_up <= 1'b0;
            st_dn <= 1'b1;
          end
        end

        STEP_DOWN: begin
          state <= STEP_ZERO;
          st_up <= 1'b1;
          st_dn <= 1'b1;
        end

        STEP_ZERO: begin
          state <= STEP_UP;
          st_up <= 1'b1;
          st_dn <= 1'b0;
        end

        STEP_UP: begin
          state <= IDLE;
          st_en <= 1'b0;
          st_up <= 1'b0;
          st_dn <= 1'b0;
        end

        default: state <= IDLE;
      endcase
    end
  end

  // results
  // start_q follows st_start through power-down, so a start raised or held
  // there is no request once pd_local falls. A sequence cut short leaves
  // st_done low, and its partial result is cleared at the first edge that
  // sees pd_local.
  always_ff @(posedge clk or negedge rst_local_n) begin
    if (!rst_local_n) begin
      start_q   <= 1'b0;
      st_done   <= 1'b0;
      st_pass   <= 1'b0;
      st_result <= 6'b0;
    end else begin
      start_q <= st_start;

      if (pd_local) begin
        if (!st_done) begin
          st_pass   <= 1'b0;
          st_result <= 6'b0;
        end
      end else case (state)
        IDLE: begin
          if (request) begin
            st_done   <= 1'b0;
            st_pass   <= 1'b0;
            st_result <= 6'b0;
          end
        end

        STEP_DOWN: st_result[5:4] <= {cmp_hi, cmp_lo};
        STEP_ZERO: st_result[3:2] <= {cmp_hi, cmp_lo};

        STEP_UP: begin
          st_result[1:0] <= {cmp_hi, cmp_lo};
          st_done        <= 1'b1;
          st_pass        <= ({st_result[5:2], cmp_hi, cmp_lo} == EXPECTED);
        end

        default: ;
      endcase
    end
  end

endmodule
