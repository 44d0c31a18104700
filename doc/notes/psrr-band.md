# Rejection from VIN from 1 to 10 MHz

VIN comes from a switching converter at 1 to 3 MHz, so the rejection from VIN is held over the whole band from 1 to 10 MHz, at 50 uA and at 5 mA, by the rows `psrr_vin_band` and `psrr_vin_band_50u` (at least 25 dB). Neither is met. Both stand in `signoff/pending` with three recorded attempts, one a file:

| Attempt | Change | Record |
|---|---|---|
| 1 | C_G from 20 to 40 pF | `psrr-band-gate-capacitor.md` |
| 2 | MNP and MNS at L 0.75 um | `psrr-band-pass-length.md` |
| 3 | MNP at L 0.75 um with MNS widened | `psrr-band-sense-width.md` |

## Present design

These figures come from `signoff sim signoff/nahlo.toml psrr` on commit b36af04, with the core extracted.

| Corner | VIN | Worst at 50 uA | Worst at 5 mA | Rejection at 1 MHz, 5 mA |
|---|---|---|---|---|
| tt | 2.3 V | 23.6 dB | 23.0 dB | 43.8 dB |
| tt | 3.6 V | 26.8 dB | 24.7 dB | 42.0 dB |
| ss_cold | 2.3 V | 24.2 dB | 23.9 dB | 44.4 dB |
| ss_cold | 3.6 V | 27.8 dB | 25.8 dB | 41.6 dB |
| ff_hot | 2.3 V | 22.6 dB | 21.5 dB | 41.7 dB |
| ff_hot | 3.6 V | 25.6 dB | 23.3 dB | 41.2 dB |

The best figure of each row is therefore 22.6 dB at 50 uA and 21.5 dB at 5 mA, both at ff_hot, VIN 2.3 V.

## What limits the rejection

The loop has little gain left in this band. At 50 uA it crosses unity near 0.55 MHz, so the whole band lies above the crossover. At 5 mA the adaptive bias raises the error-stage current, and the crossover reaches 10 MHz at ff_hot, VIN 2.3 V. The worst of the band is therefore close to the open-loop path from VIN to VOUT, which has two parts. The drain conductance of MNP passes gds/(gm + gmbs + gds) of VIN to VOUT. Cgd of MNP puts about Cgd/C_G of VIN on PG (0.67 pF against 20 pF, or 1/30), and MNP follows it. The output capacitor rolls both parts off above the output pole, which lies near 2 MHz at 50 uA and above 40 MHz at 5 mA. This is why the 50 uA minimum falls between 1 and 1.6 MHz and the 5 mA minimum at 10 MHz.

Where the rejection is worst, the drain conductance is the larger part. At ff_hot, VIN 2.3 V, MNP has only 0.5 V across it, and at 5 mA each half has gm 29.5 mS against gds 2.0 mS. The drain path alone is then -25 dB, against -30 dB for Cgd. The node responses agree. Below the crossover PG moves 23.4 dB under VIN and in antiphase, which is the loop cancelling gds/gm, and above 50 MHz PG settles near -29 dB, the Cgd share. At VIN 3.6 V gds is half as large and the two parts are of similar size. An operating-point run of single devices at ff_hot, Vds 0.5 V and Vsb 1.8 V, at the 5 mA current density and W/L 4000, gave gm/gds of 15 at L 0.5 um, 36 at 0.75 um and 84 at 1 um. Cgd grows with W and Cgs with W times L.

The fold mirrors on VPUMP have no path from VIN of their own. MIRP and MIRN carry only the loop's correction, and the rejection from VPUMP at 1 MHz and 5 mA stayed between 30 and 33 dB in every run of this note.

Note that the 5 mA loop gain at low VIN depends on the drain conductance too. MNS has the length of MNP, but its drain (ADP) sits near 4.1 V while MNP has 0.5 V. At ff_hot, VIN 2.3 V, it carries 50 uA at 5 mA, which is 1/110 of MNP rather than 1/250, and this excess keeps MNC and MPC at 28 uA each and the 5 mA crossover at 10 MHz.

## Outcome

Attempt 3 met the aim at every corner and load on the schematic, but only with a droop at ff_hot that leaves less margin than the design holds, or with a settling time over 200 ns. No attempt was kept, so the two rows stay unmet at the figures above. The larger adaptive bias of the final design (MNS at 1/286 of MNP) raised the rejection at 1 MHz and 5 mA from 35.9 to 41.2 dB at its worst, but it does not reach the top of the band.
