# cp_saturation_08, attempt 1: a narrower upper quad

The charge pump's upper quad was 16u wide instead of 30u, for more Vgs at its 100 uA, so that its
drain keeps saturation with PP/PN at 0.8 V at fast.

Run: the pdcp bench's 16 static cases alone, on a scratch copy of the cp, with pd_ff4's output
levels from the CI run of 029fb37 (that deck read -18.97 mV at fast on the unchanged cp, the whole
bench -19.17 mV).

Figure: the least saturation margin at 0.8 V was -11.4 mV at fast (was -18.97 mV). At slow the
lower pair fell 32 mV short at 0.8 V and 23 mV short at 0.9 V, so the change broke cp_saturation
at slow.

Result: not adopted (design notes, Detector and charge pump).
