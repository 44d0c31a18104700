# Bias mirror skew from the width term of the corner shift

The first trial of nahlo_bias built every leg from 4 um self-cascode fingers, so the 2 uA legs (SNKR, SRCN) were 8 um wide and the reference 80 um. At tt, SNKR was 0.6% low at its 0.85 V pin. At ss, -40 C it was 3.2% low there and 5.1% low at 0.4 V, while the 10 uA tail stayed within 1.5%.

The kit scales the corner threshold shift of nfet_g5v0d10v5 by (0.955 + 0.315/w), with w the total width of the instance in um. At ss this gives an 8 um device about 1.7 mV more threshold than an 80 um one, which is nearly 4% of current at a gm/ID of 23. Matched legs of different width therefore disagree at ss and ff even though they agree at tt.

Fix: the fingers are 12 um wide, so the narrowest leg is 24 um and the width term differs between legs by about a third of what it did. Every leg also stays inside one model bin (total width 20 to 1010 um), because a leg of exactly 20 um is given the 15 to 20 um bin. SNKR is now within 1% at ss, -40 C over its pin range, and with the SRCN level shift (see bias-srcn-substrate-current.md) every output is within 1% of nominal at every corner over its pin range.
