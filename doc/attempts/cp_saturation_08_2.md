# cp_saturation_08, attempt 2: a tapped divider

Each cp input's divider became a three-resistor chain: the upper quad's gates took a 0.98 tap and
the lower pair stayed at 0.80 of the CML level, so the upper gate sits lower and its drain has more
room at 0.8 V.

Run: the same 16 static cases on a scratch copy, pd_ff4's levels from the CI run of 029fb37.

Figure: -13.0 mV at fast as the bench reads it (its check takes the upper gate at the cp's input
pin, so a lowered gate counts only ~0.3 of itself; +7.9 mV taken at the tapped gate). At slow the
tail kept 2.1 mV and the lower pair 7.3 mV.

Result: not adopted (design notes, Detector and charge pump).
