# Model: four Icarus Verilog 13 failures met while writing the model and its benches

1. Seen: model/tb_read.sv refused tests/cases/model/linear.txt with "unknown key
   'cf_bit0'". Cause: in Icarus 13 a `?:` that chooses between two strings returns an
   empty string. Fix: the model's key_name() returns from an if/case instead.
2. Seen: iverilog stopped with an internal error on a string parameter given as a
   concatenation (`{CASES, "linear.txt"}`). Fix: the testbench gives each file's path
   as one literal.
3. Seen: model/tb_pisco_chan.sv ran forever on a copy of the model whose trk had
   stopped toggling (a planted slip while writing the bench): it waited on trk's fall.
   Fix: the bench stops with $fatal after 450 cycles, and model/tb_read.sv after three
   cycles with no fall of trk.
4. Seen: with `enable` added, a scratch bench of two instances powered from time 0
   (clk running, no light) read outp = outn = NaN through every reset from 10 ns after
   the clock's rise, while model/tb_pisco_chan.sv passed on the same model. Cause: the
   model tested `$isunknown({int_ph, code, sleep})`, and in Icarus 13 `$isunknown` of an
   expression (a concatenation, even `a | b`) can return 1 for known operands: a 10-line
   module with `a = 0`, `r = 1` printed 1 for `$isunknown({a, r})`, `$isunknown(a | r)`
   and `$isunknown({a, a})`, and 0 for each signal alone, while the same test in a task
   whose `$display` printed the concatenations first gave 0: the answer changes with
   the context, so the bench did not see it and the model's earlier
   `$isunknown({int_ph, code})` had passed. Fix: the model calls `$isunknown` on
   one signal at a time (`$isunknown(int_ph) || $isunknown(code) || ...`); tb_read's
   readings on noise_seed1.txt and test_path.txt, every code, 5 charges, are identical
   to those of the model before the change.
`$fatal` makes `vvp -n` exit 1, which `make model-tb` checks together with the PASS line.
