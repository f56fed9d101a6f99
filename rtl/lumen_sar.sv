// ----------------------------------------------------------------------
// lumen_sar.sv  Successive-approximation sequencer
// ----------------------------------------------------------------------

module lumen_sar (
  input  logic clk,
  input  logic en,
  input  logic cmp,
  output logic rst,
  output logic rst_b,
  output logic selh,
  output logic sel0,
  output logic sel1,
  output logic sel2,
  output logic sel3,
  output logic sel4,
  output logic sel5,
  output logic selh_b,
  output logic sel_b0,
  output logic sel_b1,
  output logic sel_b2,
  output logic sel_b3,
  output logic sel_b4,
  output logic sel_b5,
  output logic code0,
  output logic code1,
  output logic code2,
  output logic code3,
  output logic code4,
  output logic code5,
  output logic valid
);

  logic [1:0] enable_sync;
  logic       run;
  logic [2:0] bit_index;
  logic       integrate;
  logic       above;
  logic [5:1] result;
  logic [5:0] code;
  logic [5:0] sel;

  // ---- Reset synchroniser ---------------------------------------------
  always_ff @(posedge clk or negedge en)
    if (!en) enable_sync <= 2'b00;
    else     enable_sync <= {enable_sync[0], 1'b1};

  assign run = enable_sync[1];

  // ---- Sequencer --------------------------------------------------------
  // Bit indices 6 and 7 are unused and restart the conversion at R5.
  always_ff @(posedge clk or negedge run)
    if (!run) begin
      bit_index <= 3'd5;
      integrate <= 1'b0;
    end else if (bit_index > 3'd5) begin
      bit_index <= 3'd5;
      integrate <= 1'b0;
    end else if (!integrate) begin
      integrate <= 1'b1;
    end else begin
      bit_index <= (bit_index == 3'd0) ? 3'd5 : bit_index - 3'd1;
      integrate <= 1'b0;
    end

  // ---- Decision ---------------------------------------------------------
  // Samples at the closing edge of an integration cycle and holds through
  // the next bit period, which keeps sel steady when rst falls.
  always_ff @(posedge clk or negedge run)
    if (!run)           above <= 1'b0;
    else if (integrate) above <= cmp;

  // ---- Result -----------------------------------------------------------
  // Bit b+1 moves from the decision flop into the result at the closing
  // edge of Ib, when the decision flop takes bit b.
  always_ff @(posedge clk or negedge run)
    if (!run) result <= '0;
    else if (integrate)
      for (int b = 1; b <= 5; b++)
        if (bit_index == 3'(b - 1)) result[b] <= !above;

  // ---- Code and valid ---------------------------------------------------
  // The code loads at the closing edge of I0, bit 0 straight from cmp, so
  // valid is high during the R5 that follows.
  always_ff @(posedge clk or negedge run)
    if (!run) begin
      code  <= '0;
      valid <= 1'b0;
    end else begin
      valid <= integrate && bit_index == 3'd0;
      if (integrate && bit_index == 3'd0)
        code <= {result[5:2], !above, !cmp};
    end

  // ---- Leg selects ------------------------------------------------------
  // Trial code less one: decided bits above b, zero at b, ones below b.
  // Nothing here depends on the phase, so the selects cannot move when rst
  // falls.
  always_comb begin
    sel[0] = run && bit_index != 3'd0;
    for (int j = 1; j <= 5; j++)
      if (!run)                    sel[j] = 1'b0;
      else if (j > bit_index + 1)  sel[j] = result[j];
      else if (j == bit_index + 1) sel[j] = !above;
      else if (j == bit_index)     sel[j] = 1'b0;
      else                         sel[j] = 1'b1;
  end

  // ---- Outputs ----------------------------------------------------------
  assign rst    = !integrate;
  assign rst_b  = integrate;
  assign selh   = run;
  assign selh_b = !run;

  assign {sel5, sel4, sel3, sel2, sel1, sel0}             = sel;
  assign {sel_b5, sel_b4, sel_b3, sel_b2, sel_b1, sel_b0} = ~sel;
  assign {code5, code4, code3, code2, code1, code0}       = code;

endmodule
