// ------------------------------------------------------------------------------
// khucap_model.sv            front end as the sequencer sees it
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

module khucap_model (
  input  logic       ph1e,
  input  logic       strobe,
  input  logic       st_en,
  input  logic       st_up,
  input  logic       st_dn,
  input  logic       pd,
  input  real        vout_down,
  input  real        vout_zero,
  input  real        vout_up,
  input  real        vthl,
  input  real        vthh,
  input  logic [1:0] fault_step,
  input  logic [1:0] fault_code,
  output logic       cmp_hi,
  output logic       cmp_lo,
  output int         spoiled
);

  localparam logic [1:0] STEP_DOWN = 2'd1;
  localparam logic [1:0] STEP_ZERO = 2'd2;
  localparam logic [1:0] STEP_UP   = 2'd3;

  // plates of the conversion under way
  logic [2:0] plates = 3'bxxx;
  logic       moved  = 1'b0;

  initial spoiled = 0;

  // A conversion starts with its reset.
  always @(posedge ph1e) moved = 1'b0;

  // The reset switches hold sns while ph1e is high, so the logic's changes at
  // the clk rise land there. A plate that moves once sns is free spoils the
  // conversion.
  always @(st_en, st_up, st_dn) begin
    if (^plates !== 1'bx && ph1e !== 1'b1 && !moved) begin
      moved   = 1'b1;
      spoiled = spoiled + 1;
    end
    plates = {st_en, st_up, st_dn};
  end

  function automatic logic [1:0] step_of(input logic up, input logic down);
    if (down && !up) return STEP_DOWN;
    if (up && !down) return STEP_UP;
    return STEP_ZERO;
  endfunction

  function automatic real level_of(input logic [1:0] step);
    case (step)
      STEP_DOWN: return vout_down;
      STEP_UP:   return vout_up;
      default:   return vout_zero;
    endcase
  endfunction

  // latches held reset while st_en is low or in power-down
  always @(st_en, pd) begin
    if (st_en === 1'b0 || pd === 1'b1)      {cmp_hi, cmp_lo} = 2'b00;
    else if (st_en !== 1'b1 || pd !== 1'b0) {cmp_hi, cmp_lo} = 2'bxx;
  end

  // decisions at the strobe
  always @(posedge strobe) begin
    if (st_en === 1'b1 && pd === 1'b0) begin
      if (moved || ^{st_up, st_dn} === 1'bx)
        {cmp_hi, cmp_lo} = 2'bxx;
      else if (fault_step != 2'd0 && fault_step == step_of(st_up, st_dn))
        {cmp_hi, cmp_lo} = fault_code;
      else begin
        cmp_hi = level_of(step_of(st_up, st_dn)) > vthh;
        cmp_lo = level_of(step_of(st_up, st_dn)) > vthl;
      end
    end
  end

endmodule
