# Held decks: the operating point found the phase generator at rest

Seen: with the phase generator's rest latch (cells/pisco_phase.spice of the working
tree, afternoon of this issue) the noise bench failed at tt (`signoff sim
signoff/pisco.toml noise --corner tt`, extracted, scratch copy): "feedback factor 18.3
read from the spectra is not plausible", and the model bench with it, which runs the
same estimate. In the integrate deck, clock held low and enable high, the operating
point had both outputs, `pd` and `dmy` at 0.90000 V, vref itself: the phase generator
at rest, its reset phases closed and the hold on the outputs. The bench's check of the
operating point against the settled transient passed (within 5 mV at every node it
holds), since the hold kept the outputs within a few mV of their integrate levels. The
stab bench's decks, on the same levels, found it awake.

Cause: with the clock at DC the rest latch holds either state by design (rest lasts
until the first clk rise after enable rises), and which one Newton's method finds
depends on the deck; no bench input can decide it at DC.

Fix (benches/pisco_ac.py): every held deck starts its operating point from the phase
generator's nets at their levels in the settled transient (`.nodeset` of each net of
`.subckt pisco_phase` but its ports, found in the netlist that signoff gives), and
refuses to go on unless phr, phe and phi are at the held clock's levels and slp is low
(within 10 % of vdd). With both, the same noise run gave vn_uv 235.10 against 235.11
with the generator before the latch.

The block decks that hold the clock low with a pisco_phase of their own met the same:
with the committed cell, model_net.sp (the model bench at tt, scratch copy) read cf at
codes 4 and 9 as 8 fF instead of about 3.57 and 3.77 pF, the generator at rest in those
codes' operating points, and the bench stopped at its per-bit fit; the ota bench's 32
operating points took 72.6 s at tt against 13.6 s with the generator before its latch.
Both benches now start their decks' operating points from the nets of the generator
at the end of a 12 us transient of the generator alone, enable high and its clock
rising and falling once (pisco_ac.awake_start, about 3 s), and both decks check that
the phases hold integrate with slp low and give no figure otherwise (benches/ota.sp
with enable tied low in a scratch copy: "the phase generator does not hold
integrate"). Then model at tt passed (gain_agree_pct -0.00855, model_net's start in
3 s) and ota at tt read as with the old generator (a0_db 75.925, pm_ugf_deg 64.732) in
27.3 s.
