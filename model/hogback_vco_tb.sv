// Sweep testbench of the model: reads points "vdd temperature code vd" from +points=FILE and
// prints "point vdd temperature code vd f_hz" for each, from the period between two rising edges
// of clk_p after one whole period at the new inputs. The fitted parameters come in fit.svh.

`timescale 1ns / 1fs

module hogback_vco_tb;
  real vdd = 1.8;
  real vss = 0.0;
  real vtune_p = 0.95;
  real vtune_n = 0.95;
  logic en = 1'b0;
  logic [3:0] trim = 4'd8;
  logic clk_p, clk_n;

  hogback_vco #(
`include "fit.svh"
  ) dut (
      .vdd(vdd), .vss(vss), .en(en), .vtune_p(vtune_p), .vtune_n(vtune_n),
      .trim0(trim[0]), .trim1(trim[1]), .trim2(trim[2]), .trim3(trim[3]),
      .clk_p(clk_p), .clk_n(clk_n));

  string path;
  integer file, count, point, code;
  real supply, celsius, vd, start;

  initial begin
    if (!$value$plusargs("points=%s", path)) $fatal(1, "no +points=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    point = 0;
    en = 1'b1;
    while (!$feof(file)) begin
      count = $fscanf(file, "%f %f %d %f\n", supply, celsius, code, vd);
      if (count == 4) begin
        vdd = supply;
        dut.temperature = celsius;
        trim = code[3:0];
        vtune_p = 0.95 + vd / 2.0;
        vtune_n = 0.95 - vd / 2.0;
        repeat (2) @(posedge clk_p);
        start = $realtime;
        @(posedge clk_p);
        $display("point %0d %.6f %.6f %0d %.6f %.9e", point, supply, celsius, code, vd, 1.0e9 / ($realtime - start));
        point = point + 1;
      end else if (count != -1) $fatal(1, "%s: line %0d is not four numbers", path, point + 1);
    end
    $fclose(file);
    $finish;
  end
endmodule
