# OTA input pair: weak inversion at gm/Id 20 does not fit the input range

Seen (schematic, kit models, tt unless stated): a 20 uA sky130 pfet_01v8 in weak
inversion at gm/Id 20 needs |Vsg| of about 0.80 to 0.85 V at L >= 0.5 um (threshold
near 1.0 V), and about 0.1 V more at ss, 0 C. With the inputs at vref + 20 mV = 0.83 V
on a 1.62 V supply, the tail would have no Vds left (margin about -100 mV instead of
the +110 mV that the plan assumed from |Vsg| = 0.60 V).

Cause: the kit's pfet threshold drops from about 1.0 V to about 0.7 V only at
L = 0.15 um (a strong short-channel threshold roll-off); at L = 0.15 um the
device's gm/Id peaks at 14 to 16.5 and its gm*ro is about 8.

Fix: input pair at L = 0.15 um, W = 720 um (|Vsg| 0.52 V tt, 0.67 V ss 0 C; gm 280 to
330 uS per device, above the 265 uS needed at ss 70 C), each with a PMOS cascode whose
gate sits on vss, which restores the fold node's resistance (open-loop gain 72.9 to
74.2 dB over the four corners). Tail margin at ss, 0 C, 1.62 V: 53 mV (schematic, ota
bench). The pair's gm/Id stays at 14 to 16.5, short of the planned 20 to 22.

A first cut with the pair uncascoded at L = 0.15 um and L = 1 um cascodes gave 69 dB.

Redesign for noise (notes/ota-noise-split.md): the pair carries 30 uA a device (tail
60 uA) at W = 1080 um (54 fingers of 20 um in the schematic of that time; drawn as 60 of 18 um, notes/layout-ota-pair-fingers.md), which keeps its |Vsg| where the 21 uA,
720 um pair had it; wider pairs give no more gm/Id (it sits at about 14 at tt).
`signoff sim signoff/dev_h11.toml ota --samples 0`: in_margin_mv 54.5 at ss_cold (286 tt,
244 ss_hot, 588 ff_hot), schematic.
