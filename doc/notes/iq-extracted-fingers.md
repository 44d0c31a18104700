# Quiescent current on the extracted core

The first run of every row on the extracted core gave a quiescent current of 91.4 uA at tt, against 88.6 uA on the schematic (`signoff run signoff/nahlo.toml`, both at commit cf8a012). The limit is 100 uA, and the design aims at 90 uA or less.

## Cause

VIN carried 2.7 uA more with the same MIRN voltage, so the extra current was the output sink MNX. The schematic gave MNX 10 fingers of 20 um, but the layout draws it as 20 fingers of 10 um, as tall as the NMOS mirror beside it. The kit's models are binned by finger width, and at L 0.5 um the 10 um bin carries about 9% more. A scratch run of the schematic with MNX at 20 fingers of 10 um gave 91.4 uA, the extracted figure, and with every other finger count made equal to the layout's the figure did not move by more than 0.2 uA.

## Fix

The schematic now gives every device the finger count that the layout draws (MND, MNO, MNX, MFEED and the MPA copies), so the schematic predicts the extracted current. The output bleed in `nahlo_bias` went from 25 to 22 unit fingers, which takes the quiescent current to 88.2 uA on the schematic at tt. The standing sink on VOUT falls from 54 to 51 uA, and the droop at ff_hot moved by less than 0.1 mV in a scratch run.
