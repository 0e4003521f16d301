`timescale 1ns / 1ps

// Configuration register of novrip, written over a mode-0 SPI bus (SCLK idles low, MOSI is
// sampled on its rising edge, MSB first). A frame is exactly 12 bits and takes effect when
// cs_n rises; a frame cut short or overrun leaves the register as it was. The register's
// bits drive novrip's configuration pins as static levels, and there is no readback.
module novrip_control (
    input  logic       rst_n,
    input  logic       sclk,
    input  logic       cs_n,
    input  logic       mosi,
    output logic       rrl_en,
    output logic       dac_en,
    output logic       dac_sign,
    output logic [5:0] dac_code,
    output logic [1:0] dac_gain
);

  localparam int unsigned FrameBits = 12;
  localparam logic [3:0] Overrun = 4'(FrameBits + 1);

  // ripple loop running, DAC off
  localparam logic [FrameBits-1:0] ResetWord = 12'b1000_0000_0000;

  logic [FrameBits-1:0] shift;
  logic [3:0] count;
  logic [FrameBits-1:0] word;

  // The frame logic is held clear while cs_n is high. The clear reaches the counter after the
  // cs_n edge that commits, so the commit still samples the frame's own count.
  logic frame_clear_n;
  assign frame_clear_n = rst_n & ~cs_n;

  // receive
  always_ff @(posedge sclk or negedge frame_clear_n) begin
    if (!frame_clear_n) begin
      shift <= '0;
      count <= '0;
    end else begin
      shift <= {shift[FrameBits-2:0], mosi};
      if (count != Overrun) count <= count + 4'd1;
    end
  end

  // commit
  always_ff @(posedge cs_n or negedge rst_n) begin
    if (!rst_n) word <= ResetWord;
    else if (count == 4'(FrameBits)) word <= shift;
  end

  assign rrl_en   = word[11];
  assign dac_en   = word[10];
  assign dac_sign = word[9];
  assign dac_code = word[8:3];
  assign dac_gain = word[2:1];

endmodule
