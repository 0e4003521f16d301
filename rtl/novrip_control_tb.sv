`timescale 1ns / 1ps

// Self-checking bench of novrip_control against a reference model of the register
module novrip_control_tb;

  localparam int Operations = 4000;
  localparam int FrameBits = 12;
  localparam logic [11:0] ResetWord = 12'h800;
  localparam real FastHalfPeriod = 50.0;  // 10 MHz, the master's fastest SCLK

  logic rst_n = 1'b1;
  logic sclk = 1'b0;
  logic cs_n = 1'b1;
  logic mosi = 1'b0;
  logic rrl_en, dac_en, dac_sign;
  logic [5:0] dac_code;
  logic [1:0] dac_gain;

  novrip_control dut (.*);

  // reference model
  // The model keeps the bits that the bench clocked in since cs_n last fell or reset was
  // last released, and takes exactly twelve of them as the word when cs_n rises.
  bit received[$];
  logic [11:0] expected = 'x;

  integer seed = 1;
  real half_period = FastHalfPeriod;
  int checks = 0;
  int failures = 0;
  int commits = 0;
  int ignored = 0;

  function automatic int pick(int limit);
    return $unsigned($random(seed)) % limit;
  endfunction

  function automatic logic [11:0] outputs();
    return {rrl_en, dac_en, dac_sign, dac_code, dac_gain, 1'b0};
  endfunction

  task automatic check(string where);
    logic [11:0] wanted;
    wanted = {expected[11:1], 1'b0};
    checks++;
    if (outputs() !== wanted) begin
      failures++;
      if (failures <= 20)
        $display("%0t ns, %s: outputs %b, model %b", $time, where, outputs(), wanted);
    end
  endtask

  // bus primitives
  task automatic sclk_cycle(bit value);
    mosi = value;
    #(half_period);
    sclk = 1'b1;
    if (!cs_n && rst_n) received.push_back(value);
    #1;
    check("sampling edge");
    #(half_period - 1);
    sclk = 1'b0;
  endtask

  task automatic select();
    received.delete();
    cs_n = 1'b0;
  endtask

  task automatic deselect();
    cs_n = 1'b1;
    if (rst_n && received.size() == FrameBits) begin
      foreach (received[i]) expected[FrameBits-1-i] = received[i];
      commits++;
    end else begin
      ignored++;
    end
    received.delete();
    #1;
    check("cs_n rising");
  endtask

  task automatic send_bits(int count);
    repeat (count) sclk_cycle(1'($random(seed)));
  endtask

  task automatic idle();
    mosi = 1'($random(seed));
    #(half_period + pick(200));
  endtask

  task automatic assert_reset();
    rst_n = 1'b0;
    expected = ResetWord;
    received.delete();
  endtask

  task automatic pulse_reset(int width);
    assert_reset();
    #1;
    check("reset asserted");
    #(width);
    check("reset held");
    rst_n = 1'b1;
    #1;
    check("reset released");
  endtask

  // cs_n rises between half a period and a period after the last sampling edge
  task automatic end_frame();
    #(pick(2) ? half_period : 1);
    deselect();
  endtask

  // scenarios
  task automatic frame(int bits);
    select();
    send_bits(bits);
    end_frame();
  endtask

  task automatic frame_with_reset();
    select();
    send_bits(pick(FrameBits + 4));
    pulse_reset(5 + pick(300));

    // edges while reset is held must be ignored, and so the bench sends some
    if (pick(2)) begin
      assert_reset();
      send_bits(1 + pick(3));
      rst_n = 1'b1;
    end
    send_bits(pick(FrameBits + 4));
    end_frame();
  endtask

  task automatic frame_with_glitch();
    int width;
    select();
    send_bits(pick(4) == 0 ? FrameBits : pick(FrameBits + 3));
    width = 2 + pick(20);
    end_frame();
    #(width - 1);
    select();
    send_bits(pick(FrameBits + 3));
    end_frame();
  endtask

  task automatic idle_glitch();
    cs_n = 1'b0;
    #(2 + pick(20));
    deselect();
  endtask

  function automatic real random_half_period();
    case (pick(5))
      0: return 125.0;
      1: return 500.0;
      default: return FastHalfPeriod;
    endcase
  endfunction

  initial begin
    pulse_reset(100);
    idle();

    for (int n = 0; n < Operations; n++) begin
      half_period = random_half_period();
      case (pick(20))
        0, 1, 2, 3, 4, 5, 6, 7: frame(FrameBits);
        8, 9, 10: frame(pick(FrameBits));
        11, 12, 13: frame(FrameBits + 1 + pick(20));
        14, 15: frame_with_reset();
        16: pulse_reset(5 + pick(300));
        17, 18: frame_with_glitch();
        19: idle_glitch();
      endcase
      idle();
      check("idle");
    end

    $display("frames committed %0d, frames left unused %0d", commits, ignored);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // A hung bench prints no figures, so its run fails.
  initial begin
    #(50ms);
    $display("bench did not finish");
    $finish;
  end

endmodule
