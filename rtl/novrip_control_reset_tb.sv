`timescale 1ns / 1ps

// Reset of novrip_control from an unknown state, with the bus at every mix of 0, 1, X and Z
module novrip_control_reset_tb;

  localparam int Levels = 4;
  localparam int Copies = 2 * Levels ** 3;
  localparam int OutputBits = 11;

  // Nothing in the design's copies is given an initial value, so each starts from X.
  enum {Start, Reset, ResetIdle, Released} phase = Start;
  int checks;
  int unknowns;

  function automatic logic level(int code);
    case (code)
      0: return 1'b0;
      1: return 1'b1;
      2: return 1'bx;
      default: return 1'bz;
    endcase
  endfunction

  // one copy of the design for each bus state during reset
  logic [OutputBits-1:0] outputs[Copies];

  for (genvar i = 0; i < Copies; i++) begin : copy
    localparam logic SclkLevel = level(i % Levels);
    localparam logic CsLevel = level((i / Levels) % Levels);
    localparam logic MosiLevel = level((i / Levels ** 2) % Levels);
    localparam logic StartLevel = (i < Copies / 2) ? 1'bx : 1'bz;

    logic rst_n, sclk, cs_n, mosi;
    logic rrl_en, dac_en, dac_sign;
    logic [5:0] dac_code;
    logic [1:0] dac_gain;

    // before reset every input is unknown, rst_n included
    always_comb begin
      case (phase)
        Start: {rst_n, sclk, cs_n, mosi} = {StartLevel, 3'bxxx};
        Reset: {rst_n, sclk, cs_n, mosi} = {1'b0, SclkLevel, CsLevel, MosiLevel};
        ResetIdle: {rst_n, sclk, cs_n, mosi} = 4'b001z;
        Released: {rst_n, sclk, cs_n, mosi} = 4'b101z;
      endcase
    end

    novrip_control dut (.*);

    assign outputs[i] = {rrl_en, dac_en, dac_sign, dac_code, dac_gain};
  end

  task automatic count_unknowns(string phase);
    int found = 0;
    for (int i = 0; i < Copies; i++) begin
      for (int b = 0; b < OutputBits; b++) begin
        checks++;
        if (outputs[i][b] === 1'bx || outputs[i][b] === 1'bz) found++;
      end
    end
    if (found > 0) $display("%s: %0d unknown output bits", phase, found);
    unknowns += found;
  endtask

  initial begin
    checks = 0;
    unknowns = 0;
    #10;
    phase = Reset;
    #20;
    count_unknowns("reset asserted");

    // bus idle, then reset released
    phase = ResetIdle;
    #20;
    phase = Released;
    #20;
    count_unknowns("reset released");

    $display("reset_checks = %0d", checks);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
