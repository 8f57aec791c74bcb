# Model: three Icarus Verilog 13 failures met while writing the model's benches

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
`$fatal` makes `vvp -n` exit 1, which `make model-tb` checks together with the PASS line.
