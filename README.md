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
```

The calibration logic, the behavioural model and the drawn transconductor core are not built yet. They are listed, with every other open item, in `signoff/pending`.

## Results

Schematic simulations in ngspice with the kit's models, from `signoff run signoff/druhm.toml` on this revision (its `build/signoff/druhm/spec/table.md`), with no layout extracted. Trim codes are at 32 (nominal), with no mismatch. HR3 and gain are taken at 5 MHz IF with 20 mV peak differential EMF from the 100 ohm source.

| Row | Limit | Worst | Range over corners | Where worst |
|---|---|---|---|---|
| HR3 before calibration, nominal code, fLO 120 MHz, typical | at least 38 dBc | 57.7 dBc | 57.7 | tt |
| HR3 before calibration, nominal code, fLO 120 MHz | at least 32 dBc | 57.7 dBc | 57.7 to 59.7 | tt |
| Conversion gain, source EMF to differential IF, fLO 40 and 120 MHz | 14 to 22 dB | 20.3 dB | 16.5 to 20.3 | ss, 40 MHz |
| Supply current, fLO 120 MHz, typical | at most 9 mA | 4.34 mA | 4.34 | tt |
| Start-up from a supply ramp, fLO 40 MHz | at most 2 us | 0.27 us | 0.14 to 0.27 | ff |
| Op-amp differential loop phase margin | at least 55 deg | 66.1 deg | 66.1 to 80.7 | ff |
| CMFB loop phase margin | at least 45 deg | 60.2 deg | 60.2 to 63.0 | ff |
| Divider start, cycles to the legal 8-phase cycle, 16 states | at most 8 | 5 | 0 to 5 | state 9 |
| Transconductor self-bias loop phase margin (the project's own row) | at least 45 deg | 65.3 deg | 65.3 to 66.6 | ff |

Corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C, high R and C) and ff (1.98 V, 85 C, low R and C). HR3 at 40 MHz reads 54.3 to 56.6 dBc, which no row judges. The remaining rows of the specification (calibrated HR3, the model, the logic) are not measured yet, and the run lists them as open.

One 120 MHz channel run is two transients of 0.6 us and took about 10 CPU-minutes at tt (5.2 for the fundamental, 4.6 for the H3 tone, seven simulations sharing eight cores). That is five times the 2 CPU-minutes budgeted in the plan. The whole sign-off run took 13 minutes on eight cores.

## Use

| Command | What it does |
|---|---|
| `make sim` | runs the channel bench at the typical corner and prints its figures |
| `make test` | runs the pytest tests of the measurement tools, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |

`make sim CORNER=ss` runs another corner. Both need ngspice and the SKY130 kit under `PDK_ROOT`.

`signoff` is a required tool. It runs the benches at the corners of the locked limits and judges every figure against the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, and the design is not signed off while one is.

## Files

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and `druhm_i.spice`, the top level with estimated wire loads |
| `benches/` | ngspice decks, each printing its figures as `name = value` |
| `tools/` | measurement scripts: coherent-FFT gain and HR (`hr.py`), settling (`settle.py`), the channel bench's figures (`channel_post.py`) |
| `tests/` | pytest tests of the tools, their generated cases in `tests/cases/`, and the planted fault in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and the design notes |

The measurement tools use numpy and pytest. The specification names scipy too, but nothing here needs it, so it is not installed.
