# DRUHM

DRUHM is the I channel of a self-calibrating harmonic-rejection downconverter for a sub-GHz multi-standard receiver, on SKY130. Three inverter transconductor paths weighted 5 : 7 : 5 feed NMOS current-mode switches on the 0, 45 and 90 degree phases of an LO from a TSPC divide-by-8. Their currents sum at the virtual ground of an RC transimpedance amplifier built around a fully differential two-stage Miller op-amp. The 0 and 90 degree paths carry 6-bit gain trims, whose third-harmonic vectors lie at right angles, so two codes can cancel both the gain and the phase error of the third-harmonic response. The LO runs from 40 to 120 MHz and the IF is 5 MHz.

```
 rfp,rfn ──(100 ohm)──► gm_array ──────────────────────────────────┐   c0[5:0]  ──► 0 deg trim bank
                         5 units @0   7 units @45   5 units @90     │   c90[5:0] ──► 90 deg trim bank
                         trim bank    fixed bank    trim bank       │
                             │ ia±         │ ib±        │ ic±  (AC-coupled)
                          quad A        quad B       quad C       dummy quad D
                          lo0/lo4       lo1/lo5      lo2/lo6      lo3/lo7
                             └─────────────┴──────┬─────┘
                                   vxp,vxn (virtual ground, C_x)
                                   tia: R_F || C_F around a 2-stage FD Miller op-amp ──► ifp,ifn
                                     ▲ vcmfb, vbias
                                   cmfb_bias: resistive CM sense, mirrors from ibias
 clk8 (8 fLO) ──► lo_div8: buffer, 4 TSPC Johnson stages, 8 equal drivers ──► lo0..lo7
                                                         bench ADC: AC couple, 10 MHz AAF,
 cal_en, rst_n ──► druhm_cal_search (sky130_fd_sc_hd) ◄── 14 b @ 41.29 MHz ◄── ifp,ifn
                        └──► c0[5:0], c90[5:0], done
```

Every subcircuit carries the prefix `druhm_`. The transistors of the transconductor array form the leaf `druhm_gm_core`, which is drawn in Magic by `layout/druhm_gm_core.tcl` and simulated in every channel bench from its extraction (capacitance only). The MIM capacitors and poly resistors of the units stay in the schematic level `druhm_gm_array` above it, and the other four blocks are schematics. The calibration logic (`rtl/druhm_cal_search.sv`) is synthesisable SystemVerilog, taken through the stock OpenROAD flow on sky130_fd_sc_hd. The behavioural model (`model/`) is real-number SystemVerilog run in Icarus, with its parameters taken from the blocks at each corner. The datasheet is `doc/datasheet.md`, and every open item is in `signoff/pending`.

## Results

Figures from `make test` in a clean clone of revision 6a8a873 with the shared folder beside it, run as `bash .ci/run` on eight otherwise idle cores with an empty HOME from 23:22 UTC on 2026-12-21. It ended SIGNOFF PASS on both configurations in 1182 s with `make test` at 133.2 CPU-minutes. This machine ran fast that day: the channel bench, whose runs did not change, took 16.6 minutes of runs against 55.0 in the clean-clone run of revision d8aabe5 on six idle cores, and every figure printed the same as in the clean-clone run of revision 99276a1 (8192 s on four cores beside four loaded ones). No run held to two cores was made (design notes, Cost of the sign-off). The channel rows are ngspice simulations of the schematics with the drawn core extracted (capacitance only), the model rows come from the behavioural model with its parameters taken from those netlists at each corner, and the logic rows from Icarus and the OpenROAD flow. Trim codes are at 32 (nominal), with no mismatch unless a row says so. HR3 and gain are taken at 5 MHz IF with 20 mV peak differential EMF from the 100 ohm source. The datasheet, `doc/datasheet.md`, carries the same figures with every own row.

The rows of the specification:

