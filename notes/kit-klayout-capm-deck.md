# The kit's KLayout deck sky130A.lydrc checks capm against metal2

Read, not run apart: in `$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A.lydrc` the
capm rules name metal2 and via2 where the MIM sits on metal3 and its top contact is
via3 (capm.2b, capm.3, capm.4, capm.5 and capm.11), and capm.6 limits a plate to
20 um; `sky130A_mr.drc` in the same folder writes them against metal3 and via3 and
has no 20 um limit. The drawn blocks' 29 and 30 um plates pass signoff's DRC, so
signoff does not run the first deck's capm.6 as written; which deck it runs was not
read. Magic's full rules, which signoff also runs, hold capm.11 (1.34 um to unrelated
metal3; notes/layout-cmfb-capm-keepout.md met it when the CMFB was drawn).

Kept in the Cint bank's script: its metal2 at least 0.14 um off every capm, so that
either deck's capm.11 as written passes there; the other blocks were not checked for
it. The kit is outside the project and not edited.
