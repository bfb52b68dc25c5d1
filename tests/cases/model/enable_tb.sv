// Enable of the model: clk_p low and clk_n high while en is low, toggling while it is high,
// and held again within a delta of en falling.

`timescale 1ns / 1fs

module enable_tb;
  real vdd = 1.8, vss = 0.0, vtune_p = 0.95, vtune_n = 0.95;
  logic en = 1'b0;
  logic clk_p, clk_n;
  integer rising = 0;

  hogback_vco dut (
      .vdd(vdd), .vss(vss), .en(en), .vtune_p(vtune_p), .vtune_n(vtune_n),
      .trim0(1'b0), .trim1(1'b0), .trim2(1'b0), .trim3(1'b1), .clk_p(clk_p), .clk_n(clk_n));

  always @(posedge clk_p) rising = rising + 1;

  initial begin
    #50;
    if (clk_p !== 1'b0 || clk_n !== 1'b1 || rising != 0) $fatal(1, "disabled: clk_p %b clk_n %b", clk_p, clk_n);
    en = 1'b1;
    #200;
    if (rising < 10) $fatal(1, "enabled: only %0d rising edges in 200 ns", rising);
    if (clk_p === clk_n) $fatal(1, "enabled: clk_p and clk_n equal");
    wait (clk_p === 1'b1);
    #0.1 en = 1'b0;
    #0.001;
    if (clk_p !== 1'b0 || clk_n !== 1'b1) $fatal(1, "after en fell: clk_p %b clk_n %b", clk_p, clk_n);
    rising = 0;
    #100;
    if (rising != 0) $fatal(1, "disabled again: %0d rising edges", rising);
    $display("enable ok");
    $finish;
  end
endmodule