| Row | Limit | Worst | Range | Where worst | From |
|---|---|---|---|---|---|
| HR3 before calibration, nominal code, fLO 120 MHz, typical | at least 38 dBc | 47.6 dBc | 47.6 | tt | transistors |
| HR3 before calibration, nominal code, fLO 120 MHz | at least 32 dBc | 46.8 dBc | 46.8 to 48.2 | ss | transistors |
| HR3 after calibration at the codes the model's search picks, two mismatch seeds, typical, fLO 40 and 120 MHz | at least 46 dBc | 60.4 dBc | 60.4 to 66.2 | seed 2, 40 MHz | transistors |
| HR3 after calibration, 200 mismatch seeds, the 21st lowest | at least 55 dBc | 66.5 dBc | 66.5 to 67.9 | ff, 120 MHz | model |
| HR5 after HR3-optimised calibration, 21st lowest of 200 (stretch) | at least 45 dBc | 47.2 dBc | 47.2 to 55.5 | ss, 120 MHz | model |
| Model against transistors, largest HR3 difference over three codes | at most 3 dB | 0.62 dB | 0.46 to 0.62 | ss, 40 MHz | model and transistors |
| The three codes, lowest transistor HR3 | at least 30 dBc | 32.6 dBc | 32.6 to 33.6 | ff, 120 MHz | transistors |
| The three codes, highest transistor HR3 | at most 45 dBc | 39.5 dBc | 37.9 to 39.5 | ss, 120 MHz | transistors |
| Model null test, failures | 0 | 0 | 0 | tt | model |
| Conversion gain, source EMF to differential IF, fLO 40 and 120 MHz | 14 to 22 dB | 15.0 dB | 15.0 to 18.1 | ff, 120 MHz | transistors |
| Supply current, fLO 120 MHz, typical | at most 9 mA | 4.29 mA | 4.29 | tt | transistors |
| Start-up from a 20 ns supply ramp, bias current flowing before the ramp, fLO 40 MHz | at most 2 us | 0.25 us | 0.14 to 0.25 | ff | transistors |
| Op-amp differential loop phase margin | at least 55 deg | 65.2 deg | 65.2 to 79.5 | ff | transistors |
| CMFB loop phase margin | at least 45 deg | 59.8 deg | 59.8 to 62.6 | ff | transistors |
| Divider start, cycles to the legal 8-phase cycle, 16 states | at most 8 | 5 | 0 to 5 | state 9 | transistors |
| Calibration logic's self-checking bench, failed checks | 0 | 0 | 0 | | logic, Icarus |
| Reset test, outputs unknown after reset | 0 | 0 | 0 | | logic, Icarus |
| Stock OpenROAD flow on sky130_fd_sc_hd, routing DRC and antenna violations | 0 | 0 | 0 | | logic, routed |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 ns | 5.462 ns | 5.462 | slow | logic, routed |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.105 ns | 0.105 | fast | logic, routed |

Own rows, each on transistors with the core extracted:

| Row | Limit | Worst | Range | Where worst |
|---|---|---|---|---|
| HR5 after calibration in the HR5 mode, 21st lowest of 200, model | at least 55 dBc | 67.1 dBc | 67.1 to 69.6 | ff, 120 MHz |
| Start-up at typical alone, the planted start-up fault's row: from a 20 ns supply ramp, bias current flowing before the ramp, fLO 40 MHz | at most 2 us | 0.21 us | 0.21 | tt |
| Transconductor self-bias loop phase margin | at least 45 deg | 61.6 deg | 61.6 to 62.5 | ff |
| Trim carry, in-phase step at 3 fLO, every carry of both paths | 0.35 to 0.65% | 0.58% | 0.52 to 0.58 | ff, 120 MHz |
| Trim carry, quadrature part at 3 fLO | at most 0.25% | 0.15% | 0.04 to 0.15 | tt, 120 MHz |
| Trim reach, null codes from the nearer end, no mismatch | at least 8 codes | 30.0 | 30.0 to 30.2 | ff |
| Trim reach, every one of 30 mismatch seeds at tt | at least 8 codes | 26.1 | 26.1 to 31.1 | seed 29 |
| Path gain per unit against path A at 3 fLO, sigma of 30 seeds | at most 1% | 0.78% | 0.66 to 0.78 | path C, 40 MHz |
| LO edge against lo0's rise, sigma of 30 seeds (15 edges) | at most 8.8 ps | 7.2 ps | 4.5 to 7.2 | lo3 falling |
| Quad timing against quad A at 3 fLO, sigma of 30 seeds | at most 4.4 ps | 3.9 ps | 3.1 to 3.9 | quad B |
| Drawn core, gain per unit of paths B and C against A at 3 fLO (extracted) | at most 0.5% | 0.051% | 0.017 to 0.051 | ff, 120 MHz |
| Drawn core, phase of paths B and C against A at 3 fLO (extracted) | at most 0.3 deg | 0.006 deg | 0.001 to 0.006 | ss, 120 MHz |

Corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C, high R and C) and ff (1.98 V, 85 C, low R and C). In this run `druhm` passed all 48 items of the spec check and caught all five planted faults, and `druhm_gm_core` passed DRC, LVS, its three rows and its layout fault.

