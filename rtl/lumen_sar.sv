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
  logic [2:0] step;
  logic       integrate;
  logic       above;
  logic [4:0] trial;
  logic [4:0] filled;
  logic       last;
  logic       wrap;
  logic [5:2] result;
  logic [5:0] code;
  logic [5:0] sel;

  // ---- Reset synchroniser ---------------------------------------------
  // The first stage samples en instead of a tie-high, which saves the tie
  // cell.
  always_ff @(posedge clk or negedge en)
    if (!en) enable_sync <= 2'b00;
    else     enable_sync <= {enable_sync[0], en};

  assign run = enable_sync[1];

  // ---- Step decode ------------------------------------------------------
  // Step s converts bit 5 - s. trial[k] marks the bit under test and
  // filled[j] a bit below it, whose leg is on. Steps 6 and 7 are unused and
  // count on to step 0, so some decodes also accept one of them where that
  // shortens the term. last stays exact, so they never load the code.
  assign trial[0]  = step == 3'd5 || step == 3'd7;
  assign trial[1]  = step == 3'd4 || step == 3'd6;
  assign trial[2]  = step == 3'd3 || step == 3'd7;
  assign trial[3]  = step == 3'd2;
  assign trial[4]  = step == 3'd1;

  assign filled[0] = !trial[0];
  assign filled[1] = step < 3'd4;
  assign filled[2] = step < 3'd3;
  assign filled[3] = step < 3'd2;
  assign filled[4] = step == 3'd0;

  assign last = integrate && step == 3'd5;
  assign wrap = integrate && trial[0];

  // ---- Sequencer --------------------------------------------------------
  always_ff @(posedge clk or negedge run)
    if (!run) integrate <= 1'b0;
    else      integrate <= !integrate;

  // The step clears on the clock. run stays low for two edges after en
  // rises, and every output that reads the step is gated by run.
  always_ff @(posedge clk)
    if (!run)           step <= 3'd0;
    else if (wrap)      step <= 3'd0;
    else if (integrate) step <= step + 3'd1;

  // ---- Decision ---------------------------------------------------------
  // Samples at the closing edge of an integration cycle and holds through
  // the next bit period, which keeps sel steady when rst falls. It has no
  // reset, because only a decoded trial bit reads it.
  always_ff @(posedge clk)
    if (integrate) above <= cmp;

  // ---- Result -----------------------------------------------------------
  // Bit j copies its leg while bit j - 1 is on trial and holds it from then
  // on. It clears while bit j is still filled (bit 5 at the wrap) and, like
  // the step, on the clock while run is low.
  always_ff @(posedge clk) begin
    result[5] <= sel[5] && !wrap;
    for (int j = 2; j <= 4; j++)
      result[j] <= sel[j] && !filled[j-1];
  end

  // ---- Code and valid ---------------------------------------------------
  // In I0 the legs already carry bits 5 to 1 of the result, and bit 0 is
  // taken straight from cmp. valid is high during the R5 that follows.
  always_ff @(posedge clk or negedge run)
    if (!run) begin
      code  <= '0;
      valid <= 1'b0;
    end else begin
      valid <= last;
      if (last) code <= {sel[5:1], !cmp};
    end

  // ---- Leg selects ------------------------------------------------------
  // Trial code less one: decided bits above the trial bit, zero at it, ones
  // below it. Nothing here depends on the phase, so the selects cannot move
  // when rst falls.
  assign sel[0] = run && filled[0];
  assign sel[1] = run && (filled[1] || trial[0] && !above);
  assign sel[2] = run && (filled[2] || result[2] || trial[1] && !above);
  assign sel[3] = run && (filled[3] || result[3] || trial[2] && !above);
  assign sel[4] = run && (filled[4] || result[4] || trial[3] && !above);
  assign sel[5] = run && (result[5] || trial[4] && !above);

  // ---- Outputs ----------------------------------------------------------
  assign rst    = !integrate;
  assign rst_b  = integrate;
  assign selh   = run;
  assign selh_b = !run;

  assign {sel5, sel4, sel3, sel2, sel1, sel0}             = sel;
  assign {sel_b5, sel_b4, sel_b3, sel_b2, sel_b1, sel_b0} = ~sel;
  assign {code5, code4, code3, code2, code1, code0}       = code;

endmodule
