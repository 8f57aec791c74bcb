// tb_read: readings of the pisco_chan model, one line each, for the model bench,
// `make inl` and `make trimstats`:  read path=pd code=15 q_pc=4.000000 v=0.9991234567
// plusargs: +pisco_params=FILE +path=pd|test +code=N|+codes=all +steps=N +qmax_pc=X
// +range=0|1 (default 0)
`timescale 1ns/1ps
`default_nettype none

module tb_read;
  localparam real T_CLK = 10_000.0;   // 100 kHz, reset (clk high) for the first half

  real  vdd = 1.8, vss = 0.0, vref = 0.9, ibias = 10e-6;
  real  pd = 0.0, dmy = 0.0, itest = 0.0, outp, outn;
  logic clk = 1'b1, test_en = 1'b0, trk, enable = 1'b1, range = 1'b0;
  logic [4:0] code = 5'd15;
  real  t_read = 0.0;          // time of the last reading

  pisco_chan dut (.vdd, .vss, .pd, .dmy, .outp, .outn, .vref, .ibias, .clk, .test_en, .itest,
                  .trim4(code[4]), .trim3(code[3]), .trim2(code[2]), .trim1(code[1]),
                  .trim0(code[0]), .trk, .enable, .range);

  always #(T_CLK / 2.0) clk = ~clk;

  // one cycle: charge q (C) in 1 us, from 3 us to 4 us into integrate; the reading is
  // outp - outn at trk's fall
  task automatic read_cycle(input bit test_path, input real q, output real v);
    @(negedge clk);
    #3000;
    if (test_path) begin itest = q / 1e-6; test_en = 1'b1; end
    else           pd = q / 1e-6;
    #1000;
    pd = 0.0; itest = 0.0; test_en = 1'b0;
    @(negedge trk);
    v = outp - outn;
    t_read = $realtime;
    if (v != v || v - v != 0.0)
      $fatal(1, "tb_read: the reading at %.3f ns is not finite", $realtime);
  endtask

  function automatic int plusarg_int(input string name, input int dflt, input int lo, input int hi);
    string s, rest;
    int n;
    if (!$value$plusargs({name, "=%s"}, s)) return dflt;
    if ($sscanf(s, "%d%s", n, rest) != 1 || n < lo || n > hi)
      $fatal(1, "tb_read: +%s=%s: an integer %0d..%0d expected", name, s, lo, hi);
    return n;
  endfunction

  initial begin
    string file, path, codes, s, rest;
    real qmax_pc, v;
    int steps, first, last, m;
    bit test_path;

    qmax_pc = 4.0; m = 0;
    if (!$value$plusargs("pisco_params=%s", file) || file == "")
      $fatal(1, "tb_read: +pisco_params=FILE missing");
    if (!$value$plusargs("path=%s", path)) path = "pd";
    if (path != "pd" && path != "test") $fatal(1, "tb_read: +path=%s: pd or test expected", path);
    test_path = path == "test";
    steps = plusarg_int("steps", 1, 1, 1_000_000);
    range = plusarg_int("range", 0, 0, 1);   // static: set before the first reset ends
    if ($value$plusargs("qmax_pc=%s", s))
      if ($sscanf(s, "%f%s", qmax_pc, rest) != 1 || !(qmax_pc > 0.0 && qmax_pc - qmax_pc == 0.0))
        $fatal(1, "tb_read: +qmax_pc=%s: a positive number of pC expected", s);
    if ($value$plusargs("codes=%s", codes)) begin
      if (codes != "all") $fatal(1, "tb_read: +codes=%s: all expected", codes);
      if ($test$plusargs("code=")) $fatal(1, "tb_read: +code and +codes=all both given");
      first = 0; last = 31;
    end else begin
      first = plusarg_int("code", 15, 0, 31); last = first;
    end

    repeat (2) read_cycle(0, 0.0, v);   // warm-up
    for (int c = first; c <= last; c++) begin
      code = c;
      for (int k = 0; k <= steps; k++) begin
        read_cycle(test_path, k * qmax_pc * 1e-12 / steps, v);
        $display("read path=%s code=%0d q_pc=%.6f v=%.10f", path, c, k * qmax_pc / steps, v);
        m++;
      end
    end
    $display("done readings=%0d", m);
    $finish;
  end

  // a model whose trk stops falling stops the bench
  always #(T_CLK)
    if ($realtime - t_read > 3.0 * T_CLK) $fatal(1, "tb_read: no trk fall since %.3f ns", t_read);
endmodule

`default_nettype wire
