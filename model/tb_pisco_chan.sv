// tb_pisco_chan: self-checking bench of the pisco_chan model (make model-tb), run from
// the project's root on the parameter files in tests/cases/model/; prints PASS or FAIL
// for each check, then `PASS tb_pisco_chan`, or stops with $fatal (vvp exits 1)
`timescale 1ns/1ps
`default_nettype none

module tb_pisco_chan;
  localparam real T_CLK = 10_000.0;   // 100 kHz, reset (clk high) for the first half
  // linear.txt, as written there: the expected readings are computed from these
  localparam real CF0 = 3.4e-12, UNIT = 40e-15, CIN = 15e-12, A0 = 1e4, VOS = 1e-3;
  localparam real CF2_0 = 3.3e-12, UNIT2 = 41e-15, CIN2 = 4.6e-12;   // bank 2, range high
  localparam real VOD_MAX = 1.2;                        // the OTA table's end
  localparam real TEST_GAIN = 0.999, I_STAND = 10e-9;   // test_path.txt
  localparam int  N = 400;                              // noise readings

  int fails = 0, rst_checks = 0, rst_sleep_checks = 0, rst_wake_checks = 0;
  bit noise_done = 0, sleep_done = 0;

  real  vdd = 1.8, vss = 0.0, vref = 0.9, ibias = 10e-6, zero = 0.0;
  real  pd = 0.0, dmy = 0.0, itest = 0.0, vdd_r = 0.0;
  logic clk = 1'b1, test_en = 1'b0, low = 1'b0, high = 1'b1;
  logic [4:0] code = 5'd15;
  logic range = 1'b0;
  always #(T_CLK / 2.0) clk = ~clk;

  // known answers: linear.txt and test_path.txt on one stimulus
  real  lin_p, lin_n, tp_p, tp_n;
  logic lin_trk, tp_trk;
  pisco_chan #(.PARAMS("tests/cases/model/linear.txt")) u_lin (.vdd, .vss, .pd, .dmy,
    .outp(lin_p), .outn(lin_n), .vref, .ibias, .clk, .test_en, .itest, .trim4(code[4]),
    .trim3(code[3]), .trim2(code[2]), .trim1(code[1]), .trim0(code[0]), .trk(lin_trk),
    .enable(high), .range);
  pisco_chan #(.PARAMS("tests/cases/model/test_path.txt")) u_tp (.vdd, .vss, .pd, .dmy,
    .outp(tp_p), .outn(tp_n), .vref, .ibias, .clk, .test_en, .itest, .trim4(code[4]),
    .trim3(code[3]), .trim2(code[2]), .trim1(code[1]), .trim0(code[0]), .trk(tp_trk),
    .enable(high), .range);

  // noise: zero charge at code 15, two instances on seed 1 and one on seed 2
  real  n1a_p, n1a_n, n1b_p, n1b_n, n2_p, n2_n;
  logic n1a_trk, n1b_trk, n2_trk;
  pisco_chan #(.PARAMS("tests/cases/model/noise_seed1.txt")) u_n1a (.vdd, .vss, .pd(zero),
    .dmy(zero), .outp(n1a_p), .outn(n1a_n), .vref, .ibias, .clk, .test_en(low), .itest(zero),
    .trim4(low), .trim3(high), .trim2(high), .trim1(high), .trim0(high), .trk(n1a_trk),
    .enable(high), .range(low));
  pisco_chan #(.PARAMS("tests/cases/model/noise_seed1.txt")) u_n1b (.vdd, .vss, .pd(zero),
    .dmy(zero), .outp(n1b_p), .outn(n1b_n), .vref, .ibias, .clk, .test_en(low), .itest(zero),
    .trim4(low), .trim3(high), .trim2(high), .trim1(high), .trim0(high), .trk(n1b_trk),
    .enable(high), .range(low));
  pisco_chan #(.PARAMS("tests/cases/model/noise_seed2.txt")) u_n2 (.vdd, .vss, .pd(zero),
    .dmy(zero), .outp(n2_p), .outn(n2_n), .vref, .ibias, .clk, .test_en(low), .itest(zero),
    .trim4(low), .trim3(high), .trim2(high), .trim1(high), .trim0(high), .trk(n2_trk),
    .enable(high), .range(low));

  // reset test: the known-answer stimulus on a supply that ramps up, then a sleep from
  // inside an integrate to inside a reset, and the wake at the clk rise that follows; its
  // range follows the known-answer range 100 ns into each reset, known values only
  localparam real T_RST_SLEEP = 157_500.0, T_RST_RISE = 203_300.0, T_RST_WAKE = 210_000.0;
  real  rst_p, rst_n;
  logic rst_trk, rst_en = 1'b1, rst_range = 1'b0;
  always @(posedge clk) #100 if (!$isunknown(range)) rst_range = range;
  pisco_chan #(.PARAMS("tests/cases/model/linear.txt")) u_rst (.vdd(vdd_r), .vss, .pd, .dmy,
    .outp(rst_p), .outn(rst_n), .vref, .ibias, .clk, .test_en, .itest, .trim4(code[4]),
    .trim3(code[3]), .trim2(code[2]), .trim1(code[1]), .trim0(code[0]), .trk(rst_trk),
    .enable(rst_en), .range(rst_range));
  initial begin #(T_RST_SLEEP) rst_en = 1'b0; #(T_RST_RISE - T_RST_SLEEP) rst_en = 1'b1; end

  // sleep and wake: sleep.txt at code 15 with light through pd throughout, sleep included,
  // 2 pC in each integrate (the reading takes the 5 us from integration start to trk's
  // fall); u_sl as built, u_off with one integrate after a wake that reads off, u_nb with
  // no bias current
  localparam real VCM = 5e-3, LIGHT = 2e-12 / 5e-6;
  real  light = LIGHT;
  logic sl_en = 1'b1;
  real  sl_p, sl_n, off_p, off_n, nb_p, nb_n;
  logic sl_trk, off_trk, nb_trk;
  pisco_chan #(.PARAMS("tests/cases/model/sleep.txt")) u_sl (.vdd, .vss, .pd(light),
    .dmy(zero), .outp(sl_p), .outn(sl_n), .vref, .ibias, .clk, .test_en(low), .itest(zero),
    .trim4(low), .trim3(high), .trim2(high), .trim1(high), .trim0(high), .trk(sl_trk),
    .enable(sl_en), .range(low));
  pisco_chan #(.PARAMS("tests/cases/model/sleep.txt"), .WAKE_CYCLES(1)) u_off (.vdd, .vss,
    .pd(light), .dmy(zero), .outp(off_p), .outn(off_n), .vref, .ibias, .clk, .test_en(low),
    .itest(zero), .trim4(low), .trim3(high), .trim2(high), .trim1(high), .trim0(high),
    .trk(off_trk), .enable(sl_en), .range(low));
  pisco_chan #(.PARAMS("tests/cases/model/sleep.txt")) u_nb (.vdd, .vss, .pd(light),
    .dmy(zero), .outp(nb_p), .outn(nb_n), .vref, .ibias(zero), .clk, .test_en(low),
    .itest(zero), .trim4(low), .trim3(high), .trim2(high), .trim1(high), .trim0(high),
    .trk(nb_trk), .enable(sl_en), .range(low));

  // the expected reading of linear.txt's channel: Q/Cf (1 - 1/(A beta)) + vos, with
  // bank 2 added to Cf and Cin in range high (r = 1)
  function automatic real expected_in(input real q, input int c, input int r);
    real cf = CF0 + c * UNIT + r * (CF2_0 + c * UNIT2), cin = CIN + r * CIN2;
    return q / cf * (1.0 - 1.0 / (A0 * cf / cin)) + VOS;
  endfunction

  function automatic real expected(input real q, input int c);
    return expected_in(q, c, 0);
  endfunction

  task automatic verdict(input bit ok, input string what);
    $display("%s %s", ok ? "PASS" : "FAIL", what);
    if (!ok) fails++;
  endtask

  task automatic check(input string what, input real got, input real want, input real tol);
    verdict(got - want <= tol && want - got <= tol,
            $sformatf("%s: %.9f V, expected %.9f V within %g V", what, got, want, tol));
  endtask

  // one cycle: charge through pd, dmy or the test path in 1 us, 3 us into integrate;
  // the readings are outp - outn at trk's fall
  task automatic cycle(input int c, input real q_pd, q_dmy, q_test, output real v_lin, v_tp);
    code = c;
    @(negedge clk);
    #3000;
    pd = q_pd / 1e-6;
    dmy = q_dmy / 1e-6;
    itest = q_test / 1e-6;
    test_en = q_test != 0.0;
    #1000;
    pd = 0.0; dmy = 0.0; itest = 0.0; test_en = 1'b0;
    @(negedge lin_trk);
    v_lin = lin_p - lin_n;
    v_tp = tp_p - tp_n;
  endtask

  real v, v_tp, v0, g, g_prev, v_low, v_high;
  bit  falls = 1;
  initial begin
    repeat (2) cycle(15, 0.0, 0.0, 0.0, v, v_tp);   // warm-up

    // 1. known answers
    cycle(15, 4e-12, 0.0, 0.0, v, v_tp);
    check("4 pC at code 15 through pd", v, expected(4e-12, 15), 1e-6);
    cycle(15, 0.0, 0.0, 4e-12, v, v_tp);
    check("4 pC at code 15 through the test path", v, expected(4e-12, 15), 1e-6);
    check("4 pC at code 15 through the test path, test_gain 0.999, 10 nA standing", v_tp,
          expected(TEST_GAIN * 4e-12 + I_STAND * 1e-6, 15), 1e-6);
    cycle(15, 0.0, 0.0, 0.0, v, v_tp);
    check("0 pC reads vos", v, VOS, 1e-6);
    cycle(15, 0.0, 2e-12, 0.0, v, v_tp);
    check("2 pC at code 15 through dmy", v, expected(-2e-12, 15), 1e-6);
    cycle(0, 2e-12, 0.0, 0.0, v, v_tp);
    check("2 pC at code 0 through pd", v, expected(2e-12, 0), 1e-6);
    cycle(16, 2e-12, 0.0, 0.0, v, v_tp);
    check("2 pC at code 16 (trim4 alone) through pd", v, expected(2e-12, 16), 1e-6);

    // 2. gain (V4 - V0)/4 pC strictly falls from code 0 to code 31
    for (int c = 0; c < 32; c++) begin
      cycle(c, 0.0, 0.0, 0.0, v0, v_tp);
      cycle(c, 4e-12, 0.0, 0.0, v, v_tp);
      g = (v - v0) / 4.0;
      if (c > 0 && !(g < g_prev)) begin
        $display("FAIL gain at code %0d: %.6f V/pC, not below code %0d's", c, g, c - 1);
        falls = 0;
      end
      g_prev = g;
    end
    verdict(falls, "gain (V4 - V0)/4 pC falls from code 0 to code 31");

    // 3. range high at the same code: bank 2 joins Cf and Cin, so the gain halves up to
    // bank 2's share; range set 100 ns into the reset before the integrate (cycle() starts
    // at the reset's start, and the integrate ends 10 ns after clk rises)
    #100 range = 1'b1;
    cycle(15, 4e-12, 0.0, 0.0, v_high, v_tp);
    check("range high: 4 pC at code 15 through pd, range set in the reset before", v_high,
          expected_in(4e-12, 15, 1), 1e-6);
    cycle(15, 0.0, 0.0, 4e-12, v, v_tp);
    check("range high: 4 pC at code 15 through the test path, test_gain 0.999, 10 nA standing",
          v_tp, expected_in(TEST_GAIN * 4e-12 + I_STAND * 1e-6, 15, 1), 1e-6);
    cycle(15, 8e-12, 0.0, 0.0, v, v_tp);
    check("range high: 8 pC at code 15 through pd", v, expected_in(8e-12, 15, 1), 1e-6);
    cycle(0, 4e-12, 0.0, 0.0, v, v_tp);
    check("range high: 4 pC at code 0 through pd", v, expected_in(4e-12, 0, 1), 1e-6);
    cycle(16, 4e-12, 0.0, 0.0, v, v_tp);
    check("range high: 4 pC at code 16 (trim4 alone) through pd", v, expected_in(4e-12, 16, 1),
          1e-6);
    #100 range = 1'b0;
    cycle(15, 4e-12, 0.0, 0.0, v_low, v_tp);
    check("range low again: 4 pC at code 15, range cleared in the reset before", v_low,
          expected(4e-12, 15), 1e-6);
    // (4.0 pF / 7.915 pF) x (1 - 19.6/(1e4 x 7.915)) / (1 - 15/(1e4 x 4.0)) = 0.505434
    g = (v_high - VOS) / (v_low - VOS);
    verdict(g > 0.505434 - 1e-6 && g < 0.505434 + 1e-6,
            $sformatf("range high against range low at code 15: %.6f of the gain, 0.505434 expected",
                      g));

    // a range change inside an integrate leaves it unknown; the integrate after the next
    // reset reads in the new range
    @(negedge clk);
    #2000 range = 1'b1;
    #20 verdict(!finite(lin_p) && !finite(lin_n),
                "range changed inside an integrate: outputs unknown");
    @(negedge lin_trk);
    verdict(!finite(lin_p - lin_n), "range changed inside an integrate: its reading unknown");
    cycle(15, 4e-12, 0.0, 0.0, v, v_tp);
    check("range changed inside an integrate: the next integrate reads in range high", v,
          expected_in(4e-12, 15, 1), 1e-6);
    // an unknown range: known outputs in the reset, unknown in the integrate after it
    #100 range = 1'bx;
    #2000 verdict(finite(lin_p) && finite(lin_n), "unknown range inside a reset: outputs known");
    cycle(15, 4e-12, 0.0, 0.0, v, v_tp);
    verdict(!finite(v), "unknown range: the integrate after the reset reads unknown");
    #100 range = 1'b0;
    cycle(15, 4e-12, 0.0, 0.0, v, v_tp);
    check("range known again in the reset: the next integrate reads in range low", v,
          expected(4e-12, 15), 1e-6);

    // 4. clipping: 6 pC at code 15 asks for 1.5 V; the OTA table ends at 1.2 V
    cycle(15, 6e-12, 0.0, 0.0, v, v_tp);
    check("6 pC clips at the table's end", v, VOD_MAX, 1e-6);
    cycle(15, -6e-12, 0.0, 0.0, v, v_tp);
    check("-6 pC clips at the table's other end", v, -VOD_MAX, 1e-6);

    wait (noise_done && sleep_done);
    verdict(rst_checks >= 1000, $sformatf("reset test: %0d checks from power-up", rst_checks));
    verdict(rst_sleep_checks >= 400,
            $sformatf("reset test: %0d checks in sleep", rst_sleep_checks));
    verdict(rst_wake_checks >= 1000,
            $sformatf("reset test: %0d checks after the wake", rst_wake_checks));
    if (fails > 0) $fatal(1, "FAIL tb_pisco_chan: %0d checks failed", fails);
    $display("PASS tb_pisco_chan");
    $finish;
  end

  // a model whose trk stops falling stops the bench: it needs 402 cycles
  initial begin
    #(450 * T_CLK);
    $fatal(1, "FAIL tb_pisco_chan: not done after 450 clock cycles (trk stopped?)");
  end

  // 5. noise: 1 mV rms about vos; the same seed repeats, another does not
  initial begin
    real va, sum, sum2, mean, rms;
    int  same_ab, same_a2;
    sum = 0.0; sum2 = 0.0; same_ab = 0; same_a2 = 0;
    repeat (2) @(negedge n1a_trk);
    for (int i = 0; i < N; i++) begin
      @(negedge n1a_trk);
      va = n1a_p - n1a_n;
      sum += va;
      sum2 += va * va;
      same_ab += va == n1b_p - n1b_n;
      same_a2 += va == n2_p - n2_n;
    end
    mean = sum / N;
    rms = $sqrt(sum2 / N - mean * mean);
    verdict(rms > 0.85e-3 && rms < 1.15e-3,
            $sformatf("noise: rms %.4f mV of %0d readings, 1 mV within 15 %%", rms * 1e3, N));
    verdict(mean - VOS < 0.2e-3 && VOS - mean < 0.2e-3,
            $sformatf("noise: mean %.4f mV, vos within 0.2 mV", mean * 1e3));
    verdict(same_ab == N, $sformatf("noise: seed 1 twice, %0d of %0d readings equal", same_ab, N));
    verdict(same_a2 == 0, $sformatf("noise: seeds 1 and 2, %0d of %0d readings equal", same_a2, N));
    noise_done = 1;
  end

  // 6. reset test: vdd from 0 to 1.8 V over 10 us, clk running from time 0; from the
  // model's power-up on, through the sleep and after the wake, trk must be 0 or 1 and
  // outp, outn finite
  initial for (int k = 1; k <= 10_000; k++) #1 vdd_r = 1.8 * k / 10_000;

  function automatic bit finite(input real x);
    return x == x && x - x == 0.0;
  endfunction

  task automatic rst_check(input string when);
    string at = $sformatf("FAIL reset test: at %.3f ns (%s),", $realtime, when);
    if (!(vdd_r - vss >= 1.62 && ibias >= 5e-6)) begin   // unpowered: the defined levels
      if (rst_trk !== 1'b0 || rst_p != vss || rst_n != vss)
        $fatal(1, "%s unpowered: trk %b, outp %g, outn %g", at, rst_trk, rst_p, rst_n);
      return;
    end
    if ($isunknown(rst_trk)) $fatal(1, "%s trk is %b", at, rst_trk);
    if (!finite(rst_p)) $fatal(1, "%s outp is %g", at, rst_p);
    if (!finite(rst_n)) $fatal(1, "%s outn is %g", at, rst_n);
    rst_checks++;
    if (rst_en === 1'b0) rst_sleep_checks++;
    if ($realtime > T_RST_WAKE) rst_wake_checks++;
  endtask

  always @(rst_trk or rst_p or rst_n) rst_check("a change");
  always #100 rst_check("every 100 ns");

  // 7. sleep and wake on u_sl, u_off and u_nb. While asleep (enable fell, until the clk
  // rise that wakes the channel) trk must not rise; while held (20 ns after enable fell
  // until 1 ns before that rise) trk must be low and both outputs on vref
  bit   asleep = 0, held = 0;
  int   sl_rises = 0, sl_held = 0, sl_off_vref = 0;
  real  t_trk_fall = 0.0, v_trk_fall = 0.0;   // u_sl's last trk fall and its reading
  always @(posedge sl_trk) if (asleep) sl_rises++;
  always @(negedge sl_trk) begin t_trk_fall = $realtime; v_trk_fall = sl_p - sl_n; end

  task automatic held_check();
    if (!held) return;
    sl_held++;
    if (sl_trk !== 1'b0 || sl_p != vref || sl_n != vref) begin
      if (sl_off_vref == 0)
        $display("FAIL sleep: at %.3f ns trk %b, outp %.9f V, outn %.9f V, not low on vref",
                 $realtime, sl_trk, sl_p, sl_n);
      sl_off_vref++;
    end
  endtask
  always @(sl_trk or sl_p or sl_n) held_check();
  always #100 held_check();

  // one reading of u_sl and u_off at u_sl's next trk fall
  task automatic sleep_read(output real v, v_off, t);
    @(negedge sl_trk);
    v = sl_p - sl_n;
    v_off = off_p - off_n;
    t = $realtime;
  endtask

  // enable falls AT ns after a clk rise (in a reset) or fall (in an integrate)
  task automatic fall_asleep(input bit in_reset, input real at, output real t_en);
    if (in_reset) @(posedge clk); else @(negedge clk);
    #(at);
    sl_en = 1'b0;
    asleep = 1;
    t_en = $realtime;
    #20 held = 1;
  endtask

  // three cycles asleep with clk running, then enable rises AT ns after a clk rise or
  // fall; the channel wakes at the next clk rise, and the integrate after that whole
  // reset reads as a steady one; WAKE_CYCLES 1 reads that integrate off, the next in full
  task automatic wake(input string where, input bit in_reset, input real at, input real v_steady);
    real t_wake, t, v, v_off;
    repeat (3) @(posedge clk);
    if (in_reset) @(posedge clk); else @(negedge clk);
    #(at);
    sl_en = 1'b1;
    t_wake = T_CLK * ($rtoi($realtime / T_CLK) + 1);   // clk rises at each multiple of T_CLK
    #(t_wake - 1.0 - $realtime) held = 0;
    @(posedge clk);
    asleep = 0;
    verdict(sl_rises == 0, $sformatf("enable rising %s: %0d trk rises asleep", where, sl_rises));
    sl_rises = 0;
    #20;
    verdict(sl_trk === 1'b0 && sl_p == vref + VCM && sl_n == vref + VCM,
            $sformatf("enable rising %s: in reset, trk low, 20 ns after the next clk rise", where));
    sleep_read(v, v_off, t);
    verdict(t - t_wake > T_CLK && t - t_wake < T_CLK + 20.0,
            $sformatf("enable rising %s: the first reading %.3f ns after the wake's clk rise",
                      where, t - t_wake));
    check($sformatf("enable rising %s: that integrate reads as a steady one", where),
          v, v_steady, 1e-9);
    check($sformatf("enable rising %s: WAKE_CYCLES 1 reads it off, at vos", where),
          v_off, VOS, 1e-9);
    sleep_read(v, v_off, t);
    check($sformatf("enable rising %s: WAKE_CYCLES 1, the next integrate", where),
          v_off, v_steady, 1e-9);
  endtask

  initial begin
    real v_steady, v_off, v, t, t_en;
    repeat (3) sleep_read(v_steady, v_off, t);
    check("sleep.txt: a steady integrate of light reads 2 pC", v_steady, expected(2e-12, 15), 1e-6);
    check("WAKE_CYCLES 1: the same from power-up", v_off, v_steady, 1e-9);
    #2500 verdict(sl_p == vref + VCM && sl_n == vref + VCM && sl_trk === 1'b0,
                  "sleep.txt: in a reset after an integrate, both outputs at vref + vcm");
    verdict(nb_p == vss && nb_n == vss, "no bias current, active: outputs on vss");

    // enable falls 2.5 us into an integrate: trk falls on the 1 pC so far, then vref
    fall_asleep(0, 2500.0, t_en);
    verdict(t_trk_fall > t_en && t_trk_fall <= t_en + 10.0,
            $sformatf("enable falling inside an integrate: trk fell %.3f ns after it",
                      t_trk_fall - t_en));
    check("enable falling inside an integrate: the reading at trk's fall", v_trk_fall,
          expected(1e-12, 15), 1e-6);
    verdict(sl_p == vref && sl_n == vref, "enable falling inside an integrate: outputs on vref");
    verdict(nb_p == vref && nb_n == vref, "no bias current, asleep: outputs on vref");
    wake("inside a reset, 2.5 us into it", 1, 2500.0, v_steady);
    verdict(nb_p == vss && nb_n == vss, "no bias current, awake: outputs on vss");

    // enable falls 1 us into a reset, rises 0.5 us before clk falls
    fall_asleep(1, 1000.0, t_en);
    verdict(sl_p == vref && sl_n == vref, "enable falling inside a reset: outputs on vref");
    wake("0.5 us before clk falls", 1, 4500.0, v_steady);

    // enable falls 2 ns after clk falls, before phi closes: no integrate, no trk pulse
    fall_asleep(0, 2.0, t_en);
    wake("inside an integrate, 2.5 us into it", 0, 2500.0, v_steady);

    // an unknown enable: unknown outputs in an integrate and in a reset; known again, the
    // channel wakes at the next clk rise
    @(negedge clk);
    #2500 sl_en = 1'bx;
    #20 verdict(!finite(sl_p) && !finite(sl_n),
                "unknown enable inside an integrate: outputs unknown");
    @(posedge clk);
    #2500 verdict(!finite(sl_p) && !finite(sl_n), "unknown enable inside a reset: outputs unknown");
    sl_en = 1'b1;
    @(posedge clk);
    #20 sleep_read(v, v_off, t);
    check("enable known again: the integrate after the next whole reset", v, v_steady, 1e-9);

    verdict(sl_held >= 1000 && sl_off_vref == 0,
            $sformatf("sleep: trk low and outputs on vref at %0d of %0d checks while held",
                      sl_held - sl_off_vref, sl_held));
    sleep_done = 1;
  end
endmodule

`default_nettype wire
