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

Every figure below comes from the run `signoff run signoff/nahlo.toml` that `make test` makes, on commit 1eb20b3 (the table is that run's `build/signoff/nahlo/spec/table.md`). The three blocks of the core, `nahlo_pass`, `nahlo_cgpair` and `nahlo_mirror`, are simulated from their layouts, extracted for capacitance by Magic. The bias and the reference buffer are simulated from their schematics, because they are not drawn. The two model rows and `model_boost_peak` come from the Verilog-A model, whose parameters the `model` bench takes from block runs on those same netlists, and the status column says "on the schematic" for them and for every transistor-level figure alike. The corners are tt (3.3 V, 5.0 V, 27 C), ss_cold (ss, 2.3 V, 4.5 V, -40 C) and ff_hot (ff, 3.6 V, 5.5 V, 125 C). Rows that name a VIN range run at VIN 2.3 and 3.6 V at every corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Droop, 50 uA to 5 mA step | at most 200 | 174.25 | mV | ff_hot vdd=3.6 | 106.34 | 174.25 | met on the schematic |
| Settling to within 18 mV of final after the step | at most 200 | 115.94 | ns | ff_hot vdd=3.6 | 17.019 | 115.94 | met on the schematic |
| Overshoot, 5 mA to 50 uA release | at most 200 | 109.07 | mV | ff_hot vdd=3.6 | 70.109 | 109.07 | met on the schematic |
| Recovery to within 18 mV of final after the release | at most 2 | 0.17253 | us | ss_cold vdd=3.6 | 0.094398 | 0.17253 | met on the schematic |
| Untrimmed DC error against the reference, 50 uA to 5 mA | at least -30, at most 30 | 6.588 | mV | ff_hot vdd=3.6 | -3.4649 | 6.588 | met on the schematic |
| DC error, mean and 3 sigma over mismatch | at least -30, at most 30 | 7.2632 | mV | tt, 3sigma of 30 samples | -1.2239 | 7.2632 | met on the schematic |
| Rejection from VIN at 10 kHz, 5 mA | at least 40 | 52.277 | dB | ff_hot vdd=2.3 | 52.277 | 64.298 | met on the schematic |
| Rejection from VIN at 1 MHz, 5 mA | at least 25 | 35.875 | dB | ff_hot vdd=3.6 | 35.875 | 38.28 | met on the schematic |
| Rejection from VPUMP at 1 MHz, 5 mA | at least 20 | 27.663 | dB | ff_hot | 27.663 | 29.974 | met on the schematic (stretch) |
| Output with VIN at 2.05 V and a 5 mA load | at least 1.75 | 1.7961 | V | ss_cold vdd=2.05 | 1.7961 | 1.7961 | met on the schematic |
| Regulation loop phase margin, 50 uA to 5 mA | at least 45 | 63.926 | deg | ss_cold iload=5e-05 | 63.926 | 74.524 | met on the schematic |
| Reference buffer phase margin in unity gain | at least 60 | 94.529 | deg | ss_cold | 94.529 | 96.857 | met on the schematic |
| Current from VIN and VPUMP at 50 uA, less the load and the bias input | at most 100 | 88.234 | uA | tt | 88.234 | 88.234 | met on the schematic |
| Whole circuit, settled output error in each phase, typical corner | at least -30, at most 30 | 3.1324 | mV | tt | -0.97452 | 3.1324 | met on the schematic |
| Whole circuit, settled output error in each phase | at least -30, at most 30 | 6.588 | mV | ff_hot | -3.4649 | 6.588 | met on the schematic |
| Power-down release to within 18 mV of final | at most 20 | 14.947 | us | ss_cold | 11.013 | 14.947 | met on the schematic |
| Output overshoot during start-up | at most 200 | 0.22528 | mV | ff_hot | 0.084901 | 0.22528 | met on the schematic |
| Model droop against transistor droop, same corner | at least -20, at most 20 | -3.2622 | % | ss_cold | -3.2622 | -0.33221 | met on the schematic |
| Droop under a pseudo-random burst of logic load (model) | at most 200 | 156.96 | mV | ff_hot | 95.302 | 156.96 | met on the schematic |
| Droop of a 5 mA step 50 ns to 2 us after a release | at most 200 | 174.19 | mV | ff_hot vdd=3.6 | 113.76 | 174.19 | met on the schematic |
| Output at the end of each power-down phase | at most 100 | 0.61548 | mV | ff_hot | 0.15266 | 0.61548 | met on the schematic |
| Current from VIN at the end of each power-down phase | at most 1 | 0.54308 | uA | ff_hot | 0.00024611 | 0.54308 | met on the schematic |
| Current from VPUMP at the end of each power-down phase | at most 1 | 0.27261 | uA | ff_hot | 0.047248 | 0.27261 | met on the schematic |
| Droop of a 50 uA to 0.5, 1 and 2 mA step | at most 200 | 125.28 | mV | ff_hot istep=0.002 vdd=3.6 | 52.184 | 125.28 | met on the schematic |
| Droop, 50 uA to 5 mA step, over mismatch at the fast, hot corner | at most 200 | 175.91 | mV | ff_hot vdd=3.6 sample 3 | 173.81 | 175.91 | met on the schematic |
| DC error over mismatch at the slow, cold corner with VPUMP at 5.5 V | at least -30, at most 30 | 6.2499 | mV | ss_cold vpump=5.5 sample 5 | 0.93008 | 6.2499 | met on the schematic |
| Charge from VIN and VPUMP in the first 200 ns of power-down at 50 uA | at most 20 | 13.359 | pC | ff_hot | 13.013 | 13.359 | met on the schematic |
| Trip-diode gate drive at rest over mismatch at ss, -40 and 125 C, VPUMP 4.5 and 5.5 V | at most 500 | 392.02 | mV | ss_cold temp=125 vpump=4.5 sample 15 | 166.26 | 392.02 | met on the schematic |
| Peak boost current into PG in the model's 5 mA step | at least 500 | 1279.8 | uA | ff_hot | 1279.8 | 1279.8 | met on the schematic |

The verdict of that run is SIGNOFF OPEN. Every locked row and every row of the project's own is met at every corner. The planted fault `sense_sink_gate_on_pd` is caught. `signoff/pending` lists the one item still open, the planted fault `replica_body_to_source`, which this run does not catch because it patches the schematic of a block that is simulated from its layout (LVS in `signoff/nahlo_cgpair.toml` catches the same patch). Each drawn block's own configuration ends in SIGNOFF PASS. The design notes under `doc/notes/` give the cause and fix of each failure met on the way, and `doc/design_review.rst` the review findings with the row that covers each. `doc/datasheet.md` gives every figure at every corner with its source and the main curves, and `doc/crossings.md` the run at the crossings of the ranges outside CI (`make crossings`), which also simulates the extracted core.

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

`make test` takes about 20 minutes on 8 cores, most of it in the extracted core's simulations. `.ci/run` installs `make` and `python3-venv` with apt and calls `make test`. It passes with an empty HOME and the PATH `/usr/local/bin:/usr/bin:/bin`. `make sizing` alone sweeps the devices into `build/gmid/` and prints each device's width and the loop budget. After a sign-off run, `make plots RUN="..."` redraws the datasheet curves under `doc/img/` from its waveforms, printing the run's name under each, `make crossings` runs the shortest benches at the crossings of the ranges and rewrites `doc/crossings.md`, and `make events` runs the restart after a short PD pulse and the VPUMP dip (`events/nahlo_events.toml`) at the three corners. None of these is part of CI.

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
| `tests/faults/sense_sink_gate_on_pd.patch` | Takes the gates of the boost's sense sink in the bias from PD instead of IBIAS, so the boost never fires | Row `model_boost_peak` of the main run: the model bench finds no boost in the block runs, and the model's peak boost current falls from about 1.3 mA to 0 at ff_hot |
