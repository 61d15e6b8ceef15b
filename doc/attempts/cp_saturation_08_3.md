# cp_saturation_08, attempt 3: a tapped divider at 1.5 times the current

A 0.97 tap for the upper quad and a 0.79 tap for the lower pair, the chain at 1.5 times its
current, and the lower pair 90u wide.

Run: `signoff sim signoff/thurlo.toml pdcp` at fast, tt and slow on a copy (the whole bench), and
a one-cell deck for the vote's timing.

Figure: -4.4 mV at fast, the best of the three (+34.5 mV at tt, +3.1 mV at slow). pd_ff4's high
level fell 7.5 mV under the chain's current, clock-to-Q read 93.5 / 99.3 / 108.1 ps, pd_ff4's
slow tails 0.821 and -92 mV, and on the one-cell deck the vote started ~80 ps and ended ~200 ps
later.

Result: not adopted, for the later vote on a loop latency already over its budget.

Why no size reaches: the upper quad's gate sits at pd_ff4's high output level, which follows VDD,
while PP/PN stay at 0.8 V. Fast needs the quad's Vgs >= ~0.63 V; slow needs its source >= 0.536 V,
so Vgs <= ~0.586 V; every width from 2u to 30u has 21-55 mV more Vgs at slow than at fast at
100 uA. The oscillator holds PP/PN at 1.016 V at fast, so the lane itself is clear.
