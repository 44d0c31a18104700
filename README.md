# Nahlo

Nahlo is a capacitor-free 1.8 V linear regulator for the digital core of a power-management chip in SKY130. An NMOS source follower drives the output, and its gate is charged by a common-gate error stage whose input devices have their sources at the buffered reference and at the output. The error stage is folded through PMOS mirrors on VPUMP, which sits above VIN. A drop at the output raises the current of the output-side common-gate device far beyond its bias, and the mirror carries that current to the pass gate. A complementary PMOS half does the same for a rise of the output, so the gate is also discharged quickly, and a copy of its current (MNX) sinks the output, which the follower cannot do. There is no Miller capacitor and no external capacitor. The output carries 200 pF of on-chip MIM decoupling.

The loop alone cannot move the pass gate within the first 15 ns of a 5 ns load edge, so a droop boost acts outside it. A 4.9 pF MIM capacitor couples the output onto a sense node that a native 5 V NMOS detector holds one Vgs under the buffered reference. A fast fall of the output raises the detector current exponentially. Once it exceeds a feed of twice its rest current, the trip node falls and a PMOS mirror with a gain of 40 charges the pass gate from VPUMP with up to about 1 mA for a few nanoseconds. At rest and on a rising output the boost is off, so the loop's gain, phase margin and DC error are those of the loop alone.

The sense device MNS carries 1/286 of the pass current into both replica branches. The gate hold capacitors on VGN and VGP keep that bias through a release, so MNO takes the gate back down quickly and a clocked load does not lift the mean output.

PD comes from 1.8 V logic. A receiver in the bias block compares it with a 1 uA bias copy and turns it into PDH, which swings from VSS to VPUMP and drives every clamp, so a valid low of up to 0.4 V leaves the clamps fully off.

