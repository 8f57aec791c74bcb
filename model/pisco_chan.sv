// pisco_chan: real-number model of one channel, per integrate phase
//   vout = Q/Cf(code, range) (1 - 1/(A(vout) beta(code, range))) + vos + vn
//   (docs/datasheet.md, Model)
// behavioural, not synthesisable; every figure comes from its parameter file
`timescale 1ns/1ps
`default_nettype none

module pisco_chan #(
  parameter string PARAMS      = "",    // parameter file; empty: the plusarg +pisco_params=FILE
  // the model's nominal timing, ns: not taken from a simulation, it keeps the phase rows' 3 ns
  parameter real   T_INT_START = 5.0,   // clk fall to integration start (phi closes)
  parameter real   T_TRK_RISE  = 10.0,  // clk fall to trk rise
  parameter real   T_TRK_FALL  = 5.0,   // clk rise to trk fall (the ADC samples)
  parameter real   T_INT_END   = 10.0,  // clk rise to integration end (phi opens)
  // integrates after a wake that read off, each as a 0 pC integrate (vos + vn, the
  // charge not counted); 0: the first integrate after the wake's reset reads in full
  // (the sleep bench's wake_cycles less one)
  parameter int    WAKE_CYCLES = 0
) (
  input  real  vdd, vss,       // supply, V
  input  real  pd,             // photocurrent drawn out of pin pd, A
  input  real  dmy,            // current drawn out of pin dmy, A
  output real  outp, outn,     // V
  input  real  vref,           // V
  input  real  ibias,          // A, into the pin
  input  logic clk,            // high = reset, low = integrate
  input  logic test_en,        // high: the tester's current is drawn from the summing node
  input  real  itest,          // the tester's sink current, A
  input  logic trim4, trim3, trim2, trim1, trim0,
  output logic trk,
  input  logic enable,         // high = active, low = sleep; asynchronous to clk
  input  logic range           // high = 8 pC full scale (bank 2 joined), low = 4 pC; static,
                               // set in a reset
);
  localparam real VDD_MIN   = 1.62;    // the specification's lowest supply
  localparam real IBIAS_MIN = 5e-6;    // half the chip's 10 uA reference
  localparam real VTINY     = 1e-6;    // below it the secant gain is the slope at 0
  localparam int  NKEYS     = 30;      // KEY VALUE lines of the parameter file

  // parameters: block simulations at one corner, written by benches/model_bench.py
  real    cf0, cf_bit[5];     // F: Cint's plates and units, with the flip network's stray
                              //    across them (benches/model_net.sp, cf)
  real    cin0, cin_bit[5];   // F: the summing node's whole capacitance, Cint included
                              //    (model_net.sp's cin plus the OTA input, model_ota.sp)
  real    cf2_0, cf2_bit[5];    // F: what range high adds to cf and to cin: bank 2 through
  real    cin2_0, cin2_bit[5];  //    its switches (model_net.sp in range high less range low)
  real    vos;                // V: residual output offset after CDS, the channel's 0 pC
                              //    reading (the chan run's V0)
  real    vcm;                // V: output common mode from vref (the chan run)
  real    vn_rms;             // V: differential output noise, rms (the noise estimate)
  real    test_gain;          // the share of the tester's current that reaches the summing
  real    i_stand;            // node, and the test cell's standing current, A, that flows
                              // while test_en is high (model_net.sp's test path)
  integer seed;               // the noise generator's state
  real    ota_vod[$], ota_vid[$];  // OTA DC transfer, V: vid holds the output at vod
                                   // (benches/model_ota.sp)

  // state
  wire [4:0] code = {trim4, trim3, trim2, trim1, trim0};
  logic powered = 1'b0, int_ph = 1'b0, trk_ph = 1'b0, active = 1'b0;
  logic rest = 1'b0, reads_off = 1'b0;
  logic rng = 1'b0;           // the range an integrate reads in
  int   wake_left = 0;
  real  q = 0.0, i_prev = 0.0, t_prev = 0.0, vn = 0.0;

  // the level the phases follow: not clk, held in reset by rest; unpowered, none
  wire  phase_level = powered ? ~(clk | rest) : 1'b0;
  // sleep: the bias off and both outputs held on vref, from the end of integration in rest
  wire  sleep = rest & ~int_ph;

  function automatic real nan();   // an unknown real
    return $bitstoreal(64'h7ff8_0000_0000_0000);
  endfunction

  // Cf and Cin at code c: bank 1's, plus bank 2's in range high (r)
  function automatic real cf(input logic [4:0] c, input logic r);
    cf = cf0;
    for (int i = 0; i < 5; i++) if (c[i]) cf += cf_bit[i];
    if (r) begin
      cf += cf2_0;
      for (int i = 0; i < 5; i++) if (c[i]) cf += cf2_bit[i];
    end
  endfunction

  function automatic real cin(input logic [4:0] c, input logic r);
    cin = cin0;
    for (int i = 0; i < 5; i++) if (c[i]) cin += cin_bit[i];
    if (r) begin
      cin += cin2_0;
      for (int i = 0; i < 5; i++) if (c[i]) cin += cin2_bit[i];
    end
  endfunction

  // vx(v): the OTA's differential input at output v, linear between the table's points
  function automatic real vx(input real v);
    int i = 0;
    while (i < ota_vod.size() - 2 && v > ota_vod[i+1]) i++;
    vx = ota_vid[i] + (ota_vid[i+1] - ota_vid[i]) * (v - ota_vod[i]) / (ota_vod[i+1] - ota_vod[i]);
  endfunction

  // 1/A(v) = vx(v)/v, the secant gain's inverse; at |v| below VTINY the slope at 0
  function automatic real inv_a(input real v);
    if (v < VTINY && v > -VTINY) inv_a = (vx(VTINY) - vx(-VTINY)) / (2.0 * VTINY);
    else                         inv_a = vx(v) / v;
  endfunction

  // the OTA saturates: beyond the table's vod range the output clips at the table's end
  function automatic real clip(input real v);
    clip = v < ota_vod[0] ? ota_vod[0] : v > ota_vod[$] ? ota_vod[$] : v;
  endfunction

  // vout = Q/Cf (1 - 1/(A(vout) beta)) + vos + vn by fixed-point iteration
  function automatic real vout(input real qq, input logic [4:0] c, input logic r);
    real beta = cf(c, r) / cin(c, r), v = clip(qq / cf(c, r) + vos + vn), v_next;
    if (qq != qq) return nan();   // an unknown current, an unknown output
    for (int k = 0; k < 20; k++) begin
      v_next = clip(qq / cf(c, r) * (1.0 - inv_a(v) / beta) + vos + vn);
      if (v_next - v < 1e-9 && v - v_next < 1e-9) return v_next;
      v = v_next;
    end
    $fatal(1, "pisco_chan %m: vout did not converge in 20 steps (Q = %g C, code %0d, range %b)",
           qq, c, r);
    return nan();
  endfunction

  // the integrated current: photocurrent, dummy, and the tester's through the test path
  function automatic real i_in();
    if ($isunknown(test_en)) return nan();
    return pd - dmy + (test_en ? test_gain * itest + i_stand : 0.0);
  endfunction

  // Q += i_prev (now - t_prev): currents are constant between events
  task automatic accumulate();
    if (active && !reads_off) q += i_prev * ($realtime - t_prev) * 1e-9;
    t_prev = $realtime;
    i_prev = i_in();
  endtask

  // outputs: vss unpowered, vref in sleep, the common mode in reset, vout/2 about it in
  // integrate, not a number after an unknown clk, enable, code, test_en or range; trk last, so
  // that a reading at its fall sees the outputs of that instant
  task automatic update();
    real v;
    if (!powered) begin
      outp = vss; outn = vss;
    end else if ($isunknown(int_ph) || $isunknown(code) || $isunknown(sleep)
                 || (active && ($isunknown(test_en) || $isunknown(rng)))) begin
      outp = nan(); outn = nan();
    end else if (sleep) begin
      outp = vref; outn = vref;
    end else begin
      v = active ? vout(q, code, rng) : 0.0;
      outp = vref + vcm + v / 2.0;
      outn = vref + vcm - v / 2.0;
    end
    trk = powered ? trk_ph : 1'b0;
  endtask

  // each process below runs once at time 0 (the rest's clock edge excepted), then at
  // each change it waits for

  // powered: supply and bias in range; in sleep the bias is off and the supply suffices
  initial begin
    if (T_TRK_RISE < T_INT_START + 3.0 || T_INT_END < T_TRK_FALL + 3.0)
      $fatal(1, "pisco_chan %m: trk must sit 3 ns inside the integrate phase on each side");
    if (WAKE_CYCLES < 0) $fatal(1, "pisco_chan %m: WAKE_CYCLES %0d is negative", WAKE_CYCLES);
    read_params(PARAMS);
    forever begin
      powered = (vdd - vss >= VDD_MIN) && (ibias >= IBIAS_MIN || sleep === 1'b1);
      update();
      @(vdd or vss or ibias or sleep);
    end
  end

  // rest: entered at once when enable falls, left at the first clk rise after it rises,
  // so that the channel wakes in reset; an unknown enable, or an unknown clk edge that
  // would end it, leaves it unknown
  always begin
    if (enable !== 1'b1) rest = enable === 1'b0 ? 1'b1 : 1'bx;
    @(enable);
  end

  always @(posedge clk)
    if (enable === 1'b1 && rest !== 1'b0) begin
      rest = clk === 1'b1 ? 1'b0 : 1'bx;
      wake_left = WAKE_CYCLES;
    end

  // phases follow phase_level with the nominal delays, at once when unpowered or unknown;
  // a level that lasts less than its delay makes no phase, as in the generator (no runt)
  function automatic real delay(input logic want, input real rise, input real fall);
    return !powered || $isunknown(want) ? 0.0 : want ? rise : fall;
  endfunction

  always begin
    if (int_ph !== phase_level)
      fork
        #(delay(phase_level, T_INT_START, T_INT_END)) int_ph = phase_level;
        @(phase_level);
      join_any
    else @(phase_level);
    disable fork;
  end

  always begin
    if (trk_ph !== phase_level)
      fork
        #(delay(phase_level, T_TRK_RISE, T_TRK_FALL)) trk_ph = phase_level;
        @(phase_level);
      join_any
    else @(phase_level);
    disable fork;
  end

  // range: as it stands when the reset ends (phase_level rises); a change from then until
  // the integrate ends leaves that integrate unknown. The transistor channel also wants
  // it set a whole cycle before the integrate that uses it, which the model does not check
  always @(posedge phase_level) rng = range;
  always @(range) if (phase_level !== 1'b0 || int_ph !== 1'b0) rng = 1'bx;

  // integration: Q from 0 and a fresh noise draw at each start; vn = vn_rms N(0, 1), the
  // integer draw of $dist_normal in steps of 1e-6 sigma, from the file's seed; the first
  // WAKE_CYCLES integrates after a wake read off
  always begin
    if (powered && int_ph === 1'b1 && !active) begin
      q = 0.0; t_prev = $realtime; i_prev = i_in();
      reads_off = wake_left > 0;
      if (reads_off) wake_left--;
      vn = vn_rms * $dist_normal(seed, 0, 1_000_000) / 1e6;
      active = 1'b1;
    end else if (active && !(powered && int_ph === 1'b1)) begin
      active = 1'b0;
    end
    update();
    @(int_ph or powered);
  end

  // each input event: Q to this instant, then the outputs
  always begin
    accumulate();
    update();
    @(pd or dmy or itest or test_en or vref or code or rng or trk_ph or sleep);
  end

  // parameter file: `KEY VALUE` or `ota VOD VID` lines, '#' comments
  function automatic string key_name(input int i);
    case (i)
      0:  return "cf0";
      6:  return "cin0";
      12: return "vos";
      13: return "vcm";
      14: return "vn_rms";
      15: return "test_gain";
      16: return "i_stand";
      17: return "seed";
      18: return "cf2_0";
      24: return "cin2_0";
    endcase
    if (i < 6) return $sformatf("cf_bit%0d", i - 1);
    if (i < 12) return $sformatf("cin_bit%0d", i - 7);
    if (i < 24) return $sformatf("cf2_bit%0d", i - 19);
    return $sformatf("cin2_bit%0d", i - 25);
  endfunction

  // a number is the whole token: nothing may follow it
  function automatic real number(input string s, input string where, input bit int_only);
    real x;
    integer n;
    string rest;
    if (int_only) begin
      if ($sscanf(s, "%d%s", n, rest) != 1) $fatal(1, "%s: '%s' is not an integer", where, s);
      return n;
    end
    if ($sscanf(s, "%f%s", x, rest) != 1) $fatal(1, "%s: '%s' is not a number", where, s);
    if (x != x || x - x != 0.0) $fatal(1, "%s: '%s' is not finite", where, s);
    return x;
  endfunction

  task automatic read_params(input string file);
    int fd, n, line_no = 0, k;
    bit seen[NKEYS];
    string line, t0, t1, t2, t3, where;
    real x[NKEYS], v;
    if (file == "" && !$value$plusargs("pisco_params=%s", file))
      $fatal(1, "pisco_chan %m: no parameter file (PARAMS or +pisco_params=FILE)");
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "pisco_chan %m: cannot open parameter file %s", file);
    while ($fgets(line, fd) != 0) begin
      line_no++;
      where = $sformatf("%s:%0d", file, line_no);
      n = $sscanf(line, "%s %s %s %s", t0, t1, t2, t3);
      if (n <= 0 || t0[0] == "#") continue;
      if (t0 == "ota") begin
        if (n != 3) $fatal(1, "%s: unreadable line, 'ota VOD VID' expected", where);
        v = number(t1, where, 0);
        if (ota_vod.size() > 0 && v <= ota_vod[$])
          $fatal(1, "%s: ota vod %g not above the line before", where, v);
        ota_vod.push_back(v);
        ota_vid.push_back(number(t2, where, 0));
        continue;
      end
      if (n != 2) $fatal(1, "%s: unreadable line, 'KEY VALUE' expected", where);
      k = 0;
      while (k < NKEYS && t0 != key_name(k)) k++;
      if (k == NKEYS) $fatal(1, "%s: unknown key '%s'", where, t0);
      if (seen[k]) $fatal(1, "%s: key '%s' repeated", where, t0);
      seen[k] = 1;
      x[k] = number(t1, where, k == 17);
    end
    $fclose(fd);
    for (k = 0; k < NKEYS; k++) if (!seen[k]) $fatal(1, "%s: key '%s' missing", file, key_name(k));
    cf0 = x[0]; cin0 = x[6]; vos = x[12]; vcm = x[13]; vn_rms = x[14];
    test_gain = x[15]; i_stand = x[16]; seed = x[17]; cf2_0 = x[18]; cin2_0 = x[24];
    for (k = 0; k < 5; k++) begin
      cf_bit[k] = x[1 + k]; cin_bit[k] = x[7 + k]; cf2_bit[k] = x[19 + k]; cin2_bit[k] = x[25 + k];
    end
    if (cf0 <= 0.0 || cin0 <= 0.0) $fatal(1, "%s: cf0 and cin0 must be positive", file);
    if (cf2_0 <= 0.0 || cin2_0 <= 0.0) $fatal(1, "%s: cf2_0 and cin2_0 must be positive", file);
    for (int r = 0; r < 2; r++)
      for (k = 0; k < 32; k++)
        if (!(cf(k, r) > 0.0 && cin(k, r) > 0.0 && cf(k, r) <= cin(k, r)))
          $fatal(1, "%s: beta = cf/cin not in (0, 1] at code %0d, range %0d", file, k, r);
    if (ota_vod.size() < 3) $fatal(1, "%s: %0d ota lines, at least 3 needed", file, ota_vod.size());
    if (!(ota_vod[0] < 0.0 && ota_vod[$] > 0.0))
      $fatal(1, "%s: the ota table does not span vod = 0", file);
    for (k = 0; k < ota_vod.size(); k++)
      if (ota_vid[k] * ota_vod[k] < 0.0)
        $fatal(1, "%s: ota vid against vod: the gain must be positive", file);
    if (vx(0.0) > 1e-9 || vx(0.0) < -1e-9)   // the secant gain needs vx(0) = 0
      $fatal(1, "%s: ota vid at vod = 0 is %g V, not removed", file, vx(0.0));
  endtask
endmodule

`default_nettype wire