Against the clean-clone run of revision d8aabe5, the channel, the block benches and model_agree's codes print the same figures in the runs of revisions 99276a1 and 6a8a873. The parameter deck now reads the LO edges from a 10 ps step, so the model's dies moved: the calibrated model rows moved by under 1 dB, model_err reads 0.46 to 0.62 dB, and seed_cal's codes for seed 2 at 40 MHz moved by one step, where the transistors read 60.4 dBc against 68.9 dBc before (design notes, The null on mismatch dies). The HR5 mode added 15 cal_bench cases and two flip-flops to the logic, whose routed slack is now 5.462 ns (setup) and 0.105 ns (hold).

Calibration works on transistors. For each of the two seeds of seed_cal the model's parameters are taken from the very netlist of the transistor run, the calibration logic searches the model with the bench ADC's rounding and noise, and the whole channel is then simulated at the codes it picks: 64.3 and 65.8 dBc at 120 MHz, 66.2 and 60.4 dBc at 40 MHz, against 47.6 dBc at code 32 without mismatch. The model predicts 67.8 to 77.6 dBc for the same codes. Over 200 dies drawn from ten mismatch runs a corner, the model's search leaves the 21st-lowest die at 66.5 to 67.9 dBc, where the 21st-lowest die at code 32 reads 43.6 to 45.5 dBc. In the HR5 mode the same 200 dies reach 67.1 to 69.6 dBc of HR5 at the 21st-lowest, and HR3 there falls to 42.1 to 50.9 dBc.

The calibration logic also has an HR5 mode. With cal_hr5 high when a search starts, the output tone_hr5 rises and asks for the tone at 5 fLO + 5 MHz, and the same search nulls HR5; a change of cal_hr5 during a search acts at the next start. model_cal runs the HR5 mode on the same 200 dies (own row hr5_mode_cal, at least 55 dBc, in the own rows below), and prints what it costs in HR3.

Whether the model's search finds the transistors' null on dies that no row uses is measured outside CI by `make seeds`, which runs seed_cal at tt on mismatch seeds 1 to 10 at both fLO and writes `doc/seed-table.md`. In its run on revision 99276a1 (schematic, drawn core extracted) the eight dies outside every row read 57.1 to 69.3 dBc at 40 MHz and 55.4 to 61.3 dBc at 120 MHz on transistors at the model's codes, two of the sixteen at 62 dBc or more, where the model predicted 63.7 to 81.4 and 65.4 to 73.5 dBc. The model's null is still 1 to 3 trim steps from the transistors' on such dies, so it stays on the pending list as model_null_dies; the design notes give the three attempts.

Mismatch under the trim is printed by stretch rows and is on the pending list: the in-phase step of bits 3 to 5 spreads with a sigma of 0.06 to 0.17%, and the carry from 31 to 32 with 0.12 to 0.15%, against the 0.05% that would keep three sigma inside the step window.

The HR3 figure comes from two runs that differ only in the sign of the H3 tone, both from the operating point, and must agree within 0.5 dB between the last two IF periods. Each bench runs its pairs at the cheapest step control whose numerical floor, the distance between H3 vectors against reltol 1e-4 with trtol 1, lies at least 10 dB under the smallest H3 that its rows judge. The channel's and model_agree's pairs (HR3 of 30 to 48 dBc) run 0.5 us at reltol 1e-3 with trtol 7, whose floor lies 65.3 to 79.8 dB under the fundamental at ss, tt and ff (0.17 to 0.92 trim steps of a side path). seed_cal's calibrated H3, 64 to 69 dBc under the fundamental, needs reltol 1e-4 (trtol 7) and 0.6 us, because at reltol 3e-4 a pair moved 0.52 dB between windows. Each comparison is recorded in the design notes, with its CPU time.

`make cpu` prints where the CPU time of `make test` goes. From the run above, on eight idle cores, in CPU-minutes for the parts and in wall minutes of each bench's runs, one thread a run:

| Part or bench | Runs | Minutes |
|---|---|---|
| layout | | 0.2 |
| pytest | | 0.8 |
| `signoff run signoff/druhm.toml` | | 131.7 |
| model_agree | 6 | 39.3 |
| model_cal | 6 | 32.8 |
| seed_cal | 4 | 23.6 |
| channel | 6 | 16.6 |
| cal_flow (one thread) | 1 | 6.5 |
| block benches with their mismatch samples | 222 | 8.6 |
| model_null, cal_bench, cal_reset | 3 | 0.6 |
| planted faults, side by side (gm_slow_bias the longest) | 5 | 2.8 wall |
| `signoff run signoff/druhm_gm_core.toml` | | 0.5 |
| whole `make test` | | 133.2 |