The pass device and the mirrors use 5 V devices (g5v0d10v5, and the native nfet_05v0_nvt for the boost's detector), because the pass gate sits above the 1.8 V oxide rating. No thin-oxide device is used. VPUMP comes from the chip's 5 V domain.

The regulator needs no clocked logic, so the project has no logic, logic testbench or digital flow.

## Block diagram

```
 VREF --10k-- [nahlo_refbuf] --VREFB--+-- MNR (diode) --VGN-- MNC --+-- VOUT
   (bench)     5T OTA on VPUMP        |                             |
                                      +-- MPR (diode) --VGP-- MPC --+   ^
 IBIAS --> [nahlo_bias] --> tail, sinks, bleed   MIRP    MIRN           |
   20 uA    self-cascode NMOS mirror               |       |            |
 PD ------> receiver --> PDH to every clamp         |       |            |
                            [nahlo_mirror] MPD/MPO on VPUMP --> PG --> [nahlo_pass] MNP --> VOUT
                                           MND/MNO to VSS  <--- PG     C_G, MNS (1:286), PD pull-down
                                           MNX (copy of MND) sinks VOUT
                                           MPA <-- MNS drain: adaptive bias into MNR and MPR
                                           droop boost:
 VOUT --CC 4.9p- SENSE --MDET (gate VREFB)--MDCAS--MDSW-- TRIP --MTD (diode)
                  |  4 uA sink in [nahlo_bias]          ^  |
                                 MFEED 8 uA --MFC 60k --+  +--MBST (40x)--> PG
```

| Block | File | Contents |
|---|---|---|
| Bias | `cells/nahlo_bias.spice` | Self-cascode NMOS mirror fed by 20 uA: buffer tail (20 uA), MPR sink (2 uA), MNR feed sink (2 uA), boost sense sink (4 uA), output bleed (10 uA), adaptive-bias copy into the MPR sink, and the PD receiver that gives PDH |
| Reference buffer | `cells/nahlo_refbuf.spice` | Five-transistor OTA in unity gain, long channels, 20 pF on VREFB |
| Input pair | `cells/nahlo_cgpair.spice` | MNR/MNC and MPR/MPC common-gate pair, PD clamps on VGN and VGP |
| Mirrors | `cells/nahlo_mirror.spice` | PMOS and NMOS fold mirrors, output sink MNX (a copy of MPC into VOUT), MNR feed, adaptive-bias mirror MPA, droop boost (CC, detector MDET, feed MFEED, trip diode MTD, boost device MBST, enable EN) |
| Pass device | `cells/nahlo_pass.spice` | MNP (W/L 4000), sense device MNS at 1/286, 20 pF gate capacitor C_G, PD pull-down |
| Core | `cells/nahlo_core.spice` | Input pair, mirrors and pass device, the three drawn blocks |
| Top | `cells/nahlo.spice` | Core, bias and buffer |

## Pins and curves

The pins, the operating conditions, the figures at each corner and the main curves are in `doc/datasheet.md`.

## Results

Every figure below comes from the run `signoff run signoff/nahlo.toml` that `make test` makes, in the clean-clone CI run of commit ee9bdd6 (the table is that run's `build/signoff/nahlo/spec/table.md`). The three blocks of the core, `nahlo_pass`, `nahlo_cgpair` and `nahlo_mirror`, are simulated from their layouts, extracted for capacitance by Magic. The bias and the reference buffer are simulated from their schematics, because they are not drawn. The two model rows and `model_boost_peak` come from the Verilog-A model, whose parameters the `model` bench takes from block runs on those same netlists, and the status column says "on the schematic" for them and for every transistor-level figure alike. The corners are tt (3.3 V, 5.0 V, 27 C), ss_cold (ss, 2.3 V, 4.5 V, -40 C) and ff_hot (ff, 3.6 V, 5.5 V, 125 C). Rows that name a VIN range run at VIN 2.3 and 3.6 V at every corner. The transient testbenches bound their time step at 2 ns and the load step at 1 ns. On the extracted core at ff_hot the 5 mA droop then reads 1.2 mV under a run bounded at 0.25 ns (171.5 against 172.7 mV), and the shorter droop testbenches read about 2 mV under it.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Droop, 50 uA to 5 mA step | at most 200 | 171.53 | mV | ff_hot vdd=3.6 | 104.97 | 171.53 | met on the schematic |
| Settling to within 18 mV of final after the step | at most 200 | 146.68 | ns | ff_hot vdd=2.3 | 13.679 | 146.68 | met on the schematic |
| Overshoot, 5 mA to 50 uA release | at most 200 | 92.456 | mV | ff_hot vdd=3.6 | 60.139 | 92.456 | met on the schematic |
| Recovery to within 18 mV of final after the release | at most 2 | 0.11877 | us | ss_cold vdd=3.6 | 0.047943 | 0.11877 | met on the schematic |
| Untrimmed DC error against the reference, 50 uA to 5 mA | at least -30, at most 30 | 6.0937 | mV | ff_hot vdd=3.6 | -5.102 | 6.0937 | met on the schematic |
| DC error, mean and 3 sigma over mismatch | at least -30, at most 30 | 7.0066 | mV | tt, 3sigma of 30 samples | -0.6547 | 7.0066 | met on the schematic |
| Rejection from VIN at 10 kHz, 5 mA | at least 40 | 50.401 | dB | ff_hot vdd=2.3 | 50.401 | 60.823 | met on the schematic |
| Rejection from VIN at 1 MHz, 5 mA | at least 25 | 41.187 | dB | ff_hot vdd=3.6 | 41.187 | 44.399 | met on the schematic |
| Rejection from VPUMP at 1 MHz, 5 mA | at least 20 | 28.602 | dB | ff_hot | 28.602 | 30.672 | met on the schematic (stretch) |
| Output with VIN at 2.05 V and a 5 mA load | at least 1.75 | 1.7942 | V | ss_cold vdd=2.05 | 1.7942 | 1.7942 | met on the schematic |
| Regulation loop phase margin, 50 uA to 5 mA | at least 45 | 62.975 | deg | ss_cold iload=5e-05 | 62.975 | 72.288 | met on the schematic |
| Reference buffer phase margin in unity gain | at least 60 | 93.099 | deg | ss_cold | 93.099 | 95.484 | met on the schematic |
| Current from VIN and VPUMP at 50 uA, less the load and the bias input | at most 100 | 81.056 | uA | tt | 81.056 | 81.056 | met on the schematic |
| Whole circuit, settled output error in each phase, typical corner | at least -30, at most 30 | 2.8408 | mV | tt | -2.7067 | 2.8408 | met on the schematic |
| Whole circuit, settled output error in each phase | at least -30, at most 30 | 6.0937 | mV | ff_hot | -5.102 | 6.0937 | met on the schematic |
| Power-down release to within 18 mV of final | at most 20 | 13.734 | us | ss_cold | 10.224 | 13.734 | met on the schematic |
| Output overshoot during start-up | at most 200 | 0.12866 | mV | ff_hot | 2.3353e-07 | 0.12866 | met on the schematic |
| Model droop against transistor droop, same corner | at least -20, at most 20 | -2.7261 | % | ss_cold | -2.7261 | -0.97226 | met on the schematic |
| Droop under a pseudo-random burst of logic load (model) | at most 200 | 153.77 | mV | ff_hot | 94.344 | 153.77 | met on the schematic |
| Droop of a 5 mA step 50 ns to 2 us after a release | at most 200 | 171.97 | mV | ff_hot vdd=3.6 | 108.1 | 171.97 | met on the schematic |
| Output at the end of each power-down phase | at most 100 | 0.61653 | mV | ff_hot | 0.031087 | 0.61653 | met on the schematic |
| Current from VIN at the end of each power-down phase | at most 1 | 0.54278 | uA | ff_hot | 0.00029974 | 0.54278 | met on the schematic |
| Current from VPUMP at the end of each power-down phase | at most 1 | 0.28169 | uA | ff_hot | 0.04724 | 0.28169 | met on the schematic |
| Droop of a 50 uA to 0.5, 1 and 2 mA step | at most 200 | 122.43 | mV | ff_hot istep=0.002 vdd=3.6 | 53.139 | 122.43 | met on the schematic |
| Droop, 50 uA to 5 mA step, over mismatch at the fast, hot corner | at most 200 | 173.34 | mV | ff_hot vdd=3.6 sample 7 | 169.16 | 173.34 | met on the schematic |
| DC error over mismatch at the slow, cold corner with VPUMP at 5.5 V | at least -30, at most 30 | 7.1254 | mV | ss_cold vpump=5.5 sample 25 | 0.99678 | 7.1254 | met on the schematic |
| Charge from VIN and VPUMP in the first 200 ns of power-down at 50 uA | at most 20 | 14.394 | pC | ff_hot | 13.937 | 14.394 | met on the schematic |
| Trip-diode gate drive at rest over mismatch at ss, -40 and 125 C, VPUMP 4.5 and 5.5 V | at most 500 | 394.77 | mV | ss_cold temp=125 vpump=4.5 sample 15 | 166.53 | 394.77 | met on the schematic |
| Peak boost current into PG in the model's 5 mA step | at least 500 | 1441.6 | uA | ff_hot | 1441.6 | 1441.6 | met on the schematic |
| Current from VIN and VPUMP at 50 uA, less the load and the bias input, over VIN | at most 100 | 95.654 | uA | tt vdd=2.3 | 79.342 | 95.654 | met on the schematic |
| Droop, 50 uA to 5 mA step, with PD at its highest valid low of 0.4 V | at most 200 | 170.62 | mV | ff_hot istep=0.005 pdlow=0.4 | 104.9 | 170.62 | met on the schematic |
| Output in power-down with PD at its lowest valid high of 1.6 V | at most 100 | 0.61653 | mV | ff_hot | 9.1135e-07 | 0.61653 | met on the schematic |
| Current from VIN in power-down with PD at 1.6 V | at most 1 | 0.54278 | uA | ff_hot | 0.00023065 | 0.54278 | met on the schematic |
| Current from VPUMP in power-down with PD at 1.6 V | at most 1 | 0.24977 | uA | ff_hot | 0.0010717 | 0.24977 | met on the schematic |
| Mean output error against 1.8 V under a load clocked between 50 uA and 5 mA, last 2 us of whole periods | at least -30, at most 30 | 19.732 | mV | ff_hot fclk=5000000.0 | -2.539 | 19.732 | met on the schematic |
| Droop under a load clocked between 50 uA and 5 mA | at most 200 | 170.44 | mV | ff_hot fclk=1000000.0 | 104.9 | 170.44 | met on the schematic |
| Peak above the idle output under a load clocked between 50 uA and 5 mA | at most 200 | 128.3 | mV | ff_hot fclk=10000000.0 | 57.366 | 128.3 | met on the schematic |
| Overshoot after 5 mA pulses with flat tops of 10, 30 and 100 ns | at most 200 | 139.16 | mV | ff_hot | 65.073 | 139.16 | met on the schematic |
| Worst rejection from VIN from 1 to 10 MHz, 5 mA | at least 25 | 21.521 | dB | ff_hot vdd=2.3 | 21.521 | 25.843 | missed on the schematic |
| Worst rejection from VIN from 1 to 10 MHz, 50 uA | at least 25 | 22.593 | dB | ff_hot vdd=2.3 | 22.593 | 27.765 | missed on the schematic |

The verdict of that run is SIGNOFF OPEN. Every locked row and every row of the project's own is met at every corner, except the two rows of the rejection from VIN over 1 to 10 MHz, which stay unmet after three recorded attempts (`doc/notes/psrr-band.md`) and stand in `signoff/pending` with their best figures. The planted fault `sense_sink_gate_on_pd` is caught. `signoff/pending` also lists the planted fault `replica_body_to_source`, which this run does not catch because it patches the schematic of a block that is simulated from its layout (LVS in `signoff/nahlo_cgpair.toml` catches the same patch), and the one miss of the crossings outside CI, the mean error under a 5 MHz clocked load at ss, 125 C, VPUMP 4.5 V (`doc/notes/clocked-load-ss-hot.md`). Each drawn block's own configuration ends in SIGNOFF PASS. The design notes under `doc/notes/` give the cause and fix of each failure met on the way, and `doc/design_review.rst` the review findings with the row that covers each. `doc/datasheet.md` gives every figure at every corner with its source and the main curves, and `doc/crossings.md` the run at the crossings of the ranges outside CI (`make crossings`), which also simulates the extracted core.

## Getting started

You need the sign-off command `signoff`, ngspice 45, Magic, netgen and KLayout on the PATH, Python 3 with its `venv` module (the Debian package `python3-venv`), `make`, and the SKY130 kit under `$PDK_ROOT` (`/opt/pdk` when it is not set). The Makefile makes a virtual environment under `build/venv` on first use, installs `requirements.txt` into it and puts it first on the PATH, so the system Python is never changed. `signoff` is a tool that the project needs and does not contain. Its last line is the verdict, and only SIGNOFF PASS is signed off.

Run the whole regulator at the typical corner on the extracted core (the layouts, then the `function` and `load_step` benches, with their figures printed). It takes about 8 minutes on 8 cores:

```
make demo
```

Run the tests (unit tests of the scripts, the device sweep and sizing, the block layouts, then `signoff run` at every corner on the extracted core, then each drawn block's own sign-off, then the pending list):

```
make test
```

`make test` takes about 22 minutes on 8 cores (21 min 34 s in the clean-clone CI run of ee9bdd6), most of it in the extracted core's simulations. `.ci/run` installs `make` and `python3-venv` with apt and calls `make test`. It passes with an empty HOME and the PATH `/usr/local/bin:/usr/bin:/bin`. `make sizing` alone sweeps the devices into `build/gmid/` and prints each device's width and the loop budget. After a sign-off run, `make plots RUN="..."` redraws the datasheet curves under `doc/img/` from its waveforms, printing the run's name under each, `make crossings` runs the shortest benches at the crossings of the ranges and rewrites `doc/crossings.md`, and `make events` runs the restart after a short PD pulse and the VPUMP dip (`events/nahlo_events.toml`) at the three corners. None of these is part of CI.

## Benches

Every bench is a plain ngspice deck under `benches/`. It feeds VIN and VPUMP through 1 ohm, VREF through 10 kohm, PD through 1 kohm with 1 ns edges and IBIAS from its own source, and loads VOUT with 200 pF of cap_mim_m3_1 and a current source with 5 ns edges (`benches/fixture.spice`). Where a figure needs a waveform, the deck writes it to its run folder and `python3 -m nahlo.post BENCH` measures it, failing on a missing or unsettled event. The decks that measure in ngspice itself are tested on synthetic outputs with known answers in `tests/test_benches.py`.

| Bench | Figures |
|---|---|
| `load_step` | droop, settling, overshoot and recovery of a 50 uA to 5 mA step and back |
| `load_burst` | worst droop of a 5 mA step 50 ns, 200 ns, 500 ns, 1 us and 2 us after a release |
| `dc` | DC error at 50 uA, 500 uA, 2 mA and 5 mA |
| `offset` | DC error at 50 uA of one mismatch sample (30 fixed seeds at tt) |
| `psrr` | rejection from VIN at 10 kHz and 1 MHz, from VPUMP at 1 MHz, at 5 mA, and the worst rejection from VIN from 1 to 10 MHz at 5 mA and at 50 uA |
| `dropout` | VOUT with VIN at 2.05 V and 5 mA |
| `loop` | phase margin by double injection at PG, at 50 uA, 500 uA and 5 mA |
| `refbuf_loop` | buffer phase margin by voltage injection at its inverting input, loaded by the core |
| `iq` | current from VIN and VPUMP at 50 uA, less the load, from a transient |
| `function` | power-down, release, load steps and power-down again: error in each settled phase, start-up time and overshoot, VOUT and supply currents in power-down |
| `load_sizes` | droop of a step from 50 uA to 0.5, 1 and 2 mA, and of the 5 mA step with PD at its highest valid low (`pdlow`) |
| `pd_entry` | charge drawn from VIN and VPUMP in the first 200 ns after PD rises, with a 50 uA load |
| `pd_high` | VOUT and the VIN and VPUMP currents with PD held at 1.6 V, its lowest valid high |
| `clocked` | mean error against 1.8 V over the whole periods of the last 2 us, droop and peak, of a load clocked between 50 uA and 5 mA at `fclk` (50% duty, 5 ns edges) |
| `load_pulse` | overshoot after 5 mA pulses with flat tops of 10, 30 and 100 ns |
| `pd_pulse` | return within 18 mV after a 100 ns PD pulse at 50 uA (`make events`) |
| `vpump_dip` | fall and rise of VOUT in a 1 V, 500 ns VPUMP dip with 50 ns edges at 5 mA (`make events`) |
| `pass_pg_cap` | capacitance at PG of the pass block alone (`signoff/nahlo_pass.toml`) |
| `cgpair_ratio` | current ratio of MNC to MNR and of MPC to MPR at rest (`signoff/nahlo_cgpair.toml`) |
| `mirror_ratio` | ratio of MPO to MPD at 100 uA (`signoff/nahlo_mirror.toml`) |
| `model` | command bench `python3 -m nahlo.model`: the model's droop error against the transistor `load_step`, its droop under the logic burst, its boost trip point and peak current |

The `offset` bench also prints the rest source-gate voltage of the trip diode MTD, which the row `boost_off_mismatch` judges over mismatch at ss, -40 C, VPUMP 5.5 V.

## Model

`model/nahlo_ldo.va` is a Verilog-A model of the regulator between VIN, VOUT and VSS, compiled by OpenVAF. It holds the pass device as an EKV law with a body factor, the error stage as tables of current into PG and into VOUT against the VOUT error at two levels of the adaptive bias, the mirror and adaptive-bias poles, the gate hold of VGN and VGP, and the droop boost with its detector table and trip node. It is continuous-time only, because OpenVAF gives wrong results for `cross`, `timer`, `transition`, `idtmod` and `absdelay`.

The `model` bench takes its parameters at its own corner. It runs the block decks under `model/decks/` on the netlists that signoff gives it (the rest point at 50 uA and 5 mA, the drive sweeps with PG and VOUT held, the SENSE sweep, AC runs for the poles and capacitances, and a SENSE step for the trip node), fits the parameters (`nahlo/model.py`), writes them as `nahlo_ldo.mod`, compiles the model and runs it. In the same bench it runs the transistor `load_step` deck and compares the droop, and it drives the model with the seeded logic burst of `nahlo/burst.py`. Run it alone at one corner with:

```
make model CORNER=ff_hot
```

A card is valid at the corner, VIN and temperature it was taken at. The model has no PD, VPUMP, VREF or IBIAS pins, so it has no start-up, power-down, dropout or supply rejection, and its settling after a droop reads shorter than the transistors' (see `doc/design_review.rst`, M5).

## Layout

The core's three leaf blocks, `nahlo_pass`, `nahlo_cgpair` and `nahlo_mirror`, are drawn by the scripts under `layout/` (`make layout` writes `build/gds/`). The scripts place devices that the kit's Magic procedures drew and do the placement and straight wiring themselves. `layout/README.md` describes them. Each block has its own configuration, `signoff/BLOCK.toml`, in which `signoff run` checks DRC in Magic and in the kit's KLayout deck, matches LVS in netgen and judges one row on the extracted block. `signoff/nahlo.cells.toml` lists the cells and gives the three blocks their layout. Both the main configuration and the crossings include it, so every row of `signoff/nahlo.toml` and of `crossings/nahlo_crossings.toml` runs on the core extracted for capacitance.

| Block | Size | Own row | Drawing |
|---|---|---|---|
| `nahlo_pass` | 97.6 x 154.5 um | `pg_capacitance`, 18 to 28 pF | `doc/img/nahlo_pass_layout.png` |
| `nahlo_cgpair` | 179.2 x 154.4 um | `ratio_n` and `ratio_p`, 0.995 to 1.005 | `doc/img/nahlo_cgpair_layout.png` |
| `nahlo_mirror` | 68.6 x 124.4 um | `fold_mirror_ratio`, 0.98 to 1.14 | `doc/img/nahlo_mirror_layout.png` |

The input pair is drawn common-centroid (ABBA, with dummies at the ends), and the fold mirrors as interleaved matched pairs. The sense device MNS sits in the pass array. The boost's trip node TRIP is drawn short, and its extracted wiring adds 7.9 fF.

## Planted faults

| Fault | What it does | Caught by |
|---|---|---|
| `tests/faults/replica_body_to_source.patch` | Ties the bodies of the MNR replica diodes to their source in the schematic | LVS of `signoff/nahlo_cgpair.toml`. The main run no longer catches it, because it simulates the drawn pair, so it stands in `signoff/pending` as a miss |
| `tests/faults/pass_missing_via.patch` | Leaves the rightmost drain strip of each MNP half without its via1 to the VIN bus | LVS of `signoff/nahlo_pass.toml` |
| `tests/faults/mirror_order_slip.patch` | Gives the last drain strip of both fold mirrors to the diode half, 12 fingers against 8 | LVS of `signoff/nahlo_mirror.toml` |
| `tests/faults/sense_sink_gate_on_pd.patch` | Takes the gates of the boost's sense sink in the bias from PD instead of IBIAS, so the boost never fires | Row `model_boost_peak` of the main run: the model bench finds no boost in the block runs, and the model's peak boost current falls from about 1.4 mA to 0 at ff_hot |
