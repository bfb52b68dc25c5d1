// Unknown pins of the model: an unknown trim bit or en makes both clocks unknown, and the
// clocks run again once the pins are known.

`timescale 1ns / 1fs

module unknown_pins_tb;
  real vdd = 1.8, vss = 0.0, vtune_p = 0.95, vtune_n = 0.95;
  logic en = 1'b1;
  logic [3:0] trim = 4'b1x00;
  logic clk_p, clk_n;
  integer rising = 0;

  hogback_vco dut (
      .vdd(vdd), .vss(vss), .en(en), .vtune_p(vtune_p), .vtune_n(vtune_n),
      .trim0(trim[0]), .trim1(trim[1]), .trim2(trim[2]), .trim3(trim[3]), .clk_p(clk_p), .clk_n(clk_n));

  always @(posedge clk_p) rising = rising + 1;

  initial begin
    #50;
    if (clk_p !== 1'bx || clk_n !== 1'bx) $fatal(1, "unknown trim: clk_p %b clk_n %b", clk_p, clk_n);
    trim = 4'b1000;
    #100;
    if (rising < 5 || clk_p === 1'bx || clk_p === clk_n) $fatal(1, "known trim: %0d rising edges, clk_p %b clk_n %b", rising, clk_p, clk_n);
    en = 1'bx;
    #1;
    if (clk_p !== 1'bx || clk_n !== 1'bx) $fatal(1, "unknown en: clk_p %b clk_n %b", clk_p, clk_n);
    en = 1'b1;
    rising = 0;
    #100;
    if (rising < 5) $fatal(1, "en known again: %0d rising edges", rising);
    $display("unknown pins ok");
    $finish;
  end
endmodule
