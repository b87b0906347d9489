# The bias start-up's pulse on OUT and VDDA at every wake

**Seen in** the CI run of commit fa7d518 (schematic core) and again on the drawn core
(CI run of commit 717be8a): within 100 ns of every first RESET edge OUT rose to 0.087,
0.130 and 0.167 V (slow_cold, typ, fast_hot) while the buffer's preset was holding it at
VSS, int kicked to 0.6 to 0.8 V, and VDDA drew up to 580 uA for about 30 ns (Design
review of the gadwall-ramp plan, third round, R23). The row wake_peak took only the
highest OUT against VRST, so it could not see a pulse below VRST.

**Where the pulse came from.** Wake slices of the whole circuit (extracted core, logic
co-simulated, code 2, 62 us from the defined start, run by hand from a signoff run
folder at the three corners) with the bias nodes saved showed the order of events at
fast_hot:
1. At the first RESET edge the sleep shifter's inverted line (SLEEPB) rises within 2 ns,
   but the sleep line itself falls only 25 ns later: it is driven from the latch's slow
   side. The start-up's switch XMSE (on SLEEPB) opened the injection while XMSN (on
   SLEEP) still held nb at VSS.
2. The injection device XMS, 1/1 um with its gate at VDDA (st is preset high in sleep),
   pulled pb from 3.6 to 0.6 V into that short, so XMP1 and XMP2 were fully on.
3. When SLEEP fell, nb and ncas rose at once to 0.95 and 2.2 V against 0.50 and 1.18 V at
   work: IOTA fell from 3.6 to 2.1 V and IBUF to 1.86 V, so the OTA and the buffer drew
   tens of times their currents. The buffer's XM6 (three times IBUF's current) lifted
   OUT against the 2/0.45 um preset switch XSO.

A bias deck alone (loads as the OTA's and the buffer's diodes, SLEEPB 23 ns before
SLEEP or together with it) gave the same overshoot either way: IOTA peaked at 108 uA
against 2.53 uA at fast_hot (43 times), so the cause is the start-up's strength, not the
order of the two sleep lines. With nb held at VSS, XMS injected 51, 60 and 69 uA
(slow_cold, typ, fast_hot) where the bias's unit is 0.5 uA.

**Fix** (ip/bias.sp). The injection is now four 0.3/10 um devices in series (0.3/40 in
all, 10 um being the kit's longest): 2.2, 2.6 and 3.0 uA with nb at VSS, about five
units. XMK, which pulls st down once current flows and so ends the injection, went from
one unit (10/2 um) to four (40/2 um, ng=4), so st falls within about 0.2 us of nb
reaching its working level. In the bias deck, IOTA then peaks at 1.5, 2.3 and 3.4 uA
(1.0, 1.1 and 1.3 times its final value) and IBUF at 1.7 to 2.2 times its final value.
The sleep lines' order was left as it is: with the bounded injection it no longer
matters.

| Wake slice (by hand, extracted core, holds at the sleep levels) | slow_cold | typ | fast_hot |
|---|---|---|---|
| OUT in the preset clock, largest, before | 86.1 mV | 130.5 mV | 167.6 mV |
| same, after | 2.7 mV | 4.6 mV | 6.6 mV |
| VDDA current averaged over 100 ns, peak in the first 1 us, before | 157 uA | 200 uA | 245 uA |
| same, after | 40 uA | 50 uA | 62 uA |
| charge from VDDA in the first 1 us, before | 28.4 pC | 37.4 pC | 47.3 pC |
| same, after | 10.0 pC | 14.1 pC | 19.2 pC |
| bias_startup (startup bench, signoff sim, schematic), before | 0.51 us | 0.48 us | 0.45 us |
| same, after | 0.74 us | 0.38 us | 0.48 us |

The 2.7 to 6.6 mV left in the preset clock are mostly XM6's working current through XSO
(3 to 4 mV at fast_hot once the bias has settled). After the release OUT climbs to VRST
without overshoot (0.08 mV above it at fast_hot). bias_startup stays far inside its
15 us. The OTA still lifts int to about 0.7 V for about a microsecond in the preset
clock as its own cascode bias settles; OUT is held at VSS then, and int is back at VRST
well before the release.

**What the rows see now.** The wake figure is the largest departure of OUT from where it
should be in RESET: from VSS in the preset clock, either way, and above VRST from the
release to the end of RESET. The current is VDDA's averaged over 100 ns, at its highest in
the first microsecond of RESET. In the CI run of commit 62eade6 (extracted core) the
supply bench gave departures of 0.56, 0.46 and 0.66 LSB and currents of 57.9, 54.6 and
62.5 uA (typ, slow_cold, fast_hot), and the power bench 0.46 LSB and 50.3 uA at typ,
against rows of 1 LSB and 100 uA. The level shifters' own edges are not in that figure:
the sleep and phase shifters draw 385 to 580 uA from VDDA for a few nanoseconds at each
edge, while the output driver passes through mid-rail behind the latch's long pull-up.
That is printed beside the row as the sample peak, wake_ivdda_edge_ua, it is the same at
every transfer of a conversion, not only at the wake, and it stands in signoff/pending.