On this day the whole `make test` used 133.2 CPU-minutes, under the 150 allowed, while on an idle machine on an earlier day revision d8aabe5, with fewer model runs than now (no HR5 mode, LO edges from a 40 ps step), used 333.9: the pace of this machine varies from day to day. No two-core run was made, so the cost stays on the pending list as cpu_budget after its third attempt. The HR3 pairs already run at the cheapest step control that keeps their floors, and their settle times are the shortest that keep the windows together (design notes, Step control of the HR3 pairs). What remains is the number of transistor figures that the locked rows ask for and the time this machine takes for each, on a slower day about 8.3 minutes a channel pair at 120 MHz, 3.5 at 40 MHz, 9 a start-up run and 24 a calibrated pair at reltol 1e-4.

The crossed corners (slow and hot, fast and cold at low supply, sf and fs at both supply ends, and the passives opposite the transistors) are run outside CI by `make crossed`, which writes `doc/crossed-corners.md`. In its run started 04:55 UTC, on the circuits and benches of revision 4092917, every block row was met at every crossing, and the channel at fs, 1.98 V, the crossing where the paths match worst, read 47.9 dBc of HR3 and 16.2 dB of gain at 120 MHz. The trim carry's quadrature part at fs, 1.98 V (0.249%) and its in-phase step at ff, -40 C, 1.62 V (0.649%) sit at their limits.

## Use

| Command | What it does |
|---|---|
| `make sim` | builds the layout if needed, then runs the channel bench at the typical corner and prints its figures |
| `make layout` | draws the transconductor core, extracts it and merges its parallel fingers (`build/layout/`) |
| `make test` | builds the layout, runs the pytest tests of the tools, then `signoff run` on each configuration in `signoff/`, prints `signoff/pending` and its own CPU time |
| `make cpu` | prints the CPU time of each part of the last `make test` and the run time of every bench and fault of its sign-off |
| `make floor` | runs the channel's HR3 pair at tt, 120 MHz, reruns it at reltol 1e-4 with trtol 1, and prints the floor in dB under the fundamental and in trim steps |
| `make crossed` | runs each block's shortest bench at the crossed corners and the channel at the worst one, into `doc/crossed-corners.md` |
| `make seeds` | runs seed_cal's measurement at tt on mismatch seeds 1 to 10 at both fLO (about five CPU-hours, outside CI) and writes the table of dies, `doc/seed-table.md` |
| `make model-params` | writes each corner's nominal model parameters into `tests/cases/model_params/`, the nominal cases of cal_bench |
| `make datasheet` | writes `doc/datasheet.md` from the last `make test` (`RUN_NAME="..."` names that run) |
| `make plots` | writes the datasheet's plots into `doc/` from the same run; it needs matplotlib, which CI does not install |

`make sim CORNER=ss` runs another corner. They need ngspice, Magic, KLayout, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, and the SKY130 kit under `PDK_ROOT`.

`signoff` is a required tool. It runs the benches at the corners of the locked limits and judges every figure against the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, and the design is not signed off while one is.

## Files

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, `druhm_gm_array.spice`, the passives above the drawn core, and `druhm_i.spice`, the top level with estimated wire loads |
| `layout/` | the Magic script of the drawn core and the script of its picture |
| `rtl/` | the calibration logic, `druhm_cal_search.sv` |
| `model/` | the behavioural model of the channel and the bench ADC, real-number SystemVerilog |
| `flow/` | the OpenROAD-flow-scripts configuration, constraints and timing script of the calibration logic |
| `benches/` | ngspice decks, each printing its figures as `name = value`, and the SystemVerilog testbenches of the model and the logic |
| `tools/` | measurement scripts: coherent-FFT gain and HR (`hr.py`), settling (`settle.py`), the channel bench's figures (`channel_post.py`), the numerical floor (`floor.py`), the trim reach (`trim_reach.py`), the finger merge of the extraction (`merge_fingers.py`), the crossed-corner table (`crossed_corners.py`); the model's command benches (`model_params.py`, `model_cal.py`, `model_agree.py`, `model_null.py`, `seed_cal.py`) and the Icarus and flow scripts (`*.sh`, `cal_reset.py`, `cal_flow_report.py`); the datasheet and its plots (`datasheet.py`, `plots.py`) |
| `tests/` | pytest tests of the tools, their generated cases in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (`druhm.toml` for the channel, `druhm_gm_core.toml` for the drawn core, `crossed/` for the crossed corners), the locked limits and the pending list |
| `doc/` | the datasheet and its template, the design review table, the design notes, the crossed-corner table, the datasheet's plots and a picture of the drawn core |

The measurement tools use numpy and pytest. The specification names scipy too, but nothing here needs it, so it is not installed.
