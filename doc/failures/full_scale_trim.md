# Full scale after trim

**Seen in** the trim bench under mismatch: code 127 moves by up to 0.95, 0.84 and
1.26 LSB after trim (typ, slow_cold, fast_hot, CI run of commit 62eade6), against
1 LSB. On the drawn bias and buffer the mismatch draws change, and the same bench gives
1.52, 1.39 and 1.66 LSB (signoff sim of 2026-12-26, trim_balanced bench of
tb/long_benches.toml, 10 samples a corner, all three blocks extracted). The own stretch
row full_scale_trimmed prints this figure in CI and gates nothing.

**Cause.** Trim nulls OUT in RESET, where the buffer's offset sits beside the OTA's. The
trimmed OTA is left with the opposite of the buffer's offset (and the 2.3 mV trim step
leaves up to half a step more), and that offset enters each of the 127 steps as
(Cs / Cf) x Vos, so 2.52 mV of it moves code 127 by 1 LSB. The worst sample's trimmed OTA
offset is 3.5 to 4.2 mV (slow_cold to fast_hot).

**Attempt.** `tb/trim_search.py --neighbours` makes the same search, then also reads the
codes either side of the one found and keeps the code whose larger error, the zero level
or code 127's move, is least. On the same samples:

| Corner | zero, code found | code 127 move, code found | zero, balanced code | code 127 move, balanced code |
|---|---|---|---|---|
| typ | 0.006 to 0.142 LSB | 0.028 to 1.523 LSB | 0.012 to 0.326 LSB | 0.028 to 0.605 LSB |
| slow_cold | 0.019 to 0.109 LSB | 0.165 to 1.391 LSB | 0.019 to 0.291 LSB | 0.029 to 0.628 LSB |
| fast_hot | 0.016 to 0.197 LSB | 0.118 to 1.659 LSB | 0.016 to 0.342 LSB | 0.118 to 0.585 LSB |

Five to seven of the ten samples keep another code at each corner. An earlier run at
fast_hot with the schematic bias and buffer gave 0.552 LSB at worst for the move and
0.338 LSB for the zero.

**Not adopted.** The pick reads int in RESET to know the OTA's own offset, and int is no
pin. A user has only OUT, which holds both offsets, so a field procedure would have to
read code 127 after a conversion instead, and that reading also holds the gain error of
Cs against Cf and the core's nominal shortfall (code 127 6.7 mV low at typ), which the
pick would then trim into the OTA's offset. That procedure was not simulated. The trim
bench in CI keeps the search of the datasheet, and full_scale_trimmed stays unmet in
signoff/pending. A buffer with less offset (a larger input pair and mirror) would cut
the cause itself, at the cost of its wake and stability margins, and was not tried.
